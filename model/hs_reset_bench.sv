// Sequencer reset test

`timescale 1ns / 1ps

module hs_reset_bench;

    parameter integer SAMPLE_CYCLES = 40;
    parameter integer TEST_MODE_CYCLES = 10;
    parameter integer REPORT_LINES = 20;

    localparam real PERIOD_NS = 5.0;
    localparam integer SAMPLES_PER_CYCLE = 20;
    localparam integer OUTPUTS = 9;

    // every input starts unknown, and the clock runs from the start
    logic CLK = 1'b0;
    logic PD, PGOOD, CS, WE, DOUT, DONE;
    logic TM, TSAE, TEN, TSIDE, TSTEP;
    logic PREB, EQB, SAE, WEN, READY;
    logic [3:0] trim;
    logic [OUTPUTS-1:0] outputs;

    hs_seq sequencer (
        .CLK(CLK), .PD(PD), .PGOOD(PGOOD), .CS(CS), .WE(WE), .DOUT(DOUT), .DONE(DONE),
        .TM(TM), .TSAE(TSAE), .TEN(TEN), .TSIDE(TSIDE), .TSTEP(TSTEP),
        .PREB(PREB), .EQB(EQB), .SAE(SAE), .WEN(WEN),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .READY(READY)
    );

    assign outputs = {PREB, EQB, SAE, WEN, trim, READY};

    always #(PERIOD_NS / 2) CLK = ~CLK;

    integer samples = 0;
    integer unknowns = 0;
    integer cycles_sampled = 0;

    // sample every output between clock edges
    task automatic sample_outputs(input integer cycles);
        integer sample, bit_index;
        for (sample = 0; sample < cycles * SAMPLES_PER_CYCLE; sample++) begin
            #(PERIOD_NS / SAMPLES_PER_CYCLE);
            for (bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
                samples++;
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    unknowns++;
                    if (unknowns <= REPORT_LINES)
                        $display("reset bench: unknown output at %.3f ns: PREB EQB SAE WEN TRIM3..0 READY = %b",
                                 $realtime, outputs);
                end
            end
            if ((sample + 1) % (10 * SAMPLES_PER_CYCLE) == 0) begin
                cycles_sampled += 10;
                $display("reset bench: %0d cycles sampled, %0d unknown", cycles_sampled, unknowns);
            end
        end
    endtask

    initial begin
        $display("reset bench: hs_seq from an unknown start, %0d outputs sampled %0d times a cycle for %0d cycles in power-down and %0d in test mode",
                 OUTPUTS, SAMPLES_PER_CYCLE, SAMPLE_CYCLES, TEST_MODE_CYCLES);

        // apply power-down as the analog blocks give it
        // The output latch is isolated, so DONE is low, while DOUT can still be
        // unknown after the first power-up. CS and WE are left unknown too. TM
        // is tied low outside test, and the other test inputs stay unknown, so
        // they must not reach an output.
        #(2 * PERIOD_NS + 0.7);
        PD = 1'b1;
        PGOOD = 1'b0;
        DONE = 1'b0;
        TM = 1'b0;
        sample_outputs(SAMPLE_CYCLES);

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
        sample_outputs(TEST_MODE_CYCLES);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_samples = %0d", samples);
        $finish(0);
    end

endmodule
