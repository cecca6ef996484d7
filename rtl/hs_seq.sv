// Column sequencer

module hs_seq (
    input  logic CLK,
    input  logic PD,
    input  logic PGOOD,
    input  logic CS,
    input  logic WE,
    input  logic DOUT,
    input  logic DONE,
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
    logic access_reset_n;
    logic cal_reset_n;
    logic wake_clock;

    logic [1:0] phase;
    logic wake_done;
    logic undecided;
    logic cal_fire;
    logic cal_dout;
    logic side_load;
    logic trim_enable;
    logic trim_side;
    logic trim_step;

    logic fire;
    logic write;
    logic sense;

    // PGOOD comes from the power switch with no relation to CLK, and it
    // releases the reset unsynchronised. A release inside the recovery window
    // of the first wake_clock edge is safe. Only phase and undecided change
    // on that edge, through reset_n and cal_reset_n. Nothing reads undecided
    // in WAIT, and a phase that moves one edge late costs one cycle, which
    // the wake bench's worst-phase release includes. A synchroniser would add
    // its cycles to every wake.
    assign reset_n = ~PD & PGOOD;

    // DONE clears the cycle flops at once and holds them while it stays high,
    // so a late DONE at a rising edge keeps the bit lines precharged.
    assign access_reset_n = reset_n & ~DONE;

    // Calibration flops see DONE only before READY. Later reads would toggle
    // their reset pins every cycle for nothing.
    assign cal_reset_n = reset_n & ~(DONE & ~wake_done);

    // gate wake clock
    // The access flops run on CLK itself. An access clock gate was tried and
    // cost more during reads than it saved while idle.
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

    // calibration sense cycles
    always_ff @(posedge wake_clock or negedge cal_reset_n) begin
        if (!cal_reset_n) cal_fire <= 1'b0;
        else              cal_fire <= phase == PHASE_WAIT || phase == PHASE_CAL1;
    end

    // decision flag
    // DONE clears undecided asynchronously, and the cycle's end samples it.
    // Sampling DONE's level instead would miss every decision, because DONE
    // falls again once the amplifier is restored.
    always_ff @(posedge wake_clock or negedge cal_reset_n) begin
        if (!cal_reset_n) undecided <= 1'b0;
        else              undecided <= phase != PHASE_CAL2;
    end

    // block DOUT after READY
    // Read data would otherwise toggle the calibration logic every cycle.
    sg13g2_nor2b_1 dout_gate (
        .Y  (cal_dout),
        .A  (wake_done),
        .B_N(DOUT)
    );

    // hold CAL1 direction
    // The side latch follows DOUT from DONE in CAL1 to the end of CAL1, so
    // it settles before the enable rises and the trim decode cannot glitch.
    assign side_load = ~undecided & (phase == PHASE_CAL1);

    sg13g2_dlhrq_1 side_latch (
        .Q      (trim_side),
        .D      (cal_dout),
        .GATE   (side_load),
        .RESET_B(reset_n)
    );

    // trim enable and step
    always_ff @(posedge wake_clock or negedge reset_n) begin
        if (!reset_n) begin
            trim_enable <= 1'b0;
            trim_step   <= 1'b0;
        end else if (phase == PHASE_CAL1) begin
            trim_enable <= ~undecided;
        end else if (phase == PHASE_CAL2) begin
            if (trim_enable && !undecided && cal_dout != trim_side)
                trim_step <= 1'b1;
        end
    end

    // access cycle flops
    always_ff @(posedge CLK or negedge access_reset_n) begin
        if (!access_reset_n) begin
            fire  <= 1'b0;
            write <= 1'b0;
        end else begin
            fire  <= wake_done & CS;
            write <= wake_done & CS & WE;
        end
    end

    // sense enable in the low clock phase
    assign sense = ~CLK & ~DONE & (fire | cal_fire);

    // trim decode
    assign TRIM0 = trim_enable & ~trim_side & ~trim_step;
    assign TRIM1 = trim_enable & ~trim_side &  trim_step;
    assign TRIM2 = trim_enable &  trim_side & ~trim_step;
    assign TRIM3 = trim_enable &  trim_side &  trim_step;

    // drive outputs
    // DONE also enters the drivers directly, so the bit lines start to
    // precharge without waiting for the flop reset.
    sg13g2_nor2b_2 preb_driver (.Y(PREB), .A(DONE), .B_N(fire));
    sg13g2_nor2b_2 eqb_driver  (.Y(EQB),  .A(DONE), .B_N(fire));
    sg13g2_nor2b_1 wen_driver  (.Y(WEN),  .A(DONE), .B_N(write));
    sg13g2_buf_2   sae_buffer  (.X(SAE),  .A(sense));
    sg13g2_buf_2   ready_buffer (.X(READY), .A(wake_done));

endmodule
