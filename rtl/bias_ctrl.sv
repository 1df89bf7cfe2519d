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

    // late phase
    // late_low follows the low phase of CLK one flip-flop delay late at both edges. Every
    // switch closes on the late copy and opens on CLK itself, so the precharge and share
    // switches never overlap.
    logic rise_phase;
    logic fall_phase;
    logic late_low;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) rise_phase <= 1'b0;
        else        rise_phase <= fall_phase;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) fall_phase <= 1'b0;
        else        fall_phase <= ~rise_phase;

    assign late_low = rise_phase ^ fall_phase;

    // decision and gear
    // step_down resets low because the bulk starts at VSS and must first rise.
    logic       step_down;
    logic [4:0] agree;
    logic       reversal;
    logic [4:0] agree_next;

    assign reversal   = HIGH == step_down;
    assign agree_next = reversal ? 5'd0 : (agree == 5'd31 ? 5'd31 : agree + 5'd1);

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) begin
            step_down <= 1'b0;
            agree     <= 5'd0;
            GEAR      <= 1'b1;
        end else begin
            step_down <= ~HIGH;
            agree     <= agree_next;
            GEAR      <= ~reversal & (GEAR | agree_next == 5'd31);
        end

    // frame counter
    logic [3:0] frame;

    always_ff @(negedge CLK or negedge RST_N)
        if (!RST_N) frame <= 4'd0;
        else        frame <= frame + 4'd1;

    // switch controls
    logic high_phase;
    logic low_phase;

    assign high_phase = CLK & ~late_low;
    assign low_phase  = ~CLK & late_low;

    assign PUMP_PRE         = high_phase;
    assign PAIR_TRACK       = low_phase;
    assign PUMP_UP_FINE     = low_phase & ~step_down & ~GEAR;
    assign PUMP_DOWN_FINE   = low_phase & step_down & ~GEAR;
    assign PUMP_UP_COARSE   = low_phase & ~step_down & GEAR;
    assign PUMP_DOWN_COARSE = low_phase & step_down & GEAR;
    assign MID_TRACK        = high_phase & frame == 4'd0;
    assign DIV_EN           = (CLK | ~late_low) & frame == 4'd0;

endmodule
