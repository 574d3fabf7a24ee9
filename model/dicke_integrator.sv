// ----------------------------------------------------------------------
// dicke_integrator.sv
// Dicke switching and frame integration of one channel
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// antenna selects the antenna when high and the matched reference load when
// low, and toggles every half period of DICKE_FREQUENCY. out is sampled on
// every rising edge of sample_clk, so the source behind antenna must be
// settled by the next edge. frame_start begins a frame at the next edge.
module dicke_integrator #(
    parameter real SAMPLE                = 1.0e-6,    // s, period of sample_clk
    parameter real DICKE_FREQUENCY       = 1.0e3,     // Hz
    parameter real FRAME_TIME            = 40.0e-3,   // s
    parameter real BANDWIDTH             = 10.0e9,    // Hz, noise bandwidth of the detector
    parameter real REFERENCE_TEMPERATURE = 300.0      // K, the matched load
) (
    input  logic sample_clk,
    input  logic frame_start,
    input  real  out,               // V, channel output
    input  real  responsivity,      // V/W at the pins, from calibration
    output logic antenna,
    output logic busy,
    output logic frame_done,        // high from the end of a frame to the next start
    output real  temperature,       // K, estimate of the last frame
    output int   frames,            // frames since time 0
    output real  mean_temperature,  // K, over all frames
    output real  netd               // K, spread of the estimates, once two frames are in
);

    localparam real BOLTZMANN   = 1.380649e-23;
    localparam int  SAMPLES     = int'(FRAME_TIME / SAMPLE);
    localparam int  HALF_PERIOD = int'(0.5 / DICKE_FREQUENCY / SAMPLE);

    int  index;
    int  antenna_count, reference_count;
    real antenna_sum, reference_sum;
    real estimate_sum        = 0.0;
    real estimate_square_sum = 0.0;

    initial begin
        antenna          = 1'b1;
        busy             = 1'b0;
        frame_done       = 1'b0;
        temperature      = REFERENCE_TEMPERATURE;
        frames           = 0;
        mean_temperature = REFERENCE_TEMPERATURE;
        netd             = 0.0;
    end

    function automatic logic antenna_phase(input int sample);
        return (sample / HALF_PERIOD) % 2 == 0;
    endfunction

    // Frame statistics
    task automatic close_frame();
        temperature = REFERENCE_TEMPERATURE
                    + (antenna_sum / antenna_count - reference_sum / reference_count)
                    / (responsivity * BOLTZMANN * BANDWIDTH);
        frames++;
        estimate_sum        += temperature;
        estimate_square_sum += temperature * temperature;
        mean_temperature     = estimate_sum / frames;
        if (frames > 1)
            netd = $sqrt((estimate_square_sum - estimate_sum * estimate_sum / frames) / (frames - 1));
    endtask

    // Sampling
    always @(posedge sample_clk) begin
        if (busy) begin
            if (antenna) begin
                antenna_sum += out;
                antenna_count++;
            end else begin
                reference_sum += out;
                reference_count++;
            end
            index++;
            if (index == SAMPLES) begin
                close_frame();
                busy       <= 1'b0;
                frame_done <= 1'b1;
                antenna    <= 1'b1;
            end else begin
                antenna <= antenna_phase(index);
            end
        end else if (frame_start) begin
            index           = 0;
            antenna_sum     = 0.0;
            reference_sum   = 0.0;
            antenna_count   = 0;
            reference_count = 0;
            busy       <= 1'b1;
            frame_done <= 1'b0;
            antenna    <= antenna_phase(0);
        end
    end

endmodule
