// ----------------------------------------------------------------------
// sequencer.sv
// Wake and power-down sequencer of the channel
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer #(
    parameter int PRECHARGE_CYCLES = 20,
    parameter int SETTLE_CYCLES    = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] trim_in,
    output logic       bias_en,
    output logic       precharge,
    output logic       ready,
    output logic [5:0] trim
);

    typedef enum logic [2:0] {
        OFF,
        CHARGE,
        SETTLE,
        AWAKE,
        DROP_READY,
        RAISE_PRECHARGE
    } state_t;

    localparam int LONGEST    = PRECHARGE_CYCLES > SETTLE_CYCLES ? PRECHARGE_CYCLES : SETTLE_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            reset_sync;
    logic                  reset_n;
    logic [1:0]            enable_sync;
    logic                  awake_requested;
    logic                  charge_done;
    logic                  settle_done;

    // Reset synchroniser
    // Reset asserts at once and is released on the clock, so that no register
    // leaves reset near an edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Enable synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], enable};
    end

    assign awake_requested = enable_sync[1];
    assign charge_done     = count == COUNT_BITS'(PRECHARGE_CYCLES);
    assign settle_done     = count == COUNT_BITS'(SETTLE_CYCLES);

    // Next state
    always_comb begin
        state_next = state;
        case (state)
            OFF:             if (awake_requested) state_next = CHARGE;
            CHARGE:          if (!awake_requested) state_next = OFF;
                             else if (charge_done) state_next = SETTLE;
            SETTLE:          if (!awake_requested) state_next = RAISE_PRECHARGE;
                             else if (settle_done) state_next = AWAKE;
            AWAKE:           if (!awake_requested) state_next = DROP_READY;
            DROP_READY:      state_next = RAISE_PRECHARGE;
            RAISE_PRECHARGE: state_next = OFF;
            default:         state_next = OFF;
        endcase
    end

    // State, count, trim code and registered outputs
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= OFF;
            count     <= '0;
            trim      <= '0;
            bias_en   <= 1'b0;
            precharge <= 1'b1;
            ready     <= 1'b0;
        end else begin
            state     <= state_next;
            bias_en   <= state_next != OFF;
            precharge <= state_next == OFF || state_next == CHARGE || state_next == RAISE_PRECHARGE;
            ready     <= state_next == AWAKE;

            // Cycles spent in the precharge and settle states, one on entry
            if (state_next != state)                     count <= COUNT_BITS'(1);
            else if (state == CHARGE || state == SETTLE) count <= count + 1'b1;

            // The code is taken once, on leaving power-down, and cleared with bias.
            if (state == OFF && state_next == CHARGE) trim <= trim_in;
            else if (state_next == OFF)               trim <= '0;
        end
    end

endmodule
