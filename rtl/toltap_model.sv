// Toltap analog core, real-number model
`timescale 1ns / 1ps

module toltap_model (
    input  logic [7:0] code,
    input  logic       tap_rst,
    input  logic       strobe,
    input  logic       sel72,
    output logic       cmp
);

    // Typical-corner values, rounded from the model bench at tt_027C_1v80 on the extracted core
    real vref = 1.2;
    real tau_gate = 21.9e-9;
    real gate_level [0:255];
    real level24 = 24.0 * 1.2 / 256.0;
    real level72 = 72.0 * 1.2 / 256.0;
    real threshold = 0.5564;
    real slope_factor = 1.390;
    real thermal_voltage = 0.025865;
    real specific_current = 1.173e-7;
    real s4 = 204.0;
    real seq = 4.034;
    real tap_capacitance = 1.16e-12;
    real tap_start = -0.052;
    real offset24 = 1.1e-3;
    real offset72 = 0.04e-3;
    real step = 0.5e-9;

    real gate = 0.0;
    real tap3 = 0.0;

    // gate segment since the last code step, and how far tap3 is integrated into it
    realtime segment_time = 0.0;
    int      segment_code = 0;
    real     segment_gate = 0.0;
    real     tap_elapsed = 0.0;
    bit      released = 1'b0;

    // F(x) = ln^2(1 + exp(x / 2nUT))
    function automatic real current_function(real x);
        real z = x / (2.0 * slope_factor * thermal_voltage);
        real root = (z > 40.0) ? z : $ln(1.0 + $exp(z));
        return root * root;
    endfunction

    // C dV/dt = Is s4 F(Vg - V - VT) - Is seq (F(Vg - VT) - F(Vg - V - VT))
    function automatic real charge_rate(real gate_value, real tap_value);
        real upper = current_function(gate_value - tap_value - threshold);
        real lower = current_function(gate_value - threshold);
        return specific_current * (s4 * upper - seq * (lower - upper)) / tap_capacitance;
    endfunction

    function automatic real settled_gate(real start, int code_value, real elapsed);
        return gate_level[code_value] + (start - gate_level[code_value]) * $exp(-elapsed / tau_gate);
    endfunction

    function automatic real rk4_step(real start, int code_value, real elapsed, real tap_value, real width);
        real half = elapsed + width / 2.0;
        real k1 = charge_rate(settled_gate(start, code_value, elapsed), tap_value);
        real k2 = charge_rate(settled_gate(start, code_value, half), tap_value + width / 2.0 * k1);
        real k3 = charge_rate(settled_gate(start, code_value, half), tap_value + width / 2.0 * k2);
        real k4 = charge_rate(settled_gate(start, code_value, elapsed + width), tap_value + width * k3);
        return tap_value + width / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
    endfunction

    // Take full steps from the start, and stretch or shorten the last one to land on the end.
    // The slack keeps a rounding error in the event times from adding a vanishing step.
    function automatic real integrate(real start, int code_value, real from, real tap_value, real to);
        real elapsed = from;
        while (to - elapsed > step * (1.0 + 1e-6)) begin
            tap_value = rk4_step(start, code_value, elapsed, tap_value, step);
            elapsed = elapsed + step;
        end
        if (to > elapsed) tap_value = rk4_step(start, code_value, elapsed, tap_value, to - elapsed);
        return tap_value;
    endfunction

    function automatic real tap_at(real gate_at_step, int code_value, real release_delay, real strobe_delay);
        return integrate(gate_at_step, code_value, release_delay, tap_start, strobe_delay);
    endfunction

    // bring gate and tap3 up to the present
    task automatic advance();
        real elapsed = ($realtime - segment_time) * 1e-9;
        gate = settled_gate(segment_gate, segment_code, elapsed);
        if (released) begin
            tap3 = integrate(segment_gate, segment_code, tap_elapsed, tap3, elapsed);
            tap_elapsed = elapsed;
        end
    endtask

    // start a gate segment on every code step
    always @(code) begin
        advance();
        segment_time = $realtime;
        segment_code = $isunknown(code) ? 0 : int'(code);
        segment_gate = gate;
        tap_elapsed = 0.0;
    end

    // hold tap3 at ground in reset, charge it from tap_start after release
    always @(tap_rst) begin
        advance();
        if (tap_rst !== 1'b0) begin
            released = 1'b0;
            tap3 = 0.0;
        end else if (!released) begin
            released = 1'b1;
            tap3 = tap_start;
            tap_elapsed = ($realtime - segment_time) * 1e-9;
        end
    end

    // compare on the rising strobe
    always @(posedge strobe) if (strobe === 1'b1) begin
        advance();
        if (sel72 === 1'b1) cmp = (tap3 - level72 > offset72);
        else                cmp = (tap3 - level24 > offset24);
    end

    // Read "name = value" lines. Every line must hold one known name and one number.
    task automatic load(input string path);
        int file;
        int number = 0;
        int equals;
        int index;
        string line, name, rest;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open the model parameters", path);
        while ($fgets(line, file)) begin
            number++;
            if ($sscanf(line, "%s", name) < 1) continue;

            // split at the first equals sign
            equals = -1;
            for (int i = 0; i < line.len() && equals < 0; i++) if (line[i] == "=") equals = i;
            if (equals < 1) $fatal(1, "%s:%0d: no name and '=' in '%s'", path, number, line);
            if ($sscanf(line.substr(0, equals - 1), "%s %s", name, rest) != 1)
                $fatal(1, "%s:%0d: garbled name in '%s'", path, number, line);
            if (equals == line.len() - 1 || $sscanf(line.substr(equals + 1, line.len() - 1), "%f %s", value, rest) != 1)
                $fatal(1, "%s:%0d: %s has no number", path, number, name);
            if (value != value || value - value != 0.0)
                $fatal(1, "%s:%0d: %s is not finite", path, number, name);

            // Icarus compares strings wrongly in a case statement, so test them in turn
            if      (name == "vref")             vref = value;
            else if (name == "tau_gate")         tau_gate = value;
            else if (name == "level24")          level24 = value;
            else if (name == "level72")          level72 = value;
            else if (name == "threshold")        threshold = value;
            else if (name == "slope_factor")     slope_factor = value;
            else if (name == "thermal_voltage")  thermal_voltage = value;
            else if (name == "specific_current") specific_current = value;
            else if (name == "s4")               s4 = value;
            else if (name == "seq")              seq = value;
            else if (name == "tap_capacitance")  tap_capacitance = value;
            else if (name == "tap_start")        tap_start = value;
            else if (name == "offset24")         offset24 = value;
            else if (name == "offset72")         offset72 = value;
            else if (name == "step")             step = value;
            else if ($sscanf(name, "gate_%d", index) == 1 && index >= 0 && index < 256
                     && name == $sformatf("gate_%0d", index))
                gate_level[index] = value;
            else
                $fatal(1, "%s:%0d: unknown variable %s", path, number, name);
        end
        $fclose(file);
        if (step <= 0.0 || step > 1e-9) $fatal(1, "%s: step %g s is outside 0 to 1 ns", path, step);
    endtask

    initial begin
        string path;
        cmp = 1'b0;
        for (int value = 0; value < 256; value++) gate_level[value] = value * vref / 256.0;
        if ($value$plusargs("model_params=%s", path)) load(path);
    end

endmodule
