// Testbench that does not compile
module logic_bench;
    initial begin
        $display("logic bench: 1 calibrations, 0 failures")
    end
endmodule
