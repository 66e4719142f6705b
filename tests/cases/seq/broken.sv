`timescale 1ns / 1ns

// Bench stand-in that does not compile.
module broken;
    initial begin
        $display("failures = 0")
        $finish;
    end
endmodule
