// Sequencer bench around the sense-amplifier model

`timescale 1ns / 1ps

module hs_logic_bench;

    parameter integer MIN_CHECKS = 2000;
    parameter integer WATCHDOG_CYCLES = 4000;
    parameter integer FAILURE_LINES = 40;

    // PD fall to PGOOD rise, as the power switch gives at typical, and PD rise to PGOOD fall
    parameter integer PGOOD_RISE_PS = 11000;
    parameter integer PGOOD_FALL_PS = 500;

    // model timing at ss_cold: the extracted core on the offset deck
    parameter real SLOW_DELAY_NS = 0.646;
    parameter real SLOW_TAU_NS = 0.12;
    parameter real SLOW_RESTORE_NS = 0.90;

    // SAE reaches the slow amplifier this late, so a decision can still resolve just after the
    // edge that ends its window. CLK to SAE through the sense gate took 0.381 ns (rising) and
    // 0.384 ns (falling) at ss_cold in a scratch deck of the synthesised netlist driving the core.
    parameter integer SLOW_SAE_DELAY_PS = 380;

    localparam integer PERIOD_PS = 5000;
    localparam integer HALF_PS = PERIOD_PS / 2;
    localparam integer CASES = 42;

    // bit-line differential of a read and of a write
    localparam real READ_MV = 60.0;
    localparam real WRITE_MV = 600.0;

    localparam logic [3:0] CLEAR = 4'b0000;
    localparam logic [3:0] F_M = 4'b0001;
    localparam logic [3:0] F_N = 4'b0010;
    localparam logic [3:0] S_M = 4'b0100;
    localparam logic [3:0] S_N = 4'b1000;

    localparam integer IDLE = 0;
    localparam integer READ = 1;
    localparam integer WRITE = 2;

    localparam integer WAIT_CYCLE = 0;
    localparam integer CAL1_CYCLE = 1;
    localparam integer CAL2_CYCLE = 2;
    localparam integer READ_CYCLE = 3;

    // logged events
    localparam integer SAE_RISE = 0;
    localparam integer SAE_FALL = 1;
    localparam integer SAE_CODE = 2;
    localparam integer DONE_RISE = 3;
    localparam integer DONE_FALL = 4;
    localparam integer DONE_AT_EDGE = 5;
    localparam integer PREB_RISE = 6;
    localparam integer EQB_RISE = 7;
    localparam integer WEN_RISE = 8;
    localparam integer READY_RISE = 9;
    localparam integer REQUEST_AT_FALL = 10;
    localparam integer CODE_CHANGE = 11;
    localparam integer LOG_SIZE = 1024;

    logic CLK = 1'b0;
    logic PD, PGOOD;
    logic CS = 1'b0;
    logic WE = 1'b0;
    logic TM = 1'b0;
    logic TSAE = 1'b0;
    logic TEN = 1'b0;
    logic TSIDE = 1'b0;
    logic TSTEP = 1'b0;
    logic PREB, EQB, SAE, WEN, READY, DOUT, DONE;
    logic [3:0] trim;
    real offset_mv = 0.0;
    real differential_mv = 0.0;

    hs_seq sequencer (
        .CLK(CLK), .PD(PD), .PGOOD(PGOOD), .CS(CS), .WE(WE), .DOUT(DOUT), .DONE(DONE),
        .TM(TM), .TSAE(TSAE), .TEN(TEN), .TSIDE(TSIDE), .TSTEP(TSTEP),
        .PREB(PREB), .EQB(EQB), .SAE(SAE), .WEN(WEN),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .READY(READY)
    );

    // amplifier at its default timing, and at ss_cold behind the SAE delay
    // Each case picks one before its wake, while PGOOD holds both isolated.
    bit slow = 1'b0;
    logic slow_sae;
    logic typical_dout, typical_done, slow_dout, slow_done;

    hs_sense_model typical_amplifier (
        .PGOOD(PGOOD), .PREB(PREB), .EQB(EQB), .SAE(SAE),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]),
        .differential_mv(differential_mv), .offset_mv(offset_mv), .DOUT(typical_dout), .DONE(typical_done)
    );

    hs_sense_model #(
        .DELAY_NS(SLOW_DELAY_NS), .TAU_NS(SLOW_TAU_NS), .RESTORE_NS(SLOW_RESTORE_NS)
    ) slow_amplifier (
        .PGOOD(PGOOD), .PREB(PREB), .EQB(EQB), .SAE(slow_sae),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]),
        .differential_mv(differential_mv), .offset_mv(offset_mv), .DOUT(slow_dout), .DONE(slow_done)
    );

    always @(SAE) slow_sae <= #(SLOW_SAE_DELAY_PS / 1000.0) SAE;

    assign DOUT = slow ? slow_dout : typical_dout;
    assign DONE = slow ? slow_done : typical_done;

    always #(HALF_PS / 1000.0) CLK = ~CLK;

    integer log_kind [0:LOG_SIZE-1];
    integer log_ps [0:LOG_SIZE-1];
    real log_value [0:LOG_SIZE-1];
    integer log_count = 0;

    integer checks = 0;
    integer failures = 0;
    integer cases_done = 0;
    integer reads = 0;
    integer writes = 0;
    integer idle_cycles = 0;
    integer edges = 0;
    integer access_cycle = -1;
    integer write_cycle = -1;
    integer done_edge_cycle = -1;
    integer settle_ps = 4000;
    integer sae_rise_ps = 0;
    integer done_fall_ps = -1;
    integer tm_fall_ps = -1;
    bit watching = 1'b0;
    bit hold_ready = 1'b0;
    logic [3:0] held_code = CLEAR;
    string case_name = "start";

    // time and cycles in ps
    function automatic integer now_ps();
        return $rtoi($realtime * 1000.0 + 0.5);
    endfunction

    function automatic integer edge_ps(input integer cycle);
        return HALF_PS + cycle * PERIOD_PS;
    endfunction

    function automatic integer cycle_of(input integer ps);
        return ps < HALF_PS ? -1 : (ps - HALF_PS) / PERIOD_PS;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real trimmed_offset();
        return slow ? slow_amplifier.trimmed_offset_mv : typical_amplifier.trimmed_offset_mv;
    endfunction

    // overdrive that the slow amplifier resolves at_ps after the sequencer raises SAE
    function automatic real overdrive_resolving_at(input integer at_ps);
        return slow_amplifier.REFERENCE_MV
               * $exp(-((at_ps - SLOW_SAE_DELAY_PS) / 1000.0 - SLOW_DELAY_NS) / SLOW_TAU_NS);
    endfunction

    task automatic wait_until(input integer ps);
        integer now;
        now = now_ps();
        if (ps > now) #((ps - now) / 1000.0);
    endtask

    // move to settle_ps into a cycle, after DONE and before the next edge
    task automatic align();
        integer cycle;
        cycle = cycle_of(now_ps());
        if (now_ps() > edge_ps(cycle) + settle_ps) cycle++;
        wait_until(edge_ps(cycle) + settle_ps);
    endtask

    // count one check
    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            if (failures <= FAILURE_LINES)
                $display("logic bench: FAIL %s: %s (%0d ps)", case_name, what, now_ps());
        end
    endtask

    // event log
    task automatic note(input integer kind, input real value);
        if (log_count < LOG_SIZE) begin
            log_kind[log_count] = kind;
            log_ps[log_count] = now_ps();
            log_value[log_count] = value;
        end
        log_count++;
    endtask

    function automatic integer count(input integer kind, input integer first_cycle, input integer last_cycle);
        integer i, found;
        found = 0;
        for (i = 0; i < log_count && i < LOG_SIZE; i++)
            if (log_kind[i] == kind && cycle_of(log_ps[i]) >= first_cycle && cycle_of(log_ps[i]) <= last_cycle)
                found++;
        return found;
    endfunction

    // events of a kind logged from first_ps to last_ps
    function automatic integer count_between(input integer kind, input integer first_ps, input integer last_ps);
        integer i, found;
        found = 0;
        for (i = 0; i < log_count && i < LOG_SIZE; i++)
            if (log_kind[i] == kind && log_ps[i] >= first_ps && log_ps[i] <= last_ps) found++;
        return found;
    endfunction

    function automatic integer first_ps(input integer kind, input integer cycle);
        integer i;
        for (i = 0; i < log_count && i < LOG_SIZE; i++)
            if (log_kind[i] == kind && (cycle < 0 || cycle_of(log_ps[i]) == cycle)) return log_ps[i];
        return -1;
    endfunction

    function automatic real first_value(input integer kind, input integer cycle);
        integer i;
        for (i = 0; i < log_count && i < LOG_SIZE; i++)
            if (log_kind[i] == kind && cycle_of(log_ps[i]) == cycle) return log_value[i];
        return -1e9;
    endfunction

    function automatic string pick(input bit condition, input string chosen, input string other);
        if (condition) return chosen;
        return other;
    endfunction

    function automatic logic [3:0] large_step_of(input logic [3:0] code);
        if (code == F_M || code == F_N) return F_M;
        if (code == S_M || code == S_N) return S_M;
        return CLEAR;
    endfunction

    function automatic bit released_in(input integer at_ps, input integer cycle);
        return cycle >= 0 && cycle_of(at_ps) == cycle && DONE === 1'b0
               && (at_ps == edge_ps(cycle) || (at_ps == done_fall_ps && at_ps < edge_ps(cycle) + HALF_PS));
    endfunction

    // output monitors
    always @(posedge SAE) if (watching) begin
        sae_rise_ps = now_ps();
        note(SAE_RISE, trimmed_offset());
        note(SAE_CODE, trim);
        if (TM === 1'b1) begin
            check(TSAE === 1'b1, "SAE in test mode only from TSAE");
        end else if (READY === 1'b1) begin
            check(CLK === 1'b0 && now_ps() % PERIOD_PS == 0, "access SAE at a falling edge");
            check(PREB === 1'b1 && EQB === 1'b1 && cycle_of(now_ps()) == access_cycle,
                  "SAE after READY only in an access cycle, with the bit lines released");
        end else begin
            check(CLK === 1'b1 && now_ps() == edge_ps(cycle_of(now_ps())), "calibration SAE at a rising edge");
            check(PREB === 1'b0 && EQB === 1'b0 && WEN === 1'b0, "calibration SAE with the inputs equalized");
        end
    end

    always @(negedge SAE) if (watching) begin
        note(SAE_FALL, 0.0);
        if (TM !== 1'b1)
            check(now_ps() <= (sae_rise_ps / HALF_PS + 1) * HALF_PS, "SAE ends by the clock edge that ends its phase");
    end

    // The model sets its DOUT before its DONE, so DOUT is read inside the model.
    always @(posedge DONE) if (watching)
        note(DONE_RISE, (slow ? slow_amplifier.DOUT : typical_amplifier.DOUT) === 1'b1 ? 1.0 : 0.0);

    always @(negedge DONE) begin
        done_fall_ps = now_ps();
        if (watching) note(DONE_FALL, 0.0);
    end

    always @(posedge READY) if (watching) note(READY_RISE, 0.0);

    // Releases are judged a picosecond late, once the edge monitor and the DONE monitor have run.
    always @(posedge PREB) if (watching) begin
        integer at_ps;
        at_ps = now_ps();
        note(PREB_RISE, 0.0);
        #0.001;
        if (TM !== 1'b1) check(released_in(at_ps, access_cycle), "PREB released in an access cycle, at its edge or as DONE falls");
    end

    always @(posedge EQB) if (watching) begin
        integer at_ps;
        at_ps = now_ps();
        note(EQB_RISE, 0.0);
        #0.001;
        if (TM !== 1'b1) check(released_in(at_ps, access_cycle), "EQB released in an access cycle, at its edge or as DONE falls");
    end

    always @(posedge WEN) if (watching) begin
        integer at_ps;
        at_ps = now_ps();
        note(WEN_RISE, 0.0);
        #0.001;
        check(released_in(at_ps, write_cycle), "WEN only in a write cycle, at its edge or as DONE falls");
    end

    always @(negedge READY) if (watching) check(!hold_ready, "READY held through accesses");

    // trim code
    // Out of reset the code moves only at CAL1's falling edge before READY, at the
    // rising edge that ends CAL2, or to CLEAR as test mode ends. A reset clears the side latch and the flops in no set
    // order, so the decode may pass through another code for no time on its way to CLEAR.
    always @(trim) if (watching) begin
        note(CODE_CHANGE, trim);
        check($countones(trim) <= 1, $sformatf("at most one trim bit (%b)", trim));
        if (PD === 1'b0 && PGOOD === 1'b1 && TM === 1'b0)
            check((CLK === 1'b0 && now_ps() % PERIOD_PS == 0 && READY !== 1'b1) || (CLK === 1'b1 && now_ps() % PERIOD_PS == HALF_PS)
                  || (trim === CLEAR && now_ps() == tm_fall_ps),
                  $sformatf("code %b set only at a clock edge of the wake", trim));
    end

    // rising-edge monitor
    // It runs before the edge's flops update, so it sees what they sample. An
    // XOR reduction finds unknown outputs, because $isunknown in Icarus 13
    // can return 1 for a concatenation of known bits.
    always @(posedge CLK) begin
        edges++;
        if (watching) begin
            access_cycle = READY === 1'b1 && CS === 1'b1 ? cycle_of(now_ps()) : -1;
            write_cycle = access_cycle >= 0 && WE === 1'b1 ? access_cycle : -1;
            if (DONE === 1'b1) note(DONE_AT_EDGE, 0.0);
            check(DONE === 1'b0 || cycle_of(now_ps()) == done_edge_cycle, "DONE low at each rising edge");
            if (TM !== 1'b1)
                check(PREB === 1'b0 && EQB === 1'b0 && WEN === 1'b0, "PREB, EQB and WEN low at each rising edge");
            check(^{PREB, EQB, SAE, WEN, trim, READY} !== 1'bx, "outputs known");
        end
        if (edges >= WATCHDOG_CYCLES) begin
            check(1'b0, $sformatf("watchdog: %0d cycles without finishing", edges));
            report();
        end
    end

    // falling-edge monitor
    // The trim flops take the decision flag at this edge; a flag still set is an uncounted decision.
    always @(negedge CLK) if (watching && READY !== 1'b1 && TM !== 1'b1)
        note(REQUEST_AT_FALL, sequencer.undecided === 1'b1 ? 1.0 : sequencer.undecided === 1'b0 ? 0.0 : -1.0);

    // print the figures and stop
    task automatic report();
        check(cases_done == CASES, $sformatf("%0d of %0d cases ran", cases_done, CASES));
        check(checks >= MIN_CHECKS, $sformatf("%0d checks made, at least %0d expected", checks, MIN_CHECKS));
        $display("logic bench: %0d cases, %0d cycles", cases_done, edges);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish(0);
    endtask

    // power down and start a case
    task automatic power_down();
        hold_ready = 1'b0;
        CS = 1'b0;
        WE = 1'b0;
        PD = 1'b1;
        #(PGOOD_FALL_PS / 1000.0) PGOOD = 1'b0;
    endtask

    task automatic begin_case(input string name, input bit slow_timing);
        case_name = name;
        if (PD !== 1'b1 || PGOOD !== 1'b0) power_down();
        repeat (2) @(posedge CLK);
        #1;
        check(READY === 1'b0 && trim === CLEAR, "power-down clears READY and the code");
        slow = slow_timing;
        settle_ps = slow_timing ? 4900 : 4000;
        done_edge_cycle = -1;
        log_count = 0;
    endtask

    task automatic end_case();
        check(log_count <= LOG_SIZE, "event log large enough");
        cases_done++;
        power_down();
    endtask

    // release PD, then PGOOD at at_ps as the power switch gives it
    task automatic release_pgood(input integer at_ps);
        wait_until(at_ps - PGOOD_RISE_PS);
        PD = 1'b0;
        wait_until(at_ps);
        PGOOD = 1'b1;
    endtask

    // release with PGOOD in the high clock phase
    task automatic release_between_edges(output integer at_ps);
        at_ps = edge_ps(cycle_of(now_ps()) + 3) + 2000;
        release_pgood(at_ps);
    endtask

    // judge a wake
    // capture is the edge that took the sequence out of RESET: the first edge
    // after the release, or either of two when the release falls on an edge.
    // counted holds the decisions that rose before their falling edge, and
    // pulsed those that raised DONE at all, CAL1 in bit 0.
    task automatic expect_wake(input integer release_ps, input logic [3:0] code, input logic [1:0] counted,
                               input logic [1:0] pulsed, output integer capture);
        integer first, last, ready_ps, cycle, calibration, fall_ps, rise_ps, i, stray;
        logic [3:0] seen, sensed;
        first = (release_ps - HALF_PS + PERIOD_PS - 1) / PERIOD_PS;
        last = edge_ps(first) == release_ps ? first + 1 : first;
        wait_until(edge_ps(last + 3) + 100);

        // READY three edges after the capture
        ready_ps = first_ps(READY_RISE, -1);
        capture = ready_ps < 0 ? first : cycle_of(ready_ps) - 3;
        check(READY === 1'b1 && count(READY_RISE, 0, last + 3) == 1, "READY rises once and stays high");
        check(ready_ps == edge_ps(capture + 3) && capture >= first && capture <= last,
              $sformatf("READY at edge %0d, release before edge %0d", cycle_of(ready_ps), first));

        // WAIT, then one SAE in the high phase of each of CAL1 and CAL2
        check(count(SAE_RISE, 0, capture) == 0, "no SAE before CAL1");
        for (calibration = 0; calibration < 2; calibration++) begin
            cycle = capture + 1 + calibration;
            fall_ps = edge_ps(cycle) + HALF_PS;
            check(count(SAE_RISE, cycle, cycle) == 1 && first_ps(SAE_RISE, cycle) == edge_ps(cycle),
                  $sformatf("one SAE in CAL%0d, at its rising edge", calibration + 1));
            check(first_ps(SAE_FALL, cycle) > edge_ps(cycle) && first_ps(SAE_FALL, cycle) <= fall_ps,
                  $sformatf("SAE of CAL%0d ends by its falling edge", calibration + 1));
            check(count(DONE_RISE, cycle, cycle) == pulsed[calibration] && count(DONE_FALL, cycle, cycle) == pulsed[calibration],
                  $sformatf("DONE pulses %0d times in CAL%0d", pulsed[calibration], calibration + 1));
            rise_ps = first_ps(DONE_RISE, cycle);
            // CAL1 counts a DONE before its falling edge; CAL2 one before the edge that ends it
            if (pulsed[calibration] && calibration == 0)
                check(counted[calibration] ? rise_ps < fall_ps : rise_ps > fall_ps,
                      $sformatf("DONE of CAL1 %s its falling edge", pick(counted[calibration], "before", "after")));
            if (pulsed[calibration] && calibration == 1 && counted[0])
                check(counted[calibration] == (rise_ps < edge_ps(cycle + 1)), "DONE of CAL2 counted when it rose before the edge that ends CAL2");
            if (calibration == 0 || rise_ps < fall_ps)
                check(first_value(REQUEST_AT_FALL, cycle) == (counted[calibration] ? 0.0 : 1.0),
                      $sformatf("CAL%0d flag %s at its falling edge", calibration + 1, pick(counted[calibration], "cleared", "still set")));
        end

        // check the code each decision sees, and that it moves only at CAL1's falling edge and at the edge that ends CAL2
        check(first_value(SAE_CODE, capture + 1) == CLEAR, "CAL1 senses with the code clear");
        seen = counted[0] ? large_step_of(code) : CLEAR;
        sensed = $rtoi(first_value(SAE_CODE, capture + 2));
        check(first_value(SAE_CODE, capture + 2) == seen, $sformatf("CAL2 senses with code %b, %b expected", sensed, seen));
        check((count_between(CODE_CHANGE, edge_ps(capture + 1) + HALF_PS, edge_ps(capture + 1) + HALF_PS) > 0) == counted[0],
              $sformatf("code %s at the falling edge of CAL1", pick(counted[0], "set", "unchanged")));
        check((count_between(CODE_CHANGE, edge_ps(capture + 3), edge_ps(capture + 3)) > 0) == (code == F_N || code == S_N),
              $sformatf("step %s at the edge that ends CAL2", pick(code == F_N || code == S_N, "taken", "unchanged")));
        stray = 0;
        for (i = 0; i < log_count && i < LOG_SIZE; i++)
            if (log_kind[i] == CODE_CHANGE && log_ps[i] > release_ps && log_ps[i] != edge_ps(capture + 1) + HALF_PS
                && log_ps[i] != edge_ps(capture + 3))
                stray++;
        check(stray == 0, $sformatf("%0d code changes away from CAL1's falling edge and the edge that ends CAL2", stray));

        check(count(SAE_RISE, capture + 3, capture + 3) == 0, "no SAE at the READY edge");
        check(count(PREB_RISE, 0, capture + 3) == 0 && count(EQB_RISE, 0, capture + 3) == 0 && count(WEN_RISE, 0, capture + 3) == 0,
              "bit lines equalized and no write during the wake");
        check(trim === code, $sformatf("code %b after READY, %b expected", trim, code));
        held_code = trim;
    endtask

    function automatic string access_name(input integer kind);
        if (kind == WRITE) return "write";
        if (kind == READ) return "read";
        return "idle cycle";
    endfunction

    // one cycle after READY
    task automatic access(input integer kind, input bit data);
        integer cycle, fired;
        align();
        CS = kind != IDLE;
        WE = kind == WRITE;
        differential_mv = (data ? 1.0 : -1.0) * (kind == WRITE ? WRITE_MV : READ_MV);
        @(posedge CLK);
        cycle = cycle_of(now_ps());
        wait_until(edge_ps(cycle) + settle_ps);

        fired = kind != IDLE;
        reads += kind == READ;
        writes += kind == WRITE;
        idle_cycles += kind == IDLE;
        check(count(SAE_RISE, cycle, cycle) == fired, "one SAE per access and none in an idle cycle");
        check(count(DONE_RISE, cycle, cycle) == fired && count(DONE_FALL, cycle, cycle) == fired, "one DONE pulse per access");
        check(count(PREB_RISE, cycle, cycle) == fired && count(EQB_RISE, cycle, cycle) == fired,
              "bit lines released once per access and never when idle");
        check(count(WEN_RISE, cycle, cycle) == (kind == WRITE), "WEN on writes only");
        if (fired) check(DOUT === data, $sformatf("DOUT %b after a %s of %b", DOUT, access_name(kind), data));
        check(PREB === 1'b0 && EQB === 1'b0 && WEN === 1'b0 && SAE === 1'b0, "bit lines precharged once DONE has come");
        check(READY === 1'b1 && trim === held_code, "READY and the code held");
        CS = 1'b0;
        WE = 1'b0;
    endtask

    // calibration with DONE a pulse that ends before the next edge (R2-1)
    task automatic done_pulse_case();
        integer release_ps, capture, calibration, cycle, rise_ps, fall_ps;
        begin_case("done_pulse", 1'b0);
        offset_mv = 10.0;
        release_between_edges(release_ps);
        expect_wake(release_ps, F_M, 2'b11, 2'b11, capture);
        for (calibration = 0; calibration < 2; calibration++) begin
            cycle = capture + 1 + calibration;
            rise_ps = first_ps(DONE_RISE, cycle);
            fall_ps = first_ps(DONE_FALL, cycle);
            check(rise_ps > edge_ps(cycle) && rise_ps < edge_ps(cycle) + HALF_PS && fall_ps > rise_ps && fall_ps < edge_ps(cycle + 1),
                  $sformatf("DONE of CAL%0d rises in the high phase and falls before the next edge", calibration + 1));
            $display("logic bench: done_pulse: CAL%0d DONE %0d to %0d ps into the cycle, low %0d ps before the edge",
                     calibration + 1, rise_ps - edge_ps(cycle), fall_ps - edge_ps(cycle), edge_ps(cycle + 1) - fall_ps);
        end
        check(held_code !== CLEAR, "decisions whose DONE fell before the edge still set the code");
        end_case();
    endtask

    // trim code against one offset (R2-2)
    task automatic offset_case(input string name, input real offset, input logic [3:0] code, output real cal2_trimmed_mv);
        integer release_ps, capture;
        begin_case(name, 1'b0);
        offset_mv = offset;
        release_between_edges(release_ps);
        expect_wake(release_ps, code, 2'b11, 2'b11, capture);
        cal2_trimmed_mv = first_value(SAE_RISE, capture + 2);
        check(magnitude(trimmed_offset()) < magnitude(offset), "residual offset smaller than the offset");
        $display("logic bench: %s: offset %+.2f mV, code %b, residual %+.3f mV", name, offset, trim, trimmed_offset());
        end_case();
    endtask

    // undecided calibrations
    task automatic undecided_case(input string name, input real offset, input logic [3:0] code, input logic [1:0] decided);
        integer release_ps, capture;
        begin_case(name, 1'b0);
        offset_mv = offset;
        release_between_edges(release_ps);
        expect_wake(release_ps, code, decided, decided, capture);
        if (!decided[0]) check(first_value(SAE_RISE, capture + 1) == 0.0, "offset exactly 0 in CAL1");
        if (!decided[1]) check(first_value(SAE_RISE, capture + 2) == 0.0, "trimmed offset exactly 0 in CAL2");
        $display("logic bench: %s: offset %+.4f mV, code %b", name, offset, trim);
        end_case();
    endtask

    // calibration decisions placed about their falling edge, at ss_cold timing
    // resolve_ps is when the slow amplifier would resolve after the rising edge
    // that raises SAE. Past the fall of SAE at the amplifier it never does.
    // large_step puts CAL2's trimmed offset near zero instead of CAL1's.
    task automatic late_calibration_case(input string name, input integer resolve_ps, input bit large_step, input bit positive,
                                         input logic [3:0] code, input logic [1:0] counted, input logic [1:0] pulsed);
        integer release_ps, capture, late, cycle;
        real overdrive;
        begin_case(name, 1'b1);
        overdrive = overdrive_resolving_at(resolve_ps);
        if (large_step)
            offset_mv = positive ? slow_amplifier.M_MV - overdrive : -slow_amplifier.M_VS_MV + overdrive;
        else
            offset_mv = positive ? overdrive : -overdrive;
        release_between_edges(release_ps);
        expect_wake(release_ps, code, counted, pulsed, capture);

        // check that DONE came where the overdrive put it, and fell before the next edge
        late = large_step ? 1 : 0;
        cycle = capture + 1 + late;
        if (pulsed[late])
            check(first_ps(DONE_RISE, cycle) - edge_ps(cycle) - resolve_ps <= 1 && first_ps(DONE_RISE, cycle) - edge_ps(cycle) - resolve_ps >= -1,
                  $sformatf("CAL%0d resolves %0d ps after its edge, %0d ps aimed", late + 1, first_ps(DONE_RISE, cycle) - edge_ps(cycle), resolve_ps));
        else
            check(count(DONE_RISE, cycle, cycle) == 0, $sformatf("CAL%0d never resolves", late + 1));
        check(count(DONE_AT_EDGE, cycle + 1, cycle + 1) == 0 && (!pulsed[late] || first_ps(DONE_FALL, cycle) > first_ps(DONE_RISE, cycle)),
              $sformatf("DONE of CAL%0d low again before the next edge", late + 1));
        if (pulsed[late])
            $display("logic bench: %s: offset %+.4e mV, CAL%0d resolves %0d ps after its edge, code %b",
                     name, offset_mv, late + 1, first_ps(DONE_RISE, cycle) - edge_ps(cycle), trim);
        else
            $display("logic bench: %s: offset %+.4e mV, CAL%0d never resolves, code %b", name, offset_mv, late + 1, trim);

        // run accesses at this timing
        hold_ready = 1'b1;
        access(READ, 1'b1);
        access(READ, 1'b0);
        end_case();
    endtask

    // a read whose DONE stays high across the next rising edge, then another access (ss_cold timing)
    task automatic slow_read_case(input string name, input integer next_kind, input bit data);
        integer release_ps, capture, cycle, next, fall_ps, rise_ps;
        begin_case(name, 1'b1);
        offset_mv = 5.0;
        release_between_edges(release_ps);
        expect_wake(release_ps, F_N, 2'b11, 2'b11, capture);
        hold_ready = 1'b1;
        access(READ, ~data);

        // start a read that resolves 1.9 ns after its falling edge, so DONE falls after the next edge
        align();
        CS = 1'b1;
        WE = 1'b0;
        differential_mv = trimmed_offset() + (data ? 1.0 : -1.0) * overdrive_resolving_at(1900);
        @(posedge CLK);
        cycle = cycle_of(now_ps());
        next = cycle + 1;
        done_edge_cycle = next;

        // load the next access in the slow read's low phase, once its SAE has reached the amplifier
        wait_until(edge_ps(cycle) + 3400);
        WE = next_kind == WRITE;
        differential_mv = (data ? -1.0 : 1.0) * (next_kind == WRITE ? WRITE_MV : READ_MV);
        wait_until(edge_ps(next) + settle_ps);
        CS = 1'b0;
        WE = 1'b0;

        // judge the slow read
        rise_ps = first_ps(DONE_RISE, cycle);
        fall_ps = first_ps(DONE_FALL, next);
        check(count(SAE_RISE, cycle, cycle) == 1 && count(DONE_RISE, cycle, cycle) == 1 && count(DONE_FALL, cycle, cycle) == 0,
              "slow read: one SAE and DONE still high at the end of its cycle");
        check(rise_ps > edge_ps(cycle) + HALF_PS && count_between(DONE_AT_EDGE, edge_ps(next), edge_ps(next)) == 1,
              "slow read: DONE rose in its low phase and was high at the next edge");
        check(first_value(DONE_RISE, cycle) == data, $sformatf("slow read: DOUT %b", data));

        // judge the next access, released once DONE has fallen and sensed at its own falling edge
        check(fall_ps > edge_ps(next) && fall_ps < edge_ps(next) + HALF_PS, "DONE falls in the next access's high phase");
        check(count(PREB_RISE, next, next) == 1 && first_ps(PREB_RISE, next) == fall_ps
              && count(EQB_RISE, next, next) == 1 && first_ps(EQB_RISE, next) == fall_ps,
              "next access releases PREB and EQB once, as DONE falls");
        check(count(WEN_RISE, next, next) == (next_kind == WRITE) && (next_kind != WRITE || first_ps(WEN_RISE, next) == fall_ps),
              pick(next_kind == WRITE, "next write raises WEN as DONE falls", "no WEN in the next read"));
        check(count(SAE_RISE, next, next) == 1 && first_ps(SAE_RISE, next) == edge_ps(next) + HALF_PS,
              "next access senses at its own falling edge");
        check(count(DONE_RISE, next, next) == 1 && first_value(DONE_RISE, next) == !data && DOUT === !data,
              $sformatf("next %s: DOUT %b", access_name(next_kind), !data));
        check(count(DONE_FALL, next, next) == 2 && count(DONE_AT_EDGE, next + 1, next + 1) == 0,
              "DONE of the next access falls before the edge after it");
        $display("logic bench: %s: DONE %0d to %0d ps after the slow read's edge, %s released %0d ps after its edge",
                 name, rise_ps - edge_ps(cycle), fall_ps - edge_ps(cycle), access_name(next_kind), fall_ps - edge_ps(next));

        // return to plain accesses
        access(READ, data);
        access(WRITE, !data);
        check(READY === 1'b1 && trim === F_N, "READY and the code held through the slow read");
        end_case();
    endtask

    // PD raised in one cycle of a wake or of a read, then a full wake
    task automatic pd_case(input string name, input integer target, input integer at_ps, input integer cycles);
        integer release_ps, capture, cycle, pd_ps;
        begin_case(name, 1'b0);
        offset_mv = target == READ_CYCLE ? 5.0 : 10.0;
        release_between_edges(release_ps);
        if (target == READ_CYCLE) begin
            expect_wake(release_ps, F_N, 2'b11, 2'b11, capture);
            hold_ready = 1'b1;
            access(READ, 1'b0);
            align();
            CS = 1'b1;
            differential_mv = READ_MV;
            @(posedge CLK);
            cycle = cycle_of(now_ps());
        end else begin
            cycle = (release_ps - HALF_PS + PERIOD_PS - 1) / PERIOD_PS + target;
        end

        // raise PD
        wait_until(edge_ps(cycle) + at_ps);
        hold_ready = 1'b0;
        PD = 1'b1;
        pd_ps = now_ps();
        #0.01;
        check(READY === 1'b0 && trim === CLEAR && SAE === 1'b0 && PREB === 1'b0 && EQB === 1'b0 && WEN === 1'b0,
              "PD resets the column at once");
        wait_until(pd_ps + PGOOD_FALL_PS);
        PGOOD = 1'b0;
        CS = 1'b0;

        // held in reset
        while (now_ps() < pd_ps + (cycles - 1) * PERIOD_PS) begin
            @(posedge CLK);
            #0.01;
            check(READY === 1'b0 && trim === CLEAR && SAE === 1'b0, "column held in reset");
        end

        // wake again with another offset
        wait_until(pd_ps + cycles * PERIOD_PS - 10);
        check(READY === 1'b0 && trim === CLEAR, "column still in reset at the end of PD");
        log_count = 0;
        offset_mv = target == READ_CYCLE ? -10.0 : -5.0;
        release_ps = pd_ps + cycles * PERIOD_PS + PGOOD_RISE_PS;
        release_pgood(release_ps);
        expect_wake(release_ps, target == READ_CYCLE ? S_M : S_N, 2'b11, 2'b11, capture);
        hold_ready = 1'b1;
        access(READ, 1'b1);
        access(READ, 1'b0);
        $display("logic bench: %s: PD high for %0d ns, then code %b", name, cycles * PERIOD_PS / 1000, trim);
        end_case();
    endtask

    function automatic string outcome(input integer edges_late);
        if (edges_late == 0) return "that edge";
        if (edges_late == 1) return "the next edge";
        return "neither";
    endfunction

    // PGOOD released on a rising edge, or a few ps away from it (R4-1)
    task automatic pgood_edge_case(input string name, input integer delta_ps, input bit on_clock);
        integer release_ps, capture, release_edge;
        begin_case(name, 1'b0);
        offset_mv = 5.0;
        release_edge = cycle_of(now_ps()) + 4;
        release_ps = edge_ps(release_edge) + delta_ps;
        if (on_clock) begin
            wait_until(release_ps - PGOOD_RISE_PS);
            PD = 1'b0;
            wait_until(release_ps - 1000);
            @(posedge CLK);
            PGOOD = 1'b1;
        end else begin
            release_pgood(release_ps);
        end
        expect_wake(release_ps, F_N, 2'b11, 2'b11, capture);
        $display("logic bench: %s: PGOOD rises %0d ps from edge %0d, sequence captured on %s", name, delta_ps, release_edge,
                 outcome(capture - release_edge));
        end_case();
    endtask

    // a PD pulse ends on a rising edge (R4-1)
    // The pulse is 300 ps long, shorter than PGOOD_FALL_PS, so PGOOD stays high
    // and PD alone holds the reset.
    task automatic pd_edge_case(input string name, input integer delta_ps, input bit on_clock);
        integer release_ps, capture, release_edge;
        begin_case(name, 1'b0);
        offset_mv = -5.0;
        release_between_edges(release_ps);
        expect_wake(release_ps, S_N, 2'b11, 2'b11, capture);

        offset_mv = 10.0;
        release_edge = cycle_of(now_ps()) + 2;
        wait_until(edge_ps(release_edge) - 300);
        log_count = 0;
        PD = 1'b1;
        #0.01;
        check(READY === 1'b0 && trim === CLEAR, "PD pulse resets the column");
        release_ps = edge_ps(release_edge) + delta_ps;
        if (on_clock) begin
            @(posedge CLK);
            PD = 1'b0;
        end else begin
            wait_until(release_ps);
            PD = 1'b0;
        end
        check(PGOOD === 1'b1, "PGOOD high through the pulse");
        expect_wake(release_ps, F_M, 2'b11, 2'b11, capture);
        $display("logic bench: %s: PD falls %0d ps from edge %0d, sequence captured on %s", name, delta_ps, release_edge,
                 outcome(capture - release_edge));
        end_case();
    endtask

    // reads and writes of both values
    task automatic access_case();
        integer release_ps, capture;
        begin_case("access", 1'b0);
        reads = 0;
        writes = 0;
        idle_cycles = 0;
        offset_mv = 5.0;
        release_between_edges(release_ps);
        expect_wake(release_ps, F_N, 2'b11, 2'b11, capture);
        hold_ready = 1'b1;
        access(IDLE, 1'b1);
        access(READ, 1'b1);
        access(IDLE, 1'b0);
        access(READ, 1'b0);
        access(READ, 1'b1);
        access(READ, 1'b1);
        access(WRITE, 1'b0);
        access(IDLE, 1'b1);
        access(WRITE, 1'b1);
        access(WRITE, 1'b0);
        access(READ, 1'b0);
        access(WRITE, 1'b1);
        access(READ, 1'b1);
        access(IDLE, 1'b0);
        access(IDLE, 1'b1);
        $display("logic bench: access: %0d reads, %0d writes and %0d idle cycles with code %b", reads, writes, idle_cycles, trim);
        end_case();
    endtask

    // CS held high through the wake
    task automatic cs_during_wake_case();
        integer release_ps, capture;
        begin_case("cs_during_wake", 1'b0);
        offset_mv = -10.0;
        CS = 1'b1;
        differential_mv = READ_MV;
        release_between_edges(release_ps);
        expect_wake(release_ps, S_M, 2'b11, 2'b11, capture);
        wait_until(edge_ps(capture + 4) + 4000);
        check(count(PREB_RISE, capture + 4, capture + 4) == 1 && count(SAE_RISE, capture + 4, capture + 4) == 1 && DOUT === 1'b1,
              "first access at the edge after READY");
        CS = 1'b0;
        end_case();
    endtask

    // test mode: forced codes and SAE, bit lines released, then a new wake
    task automatic test_mode_case();
        integer release_ps, capture, index, cycle, entered, pulses;
        logic [3:0] codes [0:4];
        logic [3:0] code;
        real expected_mv;
        bit decision;
        codes = '{CLEAR, F_M, F_N, S_M, S_N};
        begin_case("test_mode", 1'b0);
        offset_mv = 5.0;
        release_between_edges(release_ps);
        expect_wake(release_ps, F_N, 2'b11, 2'b11, capture);
        hold_ready = 1'b1;
        access(READ, 1'b1);

        // enter in the low phase
        align();
        hold_ready = 1'b0;
        entered = now_ps();
        TM = 1'b1;
        #0.01;
        check(READY === 1'b0 && trim === CLEAR && SAE === 1'b0 && PREB === 1'b1 && EQB === 1'b1 && WEN === 1'b0,
              "test mode resets the sequencer and releases the bit lines");

        // force each code and judge it by one TSAE pulse between the offset and the expected trimmed offset
        pulses = 0;
        for (index = 0; index < 5; index++) begin
            code = codes[index];
            @(posedge CLK);
            cycle = cycle_of(now_ps());
            wait_until(edge_ps(cycle) + 500);
            TEN = code != CLEAR;
            TSIDE = code == S_M || code == S_N;
            TSTEP = code == F_N || code == S_N;
            #0.01;
            check(trim === code, $sformatf("TEN, TSIDE and TSTEP force code %b (%b seen)", code, trim));
            case (code)
                F_M: expected_mv = offset_mv - typical_amplifier.M_MV;
                F_N: expected_mv = offset_mv - typical_amplifier.N_MV;
                S_M: expected_mv = offset_mv + typical_amplifier.M_VS_MV;
                S_N: expected_mv = offset_mv + typical_amplifier.N_VS_MV;
                default: expected_mv = offset_mv;
            endcase
            check(magnitude(trimmed_offset() - expected_mv) < 1e-6,
                  $sformatf("code %b trims the offset to %+.3f mV (%+.3f mV expected)", code, trimmed_offset(), expected_mv));
            decision = index % 2;
            differential_mv = expected_mv + (decision ? 0.5 : -0.5);
            wait_until(edge_ps(cycle) + 1000);
            TSAE = 1'b1;
            #0.01;
            check(SAE === 1'b1, "SAE follows TSAE up");
            wait_until(edge_ps(cycle) + 2000);
            check(DONE === 1'b1 && DOUT === decision && PREB === 1'b1 && EQB === 1'b1,
                  $sformatf("forced code %b decides %b with the bit lines still released", code, decision));
            TSAE = 1'b0;
            #0.01;
            check(SAE === 1'b0, "SAE follows TSAE down");
            pulses++;
            wait_until(edge_ps(cycle) + 4500);
            check(READY === 1'b0 && trim === code && PREB === 1'b1 && EQB === 1'b1 && WEN === 1'b0 && DONE === 1'b0,
                  "test mode holds the code and the released bit lines");
        end
        check(count_between(SAE_RISE, entered, now_ps()) == pulses && count_between(READY_RISE, entered, now_ps()) == 0,
              "in test mode SAE comes only from TSAE and READY stays low");

        // leave in the high phase with a code still forced, which the new wake must not keep
        TEN = 1'b1;
        TSIDE = 1'b1;
        TSTEP = 1'b1;
        offset_mv = 10.0;
        @(posedge CLK);
        wait_until(now_ps() + 1200);
        log_count = 0;
        release_ps = now_ps();
        tm_fall_ps = release_ps;
        TM = 1'b0;
        #0.01;
        check(trim === CLEAR && PREB === 1'b0 && EQB === 1'b0 && SAE === 1'b0 && READY === 1'b0,
              "leaving test mode clears the code and precharges the bit lines");
        expect_wake(release_ps, F_M, 2'b11, 2'b11, capture);

        // check that the test inputs do nothing outside test mode
        hold_ready = 1'b1;
        TSAE = 1'b1;
        TEN = 1'b0;
        TSIDE = 1'b0;
        access(READ, 1'b0);
        access(IDLE, 1'b0);
        access(READ, 1'b1);
        check(trim === F_M && SAE === 1'b0, "TSAE, TEN, TSIDE and TSTEP ignored outside test mode");
        TSAE = 1'b0;
        TSTEP = 1'b0;
        $display("logic bench: test_mode: %0d forced codes judged, then code %b from the new wake", pulses, trim);
        end_case();
    endtask

    real step_f_m_mv, step_s_m_mv, cal2_mv;

    initial begin
        $display("logic bench: hs_seq driving hs_sense_model at its default parameters, and at ss_cold timing (%.3f ns, tau %.3f ns, restore %.3f ns, SAE %0d ps late)",
                 SLOW_DELAY_NS, SLOW_TAU_NS, SLOW_RESTORE_NS, SLOW_SAE_DELAY_PS);

        // unknown start, then power-down
        #1;
        PD = 1'b1;
        PGOOD = 1'b0;
        repeat (2) @(posedge CLK);
        watching = 1'b1;

        done_pulse_case();

        offset_case("offset_below_n_positive", 2.5, F_N, cal2_mv);
        offset_case("offset_below_n_negative", -2.5, S_N, cal2_mv);
        offset_case("offset_between_positive", 5.0, F_N, cal2_mv);
        offset_case("offset_between_negative", -5.0, S_N, cal2_mv);
        offset_case("offset_above_m_positive", 10.0, F_M, cal2_mv);
        step_f_m_mv = 10.0 - cal2_mv;
        offset_case("offset_above_m_negative", -10.0, S_M, cal2_mv);
        step_s_m_mv = cal2_mv + 10.0;

        // The steps are recovered from the CAL2 offsets above. Each offset lies
        // within a factor of two of its step, so both subtractions are exact in
        // floating point and the offsets below trim to exactly 0.
        $display("logic bench: step M %.6f mV (OUT side), %.6f mV (OUTB side)", step_f_m_mv, step_s_m_mv);
        undecided_case("undecided_cal1", 0.0, CLEAR, 2'b00);
        undecided_case("undecided_cal2_out", step_f_m_mv, F_M, 2'b01);
        undecided_case("undecided_cal2_outb", -step_s_m_mv, S_M, 2'b01);

        // Decisions 200 ps either side of their falling edge, and one after SAE has
        // fallen at the amplifier. A CAL1 that resolves after its falling edge
        // leaves the code clear. SAE reaches the amplifier late, so a CAL2 can
        // resolve after its falling edge, and it still counts at the edge that
        // ends CAL2.
        late_calibration_case("late_cal1_after_fall", HALF_PS + 200, 1'b0, 1'b1, CLEAR, 2'b00, 2'b11);
        late_calibration_case("late_cal1_never", HALF_PS + 1000, 1'b0, 1'b1, CLEAR, 2'b00, 2'b00);
        late_calibration_case("late_cal1_before_fall_positive", HALF_PS - 200, 1'b0, 1'b1, F_N, 2'b11, 2'b11);
        late_calibration_case("late_cal1_before_fall_negative", HALF_PS - 200, 1'b0, 1'b0, S_N, 2'b11, 2'b11);
        late_calibration_case("late_cal2_after_fall", HALF_PS + 200, 1'b1, 1'b1, F_N, 2'b11, 2'b11);
        late_calibration_case("late_cal2_before_fall", HALF_PS - 200, 1'b1, 1'b1, F_N, 2'b11, 2'b11);
        late_calibration_case("late_cal2_after_fall_outb", HALF_PS + 200, 1'b1, 1'b0, S_N, 2'b11, 2'b11);

        slow_read_case("slow_read_then_read", READ, 1'b1);
        slow_read_case("slow_read_then_write", WRITE, 1'b0);

        pd_case("pd_wait_one", WAIT_CYCLE, 2700, 1);
        pd_case("pd_wait_many", WAIT_CYCLE, 1000, 20);
        pd_case("pd_cal1_one", CAL1_CYCLE, 2700, 1);
        pd_case("pd_cal1_many", CAL1_CYCLE, 1000, 20);
        pd_case("pd_cal2_one", CAL2_CYCLE, 2700, 1);
        pd_case("pd_cal2_many", CAL2_CYCLE, 1000, 20);
        pd_case("pd_read_one", READ_CYCLE, 2700, 1);
        pd_case("pd_read_many", READ_CYCLE, 1000, 20);

        pgood_edge_case("pgood_edge_early_3ps", -3, 1'b0);
        pgood_edge_case("pgood_edge_early_1ps", -1, 1'b0);
        pgood_edge_case("pgood_edge_on", 0, 1'b0);
        pgood_edge_case("pgood_edge_on_clock_event", 0, 1'b1);
        pgood_edge_case("pgood_edge_late_1ps", 1, 1'b0);
        pgood_edge_case("pgood_edge_late_3ps", 3, 1'b0);
        pd_edge_case("pd_edge_early_3ps", -3, 1'b0);
        pd_edge_case("pd_edge_early_1ps", -1, 1'b0);
        pd_edge_case("pd_edge_on", 0, 1'b0);
        pd_edge_case("pd_edge_on_clock_event", 0, 1'b1);
        pd_edge_case("pd_edge_late_1ps", 1, 1'b0);
        pd_edge_case("pd_edge_late_3ps", 3, 1'b0);

        access_case();
        cs_during_wake_case();
        test_mode_case();

        case_name = "end";
        report();
    end

endmodule
