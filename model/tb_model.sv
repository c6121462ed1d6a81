`timescale 1ns / 1ps

module tb_model;

    localparam real PI = 3.14159265358979323846;
    localparam int D0_COMPARISON = 10;
    localparam int STIMULUS_SINE = 0;
    localparam int STIMULUS_RAMP = 1;
    localparam int STIMULUS_POINTS = 2;

    real  period;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic fast;
    logic swap_en;
    logic corr2;
    real  vinp = 0.0;
    real  vinn = 0.0;
    logic [9:0] dout;
    logic dhalf, flag, eoc;

    sar_adc_model adc (
        .VINP(vinp), .VINN(vinn), .CLK(clk), .RST_N(rst_n), .FAST(fast), .SWAP_EN(swap_en), .CORR2(corr2),
        .DOUT(dout), .DHALF(dhalf), .FLAG(flag), .EOC(eoc));

    string mode, stimulus, out_path, points_path;
    int    conversions, cycles, swap, two_lsb, cycles_per_conversion, shape;
    real   amplitude, vicm, ramp_from, ramp_to, input_frequency, difference;
    real   points[$];
    int    out_file;
    int    index = 0;
    int    idle_cycles = 0;

    task automatic read_points(input string path);
        int    file, line_number, fields;
        string line, text, extra;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "tb_model: cannot read +points=%s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            text = "";
            extra = "";
            void'($sscanf(line, "%s %s", text, extra));
            fields = (text != "") + (extra != "");
            if (fields == 0) continue;
            if (fields != 1 || !adc.analog.is_number(text))
                $fatal(1, "tb_model: %s:%0d is not one value: %s", path, line_number, line);
            points.push_back(text.atoreal());
        end
        $fclose(file);
        if (points.size() == 0) $fatal(1, "tb_model: %s holds no values", path);
    endtask

    // the caller passes the time, since Verilator 5.046 rounds $realtime to whole nanoseconds in a function
    function automatic real differential_input(input real now);
        if (shape == STIMULUS_SINE) return amplitude * $sin(2.0 * PI * input_frequency * now);
        if (shape == STIMULUS_RAMP)
            return conversions == 1 ? ramp_from
                                    : ramp_from + (ramp_to - ramp_from) * index / (conversions - 1);
        return points[index < points.size() ? index : points.size() - 1];
    endfunction

    initial begin
        if (!$value$plusargs("mode=%s", mode)) mode = "fast";
        if (mode == "fast") period = 62.5;
        else if (mode == "slow") period = 625.0;
        else $fatal(1, "tb_model: +mode=%s is not fast or slow", mode);
        fast = mode == "fast";
        if (!$value$plusargs("swap=%d", swap)) swap = 1;
        if (swap != 0 && swap != 1) $fatal(1, "tb_model: +swap=%0d is not 0 or 1", swap);
        swap_en = swap;
        if (!$value$plusargs("corr2=%d", two_lsb)) two_lsb = 0;
        if (two_lsb != 0 && two_lsb != 1) $fatal(1, "tb_model: +corr2=%0d is not 0 or 1", two_lsb);
        corr2 = two_lsb;
        cycles_per_conversion = 16 + two_lsb;
        if (!$value$plusargs("vicm=%f", vicm)) vicm = 0.6;
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_model: no +out=FILE");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "tb_model: no +stimulus=sine|ramp|points");

        if (stimulus == "sine") begin
            shape = STIMULUS_SINE;
            if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "tb_model: no +conversions=N");
            if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tb_model: no +cycles=M");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "tb_model: no +amplitude=V");
            input_frequency = 1.0 * cycles / conversions / (cycles_per_conversion * period);
        end else if (stimulus == "ramp") begin
            shape = STIMULUS_RAMP;
            if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "tb_model: no +conversions=N");
            if (!$value$plusargs("ramp_from=%f", ramp_from)) $fatal(1, "tb_model: no +ramp_from=V");
            if (!$value$plusargs("ramp_to=%f", ramp_to)) $fatal(1, "tb_model: no +ramp_to=V");
        end else if (stimulus == "points") begin
            shape = STIMULUS_POINTS;
            if (!$value$plusargs("points=%s", points_path)) $fatal(1, "tb_model: no +points=FILE");
            read_points(points_path);
            conversions = points.size();
        end else $fatal(1, "tb_model: +stimulus=%s is not sine, ramp or points", stimulus);
        if (conversions < 1) $fatal(1, "tb_model: +conversions=%0d", conversions);

        out_file = $fopen(out_path, "w");
        if (out_file == 0) $fatal(1, "tb_model: cannot write %s", out_path);

        // the input takes its value of the edge before the clock moves, so nothing clocked sees the old one
        fork
            forever begin
                #(period / 2.0);
                difference = differential_input($realtime);
                vinp = vicm + difference / 2.0;
                vinn = vicm - difference / 2.0;
                clk = ~clk;
            end
            #(3 * period) rst_n = 1'b1;
        join
    end

    // bank patterns {P_A, P_B, N_A, N_B} of a search step in either role, as the controller sets them
    function automatic logic [35:0] search_state(input logic [9:0] bits, input int bit_index, input bit swapped);
        logic [8:0] msb_p, msb_n, lsb_p, lsb_n;
        msb_p = bit_index < 9 ? {9{bits[9]}} : 9'h000;
        msb_n = bit_index < 9 ? {9{~bits[9]}} : 9'h000;
        for (int group = 1; group <= 8; group++) begin
            lsb_p[group] = group > bit_index ? bits[group] : 1'b1;
            lsb_n[group] = group > bit_index ? ~bits[group] : 1'b1;
        end
        lsb_p[0] = 1'b1;
        lsb_n[0] = 1'b1;
        return swapped ? {lsb_p, msb_p, lsb_n, msb_n} : {msb_p, lsb_p, msb_n, lsb_n};
    endfunction

    // The swapped role's own code: a noise-free search on the charge sampled for this conversion, each
    // step with the leak charge of the same step of the conversion.
    function automatic logic [9:0] swapped_search();
        logic [9:0] bits;
        logic [35:0] levels;
        bits = '0;
        for (int k = 9; k >= 0; k--) begin
            levels = search_state(bits, k, 1'b1);
            bits[k] = adc.analog.comparator_input(levels[35:27], levels[26:18], levels[17:9], levels[8:0],
                                                  adc.analog.leak_p_record[10 - k],
                                                  adc.analog.leak_n_record[10 - k]) <= 0.0;
        end
        return bits;
    endfunction

    // results at eoc
    always @(clk) begin
        if (clk && rst_n) begin
            if (eoc) begin
                // the bench reads the controller's search result C from its code register
                $fdisplay(out_file, "%0d %.9f %0d %0d %0d %0d %.6f %0d", index, adc.analog.sampled_difference_v,
                          adc.ctrl.code, dout, dhalf, flag, adc.analog.difference_mv[D0_COMPARISON],
                          swapped_search());
                index++;
                idle_cycles = 0;
                if (index == conversions) begin
                    $fclose(out_file);
                    $finish;
                end
            end else if (++idle_cycles > 2 * cycles_per_conversion) begin
                $fatal(1, "tb_model: no end of conversion for %0d cycles", idle_cycles);
            end
        end
    end

endmodule
