// Toltap logic bench
`timescale 1ns / 1ps
`include "toltap_knee.svh"

module logic_bench;

    localparam real PERIOD = 100.0;
    localparam int  LIMIT_CYCLES = 64;
    localparam int  RESET_CYCLES = 5;
    localparam int  BITS = 8;
    localparam int  CODE_MAX = 1023;

    // Reset is released on a falling edge and the first bit starts on the third rising edge
    // after it, once the two synchroniser cycles have passed.
    localparam real FIRST_STEP = 250e-9;
    localparam real BIT_TIME = 300e-9;
    localparam real RELEASE_DELAY = 50e-9;
    localparam real STROBE_DELAY = 250e-9;

    localparam int TT = 0;
    localparam int SS = 1;
    localparam int FF = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp;
    logic [7:0] code;
    logic       tap_rst, strobe, sel72, done;
    logic [9:0] vt_code;
    logic [7:0] c1, c2;

    toltap_sar dut (.*);
    toltap_model model (.code, .tap_rst, .strobe, .sel72, .cmp);

    always #(PERIOD / 2) clk = ~clk;

    int calibrations = 0;
    int failures = 0;
    int compared = 0;
    int history_moves = 0;

    // gate of the reference search at its last code step
    real reference_gate = 0.0;
    int  reference_code = 0;
    real reference_time = 0.0;

    string corner_names [0:2] = '{"tt", "ss", "ff"};

    // Write one corner's device and timing parameters, rounded from the model bench's fits on
    // the extracted core. The gate time constant is 21.7 ns at every corner, the path figure at
    // ss, so that the first step of each search is still settling at release.
    task automatic set_corner(input int corner);
        model.tau_gate = 21.7e-9;
        case (corner)
            TT: begin
                model.slope_factor = 1.390;
                model.thermal_voltage = 0.025865;
                model.specific_current = 117e-9;
                model.tap_capacitance = 7.1e-13;
                model.tap_start = -0.048;
            end
            SS: begin
                model.slope_factor = 1.503;
                model.thermal_voltage = 0.020091;
                model.specific_current = 96e-9;
                model.tap_capacitance = 7.3e-13;
                model.tap_start = -0.033;
            end
            default: begin
                model.slope_factor = 1.328;
                model.thermal_voltage = 0.034310;
                model.specific_current = 158e-9;
                model.tap_capacitance = 6.8e-13;
                model.tap_start = -0.037;
            end
        endcase
    endtask

    function automatic real nominal_threshold(input int corner);
        case (corner)
            TT:      return 0.556;
            SS:      return 0.624;
            default: return 0.478;
        endcase
    endfunction

    // write the string, ideal or with a bow or a step at mid-scale
    task automatic set_string(input int shape);
        real error;
        for (int index = 0; index < 256; index++) begin
            case (shape)
                1:       error = 3e-3 * $sin(3.141592653589793 * index / 255.0);
                2:       error = (index >= 128) ? -2e-3 : 0.0;
                default: error = 0.0;
            endcase
            model.gate_level[index] = index * model.vref / 256.0 + error;
        end
        model.level24 = model.gate_level[24];
        model.level72 = model.gate_level[72];
    endtask

    // Solve the DC tap, F(x - tap) = k F(x), through the inverse of F.
    function automatic real dc_tap(input real gate_value, input real k);
        real x, root, width;
        x = gate_value - model.threshold;
        width = 2.0 * model.slope_factor * model.thermal_voltage;
        root = $sqrt(k * model.current_function(x));
        return x - width * (root + $ln(1.0 - $exp(-root)));
    endfunction

    // least-squares slope of the DC tap over the fit window, VT + 0.15 V to vref
    function automatic real dc_eta(input real k);
        real count, sum_x, sum_y, sum_xx, sum_xy, gate, tap;
        count = 0.0;
        sum_x = 0.0;
        sum_y = 0.0;
        sum_xx = 0.0;
        sum_xy = 0.0;
        for (int index = 0; index < 256; index++) begin
            gate = model.gate_level[index];
            if (gate >= model.threshold + 0.15) begin
                tap = dc_tap(gate, k);
                count += 1.0;
                sum_x += gate;
                sum_y += tap;
                sum_xx += gate * gate;
                sum_xy += gate * tap;
            end
        end
        if (count < 10.0) $fatal(1, "%0.0f codes in the fit window above %0.3f V", count, model.threshold + 0.15);
        return (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
    endfunction

    // bisect k for the given eta and set the chain from it
    task automatic set_eta(input real eta);
        real low, high, k;
        low = 1e-4;
        high = 0.5;
        if (dc_eta(low) < eta || dc_eta(high) > eta) $fatal(1, "eta %0.3f out of reach", eta);
        for (int round = 0; round < 32; round++) begin
            k = (low + high) / 2.0;
            if (dc_eta(k) > eta) low = k;
            else                 high = k;
        end
        k = (low + high) / 2.0;
        model.seq = k * model.s4 / (1.0 - k);
    endtask

    task automatic set_entry(input int corner, input real threshold, input real eta,
                             input real offset24, input real offset72, input int shape);
        set_corner(corner);
        set_string(shape);
        model.threshold = threshold;
        set_eta(eta);
        model.offset24 = offset24;
        model.offset72 = offset72;
    endtask

    function automatic string describe(input int corner);
        return $sformatf("%s vt %0.4f V k %0.5f offsets %+0.1f / %+0.1f mV", corner_names[corner],
                         model.threshold, model.seq / (model.s4 + model.seq),
                         model.offset24 * 1e3, model.offset72 * 1e3);
    endfunction

    // comparator decision of one trial, from the gate at its step
    function automatic bit trips(input real gate_at_step, input int trial, input bit upper);
        real tap;
        tap = model.tap_at(gate_at_step, trial, RELEASE_DELAY, STROBE_DELAY);
        return upper ? (tap - model.level72 > model.offset72) : (tap - model.level24 > model.offset24);
    endfunction

    // Run both searches on the sequencer's schedule. With history the gate at each step is
    // carried from the previous step, otherwise it is taken as settled.
    task automatic reference_search(input real release_time, input bit history,
                                    output int found1, output int found2);
        real gate, start, step_time, last_time;
        int  last_code, trial, value, index;
        gate = reference_gate;
        last_code = reference_code;
        last_time = reference_time;
        index = 0;
        for (int search = 0; search < 2; search++) begin
            value = 0;
            for (int position = BITS - 1; position >= 0; position--) begin
                trial = value | (1 << position);
                step_time = release_time + FIRST_STEP + index * BIT_TIME;
                if (history) start = model.settled_gate(gate, last_code, step_time - last_time);
                else         start = model.gate_level[trial];
                if (!trips(start, trial, search == 1)) value = trial;
                gate = start;
                last_code = trial;
                last_time = step_time;
                index++;
            end
            if (search == 0) found1 = value;
            else             found2 = value;
        end

        // keep the step back to code 0 one bit after the last trial
        if (history) begin
            step_time = release_time + FIRST_STEP + index * BIT_TIME;
            reference_gate = model.settled_gate(gate, last_code, step_time - last_time);
            reference_code = 0;
            reference_time = step_time;
        end
    endtask

    function automatic int expected_vt(input int found1, input int found2);
        int value;
        value = (`TOLTAP_MAP_C1 * found1 + `TOLTAP_MAP_C2 * found2 + `TOLTAP_MAP_OFFSET + 128) >>> 8;
        return (value < 0) ? 0 : (value > CODE_MAX) ? CODE_MAX : value;
    endfunction

    // margin over the level of the mean settled-gate strobe value at codes crossing - 1 and crossing
    function automatic real crossing_margin(input int crossing, input bit upper);
        real below, above;
        below = model.tap_at(model.gate_level[crossing - 1], crossing - 1, RELEASE_DELAY, STROBE_DELAY);
        above = model.tap_at(model.gate_level[crossing], crossing, RELEASE_DELAY, STROBE_DELAY);
        return (below + above) / 2.0 - (upper ? model.level72 + model.offset72 : model.level24 + model.offset24);
    endfunction

    // bisect the threshold that puts the crossing half a code below the given code
    task automatic solve_threshold(input int crossing, input bit upper);
        real low, high;
        low = -0.6;
        high = 1.2;
        model.threshold = low;
        if (crossing_margin(crossing, upper) <= 0.0)
            $fatal(1, "no crossing at code %0d for a threshold of %0.2f V", crossing, low);
        model.threshold = high;
        if (crossing_margin(crossing, upper) >= 0.0)
            $fatal(1, "no crossing at code %0d for a threshold of %0.2f V", crossing, high);
        for (int round = 0; round < 32; round++) begin
            model.threshold = (low + high) / 2.0;
            if (crossing_margin(crossing, upper) > 0.0) low = model.threshold;
            else                                         high = model.threshold;
        end
        model.threshold = (low + high) / 2.0;
    endtask

    // Run one calibration from reset and compare it with the reference search. The search on
    // settled gates runs only where asked, to show that the history moves the expected codes.
    task automatic calibrate(input string label, input bit compare_settled);
        int want1, want2, want_vt, settled1, settled2, cycles;
        realtime release_time;

        // release reset on a falling edge
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
        reference_search(release_time * 1e-9, 1'b1, want1, want2);
        want_vt = expected_vt(want1, want2);
        if (compare_settled) begin
            reference_search(release_time * 1e-9, 1'b0, settled1, settled2);
            compared++;
            if (settled1 != want1 || settled2 != want2) history_moves++;
        end

        // wait for done, up to the cycle limit
        cycles = 0;
        while (done !== 1'b1 && cycles <= LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles = int'($floor(($realtime - release_time) / PERIOD));
        end

        // compare and report
        calibrations++;
        if (done !== 1'b1 || cycles > LIMIT_CYCLES) begin
            failures++;
            $display("FAIL %s: no done within %0d cycles", label, LIMIT_CYCLES);
        end else if (c1 !== want1[7:0] || c2 !== want2[7:0] || vt_code !== want_vt[9:0]) begin
            failures++;
            $display("FAIL %s: c1 %0d c2 %0d vt_code %0d, expected c1 %0d c2 %0d vt_code %0d",
                     label, c1, c2, vt_code, want1, want2, want_vt);
        end else begin
            $display("pass %s: c1 %0d c2 %0d vt_code %0d", label, c1, c2, vt_code);
        end
        if (compare_settled && (settled1 != want1 || settled2 != want2))
            $display("     settled gates would give c1 %0d c2 %0d", settled1, settled2);

        // return to reset for the next entry
        @(negedge clk);
        rst_n = 1'b0;
    endtask

    task automatic run_entry(input int corner, input real threshold, input real eta,
                             input real offset24, input real offset72, input int shape, input string note);
        set_entry(corner, threshold, eta, offset24, offset72, shape);
        calibrate($sformatf("%s, eta %0.3f%s", describe(corner), eta, note), shape != 0);
    endtask

    // Set eta at the corner's nominal threshold and keep that chain while the threshold moves.
    task automatic run_crossing(input int corner, input real eta, input int crossing, input bit upper);
        set_entry(corner, nominal_threshold(corner), eta, 0.0, 0.0, 0);
        solve_threshold(crossing, upper);
        calibrate($sformatf("%s, crossing %0d.5 at level %0d", describe(corner), crossing - 1, upper ? 72 : 24), 1'b1);
    endtask

    real spreads [0:3] = '{-0.075, -0.025, 0.025, 0.075};
    real etas [0:2] = '{0.70, 0.725, 0.75};
    real offsets24 [0:3] = '{0.0, 4e-3, -4e-3, 2.5e-3};
    real offsets72 [0:3] = '{0.0, -4e-3, 4e-3, 2.5e-3};

    // Assert reset from X after time zero, so that every process already waits on the edge.
    initial begin
        int pattern;
        #0.5 rst_n = 1'b0;
        reference_gate = model.gate_level[0];

        // grid of thresholds, eta and offsets at each corner
        for (int corner = TT; corner <= FF; corner++)
            for (int spread = 0; spread < 4; spread++)
                for (int eta = 0; eta < 3; eta++) begin
                    pattern = (spread * 3 + eta) % 4;
                    run_entry(corner, nominal_threshold(corner) + spreads[spread], etas[eta],
                              offsets24[pattern], offsets72[pattern], 0, "");
                end

        // crossings half a code below the large steps to codes 128 and 64
        for (int corner = TT; corner <= FF; corner++)
            for (int upper = 0; upper < 2; upper++) begin
                run_crossing(corner, 0.725, 128, upper);
                run_crossing(corner, 0.725, 64, upper);
            end
        run_crossing(SS, 0.70, 128, 0);
        run_crossing(SS, 0.75, 128, 0);

        // string errors
        run_entry(TT, 0.556, 0.725, 0.0, 0.0, 1, ", bowed string");
        run_entry(SS, 0.624, 0.725, 0.0, 0.0, 2, ", string step at code 128");

        // searches pinned at the ends, and the result clamped at 0
        run_entry(TT, 0.556, 0.725, -0.5, 0.0, 0, ", c1 pinned at 0");
        run_entry(TT, 0.556, 0.725, 0.0, 1.0, 0, ", c2 pinned at 255");
        run_entry(FF, 0.478, 0.725, 1.0, -1.0, 0, ", c1 at 255 and c2 at 0");

        $display("history of the gate moves the expected codes of %0d of %0d calibrations", history_moves, compared);
        $display("logic bench: %0d calibrations, %0d failures", calibrations, failures);
        $finish;
    end

endmodule
