`timescale 1ns / 1ps

module tb_bias_ctrl;

    localparam real PERIOD      = 12500.0;
    localparam real CB          = 2.0e-12;
    localparam real C_FINE      = 5.0e-15;
    localparam real C_COARSE    = 80.0e-15;
    localparam int  SETTLE_MAX  = 160;
    localparam int  AGREE_COARSE = 32;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic HIGH = 1'b0;
    logic DIV_EN, MID_TRACK, PAIR_TRACK, PUMP_PRE;
    logic PUMP_UP_FINE, PUMP_DOWN_FINE, PUMP_UP_COARSE, PUMP_DOWN_COARSE, GEAR;

    bias_ctrl dut (.*);

    real gain;
    real vb0;
    int  clocks;
    real band;

    // the real-number replica works in units of VDD, with VMID at exactly one half
    real vb = 0.0;
    real vrep;

    function automatic real replica(real bulk);
        real value;
        value = 0.5 - gain * (bulk - vb0);
        if (value < 0.0) value = 0.0;
        if (value > 1.0) value = 1.0;
        return value;
    endfunction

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
        clocks = int'(number_arg("clocks"));
        band   = number_arg("band");
        if (gain <= 0.0 || vb0 <= 0.0 || vb0 >= 1.0 || clocks < 2 * SETTLE_MAX || band <= 0.0)
            $fatal(1, "argument out of range");
    end

    always #(PERIOD / 2) CLK = ~CLK;

    initial begin
        #1 RST_N = 1'b0;
        #(PERIOD * 0.3) RST_N = 1'b1;
    end

    // unknown outputs
    int unknowns = 0;

    always @(posedge CLK) if (RST_N)
        if ($isunknown({DIV_EN, MID_TRACK, PAIR_TRACK, PUMP_PRE, PUMP_UP_FINE, PUMP_DOWN_FINE,
                        PUMP_UP_COARSE, PUMP_DOWN_COARSE, GEAR}))
            unknowns++;

    // pump capacitors
    logic charged_up_fine, charged_down_fine, charged_up_coarse, charged_down_coarse;
    int   overlaps = 0;
    int   uncharged_shares = 0;

    initial begin
        charged_up_fine = 1'b0;
        charged_down_fine = 1'b0;
        charged_up_coarse = 1'b0;
        charged_down_coarse = 1'b0;
    end

    always @(posedge PUMP_PRE) begin
        charged_up_fine <= 1'b1;
        charged_down_fine <= 1'b1;
        charged_up_coarse <= 1'b1;
        charged_down_coarse <= 1'b1;
    end

    function automatic real share(real bulk, real cap, real level);
        return (CB * bulk + cap * level) / (CB + cap);
    endfunction

    always @(posedge PUMP_UP_FINE) begin
        if (!charged_up_fine) uncharged_shares++;
        else vb = share(vb, C_FINE, 1.0);
        charged_up_fine <= 1'b0;
    end

    always @(posedge PUMP_DOWN_FINE) begin
        if (!charged_down_fine) uncharged_shares++;
        else vb = share(vb, C_FINE, 0.0);
        charged_down_fine <= 1'b0;
    end

    // break before make
    always @* begin
        if (RST_N && (PUMP_PRE + PUMP_UP_FINE + PUMP_DOWN_FINE + PUMP_UP_COARSE + PUMP_DOWN_COARSE > 1))
            overlaps++;
        if (PAIR_TRACK && PUMP_PRE)
            overlaps++;
    end

    // decisions
    int  decisions = 0;
    int  run = 0;
    logic last_decision;
    bit  reversed = 1'b0;
    int  up_steps_before_reversal = 0;
    int  coarse_violations = 0;
    int  coarse_steps_after_reversal = 0;

    always @(posedge PUMP_UP_COARSE or posedge PUMP_DOWN_COARSE) begin
        if (reversed) begin
            coarse_steps_after_reversal++;
            if (run < AGREE_COARSE) coarse_violations++;
        end else if (PUMP_UP_COARSE) begin
            up_steps_before_reversal++;
        end
        if (PUMP_UP_COARSE) begin
            if (!charged_up_coarse) uncharged_shares++;
            else vb = share(vb, C_COARSE, 1.0);
            charged_up_coarse <= 1'b0;
        end else begin
            if (!charged_down_coarse) uncharged_shares++;
            else vb = share(vb, C_COARSE, 0.0);
            charged_down_coarse <= 1'b0;
        end
    end

    always @(negedge CLK) if (RST_N) begin
        if (decisions > 0 && HIGH != last_decision) begin
            reversed = 1'b1;
            run = 1;
        end else begin
            run++;
        end
        last_decision = HIGH;
        decisions++;
    end

    // bias comparator
    // VREP is sampled at each compare and the decision arrives within the high phase.
    int  compare = 0;
    int  last_outside = 0;
    real worst = 0.0;
    real error;

    always @(posedge PUMP_PRE) begin
        vrep = replica(vb);
        compare++;
        error = vrep > 0.5 ? vrep - 0.5 : 0.5 - vrep;
        if (error > band) last_outside = compare;
        if (compare > clocks - SETTLE_MAX && error > worst) worst = error;
        #(PERIOD / 8) HIGH = vrep > 0.5;
    end

    // summary
    initial begin
        bit failed;
        wait (RST_N);
        repeat (clocks) @(posedge CLK);
        #(PERIOD / 4);
        failed = last_outside > SETTLE_MAX || overlaps != 0 || uncharged_shares != 0 || unknowns != 0
                 || coarse_violations != 0 || !reversed;
        $display("gain = %0.3f", gain);
        $display("vb0 = %0.3f", vb0);
        $display("settle_clocks = %0d", last_outside);
        $display("worst_error_pct = %0.3f", 100.0 * worst);
        $display("final_vb = %0.5f", vb);
        $display("up_steps_before_reversal = %0d", up_steps_before_reversal);
        $display("coarse_steps_after_reversal = %0d", coarse_steps_after_reversal);
        $display("coarse_violations = %0d", coarse_violations);
        $display("overlaps = %0d", overlaps);
        $display("uncharged_shares = %0d", uncharged_shares);
        $display("unknown_outputs = %0d", unknowns);
        if (failed) $fatal(1, "result = FAIL");
        $display("result = PASS");
        $finish;
    end

endmodule
