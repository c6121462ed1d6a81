module sar_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       FAST,
    input  logic       SWAP_EN,
    input  logic       CORR2,
    input  logic       CMP_P,
    input  logic       CMP_N,
    output logic       SAMPLE,
    output logic       RST_TOP,
    output logic       DRV_EN,
    output logic       CMP_FAST,
    output logic [8:0] P_A,
    output logic [8:0] P_B,
    output logic [8:0] N_A,
    output logic [8:0] N_B,
    output logic [9:0] DOUT,
    output logic       DHALF,
    output logic       FLAG,
    output logic       EOC
);

    localparam logic [4:0] CYCLE_PARK = 5'd0;
    localparam logic [4:0] CYCLE_D9 = 5'd3;
    localparam logic [4:0] CYCLE_D0 = 5'd12;
    localparam logic [4:0] CYCLE_CHECK = 5'd13;
    localparam logic [4:0] CYCLE_SWAP_NEAR = 5'd14;
    localparam logic [4:0] CYCLE_SWAP_FAR = 5'd15;
    localparam logic [4:0] CYCLE_SWAP_EXTRA = 5'd16;

    // reset synchroniser, asynchronous assertion
    logic [1:0] reset_sync;
    logic       rst_n_sync;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n_sync = reset_sync[1];

    // the decision: INN above INP means the input lies above the threshold
    logic decision;
    assign decision = CMP_N & ~CMP_P;

    logic [4:0] cycle;
    logic       armed;
    logic [9:0] code;
    logic       swap_q;
    logic       corr2_q;
    logic       check_ok;
    logic       near_above;
    logic       lower_above_q;
    logic       upper_above_q;
    logic       extra_compared_q;

    // bank pattern for one comparison; 1 drives a bottom plate to VREF
    function automatic logic [35:0] pattern(input logic swapped, input logic [9:0] decided,
                                            input logic [9:0] bits, input logic step_unit);
        logic [8:0] msb_p, msb_n, lsb_p, lsb_n;
        msb_p = {9{decided[9] & bits[9]}};
        msb_n = {9{decided[9] & ~bits[9]}};
        for (int k = 1; k <= 8; k++) begin
            lsb_p[k] = decided[k] ? bits[k] : 1'b1;
            lsb_n[k] = decided[k] ? ~bits[k] : 1'b1;
        end
        lsb_p[0] = step_unit ? bits[0] : 1'b1;
        lsb_n[0] = step_unit ? ~bits[0] : 1'b1;
        if (swapped) pattern = {lsb_p, msb_p, lsb_n, msb_n};
        else pattern = {msb_p, lsb_p, msb_n, lsb_n};
    endfunction

    // bits above the lowest set bit of a transition: those decided when the search compares there
    function automatic logic [9:0] above_lowest(input logic [9:0] transition);
        logic found;
        logic [9:0] mask;
        found = 1'b0;
        mask = '0;
        for (int k = 0; k <= 9; k++) begin
            mask[k] = found;
            found = found | transition[k];
        end
        above_lowest = mask;
    endfunction

    // the swapped role's state that compares at the transition into code m
    function automatic logic [35:0] swapped_edge(input logic [9:0] transition);
        swapped_edge = pattern(1'b1, above_lowest(transition), transition, 1'b0);
    endfunction

    // D0 decided the near edge of the bin; the far edge is the other one
    function automatic logic [9:0] near_edge(input logic [9:0] bits);
        near_edge = bits[0] ? bits : bits + 10'd1;
    endfunction

    function automatic logic [9:0] far_edge(input logic [9:0] bits);
        far_edge = bits[0] ? bits + 10'd1 : bits;
    endfunction

    function automatic logic has_far_edge(input logic [9:0] bits);
        has_far_edge = !((bits == 10'h3ff) || (bits == 10'h000));
    endfunction

    // lower and upper swapped edges of the bin after cycles 15 and 16; without a far edge the input
    // is taken inside the range
    logic far_above;
    logic lower_above;
    logic upper_above;
    logic extra_up;
    logic extra_compared;
    logic [9:0] extra_edge;

    always_comb begin
        far_above = has_far_edge(code) ? decision : ~code[0];
        lower_above = code[0] ? near_above : far_above;
        upper_above = code[0] ? far_above : near_above;
        // cycle 17 looks one edge further out, never beyond either end of the range
        extra_up = lower_above && upper_above;
        extra_edge = extra_up ? code + 10'd2 : code - 10'd1;
        extra_compared = extra_up ? code <= 10'd1021 : (!lower_above && !upper_above && code >= 10'd2);
    end

    logic [9:0] code_next;
    logic [9:0] decided_next;
    logic [4:0] cycle_next;
    logic [4:0] cycle_last;
    logic [35:0] pattern_next;

    always_comb begin
        cycle_last = corr2_q ? CYCLE_SWAP_EXTRA : CYCLE_SWAP_FAR;
        cycle_next = armed && cycle != cycle_last ? cycle + 5'd1 : CYCLE_PARK;
        code_next = code;
        decided_next = '0;
        if (armed && cycle >= CYCLE_D9 && cycle <= CYCLE_D0)
            code_next[4'(CYCLE_D0 - cycle)] = decision;
        for (int k = 0; k <= 9; k++)
            decided_next[k] = (cycle_next > CYCLE_D9) && (k + int'(cycle_next) >= int'(CYCLE_D0) + 1);

        case (cycle_next)
            CYCLE_PARK: pattern_next = '1;
            CYCLE_CHECK: pattern_next = pattern(1'b0, 10'h3fe, code_next, 1'b1);
            CYCLE_SWAP_NEAR: pattern_next = swapped_edge(near_edge(code_next));
            CYCLE_SWAP_FAR:
                if (has_far_edge(code_next)) pattern_next = swapped_edge(far_edge(code_next));
                else pattern_next = swapped_edge(near_edge(code_next));
            // no comparison: the plates hold, which switches nothing
            CYCLE_SWAP_EXTRA:
                if (extra_compared) pattern_next = swapped_edge(extra_edge);
                else pattern_next = {P_A, P_B, N_A, N_B};
            default: pattern_next = pattern(1'b0, decided_next, code_next, 1'b0);
        endcase
    end

    // one-LSB result, from the check and both swapped comparisons
    logic        both_disagree;
    logic signed [11:0] code_swapped;
    logic signed [11:0] sum;
    logic [10:0] sum_clamped;

    always_comb begin
        both_disagree = (near_above != code[0]) && (far_above == code[0]);
        if (near_above && far_above) code_swapped = $signed({2'b00, code}) + 12'sd1;
        else if (!near_above && !far_above) code_swapped = $signed({2'b00, code}) - 12'sd1;
        else code_swapped = $signed({2'b00, code});
        sum = $signed({2'b00, code}) + code_swapped;
        if (!swap_q || !check_ok || both_disagree) sum_clamped = {code, 1'b0};
        else if (sum < 0) sum_clamped = '0;
        else if (sum > 12'sd2046) sum_clamped = 11'd2046;
        else sum_clamped = sum[10:0];
    end

    // two-LSB result: C' from C - 2 to C + 2, saturated there; a failed check only marks over-range
    logic [10:0] swapped_code2;
    logic        contradict2;
    logic        over_range2;
    logic [10:0] sum2;

    always_comb begin
        contradict2 = !lower_above_q && upper_above_q;
        over_range2 = !check_ok && (code == 10'h000 || code == 10'h3ff);
        if (lower_above_q && upper_above_q)
            swapped_code2 = {1'b0, code} + (extra_compared_q && decision ? 11'd2 : 11'd1);
        else if (!lower_above_q && !upper_above_q)
            swapped_code2 = {1'b0, code} - (extra_compared_q && !decision ? 11'd2 : 11'd1);
        else swapped_code2 = {1'b0, code};
        if (!swap_q || contradict2 || over_range2) sum2 = {code, 1'b0};
        else sum2 = {1'b0, code} + swapped_code2;
    end

    always_ff @(posedge CLK or negedge rst_n_sync) begin
        if (!rst_n_sync) begin
            armed <= 1'b0;
            cycle <= CYCLE_PARK;
            code <= '0;
            // start pattern, so floating top plates stay within the conversion's range
            {P_A, P_B, N_A, N_B} <= {9'h000, 9'h1ff, 9'h000, 9'h1ff};
            SAMPLE <= 1'b0;
            CMP_FAST <= 1'b0;
            swap_q <= 1'b0;
            corr2_q <= 1'b0;
            check_ok <= 1'b1;
            near_above <= 1'b0;
            lower_above_q <= 1'b0;
            upper_above_q <= 1'b0;
            extra_compared_q <= 1'b0;
            DOUT <= '0;
            DHALF <= 1'b0;
            FLAG <= 1'b0;
            EOC <= 1'b0;
        end else begin
            armed <= 1'b1;
            cycle <= cycle_next;
            code <= code_next;
            {P_A, P_B, N_A, N_B} <= pattern_next;
            SAMPLE <= (cycle_next == 5'd1) || (cycle_next == 5'd2);
            EOC <= 1'b0;
            if (cycle_next == CYCLE_PARK) begin
                CMP_FAST <= FAST;
                swap_q <= SWAP_EN;
                corr2_q <= CORR2;
            end
            if (armed && cycle == CYCLE_CHECK) check_ok <= (decision != code[0]);
            if (armed && cycle == CYCLE_SWAP_NEAR) near_above <= decision;
            if (armed && cycle == CYCLE_SWAP_FAR) begin
                lower_above_q <= lower_above;
                upper_above_q <= upper_above;
                extra_compared_q <= extra_compared;
            end
            if (armed && cycle == CYCLE_SWAP_FAR && !corr2_q) begin
                DOUT <= sum_clamped[10:1];
                DHALF <= sum_clamped[0];
                FLAG <= !check_ok || both_disagree;
                EOC <= 1'b1;
            end
            if (armed && cycle == CYCLE_SWAP_EXTRA) begin
                DOUT <= sum2[10:1];
                DHALF <= sum2[0];
                FLAG <= contradict2 || over_range2;
                EOC <= 1'b1;
            end
        end
    end

    // top-plate reset ends at the falling edge of cycle 3, drivers are off from the
    // falling edge of cycle 1 to the rising edge of cycle 4. RST_TOP stays low in reset, so the
    // top-plate booster charges before the first park.
    logic early_window;
    logic reset_cut;
    logic release_late;

    always_ff @(posedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) early_window <= 1'b0;
        else early_window <= cycle_next <= 5'd2;

    always_ff @(negedge CLK or negedge rst_n_sync)
        if (!rst_n_sync) begin
            reset_cut <= 1'b0;
            release_late <= 1'b0;
        end else begin
            reset_cut <= armed && (cycle == 5'd2);
            release_late <= armed && (cycle <= 5'd2);
        end

    assign RST_TOP = early_window & ~reset_cut;
    assign DRV_EN = ~(early_window & release_late);

endmodule
