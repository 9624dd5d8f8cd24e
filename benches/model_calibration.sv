// Toltap model calibration
`timescale 1ns / 1ps

module toltap_model_calibration;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp;
    logic [7:0] code, c1, c2;
    logic tap_rst, strobe, sel72, done;
    logic [9:0] vt_code;

    toltap_sar sar (.*);
    toltap_model model (.code, .tap_rst, .strobe, .sel72, .cmp);

    always #50 clk = ~clk;

    // report every trial at its strobe
    always @(posedge strobe) begin
        #0.001;
        $display("trial code %0d sel72 %0d tap3 %.9f cmp %0d", code, sel72, model.tap3, cmp);
    end

    // release reset on a falling edge, as the bench does, and wait for the result
    initial begin
        #1030 rst_n = 1'b1;
        wait (done);
        #1;
        $display("result c1 %0d c2 %0d vt_code %0d", c1, c2, vt_code);
        $finish;
    end

    initial begin
        #20000 $fatal(1, "no result after 20 us");
    end

endmodule
