// ----------------------------------------------------------------------
// sequencer_tb.sv
// Self-checking testbench of the sequencer and channel model
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  PRECHARGE_CYCLES      = 20;
    localparam int  SETTLE_CYCLES         = 24;
    localparam real PERIOD_NS             = 100.0;
    localparam int  TRIM_CODES            = 64;

    // out must be usable when ready rises
    localparam real BAND_FRACTION         = 0.01;
    localparam real SETTLE_WAIT_NS        = 20_000.0;
    localparam real SETTLED_TOLERANCE     = 1.0e-6;   // V
    localparam real RF_POWER_ON           = 100.0e-9; // W, -40 dBm

    // Channel 0 is nominal, 1 to 4 carry seeded mismatch, 5 and 6 sit beyond the trim range
    localparam int  CHANNELS              = 7;
    localparam real OFFSET_SIGMA          = 0.141;    // V, spread of rep_out - det_out
    localparam real OUT_OF_RANGE_OFFSET   = 0.6;      // V

    logic       clk = 1'b0;
    logic       rst_n;
    logic       enable;
    logic [5:0] trim_in;
    logic       bias_en, precharge, ready;
    logic [5:0] trim;
    real        rf_power = 0.0;

    int failures       = 0;
    int reset_unknowns = 0;

    sequencer #(.PRECHARGE_CYCLES(PRECHARGE_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) dut (
        .clk, .rst_n, .enable, .trim_in, .bias_en, .precharge, .ready, .trim
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $time, what);
    endtask

    function automatic real absolute(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    // ------------------------------------------------------------------
    // Channel models
    // ------------------------------------------------------------------
    function automatic real built_sigma(input int index);
        return (index >= 1 && index <= 4) ? OFFSET_SIGMA : 0.0;
    endfunction

    function automatic real built_offset(input int index);
        if (index == 5) return OUT_OF_RANGE_OFFSET;
        if (index == 6) return -OUT_OF_RANGE_OFFSET;
        return 0.0;
    endfunction

    function automatic bit built_out_of_range(input int index);
        return built_offset(index) != 0.0;
    endfunction

    real channel_out      [CHANNELS];
    real channel_vref     [CHANNELS];
    real gain             [CHANNELS];
    real vref_level       [CHANNELS];
    real precharge_offset [CHANNELS];
    real trim_step        [CHANNELS];
    real mid_code         [CHANNELS];
    real rf_response      [CHANNELS];
    real out_low          [CHANNELS];
    real out_high         [CHANNELS];
    real out_powerdown    [CHANNELS];
    real input_offset     [CHANNELS];

    // Noise is off, so that every comparison below is exact and repeatable.
    for (genvar index = 0; index < CHANNELS; index++) begin : channels
        real out, vref, supply;

        radiometer_model #(
            .NOISE_DENSITY (0.0),
            .INPUT_OFFSET  (built_offset(index)),
            .OFFSET_SIGMA  (built_sigma(index)),
            .OFFSET_SEED   (index)
        ) model (
            .rf_in (rf_power), .bias_en, .precharge, .trim, .out, .vref, .i_vdd (supply)
        );

        always @* channel_out[index]  = out;
        always @* channel_vref[index] = vref;

        // Constants, read after the model has drawn its offset at time 0
        initial begin
            #1;
            gain[index]             = model.GAIN;
            vref_level[index]       = model.VREF;
            precharge_offset[index] = model.PRECHARGE_OFFSET;
            trim_step[index]        = model.TRIM_STEP;
            mid_code[index]         = model.MID_CODE;
            rf_response[index]      = model.LOAD * model.CURRENT_RESPONSIVITY;
            out_low[index]          = model.OUT_LOW;
            out_high[index]         = model.OUT_HIGH;
            out_powerdown[index]    = model.OUT_POWERDOWN;
            input_offset[index]     = model.input_offset;
        end
    end

    function automatic real settled_out(input int index, input real power, input logic [5:0] code);
        real difference, value;
        difference = input_offset[index] + trim_step[index] * (mid_code[index] - real'(code))
                   + rf_response[index] * power;
        value = vref_level[index] + precharge_offset[index] + gain[index] * difference;
        if (value < out_low[index])  return out_low[index];
        if (value > out_high[index]) return out_high[index];
        return value;
    endfunction

    function automatic real half_step(input int index);
        return 0.5 * gain[index] * trim_step[index];
    endfunction

    // Code of the smallest settled |out - vref| with RF off
    function automatic logic [5:0] expected_code(input int index);
        real best, distance;
        expected_code = '0;
        best = absolute(settled_out(index, 0.0, 6'd0) - vref_level[index]);
        for (int code = 1; code < TRIM_CODES; code++) begin
            distance = absolute(settled_out(index, 0.0, 6'(code)) - vref_level[index]);
            if (distance < best) begin
                best          = distance;
                expected_code = 6'(code);
            end
        end
    endfunction

    // ------------------------------------------------------------------
    // Order monitor, sampled at every rising edge
    // ------------------------------------------------------------------
    logic       bias_prev, precharge_prev, ready_prev;
    int         charge_cycles;
    int         settle_cycles;
    int         checked_edges = 0;
    logic [5:0] expected_trim;
    real        ready_time = 0.0;
    real        ready_out [CHANNELS];

    int raised_in_drop_ready      = 0;
    int raised_in_raise_precharge = 0;
    int dropped_in_charge         = 0;

    // out at the rise of ready. The model updates out every 0.1 us, so this
    // value can be up to half a clock old, which only moves it away from settled.
    always @(posedge ready) begin
        ready_time = $realtime;
        for (int index = 0; index < CHANNELS; index++) ready_out[index] = channel_out[index];
    end

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && checked_edges > 0) begin
            if (ready && (!bias_en || precharge)) fail("ready without bias or with precharge");
            if (!bias_en && (!precharge || ready)) fail("bias off without precharge");
            if (bias_en && !bias_prev && !precharge) fail("bias raised without precharge");
            if (!precharge && precharge_prev && charge_cycles != PRECHARGE_CYCLES)
                fail($sformatf("precharge released after %0d cycles", charge_cycles));
            if (ready && !ready_prev && (precharge_prev || !bias_prev)) fail("ready raised before precharge was released");
            if (ready && !ready_prev && settle_cycles != SETTLE_CYCLES)
                fail($sformatf("ready raised %0d cycles after the release", settle_cycles));
            if (precharge && !precharge_prev && (ready_prev || ready)) fail("precharge raised before ready dropped");
            if (!bias_en && bias_prev && !precharge_prev) fail("bias dropped before precharge was raised");
            if (ready && !ready_prev && trim !== expected_trim) fail("trim code on wake is not the sampled one");

            // Channel levels against bias
            for (int index = 0; index < CHANNELS; index++) begin
                if (bias_en === 1'b0 && channel_out[index] != out_powerdown[index])
                    fail($sformatf("channel %0d out %.4f V in power-down", index, channel_out[index]));
                if (bias_en === 1'b0 && channel_vref[index] != 0.0)
                    fail($sformatf("channel %0d vref %.4f V in power-down", index, channel_vref[index]));
                if (bias_en === 1'b1 && channel_vref[index] != vref_level[index])
                    fail($sformatf("channel %0d vref %.4f V while biased", index, channel_vref[index]));
            end

            // Toggle coverage, the synchronised enable against the state just entered
            if (bias_en && !precharge && !ready && ready_prev && dut.awake_requested) raised_in_drop_ready++;
            if (bias_en && precharge && !precharge_prev && bias_prev && dut.awake_requested) raised_in_raise_precharge++;
            if (bias_en && precharge && precharge_prev && !dut.awake_requested) dropped_in_charge++;
        end
        charge_cycles  = (bias_en && precharge) ? charge_cycles + 1 : 0;
        settle_cycles  = (bias_en && !precharge && !ready) ? settle_cycles + 1 : 0;
        bias_prev      = bias_en;
        precharge_prev = precharge;
        ready_prev     = ready;
        checked_edges++;
    end

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------
    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic expect_outputs(input logic bias, input logic pre, input logic rdy, input string when);
        if (bias_en !== bias || precharge !== pre || ready !== rdy)
            fail($sformatf("%s: bias_en %b precharge %b ready %b", when, bias_en, precharge, ready));
    endtask

    task automatic expect_channels_down(input string when);
        for (int index = 0; index < CHANNELS; index++)
            if (channel_out[index] != out_powerdown[index] || channel_vref[index] != 0.0)
                fail($sformatf("%s: channel %0d out %.4f V vref %.4f V", when, index,
                               channel_out[index], channel_vref[index]));
    endtask

    // Unknown bits on the sequencer outputs and NaN levels on the channel outputs
    task automatic count_unknowns(input string when);
        int found;
        found = $countbits({bias_en, precharge, ready, trim}, 1'bx, 1'bz);
        for (int index = 0; index < CHANNELS; index++)
            found += is_nan(channel_out[index]) + is_nan(channel_vref[index]);
        if (found != 0) $display("UNKNOWN at %0t (%s): %0d outputs", $time, when, found);
        reset_unknowns += found;
    endtask

    task automatic wake(input logic [5:0] code);
        trim_in       = code;
        expected_trim = code;
        @(negedge clk);
        enable = 1'b1;
        wait (ready === 1'b1);
        clocks(1);
    endtask

    task automatic sleep();
        @(negedge clk);
        enable = 1'b0;
        wait (bias_en === 1'b0);
        clocks(2);
    endtask

    task automatic wait_usable();
        wait (ready === 1'b1);
    endtask

    // out - vref at the rise of ready on a fresh wake
    task automatic measure(input int index, input logic [5:0] code, output real balance);
        sleep();
        wake(code);
        wait_usable();
        balance = ready_out[index] - channel_vref[index];
    endtask

    // ------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------
    // Once ready is high, out must be within BAND_FRACTION of its step from power-down.
    task automatic check_band(input int index, input string when);
        real settled, error, allowed;
        settled = settled_out(index, rf_power, trim);
        error   = ready_out[index] - settled;
        allowed = BAND_FRACTION * absolute(settled - out_powerdown[index]);
        if (absolute(error) > allowed)
            fail($sformatf("%s: channel %0d out %.4f V at ready (%0t), settled %.4f V, allowed %.4f V",
                           when, index, ready_out[index], ready_time, settled, allowed));
    endtask

    task automatic check_settled(input int index, input string when);
        real settled;
        settled = settled_out(index, rf_power, trim);
        if (absolute(channel_out[index] - settled) > SETTLED_TOLERANCE)
            fail($sformatf("%s: channel %0d out %.6f V, expected %.6f V", when, index, channel_out[index], settled));
    endtask

    // Band at ready and the level long after, with the code now held
    task automatic check_wake_levels(input int index, input string when);
        wait_usable();
        check_band(index, when);
        #(SETTLE_WAIT_NS);
        check_settled(index, when);
    endtask

    // ------------------------------------------------------------------
    // Trim search
    // ------------------------------------------------------------------
    // Keep a bit while out stays above vref, then the nearer of the code and the next one up.
    task automatic trim_search(input int index, output logic [5:0] code);
        real balance_found, balance_next;
        code = '0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            code[bit_index] = 1'b1;
            sleep();
            wake(code);
            wait_usable();
            if (!(ready_out[index] > channel_vref[index])) code[bit_index] = 1'b0;
        end

        if (code != 6'd63) begin
            measure(index, code, balance_found);
            measure(index, code + 6'd1, balance_next);
            if (absolute(balance_next) < absolute(balance_found)) code = code + 6'd1;
        end
    endtask

    task automatic check_trim(input int index);
        logic [5:0] found, expected;
        real        balance;
        bit         predicted_out_of_range, out_of_range;
        string      when;

        trim_search(index, found);
        measure(index, found, balance);
        expected               = expected_code(index);
        predicted_out_of_range = absolute(settled_out(index, 0.0, expected) - vref_level[index]) > half_step(index);
        out_of_range           = absolute(balance) > half_step(index);
        $display("trim channel %0d: offset %+.4f V, code %0d, expected %0d, out - vref %+.4f V",
                 index, input_offset[index], found, expected, balance);

        if (found !== expected)
            fail($sformatf("channel %0d search found code %0d, the offset gives %0d", index, found, expected));
        if (predicted_out_of_range != built_out_of_range(index))
            fail($sformatf("channel %0d offset %+.4f V is not on the side of the trim range it was built for",
                           index, input_offset[index]));
        if (out_of_range != predicted_out_of_range)
            fail($sformatf("channel %0d out - vref %+.4f V against half a step %.4f V", index, balance, half_step(index)));

        // Beyond the range the search must stop at the end code that its sign points to.
        if (out_of_range) begin
            $display("OUT OF RANGE: channel %0d offset %+.4f V, search ended at code %0d with out - vref %+.4f V",
                     index, input_offset[index], found, balance);
            if (found !== (balance > 0.0 ? 6'd63 : 6'd0))
                fail($sformatf("channel %0d out of range but search ended at code %0d", index, found));
            return;
        end

        // Trimmed wake, RF off and on
        when = $sformatf("trimmed wake of channel %0d, RF off", index);
        check_wake_levels(index, when);
        sleep();
        rf_power = RF_POWER_ON;
        wake(found);
        when = $sformatf("trimmed wake of channel %0d, RF on", index);
        check_wake_levels(index, when);
        sleep();
        rf_power = 0.0;
    endtask

    // ------------------------------------------------------------------
    // Enable toggles
    // ------------------------------------------------------------------
    // One character of the pattern is the enable level for one clock period.
    task automatic apply_pattern(input string pattern);
        for (int position = 0; position < pattern.len(); position++) begin
            @(negedge clk);
            enable = pattern[position] == "1";
        end
    endtask

    function automatic bit has_low(input string pattern);
        for (int position = 0; position < pattern.len(); position++)
            if (pattern[position] == "0") return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit last_level(input string pattern);
        return pattern[pattern.len() - 1] == "1";
    endfunction

    // A final high level must bring a new ready within the wake time, and the band is checked on it.
    task automatic expect_final(input string pattern, input logic [5:0] code, input string when);
        if (last_level(pattern)) begin
            fork
                @(posedge ready);
                clocks(PRECHARGE_CYCLES + SETTLE_CYCLES + 12);
            join_any
            disable fork;
            #1;
            expect_outputs(1'b1, 1'b0, 1'b1, when);
            if (trim !== code) fail($sformatf("%s: trim %0d, expected %0d", when, trim, code));
            if (ready === 1'b1) check_wake_levels(0, when);
            expect_outputs(1'b1, 1'b0, 1'b1, when);
        end else begin
            clocks(PRECHARGE_CYCLES + SETTLE_CYCLES + 12);
            expect_outputs(1'b0, 1'b1, 1'b0, when);
            if (trim !== 6'd0) fail($sformatf("%s: trim %0d in power-down", when, trim));
            expect_channels_down(when);
        end
    endtask

    // A low level during the count restarts the wake, which samples the second code.
    task automatic toggle_in_count(input string pattern, input logic [5:0] first_code, input logic [5:0] second_code);
        logic [5:0] code;
        sleep();
        code          = has_low(pattern) ? second_code : first_code;
        trim_in       = first_code;
        expected_trim = code;
        @(negedge clk);
        enable = 1'b1;
        wait (bias_en === 1'b1);
        trim_in = second_code;
        apply_pattern(pattern);
        expect_final(pattern, code, $sformatf("enable %s during the count", pattern));
    endtask

    // Every pattern here starts low, so the sequencer passes through power-down.
    task automatic toggle_in_power_down(input string pattern, input logic [5:0] first_code, input logic [5:0] second_code);
        sleep();
        wake(first_code);
        trim_in       = second_code;
        expected_trim = second_code;
        apply_pattern(pattern);
        expect_final(pattern, second_code, $sformatf("enable %s from awake", pattern));
    endtask

    // ------------------------------------------------------------------
    // trim_in around its window
    // ------------------------------------------------------------------
    // trim_in must be stable from WINDOW_LEAD cycles before enable rises until
    // ready rises. The code is loaded on the third rising clock edge after
    // enable rises, behind the two synchroniser edges, which is 2 to 3 periods
    // after the rise. Here enable rises on a falling edge, so that edge comes
    // SAMPLE_AFTER periods later. A move outside the window must leave the
    // code that was stable in it. A move inside breaks the rule, and then the
    // code present at the loading edge must be taken and held until power-down.
    localparam int  WINDOW_LEAD  = 2;
    localparam real SAMPLE_AFTER = 2.5;
    localparam int  READY_AFTER  = PRECHARGE_CYCLES + SETTLE_CYCLES + 3;

    // trim_in moves from held to moved at offset periods from the rising enable
    // (negative before it), or on the rise of ready when at_ready is set.
    task automatic trim_moved(input int offset, input bit at_ready, input logic [5:0] held, input logic [5:0] moved);
        bit    in_window;
        string when;

        in_window = !at_ready && offset > -WINDOW_LEAD && offset < READY_AFTER;
        if (at_ready) when = "trim_in moved at ready";
        else          when = $sformatf("trim_in moved %0d cycles from enable", offset);
        sleep();
        trim_in = held;
        clocks(WINDOW_LEAD + 4);
        expected_trim = (at_ready || offset > SAMPLE_AFTER) ? held : moved;

        @(negedge clk);
        if (!at_ready && offset < 0) begin
            trim_in = moved;
            repeat (-offset) @(negedge clk);
            enable = 1'b1;
        end else begin
            enable = 1'b1;
            if (!at_ready) fork
                begin
                    repeat (offset) @(negedge clk);
                    trim_in = moved;
                end
            join_none
        end

        // The code is loaded on the edge that raises bias_en.
        wait (bias_en === 1'b1);
        #1;
        if (trim !== expected_trim)
            fail($sformatf("%s: trim %0d when bias_en rose, expected %0d", when, trim, expected_trim));

        wait (ready === 1'b1);
        if (at_ready) trim_in = moved;
        clocks(3);
        if (offset >= READY_AFTER) clocks(offset - READY_AFTER + 1);
        $display("%s: %0d to %0d, inside the window %0b, sampled %0d", when, held, moved, in_window, trim);
        if (trim !== expected_trim)
            fail($sformatf("%s: trim %0d, expected %0d", when, trim, expected_trim));
        clocks(SETTLE_CYCLES);
        if (trim !== expected_trim)
            fail($sformatf("%s: trim %0d moved while awake", when, trim));
    endtask

    // Loading edge against the phase of enable
    // trim_in is changed 1 ns after the second and after the third rising edge
    // that follow enable's rise. The code must be the one present at the third
    // edge, 2 to 3 periods after the rise.
    task automatic loading_edge(input real phase_ns, input logic [5:0] early, input logic [5:0] present, input logic [5:0] late);
        real rise, delay;

        sleep();
        trim_in       = early;
        expected_trim = present;
        @(posedge clk);
        #(phase_ns);
        enable = 1'b1;
        rise   = $realtime;

        repeat (2) @(posedge clk);
        #1;
        if (bias_en !== 1'b0) fail($sformatf("enable %.0f ns after an edge: bias_en rose before the third edge", phase_ns));
        trim_in = present;
        @(posedge clk);
        delay = ($realtime - rise) / PERIOD_NS;
        #1;
        trim_in = late;
        if (bias_en !== 1'b1) fail($sformatf("enable %.0f ns after an edge: bias_en low after the third edge", phase_ns));
        if (!(delay > 2.0 && delay <= 3.0))
            fail($sformatf("enable %.0f ns after an edge: third edge %.2f periods after it", phase_ns, delay));

        wait (ready === 1'b1);
        clocks(2);
        $display("enable %.0f ns after an edge: code loaded %.2f periods after it, sampled %0d", phase_ns, delay, trim);
        if (trim !== present)
            fail($sformatf("enable %.0f ns after an edge: trim %0d, expected %0d", phase_ns, trim, present));
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------
    initial begin
        int wake_start, wake_cycles;

        $timeformat(-9, 0, " ns", 0);
        rst_n   = 1'b0;
        enable  = 1'bx;
        trim_in = 6'bx;
        #1;
        count_unknowns("reset asserted, before any clock");
        clocks(3);
        count_unknowns("reset held, unknown inputs");
        expect_channels_down("reset held");
        enable  = 1'b0;
        trim_in = 6'd0;
        clocks(1);
        @(negedge clk);
        rst_n = 1'b1;
        clocks(2);
        count_unknowns("after reset");
        expect_outputs(1'b0, 1'b1, 1'b0, "power-down after reset");
        expect_channels_down("power-down after reset");
        if (trim !== 6'd0) fail("trim not cleared by reset");

        // Wake, hold and power down
        wake_start = $time;
        wake(6'd45);
        wake_cycles = ($time - wake_start) / PERIOD_NS;
        if (wake_cycles > PRECHARGE_CYCLES + SETTLE_CYCLES + 5) fail($sformatf("wake took %0d cycles", wake_cycles));
        expect_outputs(1'b1, 1'b0, 1'b1, "awake");
        if (trim !== 6'd45) fail("trim code not sampled on wake");
        trim_in = 6'd3;
        clocks(10);
        if (trim !== 6'd45) fail("trim code followed trim_in while awake");
        sleep();
        expect_outputs(1'b0, 1'b1, 1'b0, "power-down");
        if (trim !== 6'd0) fail("trim not cleared in power-down");

        // Enable dropped during the precharge count
        trim_in = 6'd17;
        expected_trim = 6'd17;
        @(negedge clk);
        enable = 1'b1;
        wait (bias_en === 1'b1);
        clocks(5);
        enable = 1'b0;
        clocks(6);
        expect_outputs(1'b0, 1'b1, 1'b0, "aborted wake");

        // Enable dropped on the release cycle
        @(negedge clk);
        enable = 1'b1;
        wait (bias_en === 1'b1);
        wait (precharge === 1'b0);
        #1 enable = 1'b0;
        clocks(6);
        expect_outputs(1'b0, 1'b1, 1'b0, "wake dropped at release");

        // One-cycle enable pulse
        @(negedge clk);
        enable = 1'b1;
        @(negedge clk);
        enable = 1'b0;
        clocks(PRECHARGE_CYCLES + 8);
        expect_outputs(1'b0, 1'b1, 1'b0, "after a one-cycle enable pulse");

        // Enable raised again during power-down
        wake(6'd9);
        @(negedge clk);
        enable = 1'b0;
        clocks(2);
        enable = 1'b1;
        expected_trim = 6'd9;
        wait (ready === 1'b0);
        wait (ready === 1'b1);
        clocks(1);
        expect_outputs(1'b1, 1'b0, 1'b1, "awake after a re-raised enable");
        sleep();

        // Toggles during the count
        toggle_in_count("1",      6'd30, 6'd34);
        toggle_in_count("0",      6'd30, 6'd34);
        toggle_in_count("01",     6'd30, 6'd34);
        toggle_in_count("0110",   6'd34, 6'd30);
        toggle_in_count("010101", 6'd34, 6'd30);
        toggle_in_count("00110",  6'd30, 6'd34);

        // Toggles through drop-ready and raise-precharge
        toggle_in_power_down("01",      6'd30, 6'd34);
        toggle_in_power_down("001",     6'd34, 6'd30);
        toggle_in_power_down("0001",    6'd30, 6'd34);
        toggle_in_power_down("0101",    6'd34, 6'd30);
        toggle_in_power_down("010",     6'd30, 6'd34);
        toggle_in_power_down("0110",    6'd34, 6'd30);
        toggle_in_power_down("0111110", 6'd30, 6'd34);
        if (raised_in_drop_ready == 0)      fail("no enable seen high in drop-ready");
        if (raised_in_raise_precharge == 0) fail("no enable seen high in raise-precharge");
        if (dropped_in_charge == 0)         fail("no enable seen low during the count");
        sleep();

        // trim_in moved outside its window, at both of its edges and inside it
        trim_moved(-WINDOW_LEAD - 1, 1'b0, 6'd21, 6'd42);
        trim_moved(-WINDOW_LEAD,     1'b0, 6'd42, 6'd21);
        trim_moved(0,                1'b1, 6'd21, 6'd42);
        trim_moved(READY_AFTER,      1'b0, 6'd42, 6'd21);
        trim_moved(-WINDOW_LEAD + 1, 1'b0, 6'd21, 6'd42);
        trim_moved(0,                1'b0, 6'd42, 6'd21);
        trim_moved(1,                1'b0, 6'd21, 6'd42);
        trim_moved(2,                1'b0, 6'd42, 6'd21);
        trim_moved(3,                1'b0, 6'd21, 6'd42);
        trim_moved(READY_AFTER - 1,  1'b0, 6'd42, 6'd21);

        // Loading edge with enable just after and just before a rising edge
        loading_edge(1.0,             6'd7, 6'd56, 6'd14);
        loading_edge(PERIOD_NS - 1.0, 6'd56, 6'd7, 6'd14);
        sleep();

        // Trim search through the sequencer, each step a power-down and a wake
        for (int index = 0; index < CHANNELS; index++) check_trim(index);
        sleep();

        // Reset while awake
        wake(6'd33);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        count_unknowns("reset while awake");
        expect_outputs(1'b0, 1'b1, 1'b0, "reset while awake");
        expect_channels_down("reset while awake");
        clocks(2);
        rst_n  = 1'b1;
        enable = 1'b0;
        clocks(3);
        count_unknowns("after reset while awake");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    initial begin
        #5_000_000;
        $display("FAIL: the testbench did not finish");
        $display("failures = %0d", failures + 1);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
