// Column sequencer

module hs_seq (
    input  logic CLK,
    input  logic PD,
    input  logic PGOOD,
    input  logic CS,
    input  logic WE,
    input  logic DOUT,
    input  logic DONE,
    input  logic TM,
    input  logic TSAE,
    input  logic TEN,
    input  logic TSIDE,
    input  logic TSTEP,
    output logic PREB,
    output logic EQB,
    output logic SAE,
    output logic WEN,
    output logic TRIM0,
    output logic TRIM1,
    output logic TRIM2,
    output logic TRIM3,
    output logic READY
);

    localparam logic [1:0] PHASE_RESET = 2'd0;
    localparam logic [1:0] PHASE_WAIT  = 2'd1;
    localparam logic [1:0] PHASE_CAL1  = 2'd2;
    localparam logic [1:0] PHASE_CAL2  = 2'd3;

    logic reset_n;
    logic cal_reset_n;
    logic slave_reset_n;
    logic wake_clock;

    logic [1:0] phase;
    logic wake_done;
    logic cal_step;
    logic cal_arm;
    logic undecided;
    logic cal_dout;
    logic side_load;
    logic trim_enable;
    logic trim_side;
    logic trim_step;

    logic fire_next;
    logic write_next;
    logic fire;
    logic write;
    logic access_sense;
    logic cal_sense;
    logic test_mode_n;
    logic release_n;
    logic code_enable;
    logic code_side;
    logic code_step;

    // PGOOD comes from the power switch with no relation to CLK, and it
    // releases the reset unsynchronised. A release inside the recovery window
    // of the first wake_clock edge is safe. Only phase changes on that edge,
    // and a phase that moves one edge late costs one cycle, which the wake
    // bench's worst-phase release includes. A synchroniser would add its
    // cycles to every wake. Test mode holds the same reset, so leaving it
    // runs a new wake.
    // Both resets are always_comb, which runs once at time zero after every
    // flop's process has started, so a reset held low from time zero still
    // gives the flops the falling edge in their event lists. A continuous
    // assign gives no such edge, and the flops would stay unknown in
    // simulation until their clock's first edge, or for good with the clock
    // stopped.
    always_comb reset_n = ~PD & PGOOD & ~TM;

    // Calibration flops see DONE only before READY. Each calibration decision
    // is taken in the high clock phase and SAE ends at the falling edge, so
    // DONE is low again a restore time after that edge, well before the
    // decision flag loads at the next rising edge.
    always_comb cal_reset_n = reset_n & ~(DONE & ~wake_done);

    // gate wake clock
    // The access latches run on CLK itself. An access clock gate was tried
    // and cost more during reads than it saved while idle.
    sg13g2_lgcp_1 wake_gate (
        .GCLK(wake_clock),
        .CLK (CLK),
        .GATE(~wake_done)
    );

    // wake steps
    always_ff @(posedge wake_clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= PHASE_RESET;
            wake_done <= 1'b0;
        end else if (phase == PHASE_CAL2) begin
            wake_done <= 1'b1;
        end else begin
            phase <= phase + 2'd1;
        end
    end

    // calibration sense request
    // The arm latch is transparent in the low phase before CAL1 and CAL2 and
    // holds through the high phase, so the calibration SAE follows CLK's
    // rising edge through one gate. A decision clears it. It also re-arms for
    // CAL2 as soon as CAL1's DONE has fallen, with no recovery time to meet.
    assign cal_step = phase == PHASE_WAIT || phase == PHASE_CAL1;

    sg13g2_dllrq_1 cal_arm_latch (
        .Q      (cal_arm),
        .D      (cal_step),
        .GATE_N (wake_clock),
        .RESET_B(cal_reset_n)
    );

    // decision flag
    // Set at the edges that start CAL1 and CAL2 and cleared by the decision.
    // A flag still set where the trim flops read it (CAL1's falling edge, the
    // edge that ends CAL2) marks an undecided step.
    always_ff @(posedge wake_clock or negedge cal_reset_n) begin
        if (!cal_reset_n) undecided <= 1'b0;
        else              undecided <= cal_step;
    end

    // block DOUT after READY
    // Read data would otherwise toggle the calibration logic every cycle.
    sg13g2_nor2b_1 dout_gate (
        .Y  (cal_dout),
        .A  (wake_done),
        .B_N(DOUT)
    );

    // hold CAL1 direction
    // The side latch follows DOUT from CAL1's decision to the end of CAL1,
    // so it has settled when the enable rises at the falling edge and the
    // trim decode cannot glitch.
    assign side_load = ~undecided & (phase == PHASE_CAL1);

    sg13g2_dlhrq_1 side_latch (
        .Q      (trim_side),
        .D      (cal_dout),
        .GATE   (side_load),
        .RESET_B(reset_n)
    );

    // trim enable
    // Taken at the falling edge that ends CAL1's window, so VF and VS have
    // the low phase to settle before CAL2 senses. The gated clock falls once
    // more after READY, in CAL2, where the enable holds.
    always_ff @(negedge wake_clock or negedge reset_n) begin
        if (!reset_n)
            trim_enable <= 1'b0;
        else if (phase == PHASE_CAL1)
            trim_enable <= ~undecided;
    end

    // trim step
    // Taken at the rising edge that ends CAL2, half a cycle after its window,
    // so DOUT has settled behind any DONE that the window let rise.
    always_ff @(posedge wake_clock or negedge reset_n) begin
        if (!reset_n)
            trim_step <= 1'b0;
        else if (phase == PHASE_CAL2 && trim_enable && !undecided && cal_dout != trim_side)
            trim_step <= 1'b1;
    end

    // access cycle latches
    // Each access flop is split into its two latches so that a decision can
    // clear the second one while it is closed in the low phase. It stays
    // cleared once DONE falls, and the high phase, when it is transparent,
    // masks DONE, so a decision that holds DONE past the rising edge never
    // stops the next access from loading, and a cleared latch reopens to its
    // master's value without a glitch.
    assign slave_reset_n = reset_n & ~(DONE & ~CLK);

    sg13g2_dllrq_1 fire_master (
        .Q      (fire_next),
        .D      (wake_done & CS),
        .GATE_N (CLK),
        .RESET_B(reset_n)
    );

    sg13g2_dlhrq_1 fire_slave (
        .Q      (fire),
        .D      (fire_next),
        .GATE   (CLK),
        .RESET_B(slave_reset_n)
    );

    sg13g2_dllrq_1 write_master (
        .Q      (write_next),
        .D      (wake_done & CS & WE),
        .GATE_N (CLK),
        .RESET_B(reset_n)
    );

    sg13g2_dlhrq_1 write_slave (
        .Q      (write),
        .D      (write_next),
        .GATE   (CLK),
        .RESET_B(slave_reset_n)
    );

    // sense enable
    // Calibration senses in the high phase, with the inputs equalized and the
    // code settled since the falling edge before; an access senses in the low
    // phase, once its bit lines have developed. CLK selects between the two in
    // one mux, so SAE follows either clock edge through a single cell. Test
    // mode gives SAE to TSAE in both phases.
    assign access_sense = (fire & ~DONE) | (TM & TSAE);
    assign cal_sense    = (cal_arm & ~DONE) | (TM & TSAE);

    // trim decode
    // Test mode forces a code, which the sequencer's own flops, held in
    // reset, cannot.
    assign code_enable = TM ? TEN : trim_enable;
    assign code_side   = TM ? TSIDE : trim_side;
    assign code_step   = TM ? TSTEP : trim_step;

    assign TRIM0 = code_enable & ~code_side & ~code_step;
    assign TRIM1 = code_enable & ~code_side &  code_step;
    assign TRIM2 = code_enable &  code_side & ~code_step;
    assign TRIM3 = code_enable &  code_side &  code_step;

    // drive outputs
    // DONE also enters the drivers directly, so the bit lines start to
    // precharge without waiting for the latch reset. Test mode releases the
    // bit lines for the tester's differential, through the drivers' other
    // inputs, so DONE still passes one gate.
    assign test_mode_n = ~TM;
    assign release_n   = ~(fire | TM);

    sg13g2_a21oi_2 preb_driver (.Y(PREB), .A1(DONE), .A2(test_mode_n), .B1(release_n));
    sg13g2_a21oi_2 eqb_driver  (.Y(EQB),  .A1(DONE), .A2(test_mode_n), .B1(release_n));
    sg13g2_nor2b_1 wen_driver  (.Y(WEN),  .A(DONE), .B_N(write));
    sg13g2_mux2_2  sae_mux     (.X(SAE),  .A0(access_sense), .A1(cal_sense), .S(CLK));
    sg13g2_buf_2   ready_buffer (.X(READY), .A(wake_done));

endmodule
