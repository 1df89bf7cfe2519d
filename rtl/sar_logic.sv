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
    // the counter resets to the idle clock, so the first rising edge after reset starts clock 0
    logic [3:0] clock_index;
    logic [3:0] clock_next;

    assign clock_next = clock_index + 4'd1;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            clock_index <= 4'd15;
            SAMPLE      <= 1'b1;
            DONE        <= 1'b0;
        end else begin
            clock_index <= clock_next;
            SAMPLE      <= clock_next <= 4'd3;
            DONE        <= clock_next == 4'd14;
        end

    // comparator clock
    // the enable is taken one clock ahead, while CLK is low, for the clock that it lets through
    clock_gate compare_gate (
        .CLK  (CLK),
        .RST_N(RST_N),
        .EN   (clock_index >= 4'd3 && clock_index <= 4'd12),
        .GCLK (CK_CMP)
    );

    // register clocks
    // the upper bits are clocked only on their own decisions and the clear at clock 14, the lower
    // bits likewise, so each half of the register sees 6 of the 16 falling edges
    logic upper_clock;
    logic lower_clock;
    logic output_clock;

    clock_gate_fall upper_gate (
        .CLK  (CLK),
        .RST_N(RST_N),
        .EN   ((clock_index >= 4'd4 && clock_index <= 4'd8) || clock_index == 4'd14),
        .GCLK (upper_clock)
    );

    clock_gate_fall lower_gate (
        .CLK  (CLK),
        .RST_N(RST_N),
        .EN   ((clock_index >= 4'd9 && clock_index <= 4'd13) || clock_index == 4'd14),
        .GCLK (lower_clock)
    );

    clock_gate output_gate (
        .CLK  (CLK),
        .RST_N(RST_N),
        .EN   (clock_index == 4'd13),
        .GCLK (output_clock)
    );

    // decisions
    // a decision is CMP_P alone, so an unresolved compare with both outputs low is a 0
    logic decision;
    logic last_bit;

    assign decision = CMP_P;

    always_ff @(negedge upper_clock or negedge RST_N)
        if (!RST_N) begin
            DAC_P[8:4] <= 5'd0;
            DAC_N[8:4] <= 5'd0;
        end else if (clock_index == 4'd14) begin
            DAC_P[8:4] <= 5'd0;
            DAC_N[8:4] <= 5'd0;
        end else begin
            for (int k = 4; k <= 8; k++)
                if (clock_index == 4'd12 - k[3:0]) begin
                    DAC_P[k] <= decision;
                    DAC_N[k] <= ~decision;
                end
        end

    always_ff @(negedge lower_clock or negedge RST_N)
        if (!RST_N) begin
            DAC_P[3:0] <= 4'd0;
            DAC_N[3:0] <= 4'd0;
            last_bit   <= 1'b0;
        end else if (clock_index == 4'd14) begin
            DAC_P[3:0] <= 4'd0;
            DAC_N[3:0] <= 4'd0;
            last_bit   <= 1'b0;
        end else if (clock_index == 4'd13) begin
            last_bit <= decision;
        end else begin
            for (int k = 0; k <= 3; k++)
                if (clock_index == 4'd12 - k[3:0]) begin
                    DAC_P[k] <= decision;
                    DAC_N[k] <= ~decision;
                end
        end

    // output word
    // DAC_P holds the first nine decisions, MSB first, until the clear at the end of clock 14
    always_ff @(posedge output_clock or negedge RST_N)
        if (!RST_N) DOUT <= 10'd0;
        else        DOUT <= {DAC_P, last_bit};

endmodule
