module bias_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic HIGH,
    output logic DIV_EN,
    output logic MID_TRACK,
    output logic PAIR_TRACK,
    output logic PUMP_PRE,
    output logic PUMP_UP_FINE,
    output logic PUMP_DOWN_FINE,
    output logic PUMP_UP_COARSE,
    output logic PUMP_DOWN_COARSE,
    output logic GEAR
);

    // frame counter
    // a ripple counter on falling edges; its decode may pass through other states just after a
    // falling edge, while every switch that it gates is open
    logic [3:0] frame;
    logic [3:0] frame_n;

    assign frame_n = ~frame;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) frame[0] <= 1'b0;
        else        frame[0] <= frame_n[0];

    for (genvar k = 1; k <= 3; k++) begin : ripple
        always_ff @(posedge frame_n[k - 1] or negedge RST_N)
            if (!RST_N) frame[k] <= 1'b0;
            else        frame[k] <= frame_n[k];
    end

    // late phase
    // late_low follows the low phase of CLK one storage delay late at both edges: frame[0]
    // toggles after each falling edge, and rise_phase copies it after each rising edge. Every
    // switch closes on the late copy and opens on CLK itself, so the precharge and share
    // switches never overlap.
    logic rise_phase;
    logic late_low;

    always_latch
        if (!RST_N)   rise_phase = 1'b0;
        else if (CLK) rise_phase = frame[0];

    assign late_low = rise_phase ^ frame[0];

    // decision and gear
    // step_down resets low because the bulk starts at VSS and must first rise. agree counts the
    // agreeing decisions since the last reversal in a 5-bit shift register with feedback, in which
    // each stage takes the inverse of the one before. It restarts at 0 on a reversal and runs
    // through 31 states; AGREE_LAST is its state after 30 steps, so the next agreeing decision is
    // the 31st. Past that it may wrap, since GEAR then holds until the next reversal.
    localparam logic [4:0] AGREE_LAST = 5'b01111;

    logic       step_down;
    logic [4:0] agree;
    logic       reversal;

    assign reversal = HIGH == step_down;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            step_down <= 1'b0;
            agree     <= 5'd0;
            GEAR      <= 1'b1;
        end else begin
            step_down <= ~HIGH;
            agree     <= reversal ? 5'd0 : {~agree[3:0], agree[4] ~^ agree[2]};
            GEAR      <= ~reversal & (GEAR | agree == AGREE_LAST);
        end

    // switch controls
    logic high_phase;
    logic low_phase;
    logic frame_start;

    assign high_phase  = CLK & ~late_low;
    assign low_phase   = ~CLK & late_low;
    assign frame_start = frame == 4'd0;

    assign PUMP_PRE         = high_phase;
    assign PAIR_TRACK       = low_phase;
    assign PUMP_UP_FINE     = low_phase & ~step_down & ~GEAR;
    assign PUMP_DOWN_FINE   = low_phase & step_down & ~GEAR;
    assign PUMP_UP_COARSE   = low_phase & ~step_down & GEAR;
    assign PUMP_DOWN_COARSE = low_phase & step_down & GEAR;
    assign MID_TRACK        = high_phase & frame_start;
    assign DIV_EN           = ~low_phase & frame_start;

endmodule
