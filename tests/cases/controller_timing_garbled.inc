* controller edges
.param edge_rst_top_rise=0
.param edge_sample_rise={period}
