`timescale 1ns / 1ps

module tb_bias_ctrl;

    localparam real PERIOD       = 12500.0;
    localparam real CB           = 3.8e-12;  // xcvb 3.6 pF and the n-wells on VB
    localparam real C_FINE_UP    = 25.0e-15;  // xcfu, for the small VDD-VB where VB balances high
    localparam real C_FINE_DOWN  = 10.0e-15;
    localparam real C_COARSE     = 160.0e-15;
    localparam int  SETTLE_MAX   = 160;
    localparam int  AGREE_COARSE = 32;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic LOW = 1'b0;
    logic FRAME_START;
    logic DIV_EN, MID_TRACK, PAIR_TRACK, PUMP_PRE;
    logic PUMP_UP_FINE, PUMP_DOWN_FINE, PUMP_UP_COARSE, PUMP_DOWN_COARSE, GEAR;

    bias_ctrl dut (.*);

    real gain;
    real vb0;
    real tau;
    int  clocks;
    real band;
    real drift;

    function automatic real number_arg(string name);
        string text;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "missing +%s", name);
        if ($sscanf(text, "%f", value) != 1)
            $fatal(1, "garbled +%s=%s", name, text);
        return value;
    endfunction

    initial begin
        gain   = number_arg("gain");
        vb0    = number_arg("vb0");
        tau    = number_arg("tau");
        clocks = int'(number_arg("clocks"));
        band   = number_arg("band");
        drift  = $test$plusargs("drift") ? number_arg("drift") : 0.0;
        if (gain <= 0.0 || vb0 <= 0.0 || vb0 >= 1.0 || tau < 0.0 || clocks < 2 * SETTLE_MAX || band <= 0.0 || drift < 0.0)
            $fatal(1, "argument out of range");
    end

    always #(PERIOD / 2) CLK = ~CLK;

    initial begin
        #1 RST_N = 1'b0;
        #(PERIOD * 0.3) RST_N = 1'b1;
    end

    // sar_logic's frame, whose clock 0 is held by reset and advances at each rising edge
    int frame_clock = 0;

    always @(posedge CLK or negedge RST_N)
        if (!RST_N) frame_clock <= 0;
        else        frame_clock <= #0.2 (frame_clock + 1) % 16;

    assign FRAME_START = frame_clock == 0;

    // replica
    // Units of VDD, with VMID at exactly one half. VREP moves towards its static value with a
    // first-order lag of time constant tau (in us), so a bulk step shows at the next compare only
    // in part when tau is not small against the low phase.
    real vb = 0.0;
    real vrep_start = 1.0;
    real vrep_target = 1.0;
    realtime step_time = 0.0;

    // The balance point wanders by drift (units of VDD a clock) in a triangle of 128 clocks, as
    // the drift of VMID between refreshes moves it on transistors, where VREP follows VMID with
    // about six times the gain that it has from the bulk (45 against 7 at tt on the stand-in).
    real balance = 0.0;
    int  wander = 0;

    function automatic real replica(real bulk);
        real value;
        value = 0.5 - gain * (bulk - balance);
        if (value < 0.0) value = 0.0;
        if (value > 1.0) value = 1.0;
        return value;
    endfunction

    function automatic real vrep_now();
        if (tau == 0.0) return vrep_target;
        return vrep_target + (vrep_start - vrep_target) * $exp(-($realtime - step_time) / (1000.0 * tau));
    endfunction

    task automatic move_bulk(real level, real cap);
        vrep_start  = vrep_now();
        vb          = (CB * vb + cap * level) / (CB + cap);
        vrep_target = replica(vb);
        step_time   = $realtime;
    endtask

    initial begin
        #0 balance = vb0;
        vrep_target = replica(0.0);
    end

    always @(posedge CLK) if (RST_N && drift > 0.0) begin
        wander++;
        balance = vb0 + drift * ((wander % 128) < 64 ? wander % 128 : 128 - wander % 128);
        vrep_start  = vrep_now();
        vrep_target = replica(vb);
        step_time   = $realtime;
    end

    // unknown outputs
    int unknowns = 0;

    always @(posedge CLK) if (RST_N)
        if ($isunknown({DIV_EN, MID_TRACK, PAIR_TRACK, PUMP_PRE, PUMP_UP_FINE, PUMP_DOWN_FINE,
                        PUMP_UP_COARSE, PUMP_DOWN_COARSE, GEAR}))
            unknowns++;

    // pump capacitors
    logic charged_up_fine = 1'b0;
    logic charged_down_fine = 1'b0;
    logic charged_up_coarse = 1'b0;
    logic charged_down_coarse = 1'b0;
    int   uncharged_shares = 0;

    always @(posedge PUMP_PRE) begin
        charged_up_fine <= 1'b1;
        charged_down_fine <= 1'b1;
        charged_up_coarse <= 1'b1;
        charged_down_coarse <= 1'b1;
    end

    always @(posedge PUMP_UP_FINE) if (RST_N) begin
        if (!charged_up_fine) uncharged_shares++;
        else move_bulk(1.0, C_FINE_UP);
        charged_up_fine <= 1'b0;
    end

    always @(posedge PUMP_DOWN_FINE) if (RST_N) begin
        if (!charged_down_fine) uncharged_shares++;
        else move_bulk(0.0, C_FINE_DOWN);
        charged_down_fine <= 1'b0;
    end

    // break before make
    int overlaps = 0;

    always @* if (RST_N) begin
        if (PUMP_PRE + PUMP_UP_FINE + PUMP_DOWN_FINE + PUMP_UP_COARSE + PUMP_DOWN_COARSE > 1)
            overlaps++;
        if (PAIR_TRACK && (PUMP_PRE || MID_TRACK))
            overlaps++;
        if (MID_TRACK && (PUMP_UP_FINE || PUMP_DOWN_FINE || PUMP_UP_COARSE || PUMP_DOWN_COARSE))
            overlaps++;
        if (MID_TRACK && !DIV_EN)
            overlaps++;
    end

    // divider: in fine gear one phase per 16 clocks, in the high phase of frame clock 1; in coarse
    // gear one in the high phase of every clock
    int divider_phases = 0;
    int divider_errors = 0;
    int clock_count = 0;
    bit coarse_clock = 1'b0;
    bit coarse_in_frame = 1'b0;
    bit tracked = 1'b0;

    always @(posedge MID_TRACK) begin
        divider_phases++;
        tracked = 1'b1;
        if (CLK !== 1'b1 || (frame_clock != 1 && !coarse_clock)) divider_errors++;
    end

    always @(posedge CLK) if (RST_N) begin
        clock_count++;
        if (clock_count % 16 == 0) begin
            if (!coarse_in_frame && divider_phases != 1) divider_errors++;
            divider_phases = 0;
            coarse_in_frame = 1'b0;
        end
        coarse_clock = GEAR;
        coarse_in_frame |= GEAR;
        tracked = 1'b0;
    end

    always @(negedge CLK) if (RST_N && clock_count > 0 && coarse_clock && !tracked) divider_errors++;

    // decisions
    int  decisions = 0;
    int  run = 0;
    logic last_decision;
    bit  reversed = 1'b0;
    int  up_steps_before_reversal = 0;
    int  coarse_violations = 0;
    int  coarse_steps_after_reversal = 0;
    int  coarse_in_window = 0;
    int  longest_run = 0;

    always @(posedge PUMP_UP_COARSE or posedge PUMP_DOWN_COARSE) if (RST_N) begin
        if (reversed) begin
            coarse_steps_after_reversal++;
            if (run < AGREE_COARSE) coarse_violations++;
            if (decisions > clocks - SETTLE_MAX) coarse_in_window++;
        end else if (PUMP_UP_COARSE) begin
            up_steps_before_reversal++;
        end
        if (PUMP_UP_COARSE) begin
            if (!charged_up_coarse) uncharged_shares++;
            else move_bulk(1.0, C_COARSE);
            charged_up_coarse <= 1'b0;
        end else begin
            if (!charged_down_coarse) uncharged_shares++;
            else move_bulk(0.0, C_COARSE);
            charged_down_coarse <= 1'b0;
        end
    end

    always @(negedge CLK) if (RST_N) begin
        if (decisions > 0 && LOW != last_decision) begin
            reversed = 1'b1;
            run = 1;
        end else begin
            run++;
        end
        if (decisions > clocks - SETTLE_MAX && run > longest_run) longest_run = run;
        last_decision = LOW;
        decisions++;
    end

    // bias comparator
    // The pair holds VREP from the end of the track phase, and the decision arrives within the
    // precharge phase that follows.
    real sampled = 1.0;
    int  compare = 0;
    int  last_outside = 0;
    real worst = 0.0;
    real vb_low = 1.0;
    real vb_high = 0.0;
    real error;

    always @(negedge PAIR_TRACK) if (RST_N) sampled = vrep_now();

    always @(posedge PUMP_PRE) if (RST_N) begin
        compare++;
        error = sampled > 0.5 ? sampled - 0.5 : 0.5 - sampled;
        if (error > band) last_outside = compare;
        if (compare > clocks - SETTLE_MAX) begin
            if (error > worst) worst = error;
            if (vb < vb_low) vb_low = vb;
            if (vb > vb_high) vb_high = vb;
        end
        #(PERIOD / 8) LOW = sampled < 0.5;
    end

    // summary
    initial begin
        bit failed;
        wait (RST_N);
        repeat (clocks) @(posedge CLK);
        #(PERIOD / 4);
        failed = last_outside > SETTLE_MAX || overlaps != 0 || uncharged_shares != 0 || unknowns != 0
                 || coarse_violations != 0 || divider_errors != 0 || !reversed;
        $display("gain = %0.3f", gain);
        $display("vb0 = %0.3f", vb0);
        $display("tau_us = %0.3f", tau);
        $display("drift = %0.5f", drift);
        $display("settle_clocks = %0d", last_outside);
        $display("worst_error_pct = %0.3f", 100.0 * worst);
        $display("final_vb = %0.5f", vb);
        $display("vb_swing_pct = %0.3f", 100.0 * (vb_high - vb_low));
        $display("longest_run = %0d", longest_run);
        $display("coarse_in_window = %0d", coarse_in_window);
        $display("up_steps_before_reversal = %0d", up_steps_before_reversal);
        $display("coarse_steps_after_reversal = %0d", coarse_steps_after_reversal);
        $display("coarse_violations = %0d", coarse_violations);
        $display("overlaps = %0d", overlaps);
        $display("uncharged_shares = %0d", uncharged_shares);
        $display("divider_errors = %0d", divider_errors);
        $display("unknown_outputs = %0d", unknowns);
        if (failed) $fatal(1, "result = FAIL");
        $display("result = PASS");
        $finish;
    end

endmodule
