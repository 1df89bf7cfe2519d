// the latch is open while CLK is low, so GCLK = CLK & enable never glitches
module clock_gate (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic GCLK
);

    logic enable;

    always_latch
        if (!RST_N)    enable = 1'b0;
        else if (!CLK) enable = EN;

    assign GCLK = CLK & enable;

endmodule

// for registers on the falling edge: the latch is open while CLK is high, and GCLK stays high when disabled
module clock_gate_fall (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic GCLK
);

    logic enable;

    always_latch
        if (!RST_N)   enable = 1'b0;
        else if (CLK) enable = EN;

    assign GCLK = CLK | ~enable;

endmodule
