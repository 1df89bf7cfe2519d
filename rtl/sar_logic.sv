module sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP_P,
    input  logic       CMP_N,
    output logic       SAMPLE,
    output logic       CK_CMP,
    output logic [8:0] DAC_P,
    output logic [8:0] DAC_N,
    output logic [9:0] DOUT,
    output logic       DONE
);

    // frame counter
    // count_low is open while CLK is low and takes the next clock, count_high copies it at the
    // rising edge. Both hold the clock number plus one, so that reset (0) is the idle clock 15 and
    // the first rising edge after reset starts clock 0. count_high is a flip-flop, not a latch:
    // with two latches in a loop, both are open for a moment at each edge, and the counter then
    // runs through its adder until the edge has passed.
    logic [3:0] count_low;
    logic [3:0] count_high;

    always_latch
        if (!RST_N)    count_low = 4'd0;
        else if (!CLK) count_low = count_high + 4'd1;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) count_high <= 4'd0;
        else        count_high <= count_low;

    // the clock whose high phase is running or comes next; it changes only at falling edges
    logic [3:0] clock_index;

    assign clock_index = count_low - 4'd1;

    // sequence
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) SAMPLE <= 1'b1;
        else        SAMPLE <= clock_index <= 4'd3;

    always_latch
        if (!RST_N)   DONE = 1'b0;
        else if (CLK) DONE = clock_index == 4'd14;

    clock_gate compare_gate (
        .CLK (CLK),
        .EN  (clock_index >= 4'd4 && clock_index <= 4'd13),
        .GCLK(CK_CMP)
    );

    // decisions
    // decisions[j] is DOUT[j], taken in clock 13 - j by a latch open for that clock's high phase.
    // A decision is CMP_P alone, so an unresolved compare with both outputs low is a 0. The
    // latches are reset because the DAC lines may glitch at a falling edge before the first frame
    // has written them, and a glitch must not show an unknown bit.
    logic       decision;
    logic [9:0] decisions;

    assign decision = CMP_P;

    for (genvar j = 0; j <= 9; j++) begin : store
        localparam logic [3:0] CLOCK = 4'(13 - j);

        logic capture;

        clock_gate capture_gate (
            .CLK (CLK),
            .EN  (clock_index == CLOCK),
            .GCLK(capture)
        );

        always_latch
            if (!RST_N)       decisions[j] = 1'b0;
            else if (capture) decisions[j] = decision;
    end

    // DAC lines
    // a bit drives its plates from the falling edge that ends its decision to the falling edge
    // that ends clock 14. Its decision latch is open only while the bit is still masked, and
    // clock_index changes only at falling edges, so a DAC line can glitch only at a falling edge
    // of CLK, where the DAC is meant to change and the comparator is in reset.
    for (genvar k = 0; k <= 8; k++) begin : drive
        localparam logic [3:0] FIRST = 4'(13 - k);

        logic decided;

        assign decided  = clock_index >= FIRST && clock_index <= 4'd14;
        assign DAC_P[k] = decided & decisions[k + 1];
        assign DAC_N[k] = decided & ~decisions[k + 1];
    end

    // output word
    // the latches are open for the high phase of clock 14, after the last decision, and hold
    // the word until the next clock 14
    logic output_clock;

    clock_gate output_gate (
        .CLK (CLK),
        .EN  (clock_index == 4'd14),
        .GCLK(output_clock)
    );

    always_latch
        if (!RST_N)             DOUT = 10'd0;
        else if (output_clock) DOUT = decisions;

endmodule
