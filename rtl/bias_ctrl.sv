module bias_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic FRAME_START,
    input  logic LOW,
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

    // clock tree
    logic clock;
    logic clock_n;

    sg13g2_buf_1 clock_buffer (.A(CLK), .X(clock));
    sg13g2_inv_1 clock_inverter (.A(clock), .Y(clock_n));

    // phase generator
    // Cross-coupled NOR gates with a delay cell in each feedback path. Each phase rises only
    // after the other phase has fallen and its delay has passed, so a precharge switch and a
    // share switch never conduct together.
    logic precharge;
    logic share;
    logic precharge_late;
    logic share_late;

    sg13g2_nor2_1 precharge_gate (.A(clock_n), .B(share_late), .Y(precharge));
    sg13g2_nor2_1 share_gate (.A(clock), .B(precharge_late), .Y(share));
    sg13g2_dlygate4sd1_1 precharge_delay (.A(precharge), .X(precharge_late));
    sg13g2_dlygate4sd1_1 share_delay (.A(share), .X(share_late));

    // frame start
    // FRAME_START is high through clock 0 of sar_logic's frame. Taken at the falling edge that ends
    // clock 0, it places the divider phase in the precharge phase of clock 1 and the gear check
    // on that edge. The register holds the complement, so that reset opens a divider phase at the
    // first precharge.
    logic frame_end;
    logic divider_phase;
    logic divider_wait;

    assign frame_end = FRAME_START;

    sg13g2_dfrbp_1 frame_register (.CLK(clock_n), .RESET_B(RST_N), .D(~FRAME_START), .Q(divider_wait),
                                   .Q_N(divider_phase));

    // decision input
    // The shifter's output stage is sized for one gate input and its edges are slow, so one
    // buffer takes LOW and only that buffer conducts through the edge.
    logic low_decision;

    sg13g2_buf_1 low_buffer (.A(LOW), .X(low_decision));

    // decision and gear
    // LOW says that VREP was below VMID, so VB steps down. It crosses a level shifter whose output
    // is 0 while VDD ramps, which reads as a step up and agrees with the reset state, so the loop
    // climbs from VSS in coarse gear and its first reversal is a real one. The coarse gear returns
    // when a whole frame of 16 decisions and the frame before it held no reversal, so at least 32
    // agreeing decisions precede it (at most 47).
    logic step_down;
    logic step_up;
    logic fine;
    logic reversal;
    logic reversed;
    logic quiet;
    logic quiet_now;

    assign reversal  = low_decision != step_down;
    assign quiet_now = ~reversed & ~reversal;

    sg13g2_dfrbp_1 step_register (.CLK(clock_n), .RESET_B(RST_N), .D(low_decision), .Q(step_down), .Q_N(step_up));
    sg13g2_dfrbp_1 gear_register (.CLK(clock_n), .RESET_B(RST_N), .Q(fine), .Q_N(GEAR),
                                  .D(reversal | (fine & ~(frame_end & quiet_now & quiet))));

    always_ff @(posedge clock_n or negedge RST_N)
        if (!RST_N) begin
            reversed <= 1'b0;
            quiet    <= 1'b0;
        end else if (frame_end) begin
            reversed <= 1'b0;
            quiet    <= quiet_now;
        end else begin
            reversed <= reversed | reversal;
        end

    // switch controls
    // Each select comes straight from a flip-flop that changes at the falling edge, a delay
    // cell before the share phase begins. divider_phase changes while the precharge phase is low.
    // The divider is on for the whole divider clock, so TAP has left its floating level and settled
    // before MID_TRACK joins it to VMID, and it still holds TAP when MID_TRACK opens.
    // In coarse gear the divider stays on and MID_TRACK follows every precharge phase. VMID starts
    // from VSS on its 8 pF hold, and with one refresh a frame it came within 0.4 mV of VDD/2 only
    // after five frames at ss_cold; every millivolt it still had to go moved the replica's balance
    // by about 10 mV of VB, so the fine gear chased a moving target through the first millisecond
    // (doc/notes/vmid-slow-at-start-up.md). GEAR, like divider_phase, changes at the falling edge.
    logic divider_on;

    sg13g2_or2_1 divider_gate (.A(divider_phase), .B(GEAR), .X(divider_on));

    assign DIV_EN = divider_on;
    assign PUMP_PRE   = precharge;
    assign PAIR_TRACK = share;

    sg13g2_and3_1 up_fine_gate (.A(share), .B(step_up), .C(fine), .X(PUMP_UP_FINE));
    sg13g2_and3_1 down_fine_gate (.A(share), .B(step_down), .C(fine), .X(PUMP_DOWN_FINE));
    sg13g2_and3_1 up_coarse_gate (.A(share), .B(step_up), .C(GEAR), .X(PUMP_UP_COARSE));
    sg13g2_and3_1 down_coarse_gate (.A(share), .B(step_down), .C(GEAR), .X(PUMP_DOWN_COARSE));
    sg13g2_and2_1 mid_gate (.A(precharge), .B(divider_on), .X(MID_TRACK));

endmodule
