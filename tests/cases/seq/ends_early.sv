`timescale 1ns / 1ns

// Bench stand-in that finishes before printing its figure.
module ends_early;
    initial begin
        #10 $display("checks = 40");
        $finish;
    end
endmodule
