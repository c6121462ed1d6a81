* controller edges in clock periods from the rising edge that starts the park cycle
.param edge_rst_top_rise=0
.param edge_park_pattern=0
.param edge_drv_en_fall=0.5
.param edge_sample_rise=1
.param edge_start_pattern=1
.param edge_rst_top_fall=2.5
.param edge_sample_fall=3
.param edge_drv_en_rise=3
.param edge_d9_step=4
.param edge_d8_step=5
.param edge_d1_step=12
.param edge_check_step=13
.param edge_swap_near_step=14
.param edge_swap_far_step=15
.param edge_eoc_rise=16
.param edge_next_park=16

* the first park starts at the third rising edge after RST_N rises
.param edges_release_to_park=3
