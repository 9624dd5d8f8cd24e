// Testbench that never finishes
module logic_bench;
    logic clk = 1'b0;
    always #5 clk = ~clk;
endmodule
