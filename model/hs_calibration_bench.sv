// Calibrations of the model, driven by the sequencer

`timescale 1ns / 1ps

module hs_calibration_bench;

    parameter integer RUNS = 10000;
    parameter integer SEED = 1;
    parameter real OFFSET_MEAN_MV = 0.0;
    parameter real OFFSET_SIGMA_MV = 5.28;

    parameter real VDD_V = 1.2;
    parameter real VR1_DROP_MV = 40.28;
    parameter real VR2_DROP_MV = 17.93;
    parameter real M_MV = 7.04;
    parameter real N_MV = 3.1;
    parameter real M_VS_MV = 6.89;
    parameter real N_VS_MV = 3.0;
    parameter real DELAY_NS = 0.393;
    parameter real TAU_NS = 0.056;
    parameter real RESTORE_NS = 0.516;

    // Clock edge to SAE of the sequencer at the corner, applied to both SAE edges
    // on their way to the model. A value below zero means none was given. SAE then
    // reaches the model undelayed, and the bench says so.
    parameter real SAE_DELAY_NS = -1.0;
    localparam real SAE_LATE_NS = SAE_DELAY_NS < 0.0 ? 0.0 : SAE_DELAY_NS;

    // PD fall to PGOOD, as the power switch gives at typical
    parameter real PGOOD_NS = 11.0;
    localparam real PERIOD_NS = 5.0;
    localparam integer READY_CYCLES = 12;

    logic CLK = 1'b0;
    logic PD = 1'b1;
    logic PGOOD = 1'b0;
    logic PREB, EQB, SAE, WEN, READY, DOUT, DONE;
    logic late_sae;
    logic [3:0] trim;
    real offset_mv;
    real differential_mv = 0.0;

    hs_seq sequencer (
        .CLK(CLK), .PD(PD), .PGOOD(PGOOD), .CS(1'b0), .WE(1'b0), .DOUT(DOUT), .DONE(DONE),
        .TM(1'b0), .TSAE(1'b0), .TEN(1'b0), .TSIDE(1'b0), .TSTEP(1'b0),
        .PREB(PREB), .EQB(EQB), .SAE(SAE), .WEN(WEN),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]), .READY(READY)
    );

    hs_sense_model #(
        .VDD_V(VDD_V), .VR1_DROP_MV(VR1_DROP_MV), .VR2_DROP_MV(VR2_DROP_MV),
        .M_MV(M_MV), .N_MV(N_MV), .M_VS_MV(M_VS_MV), .N_VS_MV(N_VS_MV),
        .DELAY_NS(DELAY_NS), .TAU_NS(TAU_NS), .RESTORE_NS(RESTORE_NS)
    ) amplifier (
        .PGOOD(PGOOD), .PREB(PREB), .EQB(EQB), .SAE(late_sae),
        .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]),
        .differential_mv(differential_mv), .offset_mv(offset_mv), .DOUT(DOUT), .DONE(DONE)
    );

    // delay SAE into the model
    // A transport delay keeps every pulse, so a decision counts only when DONE
    // rises before the falling edge that ends the sequencer's window.
    always @(SAE) late_sae <= #(SAE_LATE_NS) SAE;

    always #(PERIOD_NS / 2) CLK = ~CLK;

    integer seed = SEED;
    integer run, cycle, failures, code;
    integer codes[0:4];
    real before_sum, before_squares, after_sum, after_squares;
    real before_sigma, after_sigma, after_mean;

    function automatic integer code_of(input logic [3:0] bits);
        case (bits)
            4'b0000: return 0;
            4'b0001: return 1;
            4'b0010: return 2;
            4'b0100: return 3;
            4'b1000: return 4;
            default: return -1;
        endcase
    endfunction

    initial begin
        failures = 0;
        before_sum = 0.0;
        before_squares = 0.0;
        after_sum = 0.0;
        after_squares = 0.0;
        for (code = 0; code < 5; code++) codes[code] = 0;
        $display("calibration bench: %0d runs, seed %0d, offsets %.3f +- %.3f mV", RUNS, SEED, OFFSET_MEAN_MV, OFFSET_SIGMA_MV);
        $display("calibration bench: decision %.3f ns at 40 mV, tau %.3f ns, restore %.3f ns", DELAY_NS, TAU_NS, RESTORE_NS);
        if (SAE_DELAY_NS < 0.0)
            $display("calibration bench: no clock-edge-to-SAE delay given (SAE_DELAY_NS), so SAE reaches the model undelayed");
        else
            $display("calibration bench: SAE reaches the model %.3f ns after the sequencer raises it", SAE_LATE_NS);

        for (run = 0; run < RUNS; run++) begin
            // draw one amplifier
            offset_mv = OFFSET_MEAN_MV + OFFSET_SIGMA_MV * $dist_normal(seed, 0, 1000000) / 1e6;

            // power down, then wake
            PD = 1'b1;
            PGOOD = 1'b0;
            repeat (2) @(posedge CLK);
            #(0.3 * PERIOD_NS) PD = 1'b0;
            #(PGOOD_NS) PGOOD = 1'b1;
            for (cycle = 0; cycle < READY_CYCLES && !READY; cycle++) @(posedge CLK);

            // judge the code
            code = code_of(trim);
            if (!READY || code < 0) begin
                failures++;
                if (failures <= 10)
                    $display("calibration bench: run %0d, offset %.3f mV: READY %b, trim %b", run, offset_mv, READY, trim);
            end else begin
                codes[code]++;
            end
            before_sum += offset_mv;
            before_squares += offset_mv * offset_mv;
            after_sum += amplifier.trimmed_offset_mv;
            after_squares += amplifier.trimmed_offset_mv * amplifier.trimmed_offset_mv;
            if ((run + 1) % 2000 == 0) $display("calibration bench: %0d runs done", run + 1);
        end

        // sigma about the mean, as the transistor rows take it
        before_sigma = $sqrt((before_squares - before_sum * before_sum / RUNS) / (RUNS - 1));
        after_mean = after_sum / RUNS;
        after_sigma = $sqrt((after_squares - after_sum * after_sum / RUNS) / (RUNS - 1));
        $display("calibrations = %0d", RUNS);
        $display("failures = %0d", failures);
        $display("drawn_sigma_mv = %.4f", before_sigma);
        $display("cal_sigma_mv = %.4f", after_sigma);
        $display("cal_mean_mv = %.4f", after_mean);
        $display("model_k_mv_per_v = %.4f", amplifier.TRIM_SLOPE_MV_PER_V);
        $display("sae_delay_ns = %.4f", SAE_LATE_NS);
        $display("codes_clear = %0d", codes[0]);
        $display("codes_f_m = %0d", codes[1]);
        $display("codes_f_n = %0d", codes[2]);
        $display("codes_s_m = %0d", codes[3]);
        $display("codes_s_n = %0d", codes[4]);
        $finish;
    end

endmodule
