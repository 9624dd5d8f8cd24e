// Toltap reset test
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 100.0;
    localparam int  LIMIT_CYCLES = 64;
    localparam int  OUTPUT_BITS = 39;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       connected = 1'b0;
    wire        model_cmp;
    logic [7:0] code;
    logic       tap_rst, strobe, sel72, done;
    logic [9:0] vt_code;
    logic [7:0] c1, c2;

    // Hold the sequencer's comparator input unknown until the model is connected.
    wire cmp = connected ? model_cmp : 1'bx;

    toltap_sar dut (.*);
    toltap_model model (.code, .tap_rst, .strobe, .sel72, .cmp(model_cmp));

    string names [0:OUTPUT_BITS - 1];

    initial begin
        for (int position = 0; position < 8; position++) begin
            names[position] = $sformatf("code[%0d]", position);
            names[21 + position] = $sformatf("c1[%0d]", position);
            names[29 + position] = $sformatf("c2[%0d]", position);
        end
        for (int position = 0; position < 10; position++) names[11 + position] = $sformatf("vt_code[%0d]", position);
        names[8] = "tap_rst";
        names[9] = "strobe";
        names[10] = "sel72";
        names[37] = "done";
        names[38] = "cmp of the model";
    end

    // count and name the output bits that are x or z
    function automatic int unknown_outputs(input string when);
        logic [OUTPUT_BITS - 1:0] outputs;
        int count;
        outputs = {model_cmp, done, c2, c1, vt_code, sel72, strobe, tap_rst, code};
        count = 0;
        for (int position = 0; position < OUTPUT_BITS; position++)
            if ($isunknown(outputs[position])) begin
                count++;
                $display("unknown %s %s", names[position], when);
            end
        return count;
    endfunction

    // start the clock only after the first count in reset
    initial begin
        #30 clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        int after_reset, after_calibration, cycles;
        realtime release_time;

        // assert reset with the clock and the comparator input still unknown
        #10 rst_n = 1'b0;
        #10 after_reset = unknown_outputs("after reset");

        // connect the model with the clock running in reset
        repeat (3) @(posedge clk);
        connected = 1'b1;

        // run one calibration from a falling edge
        @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
        cycles = 0;
        while (done !== 1'b1 && cycles <= LIMIT_CYCLES) begin
            @(posedge clk);
            #1;
            cycles = int'($floor(($realtime - release_time) / PERIOD));
        end
        if (done === 1'b1) $display("calibration done after %0d cycles: c1 %0d c2 %0d vt_code %0d", cycles, c1, c2, vt_code);
        else               $display("no done within %0d cycles", LIMIT_CYCLES);
        repeat (3) @(posedge clk);
        #1 after_calibration = unknown_outputs("after the calibration");

        $display("reset test: %0d unknown after reset, %0d unknown after calibration", after_reset, after_calibration);
        $finish;
    end

endmodule
