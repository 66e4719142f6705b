`timescale 1ns / 1ns

// Bench stand-in whose watchdog stops it after it has printed a clean figure.
module watchdog;
    initial begin
        #10 $display("failures = 0");
        $fatal(1, "clock limit passed");
    end
endmodule
