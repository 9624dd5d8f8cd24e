// Toltap sequencer testbench
`timescale 1ns / 1ps
`include "toltap_knee.svh"

module toltap_sar_tb #(
    parameter int MAP_C1     = `TOLTAP_MAP_C1,
    parameter int MAP_C2     = `TOLTAP_MAP_C2,
    parameter int MAP_OFFSET = `TOLTAP_MAP_OFFSET
);

    localparam real PERIOD = 100.0;
    localparam real VREF = 1.2;
    localparam real STEP = VREF / 256.0;
    localparam real LSB = VREF / 512.0;

    logic clk = 1'b0;
    logic rst_n;
    logic cmp = 1'b0;
    logic [7:0] code;
    logic tap_rst, strobe, sel72, done;
    logic [9:0] vt_code;
    logic [7:0] c1, c2;

    real vt = 0.54;
    real eta = 0.72;
    int  mode = 0;   // 0 ideal comparator, 1 high in search 1 and low in search 2
    int  failures = 0;
    int  checks = 0;

    toltap_sar #(.MAP_C1(MAP_C1), .MAP_C2(MAP_C2), .MAP_OFFSET(MAP_OFFSET)) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    function automatic real tap_voltage(logic [7:0] value);
        real gate = value * STEP;
        return (gate > vt) ? eta * (gate - vt) : 0.0;
    endfunction

    // latch the ideal comparator on the strobe
    always @(posedge strobe) begin
        if (mode == 0) cmp <= tap_voltage(code) > (sel72 ? 72.0 : 24.0) * STEP;
        else           cmp <= !sel72;
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s (vt %0.4f eta %0.3f)", what, vt, eta);
        end
    endtask

    function automatic int expected_code(real level);
        int best = 0;
        for (int value = 0; value < 256; value++)
            if (tap_voltage(value) < level) best = value;
        return best;
    endfunction

    // watch every step for the reset and strobe timing
    realtime step_time = 0;
    realtime strobe_time = 0;
    int steps = 0;
    always @(code) if (rst_n && code != 0) begin
        step_time = $realtime;
        steps++;
        #1 check(tap_rst === 1'b1, "tap_rst asserted with the step");
    end
    always @(negedge tap_rst) if (rst_n && steps > 0)
        check($realtime - step_time == 50.0, $sformatf("tap_rst released %0.1f ns after the step", $realtime - step_time));
    always @(posedge strobe) begin
        strobe_time = $realtime;
        check($realtime - step_time == 250.0, $sformatf("strobe rose %0.1f ns after the step", $realtime - step_time));
    end
    always @(negedge strobe) if (rst_n === 1'b1)
        check($realtime - strobe_time == 50.0, $sformatf("strobe high for %0.1f ns", $realtime - strobe_time));

    task automatic convert(input real threshold, input real factor, input int comparator_mode);
        realtime release_time;
        int cycles;
        vt = threshold;
        eta = factor;
        mode = comparator_mode;
        steps = 0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        check((^{code, tap_rst, strobe, sel72, vt_code, c1, c2, done}) !== 1'bx, "outputs known in reset");
        check(tap_rst === 1'b0 && done === 1'b0 && strobe === 1'b0 && code === 8'd0, "reset state");
        @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
        @(posedge done);
        cycles = int'($floor(($realtime - release_time) / PERIOD));
        check(cycles <= 64, $sformatf("done after %0d cycles", cycles));
        check(cycles == 51, $sformatf("sequence of 51 cycles, took %0d", cycles));
        check(steps == 16, $sformatf("16 code steps, saw %0d", steps));
        repeat (20) @(posedge clk);
        #1;
        check(done === 1'b1, "done held");
        check(tap_rst === 1'b0 && code === 8'd0, "tap released and code 0 after done");
        check((^{vt_code, c1, c2}) !== 1'bx, $sformatf("result known %b %b %b", vt_code, c1, c2));
    endtask

    // Divide by 256 with rounding half up, written apart from the logic's shift.
    function automatic int mapped_code(int found1, int found2);
        int total = MAP_C1 * found1 + MAP_C2 * found2 + MAP_OFFSET;
        int value = (total >= 0) ? (total + 128) / 256 : -((-total + 127) / 256);
        return (value < 0) ? 0 : (value > 1023) ? 1023 : value;
    endfunction

    task automatic ideal_case(input real threshold, input real factor);
        int want1, want2;
        real error;
        convert(threshold, factor, 0);
        want1 = expected_code(24.0 * STEP);
        want2 = expected_code(72.0 * STEP);
        check(c1 == want1, $sformatf("c1 %0d, expected %0d", c1, want1));
        check(c2 == want2, $sformatf("c2 %0d, expected %0d", c2, want2));
        check(vt_code == mapped_code(c1, c2), $sformatf("vt_code %0d, expected %0d", vt_code, mapped_code(c1, c2)));
        error = (3 * c1 - c2 + 1) * LSB - threshold;
        check(error <= 4.7e-3 && error >= -4.7e-3, $sformatf("two-point VT error %0.2f mV", error * 1e3));
        $display("vt %0.4f V eta %0.3f: c1 %0d c2 %0d vt_code %0d (map %0d %0d %0d) two-point error %0.2f mV", threshold, factor, c1, c2, vt_code, MAP_C1, MAP_C2, MAP_OFFSET, error * 1e3);
    endtask

    // Assert reset from X after time zero, so that every process already waits on the edge.
    initial begin
        #0.5 rst_n = 1'b0;
        #0.5;
        check((^{code, tap_rst, strobe, sel72, vt_code, c1, c2, done}) !== 1'bx, "outputs known at reset");

        ideal_case(0.54, 0.72);
        ideal_case(0.43, 0.70);
        ideal_case(0.69, 0.75);
        ideal_case(0.6013, 0.61);
        ideal_case(0.4821, 0.80);
        ideal_case(0.35, 0.50);

        convert(0.54, 0.72, 1);
        check(c1 == 0 && c2 == 255, $sformatf("forced codes c1 %0d c2 %0d", c1, c2));
        check(vt_code == mapped_code(0, 255), $sformatf("result %0d at c1 0 and c2 255", vt_code));

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0) $fatal(1, "sequencer testbench failed");
        $finish;
    end

endmodule
