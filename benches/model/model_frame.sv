// ----------------------------------------------------------------------
// model_frame.sv
// Responsivity and Dicke frames of the channel model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// The imager reads one frame in 40 ms (25 frames a second), and the channel
// integrates over the whole frame after each wake. FRAMES = 0 gives the
// responsivity alone.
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
    localparam real SAMPLE                = 1.0e-6;    // s, period of the sample clock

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
    logic       sample_clk  = 1'b0;
    logic       frame_start = 1'b0;
    real        responsivity = 0.0;
    logic       antenna, busy, frame_done;
    real        frame_temperature, mean_temperature, netd;
    int         frames_done;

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

    dicke_integrator #(
        .SAMPLE                (SAMPLE),
        .DICKE_FREQUENCY       (DICKE_FREQUENCY),
        .FRAME_TIME            (FRAME_TIME),
        .BANDWIDTH             (BANDWIDTH),
        .REFERENCE_TEMPERATURE (REFERENCE_TEMPERATURE)
    ) integrator (
        .sample_clk, .frame_start, .out (out_noisy), .responsivity, .antenna, .busy, .frame_done,
        .temperature (frame_temperature), .frames (frames_done), .mean_temperature, .netd
    );

    // Sample clock, its edges a quarter period off the model's update ticks
    initial begin
        #(0.25 * SAMPLE * 1.0e9);
        forever #(0.5 * SAMPLE * 1.0e9) sample_clk = ~sample_clk;
    end

    // Thermal source behind the Dicke switch, one draw for each sample
    always @(posedge sample_clk) begin
        #1;
        if (busy) rf_noisy = antenna ? thermal_power(SCENE_TEMPERATURE) : thermal_power(REFERENCE_TEMPERATURE);
        else      rf_noisy = 0.0;
    end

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
        real out_dark, out_lit, powerdown_current, netd_equation, noise_power;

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

        $display("model_resp_mvw = %.6g", responsivity / 1.0e6);
        $display("output_ratio = %.6g", responsivity / (CURRENT_RESPONSIVITY * LOAD));
        $display("model_i_pd_na = %.6g", powerdown_current * 1.0e9);

        // Dicke frames, one wake each
        for (int frame = 0; frame < FRAMES; frame++) begin
            wake();
            wait_seconds(SETTLE_TIME);
            @(negedge sample_clk) frame_start = 1'b1;
            @(negedge sample_clk) frame_start = 1'b0;
            @(posedge frame_done);
            power_down();
            wait_seconds(SETTLE_TIME);
        end

        // Dicke radiometer equation with the detector's noise as a second term
        if (FRAMES > 1) begin
            noise_power   = NOISE_DENSITY / responsivity;
            netd_equation = $sqrt(2.0 / (BANDWIDTH * FRAME_TIME)
                                  * (SCENE_TEMPERATURE ** 2 + REFERENCE_TEMPERATURE ** 2)
                                  + 2.0 * noise_power ** 2 / (BOLTZMANN * BANDWIDTH) ** 2 / FRAME_TIME);
            $display("model_nep_pw = %.6g", noise_power * 1.0e12);
            $display("netd_k = %.6g", netd);
            $display("netd_equation_k = %.6g", netd_equation);
            $display("scene_estimate_k = %.6g", mean_temperature);
        end
        $finish;
    end

endmodule
