`timescale 1ns / 1ps

// Edges of the controller's outputs in clock periods from the start of the second park cycle.
// The comparator reports 0 but for D0, so bank A of the n half rises at D9, the bank B groups of
// the p half fall one by one, and the code 1 has a far edge for cycle 16.
module tb_timing;

    localparam real PERIOD = 62.5;
    localparam real RELEASE = 20.8 * PERIOD;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic decision;
    logic sample, rst_top, drv_en, cmp_fast, dhalf, flag, eoc;
    logic [8:0] p_a, p_b, n_a, n_b;
    logic [9:0] dout;

    sar_ctrl dut (
        .CLK(clk), .RST_N(rst_n), .FAST(1'b1), .SWAP_EN(1'b1), .CORR2(1'b0), .CMP_P(~decision), .CMP_N(decision),
        .SAMPLE(sample), .RST_TOP(rst_top), .DRV_EN(drv_en), .CMP_FAST(cmp_fast),
        .P_A(p_a), .P_B(p_b), .N_A(n_a), .N_B(n_b),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    always #(PERIOD / 2) clk = ~clk;

    assign decision = dut.cycle == 4'd12;

    real first_park = -1.0;
    real park = -1.0;
    int parks = 0;

    always @(posedge rst_top) begin
        parks++;
        if (parks == 1) first_park = $realtime;
        if (parks == 2) park = $realtime;
    end

    function automatic real from_rising_edge(input real when);
        return (when - ($floor((when - PERIOD / 2) / PERIOD) * PERIOD + PERIOD / 2)) / PERIOD;
    endfunction

    function automatic real since_park();
        return ($realtime - park) / PERIOD;
    endfunction

    task automatic report(input string name, input real value);
        $display("%s = %0.3f", name, value);
    endtask

    // last rising edge at or before the release of reset
    real release_edge;

    initial begin
        release_edge = (($floor((RELEASE - PERIOD / 2) / PERIOD)) * PERIOD) + PERIOD / 2;
        #(RELEASE) rst_n = 1'b1;
        wait (parks == 2);
        report("edge_rst_top_rise", from_rising_edge(park));
        report("edges_release_to_park", (first_park - release_edge) / PERIOD);
        if (p_a === '1 && p_b === '1 && n_a === '1 && n_b === '1) report("edge_park_pattern", 0.0);
        @(negedge drv_en) report("edge_drv_en_fall", since_park());
        fork
            begin @(posedge sample) report("edge_sample_rise", since_park()); end
            begin @(p_a) report("edge_start_pattern", since_park()); end
        join
        @(negedge rst_top) report("edge_rst_top_fall", since_park());
        fork
            begin @(negedge sample) report("edge_sample_fall", since_park()); end
            begin @(posedge drv_en) report("edge_drv_en_rise", since_park()); end
        join
        @(n_a) report("edge_d9_step", since_park());
        @(p_b[8]) report("edge_d8_step", since_park());
        @(p_b[1]) report("edge_d1_step", since_park());
        @(p_a or p_b or n_a or n_b) report("edge_check_step", since_park());
        @(p_a or p_b or n_a or n_b) report("edge_swap_near_step", since_park());
        @(p_a or p_b or n_a or n_b) report("edge_swap_far_step", since_park());
        fork
            begin @(posedge eoc) report("edge_eoc_rise", since_park()); end
            begin @(posedge rst_top) report("edge_next_park", since_park()); end
        join
        $finish;
    end

    initial begin
        #(100 * PERIOD);
        $display("timeout");
        $finish;
    end

endmodule
