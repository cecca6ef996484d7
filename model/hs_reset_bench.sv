// Sequencer reset test

`timescale 1ns / 1ps

module hs_reset_bench;

    parameter integer SAMPLE_CYCLES = 40;
    parameter integer TEST_MODE_CYCLES = 10;
    parameter integer CLOCK_START_CYCLES = 10;
    parameter integer REPORT_LINES = 20;

    localparam real PERIOD_NS = 5.0;
    localparam integer SAMPLES_PER_CYCLE = 20;
    localparam integer OUTPUTS = 9;
    localparam integer CASES = 3;
    localparam integer LATE = 0;
    localparam integer HELD = 1;
    localparam integer STOPPED = 2;

    // late case: every input starts unknown and PD is driven later
    logic CLK = 1'b0;
    logic PD, PGOOD, CS, WE, DOUT, DONE;
    logic TM, TSAE, TEN, TSIDE, TSTEP;

    // held and stopped cases: power-down from time zero, with no edge on PD
    // The held case's clock runs from the start, the stopped case's is low
    // until it is started.
    logic stopped_clock = 1'b0;
    logic PD_ZERO = 1'b1;
    logic PGOOD_ZERO = 1'b0;
    logic LOW = 1'b0;

    wire [OUTPUTS-1:0] outputs [CASES];
    string names [CASES] = '{"late", "held", "stopped"};

    hs_seq late_sequencer (
        .CLK(CLK), .PD(PD), .PGOOD(PGOOD), .CS(CS), .WE(WE), .DOUT(DOUT), .DONE(DONE),
        .TM(TM), .TSAE(TSAE), .TEN(TEN), .TSIDE(TSIDE), .TSTEP(TSTEP),
        .PREB(outputs[LATE][8]), .EQB(outputs[LATE][7]), .SAE(outputs[LATE][6]), .WEN(outputs[LATE][5]),
        .TRIM3(outputs[LATE][4]), .TRIM2(outputs[LATE][3]), .TRIM1(outputs[LATE][2]), .TRIM0(outputs[LATE][1]),
        .READY(outputs[LATE][0])
    );

    hs_seq held_sequencer (
        .CLK(CLK), .PD(PD_ZERO), .PGOOD(PGOOD_ZERO), .CS(LOW), .WE(LOW), .DOUT(LOW), .DONE(LOW),
        .TM(LOW), .TSAE(LOW), .TEN(LOW), .TSIDE(LOW), .TSTEP(LOW),
        .PREB(outputs[HELD][8]), .EQB(outputs[HELD][7]), .SAE(outputs[HELD][6]), .WEN(outputs[HELD][5]),
        .TRIM3(outputs[HELD][4]), .TRIM2(outputs[HELD][3]), .TRIM1(outputs[HELD][2]), .TRIM0(outputs[HELD][1]),
        .READY(outputs[HELD][0])
    );

    hs_seq stopped_sequencer (
        .CLK(stopped_clock), .PD(PD_ZERO), .PGOOD(PGOOD_ZERO), .CS(LOW), .WE(LOW), .DOUT(LOW), .DONE(LOW),
        .TM(LOW), .TSAE(LOW), .TEN(LOW), .TSIDE(LOW), .TSTEP(LOW),
        .PREB(outputs[STOPPED][8]), .EQB(outputs[STOPPED][7]), .SAE(outputs[STOPPED][6]), .WEN(outputs[STOPPED][5]),
        .TRIM3(outputs[STOPPED][4]), .TRIM2(outputs[STOPPED][3]), .TRIM1(outputs[STOPPED][2]), .TRIM0(outputs[STOPPED][1]),
        .READY(outputs[STOPPED][0])
    );

    always #(PERIOD_NS / 2) CLK = ~CLK;

    integer samples = 0;
    integer unknowns [CASES] = '{0, 0, 0};
    integer reported = 0;

    // sample one case's outputs between clock edges
    task automatic sample_outputs(input integer index, input integer cycles, input string stage);
        integer sample, bit_index, found;
        logic [OUTPUTS-1:0] observed;
        for (sample = 0; sample < cycles * SAMPLES_PER_CYCLE; sample++) begin
            #(PERIOD_NS / SAMPLES_PER_CYCLE);
            observed = outputs[index];
            found = 0;
            for (bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
                samples++;
                if (observed[bit_index] !== 1'b0 && observed[bit_index] !== 1'b1)
                    found++;
            end
            unknowns[index] += found;
            if (found && reported < REPORT_LINES) begin
                reported++;
                $display("reset bench: %s case %s, unknown output at %.3f ns: PREB EQB SAE WEN TRIM3..0 READY = %b",
                         names[index], stage, $realtime, observed);
            end
            if ((sample + 1) % (10 * SAMPLES_PER_CYCLE) == 0)
                $display("reset bench: %s case %s, %0d cycles sampled to %.1f ns, %0d unknown",
                         names[index], stage, (sample + 1) / SAMPLES_PER_CYCLE, $realtime, unknowns[index]);
        end
    endtask

    initial begin
        $display("reset bench: hs_seq in %0d cases, %0d outputs sampled %0d times a cycle", CASES, OUTPUTS,
                 SAMPLES_PER_CYCLE);
        fork
            // late case
            begin
                // apply power-down as the analog blocks give it
                // The output latch is isolated, so DONE is low, while DOUT can still
                // be unknown after the first power-up. CS and WE are left unknown
                // too. TM is tied low outside test, and the other test inputs stay
                // unknown, so they must not reach an output.
                #(2 * PERIOD_NS + 0.7);
                PD = 1'b1;
                PGOOD = 1'b0;
                DONE = 1'b0;
                TM = 1'b0;
                sample_outputs(LATE, SAMPLE_CYCLES, "in power-down");

                // hold the reset by test mode alone, with the column powered
                // A tester drives every test input; DOUT, CS and WE stay unknown.
                TSAE = 1'b0;
                TEN = 1'b1;
                TSIDE = 1'b0;
                TSTEP = 1'b1;
                TM = 1'b1;
                #(0.3 * PERIOD_NS);
                PD = 1'b0;
                PGOOD = 1'b1;
                sample_outputs(LATE, TEST_MODE_CYCLES, "in test mode");
            end

            // held case
            sample_outputs(HELD, SAMPLE_CYCLES, "in power-down");

            // stopped case
            // Start the clock after the power-down, still in power-down, as a
            // system that stops its clock there does before a wake.
            begin
                sample_outputs(STOPPED, SAMPLE_CYCLES, "with the clock held low");
                fork
                    forever #(PERIOD_NS / 2) stopped_clock = ~stopped_clock;
                    sample_outputs(STOPPED, CLOCK_START_CYCLES, "with the clock started");
                join_any
                disable fork;
            end
        join

        $display("reset bench: unknown outputs late %0d, held %0d, stopped %0d",
                 unknowns[LATE], unknowns[HELD], unknowns[STOPPED]);
        $display("reset_unknowns = %0d", unknowns[LATE] + unknowns[HELD] + unknowns[STOPPED]);
        $display("reset_samples = %0d", samples);
        $finish(0);
    end

endmodule
