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
    output logic       DONE,
    output logic       FRAME_START
);

    // clock tree
    logic clock;
    logic clock_n;

    sg13g2_buf_1 clock_buffer (.A(CLK), .X(clock));
    sg13g2_inv_1 clock_inverter (.A(clock), .Y(clock_n));

    // frame counter
    // The count runs in Gray code, so exactly one flip-flop changes at each rising edge and a
    // single gate that decodes it cannot glitch. Reset holds clock 0, so the first frame tracks
    // from reset until the rising edge that starts clock 4.
    function automatic logic [3:0] gray(input logic [3:0] number);
        gray = number ^ (number >> 1);
    endfunction

    logic [3:0] count;
    logic [3:0] binary;

    always_comb begin
        binary[3] = count[3];
        for (int k = 2; k >= 0; k--) binary[k] = binary[k + 1] ^ count[k];
    end

    always_ff @(posedge clock or negedge RST_N)
        if (!RST_N) count <= 4'd0;
        else        count <= gray(binary + 4'd1);

    function automatic logic in_clocks(input logic [3:0] state, input integer first, input integer last);
        in_clocks = 1'b0;
        for (integer n = 0; n < 16; n++)
            if (n >= first && n <= last && state == gray(4'(n))) in_clocks = 1'b1;
    endfunction

    // sample, done and frame start
    // clocks 0 to 3 are gray codes 00xx, clock 14 is 1001 and clock 0 is 0000
    logic count_3_n;
    logic count_0_n;

    sg13g2_nor2_1 sample_gate (.A(count[3]), .B(count[2]), .Y(SAMPLE));
    sg13g2_inv_1 count_3_inverter (.A(count[3]), .Y(count_3_n));
    sg13g2_inv_1 count_0_inverter (.A(count[0]), .Y(count_0_n));
    sg13g2_nor4_1 done_gate (.A(count_3_n), .B(count[2]), .C(count[1]), .D(count_0_n), .Y(DONE));
    sg13g2_nor4_1 frame_gate (.A(count[3]), .B(count[2]), .C(count[1]), .D(count[0]), .Y(FRAME_START));

    // clock gates
    // Each enable is decoded from the counter, which moves one clock-to-output delay after the
    // rising edge. A gate on clock is open while CLK is low and has closed by then. A gate on
    // clock_n is open while CLK is high, when its output is held low, and closes at the falling
    // edge with the enable settled for half a clock.
    logic compare_enable;
    logic output_enable;
    logic first_enable;
    logic middle_enable;
    logic last_enable;
    logic first_clock;
    logic middle_clock;
    logic last_clock;
    logic output_clock;

    assign compare_enable = in_clocks(count, 3, 12);
    assign output_enable  = count == gray(4'd13);
    assign first_enable   = in_clocks(count, 4, 6) || count == gray(4'd14);
    assign middle_enable  = in_clocks(count, 7, 9) || count == gray(4'd14);
    assign last_enable    = in_clocks(count, 10, 14);

    sg13g2_lgcp_1 compare_gate (.CLK(clock), .GATE(compare_enable), .GCLK(CK_CMP));
    sg13g2_lgcp_1 output_gate (.CLK(clock), .GATE(output_enable), .GCLK(output_clock));
    sg13g2_lgcp_1 first_gate (.CLK(clock_n), .GATE(first_enable), .GCLK(first_clock));
    sg13g2_lgcp_1 middle_gate (.CLK(clock_n), .GATE(middle_enable), .GCLK(middle_clock));
    sg13g2_lgcp_1 last_gate (.CLK(clock_n), .GATE(last_enable), .GCLK(last_clock));

    // decisions
    // A decision is CMP_P alone, so an unresolved compare with both outputs low is a 0. DAC bit
    // k takes decision k + 1 at the falling edge that ends clock 12 - k and is cleared at the
    // falling edge that ends clock 14. Bits 8 to 6, 5 to 3 and 2 to 0 each have a clock gate,
    // and the last gate also takes the last decision. Each select and clear is decoded from the
    // whole count, so that a D input moves only in a clock in which its gate opens. A bit is 0
    // until its select, which lets it keep its value by an OR.
    logic decision;
    logic last_decision;

    // The shifter's output stage is sized for one gate input and its edges are slow, so one
    // buffer takes CMP_P and only that buffer conducts through the edge.
    sg13g2_buf_1 decision_buffer (.A(CMP_P), .X(decision));

    for (genvar k = 0; k <= 8; k++) begin : dac_bit
        localparam logic [3:0] DECIDE = gray(4'(12 - k));

        logic bit_clock;
        logic select;
        logic clear;

        if (k >= 6) begin : first
            assign bit_clock = first_clock;
        end else if (k >= 3) begin : middle
            assign bit_clock = middle_clock;
        end else begin : last
            assign bit_clock = last_clock;
        end

        assign select = count == DECIDE;
        assign clear  = count == gray(4'd14);

        always_ff @(posedge bit_clock or negedge RST_N)
            if (!RST_N) begin
                DAC_P[k] <= 1'b0;
                DAC_N[k] <= 1'b0;
            end else begin
                DAC_P[k] <= ~clear & (DAC_P[k] | (select & decision));
                DAC_N[k] <= ~clear & (DAC_N[k] | (select & ~decision));
            end
    end

    always_ff @(posedge last_clock or negedge RST_N)
        if (!RST_N)                    last_decision <= 1'b0;
        else if (count == gray(4'd13)) last_decision <= decision;

    // output word, taken at the rising edge that starts clock 14
    always_ff @(posedge output_clock or negedge RST_N)
        if (!RST_N) DOUT <= 10'd0;
        else        DOUT <= {DAC_P, last_decision};

endmodule
