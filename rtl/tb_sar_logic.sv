`timescale 1ns / 1ps

module tb_sar_logic;

    localparam real PERIOD  = 12500.0;
    localparam real DECIDE  = 1000.0;
    localparam real RELEASE = 100.0;
    localparam int  FRAMES  = 21;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       CMP_P = 1'b0;
    logic       CMP_N = 1'b0;
    logic       SAMPLE, CK_CMP, DONE, FRAME_START;
    logic [8:0] DAC_P, DAC_N;
    logic [9:0] DOUT;

    sar_logic dut (.*);

    always #(PERIOD / 2.0) CLK = ~CLK;

    // inputs in units of full scale: the centres of codes 32, 96 ... 992, the two ends, and two exact
    // transitions, where the compare never resolves and the bit must come out 0
    real inputs [FRAMES];
    int  expect_offset;

    initial begin
        for (int k = 0; k < 16; k++)
            inputs[k] = (64.0 * k + 32.5) / 512.0 - 1.0;
        inputs[16] = -0.9995;
        inputs[17] = 0.9995;
        inputs[18] = 0.0;
        inputs[19] = 0.5;
        inputs[20] = -0.25;
        if (!$value$plusargs("expect_offset=%d", expect_offset)) expect_offset = 0;
    end

    function automatic int ideal_code(real value);
        real scaled;
        int  code;
        scaled = (value + 1.0) * 512.0;
        code = int'($ceil(scaled)) - 1;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    // ideal comparator on the top-plate difference
    real vin = 0.0;

    function automatic real residue();
        real value;
        value = vin;
        for (int k = 0; k <= 8; k++) begin
            if (DAC_P[k] === 1'b1) value = value - (2.0 ** k) / 512.0;
            if (DAC_N[k] === 1'b1) value = value + (2.0 ** k) / 512.0;
        end
        return value;
    endfunction

    always @(posedge CK_CMP) begin
        #(DECIDE);
        if (CK_CMP === 1'b1) begin
            CMP_P = residue() > 0.0;
            CMP_N = residue() < 0.0;
        end
    end

    always @(negedge CK_CMP) begin
        #(RELEASE);
        CMP_P = 1'b0;
        CMP_N = 1'b0;
    end

    // checks
    int errors = 0;
    int unknown_outputs = 0;
    int frames_checked = 0;
    int clock_number = 0;
    int compare_edges = 0;
    int done_pulses = 0;
    int sample_falls = 0;
    realtime clock_rise = 0.0;
    realtime sample_fall = -1.0;
    logic [9:0] expected_code;

    task automatic fail(string message);
        errors++;
        if (errors <= 20) $display("FAIL t=%0t clock %0d: %s", $time, clock_number, message);
    endtask

    always @(posedge CK_CMP)
        if (RST_N === 1'b1) begin
            compare_edges++;
            if (CLK !== 1'b1) fail("CK_CMP rose while CLK was low");
        end

    always @(negedge CK_CMP)
        if (RST_N === 1'b1 && CLK !== 1'b0) fail("CK_CMP fell while CLK was high");

    always @(posedge DONE)
        if (RST_N === 1'b1) done_pulses++;

    always @(negedge SAMPLE)
        if (RST_N === 1'b1) begin
            sample_falls++;
            sample_fall = $realtime;
        end

    always @(CLK or SAMPLE or CK_CMP or DAC_P or DAC_N or DOUT or DONE or FRAME_START)
        if ($time > 2 && $isunknown({SAMPLE, CK_CMP, DAC_P, DAC_N, DOUT, DONE, FRAME_START})) begin
            unknown_outputs++;
            if (unknown_outputs <= 5) $display("FAIL t=%0t: an output is unknown", $time);
        end

    // reset holds clock 0 of the first frame, and each rising edge starts the next clock
    task automatic start_frame();
        vin = inputs[(clock_number / 16) % FRAMES];
        expected_code = ideal_code(vin) + expect_offset;
    endtask

    // mid-high: track state, compare clock, output word
    always @(posedge CLK) begin
        if (RST_N === 1'b1) begin
            clock_number++;
            clock_rise = $realtime;
            if (clock_number % 16 == 0) begin
                if (compare_edges != 10)
                    fail($sformatf("%0d compare edges in the frame, 10 expected", compare_edges));
                if (done_pulses != 1)
                    fail($sformatf("%0d DONE pulses in the frame, 1 expected", done_pulses));
                if (sample_falls != 1)
                    fail($sformatf("SAMPLE fell %0d times in the frame, once expected", sample_falls));
                compare_edges = 0;
                done_pulses = 0;
                sample_falls = 0;
                start_frame();
            end
            #(PERIOD / 4.0);
            if (RST_N === 1'b1 && clock_number >= 0) check_high(clock_number % 16);
        end
    end

    task automatic check_high(int index);
        if (SAMPLE !== (index <= 3)) fail($sformatf("SAMPLE is %b", SAMPLE));
        if (index == 4 && (sample_fall < clock_rise || sample_fall > clock_rise + 10.0))
            fail("SAMPLE did not fall at the start of clock 4");
        if (CK_CMP !== (index >= 4 && index <= 13)) fail($sformatf("CK_CMP is %b in the high phase", CK_CMP));
        if (index <= 4 && (DAC_P !== 9'd0 || DAC_N !== 9'd0)) fail("a DAC bit is set before the first decision");
        if ((DAC_P & DAC_N) !== 9'd0) fail("a bit is set on both sides");
        if (DONE !== (index == 14)) fail($sformatf("DONE is %b", DONE));
        if (FRAME_START !== (index == 0)) fail($sformatf("FRAME_START is %b", FRAME_START));
        if (index == 14) begin
            frames_checked++;
            if (DOUT !== expected_code)
                fail($sformatf("DOUT is %0d for input %f, %0d expected", DOUT, vin, expected_code));
        end
    endtask

    // mid-low: the comparator is in reset and the DAC has the bits decided so far
    always @(negedge CLK) begin
        if (RST_N === 1'b1 && clock_number >= 0) begin
            #(PERIOD / 4.0);
            if (CK_CMP !== 1'b0) fail("CK_CMP is high in the low phase");
            check_dac(clock_number % 16);
        end
    end

    task automatic check_dac(int index);
        int decided;
        if (index >= 4 && index <= 12) decided = index - 3;
        else if (index == 13)          decided = 9;
        else                           decided = 0;
        for (int k = 0; k <= 8; k++) begin
            if (8 - k < decided) begin
                if ((DAC_P[k] ^ DAC_N[k]) !== 1'b1)
                    fail($sformatf("bit %0d is not set on exactly one side", k));
                else if (DAC_P[k] !== expected_code[k + 1])
                    fail($sformatf("bit %0d is %b, %b expected", k, DAC_P[k], expected_code[k + 1]));
            end else if (DAC_P[k] !== 1'b0 || DAC_N[k] !== 1'b0) begin
                fail($sformatf("bit %0d is set outside its decisions", k));
            end
        end
    endtask

    // reset with the clock running, released while CLK is high, then a second reset in mid-frame
    initial begin
        #1;
        RST_N = 1'b0;
        start_frame();
        #(3.3 * PERIOD);
        RST_N = 1'b1;
        #(16.0 * PERIOD * 2 + 7.2 * PERIOD);
        RST_N = 1'b0;
        clock_number = 0;
        compare_edges = 0;
        done_pulses = 0;
        sample_falls = 0;
        start_frame();
        #(2.0 * PERIOD);
        if (SAMPLE !== 1'b1 || DONE !== 1'b0 || DAC_P !== 9'd0 || DAC_N !== 9'd0 || DOUT !== 10'd0 || CK_CMP !== 1'b0)
            fail("outputs are not at their reset values");
        RST_N = 1'b1;
        #(16.0 * PERIOD * FRAMES + 0.6 * PERIOD);
        $display("frames_checked = %0d", frames_checked);
        $display("errors = %0d", errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("result = %s", (errors == 0 && unknown_outputs == 0 && frames_checked >= FRAMES) ? "PASS" : "FAIL");
        $finish;
    end

endmodule
