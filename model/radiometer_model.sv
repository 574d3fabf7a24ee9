// ----------------------------------------------------------------------
// radiometer_model.sv
// Real-number model of one radiometer channel
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module radiometer_model #(
    // Detector with its match and load
    parameter real CURRENT_RESPONSIVITY = 4.9,      // A/W, Q1's mean current change per available watt
    parameter real LOAD                 = 100.0e3,  // Ohm, det_out drop per ampere of Q1's current

    // Difference amplifier
    parameter real GAIN                 = 10.0,

    // Output noise at 1 kHz, white in the model
    parameter real NOISE_DENSITY        = 3.0e-6,   // V/rtHz
    parameter int  NOISE_SEED           = 1,

    // Levels and trim
    parameter real VREF                 = 1.40,     // V
    parameter real PRECHARGE_OFFSET     = 0.016,    // V, out - vref while the detector pair is precharged
    parameter real TRIM_STEP            = 0.0148,   // V of rep_out - det_out for one code
    parameter real INPUT_OFFSET         = 0.0,      // V of rep_out - det_out at the mid code
    parameter real OFFSET_SIGMA         = 0.0,      // V, mismatch spread added to INPUT_OFFSET
    parameter int  OFFSET_SEED          = 1,
    parameter real OUT_POWERDOWN        = 0.0,      // V
    parameter real OUT_LOW              = 0.0,      // V, output range
    parameter real OUT_HIGH             = 3.3,

    // Time constant of out, fitted after the precharge release
    parameter real WAKE_TAU             = 0.24e-6,  // s

    // Supply current on the 3.3 V rail
    parameter real ACTIVE_CURRENT       = 107.0e-6, // A
    parameter real POWERDOWN_CURRENT    = 1.0e-9,   // A

    // Update interval of out and of its noise samples
    parameter real STEP                 = 0.1e-6    // s
) (
    input  real        rf_in,      // W, available at the pin
    input  logic       bias_en,
    input  logic       precharge,
    input  logic [5:0] trim,
    output real        out,        // V
    output real        vref,       // V
    output real        i_vdd       // A
);

    localparam real MID_CODE = 32.0;

    real    settled;
    real    target;
    real    lag;
    real    noise_sigma;
    real    noise = 0.0;
    real    last_update;
    real    input_offset;
    logic   awake = 1'b0;
    integer seed  = NOISE_SEED;

    // Settled output
    // rep_out - det_out = input_offset + TRIM_STEP (32 - trim) + LOAD CURRENT_RESPONSIVITY rf_in
    // out               = vref + PRECHARGE_OFFSET + GAIN (rep_out - det_out)
    function automatic real settled_out(input real power, input logic [5:0] code);
        real difference;
        difference = input_offset + TRIM_STEP * (MID_CODE - real'(code))
                   + LOAD * CURRENT_RESPONSIVITY * power;
        return VREF + PRECHARGE_OFFSET + GAIN * difference;
    endfunction

    function automatic real clamp(input real value);
        if (value < OUT_LOW)  return OUT_LOW;
        if (value > OUT_HIGH) return OUT_HIGH;
        return value;
    endfunction

    // White noise held for one STEP has the density NOISE_DENSITY at low frequency
    // when its variance is NOISE_DENSITY^2 / (2 STEP).
    function automatic real noise_sample();
        if (NOISE_DENSITY == 0.0) return 0.0;
        return noise_sigma * real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
    endfunction

    // One mismatch draw for each instance
    initial begin
        integer offset_seed;
        offset_seed  = OFFSET_SEED;
        input_offset = INPUT_OFFSET + OFFSET_SIGMA * real'($dist_normal(offset_seed, 0, 1_000_000)) / 1.0e6;
    end

    initial begin
        noise_sigma = NOISE_DENSITY / $sqrt(2.0 * STEP);
        lag         = OUT_POWERDOWN;
        last_update = 0.0;
    end

    // First-order response, tau dout/dt = target - out, solved exactly over each
    // interval in which the target is constant
    task automatic update();
        real now;
        now = $realtime * 1.0e-9;
        if (awake) lag = clamp(target + (lag - target) * $exp(-(now - last_update) / WAKE_TAU));
        else       lag = OUT_POWERDOWN;
        awake = bias_en;
        if (awake) begin
            vref = VREF;
            out  = clamp(lag + noise);
        end else begin
            vref = 0.0;
            out  = OUT_POWERDOWN;
        end
        settled     = settled_out(rf_in, trim);
        target      = precharge ? VREF + PRECHARGE_OFFSET : settled;
        i_vdd       = bias_en ? ACTIVE_CURRENT : POWERDOWN_CURRENT;
        last_update = now;
    endtask

    always @(rf_in or bias_en or precharge or trim) update();

    // Noise is drawn on this tick alone, so that input events do not shorten its interval.
    always #(STEP * 1.0e9) begin
        noise = noise_sample();
        update();
    end

endmodule
