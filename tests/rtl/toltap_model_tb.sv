// Toltap real-number model testbench
`timescale 1ns / 1ps

module toltap_model_tb;

    localparam real PERIOD = 100.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp;
    logic [7:0] code;
    logic tap_rst, strobe, sel72, done;
    logic [9:0] vt_code;
    logic [7:0] c1, c2;

    int failures = 0;
    int checks = 0;

    toltap_sar sar (.*);
    toltap_model model (.code, .tap_rst, .strobe, .sel72, .cmp);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic print_variables();
        $display("variable vref %0.17g", model.vref);
        $display("variable tau_gate %0.17g", model.tau_gate);
        $display("variable level24 %0.17g", model.level24);
        $display("variable level72 %0.17g", model.level72);
        $display("variable threshold %0.17g", model.threshold);
        $display("variable slope_factor %0.17g", model.slope_factor);
        $display("variable thermal_voltage %0.17g", model.thermal_voltage);
        $display("variable specific_current %0.17g", model.specific_current);
        $display("variable s4 %0.17g", model.s4);
        $display("variable seq %0.17g", model.seq);
        $display("variable tap_capacitance %0.17g", model.tap_capacitance);
        $display("variable tap_start %0.17g", model.tap_start);
        $display("variable offset24 %0.17g", model.offset24);
        $display("variable offset72 %0.17g", model.offset72);
        $display("variable step %0.17g", model.step);
        for (int value = 0; value < 256; value++)
            $display("variable gate_%0d %0.17g", value, model.gate_level[value]);
    endtask

    // print the functions at a spread of codes, gate states and times
    task automatic print_functions();
        int codes [0:7] = '{0, 24, 64, 110, 111, 128, 200, 255};
        real offsets [0:2] = '{-0.6, -0.05, 0.3};
        real strobes [0:1] = '{120e-9, 250e-9};
        real start;
        for (real x = -0.6; x < 0.8; x += 0.1)
            $display("current_function %0.17g %0.17g", x, model.current_function(x));
        for (int i = 0; i < 8; i++) begin
            $display("settled_gate %0.17g %0d %0.17g %0.17g", 0.9, codes[i], 37e-9, model.settled_gate(0.9, codes[i], 37e-9));
            $display("charge_rate %0.17g %0.17g %0.17g", model.gate_level[codes[i]], 0.05,
                     model.charge_rate(model.gate_level[codes[i]], 0.05));
            foreach (offsets[j]) foreach (strobes[k]) begin
                start = model.gate_level[codes[i]] + offsets[j];
                $display("tap_at %0.17g %0d %0.17g %0.17g %0.17g", start, codes[i], 50e-9, strobes[k],
                         model.tap_at(start, codes[i], 50e-9, strobes[k]));
            end
        end
    endtask

    // Follow the gate with the closed form, and compare tap3 at each strobe with tap_at.
    real gate_at_step = 0.0;
    int step_code = 0;
    realtime step_time = 0.0;
    realtime release_time = 0.0;
    bit tracking = 1'b0;

    always @(code) if (tracking) begin
        gate_at_step = model.settled_gate(gate_at_step, step_code, ($realtime - step_time) * 1e-9);
        step_code = code;
        step_time = $realtime;
    end

    always @(negedge tap_rst) if (tracking) release_time = $realtime;

    always @(posedge strobe) if (tracking) begin
        real expected, level, offset;
        #1;
        expected = model.tap_at(gate_at_step, step_code, (release_time - step_time) * 1e-9,
                                ($realtime - 1.0 - step_time) * 1e-9);
        level = sel72 ? model.level72 : model.level24;
        offset = sel72 ? model.offset72 : model.offset24;
        $display("strobe %0.17g %0d %0.17g %0.17g %0.17g %0d", gate_at_step, step_code,
                 (release_time - step_time) * 1e-9, ($realtime - 1.0 - step_time) * 1e-9, model.tap3, cmp);
        check(model.tap3 - expected < 1e-12 && expected - model.tap3 < 1e-12,
              $sformatf("tap3 %0.9f V at the strobe of code %0d, tap_at gives %0.9f V", model.tap3, step_code, expected));
        check(cmp === (model.tap3 - level > offset), $sformatf("cmp %b at tap3 %0.6f V", cmp, model.tap3));
    end

    initial begin
        string mode;
        if (!$value$plusargs("mode=%s", mode)) mode = "functions";
        #1;
        print_variables();

        if (mode == "functions") begin
            print_functions();
        end else if (mode == "sequence") begin
            tracking = 1'b1;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            @(posedge done);
            $display("c1 %0d c2 %0d vt_code %0d", c1, c2, vt_code);
            check(c1 != 0 && c1 != 255 && c2 != 0 && c2 != 255, "both searches end inside the code range");
        end else begin
            $fatal(1, "unknown mode %s", mode);
        end

        $display("%0d passed, %0d failed", checks - failures, failures);
        if (failures != 0) $fatal(1, "model testbench failed");
        $finish;
    end

endmodule
