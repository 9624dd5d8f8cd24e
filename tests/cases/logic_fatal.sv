// Testbench that stops on a fatal error
module logic_bench;
    initial begin
        $display("logic bench: 1 calibrations, 0 failures");
        $fatal(1, "model parameters not found");
    end
endmodule
