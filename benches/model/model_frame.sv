// ----------------------------------------------------------------------
// model_frame.sv
// Responsivity and Dicke frames of the channel model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// The imager reads one frame in 40 ms (25 frames a second), and the channel
// integrates over the whole frame after each wake.
module model_frame #(
    parameter real FRAME_TIME            = 40.0e-3,   // s
    parameter int  FRAMES                = 32,
    parameter real SCENE_TEMPERATURE     = 310.0,     // K, a target at skin temperature
    parameter real REFERENCE_TEMPERATURE = 300.0      // K, the matched load at room temperature
);

    // Parameters of this corner, from its block runs
    `include "model_parameters.svh"

    // Frame
    localparam real DICKE_FREQUENCY       = 1.0e3;     // Hz
    localparam real SAMPLE                = 1.0e-6;    // s

    // Bench
    localparam real BOLTZMANN             = 1.380649e-23;
    localparam real PROBE_POWER           = 100.0e-9;  // W, -40 dBm
    localparam real PRECHARGE_TIME        = 2.0e-6;    // s, 20 cycles of the 10 MHz clock
    localparam real SETTLE_TIME           = 20.0e-6;   // s
    localparam int  RADIOMETRIC_SEED      = 7;

    real        rf_quiet = 0.0, rf_noisy = 0.0;
    real        out_quiet, out_noisy, vref_quiet, vref_noisy, i_quiet, i_noisy;
    logic       bias_en   = 1'b0;
    logic       precharge = 1'b1;
    logic [5:0] trim      = 6'd32;
    integer     seed      = RADIOMETRIC_SEED;

    radiometer_model #(
        .CURRENT_RESPONSIVITY (CURRENT_RESPONSIVITY),
        .LOAD                 (LOAD),
        .GAIN                 (GAIN),
        .NOISE_DENSITY        (0.0),
        .VREF                 (VREF),
        .PRECHARGE_OFFSET     (PRECHARGE_OFFSET),
        .TRIM_STEP            (TRIM_STEP),
        .OUT_POWERDOWN        (OUT_POWERDOWN),
        .OUT_HIGH             (OUT_HIGH),
        .WAKE_TAU             (WAKE_TAU),
        .ACTIVE_CURRENT       (ACTIVE_CURRENT),
        .POWERDOWN_CURRENT    (POWERDOWN_CURRENT),
        .STEP                 (SAMPLE)
    ) quiet (
        .rf_in (rf_quiet), .bias_en, .precharge, .trim,
        .out (out_quiet), .vref (vref_quiet), .i_vdd (i_quiet)
    );

    radiometer_model #(
        .CURRENT_RESPONSIVITY (CURRENT_RESPONSIVITY),
        .LOAD                 (LOAD),
        .GAIN                 (GAIN),
        .NOISE_DENSITY        (NOISE_DENSITY),
        .NOISE_SEED           (NOISE_SEED),
        .VREF                 (VREF),
        .PRECHARGE_OFFSET     (PRECHARGE_OFFSET),
        .TRIM_STEP            (TRIM_STEP),
        .OUT_POWERDOWN        (OUT_POWERDOWN),
        .OUT_HIGH             (OUT_HIGH),
        .WAKE_TAU             (WAKE_TAU),
        .ACTIVE_CURRENT       (ACTIVE_CURRENT),
        .POWERDOWN_CURRENT    (POWERDOWN_CURRENT),
        .STEP                 (SAMPLE)
    ) noisy (
        .rf_in (rf_noisy), .bias_en, .precharge, .trim,
        .out (out_noisy), .vref (vref_noisy), .i_vdd (i_noisy)
    );

    task automatic wait_seconds(input real seconds);
        #(seconds * 1.0e9);
    endtask

    task automatic wake();
        bias_en   = 1'b1;
        precharge = 1'b1;
        wait_seconds(PRECHARGE_TIME);
        precharge = 1'b0;
    endtask

    task automatic power_down();
        precharge = 1'b1;
        bias_en   = 1'b0;
    endtask

    // Available power of a matched load at a temperature, with the radiometric
    // fluctuation of one sample
    function automatic real thermal_power(input real temperature);
        real mean;
        mean = BOLTZMANN * temperature * BANDWIDTH;
        return mean * (1.0 + real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6 / $sqrt(BANDWIDTH * SAMPLE));
    endfunction

    initial begin
        real out_dark, out_lit, responsivity, powerdown_current;
        real estimate, estimate_sum, estimate_square_sum, netd, netd_equation, noise_power;
        real antenna_sum, reference_sum;
        int  antenna_count, reference_count, samples, half_period;

        // Power-down current
        wait_seconds(SETTLE_TIME);
        powerdown_current = i_quiet;

        // Responsivity at the pins, RF off and at -40 dBm
        wake();
        wait_seconds(SETTLE_TIME);
        out_dark = out_quiet;
        rf_quiet = PROBE_POWER;
        wait_seconds(SETTLE_TIME);
        out_lit  = out_quiet;
        rf_quiet = 0.0;
        responsivity = (out_lit - out_dark) / PROBE_POWER;
        power_down();
        wait_seconds(SETTLE_TIME);

        // Dicke frames, antenna in the first half of each period
        samples     = int'(FRAME_TIME / SAMPLE);
        half_period = int'(0.5 / DICKE_FREQUENCY / SAMPLE);
        estimate_sum        = 0.0;
        estimate_square_sum = 0.0;
        for (int frame = 0; frame < FRAMES; frame++) begin
            wake();
            wait_seconds(SETTLE_TIME);
            wait_seconds(0.5 * SAMPLE);
            antenna_sum     = 0.0;
            reference_sum   = 0.0;
            antenna_count   = 0;
            reference_count = 0;
            for (int index = 0; index < samples; index++) begin
                if ((index / half_period) % 2 == 0) rf_noisy = thermal_power(SCENE_TEMPERATURE);
                else                                rf_noisy = thermal_power(REFERENCE_TEMPERATURE);
                wait_seconds(SAMPLE);
                if ((index / half_period) % 2 == 0) begin
                    antenna_sum += out_noisy;
                    antenna_count++;
                end else begin
                    reference_sum += out_noisy;
                    reference_count++;
                end
            end
            rf_noisy = 0.0;
            power_down();
            wait_seconds(SETTLE_TIME);
            estimate = REFERENCE_TEMPERATURE + (antenna_sum / antenna_count - reference_sum / reference_count)
                     / (responsivity * BOLTZMANN * BANDWIDTH);
            estimate_sum        += estimate;
            estimate_square_sum += estimate * estimate;
        end
        netd = $sqrt((estimate_square_sum - estimate_sum * estimate_sum / FRAMES) / (FRAMES - 1));

        // Dicke radiometer equation with the detector's noise as a second term
        noise_power   = NOISE_DENSITY / responsivity;
        netd_equation = $sqrt(2.0 / (BANDWIDTH * FRAME_TIME)
                              * (SCENE_TEMPERATURE ** 2 + REFERENCE_TEMPERATURE ** 2)
                              + 2.0 * noise_power ** 2 / (BOLTZMANN * BANDWIDTH) ** 2 / FRAME_TIME);

        $display("model_resp_mvw = %.6g", responsivity / 1.0e6);
        $display("output_ratio = %.6g", responsivity / (CURRENT_RESPONSIVITY * LOAD));
        $display("model_nep_pw = %.6g", noise_power * 1.0e12);
        $display("model_i_pd_na = %.6g", powerdown_current * 1.0e9);
        $display("netd_k = %.6g", netd);
        $display("netd_equation_k = %.6g", netd_equation);
        $display("scene_estimate_k = %.6g", estimate_sum / FRAMES);
        $finish;
    end

endmodule
