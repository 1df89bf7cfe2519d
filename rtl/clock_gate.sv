// EN may change only while CLK is low, so GCLK = CLK & EN never glitches
module clock_gate (
    input  logic CLK,
    input  logic EN,
    output logic GCLK
);

    assign GCLK = CLK & EN;

endmodule
