`timescale 1ns / 1ns

// Bench stand-in that ends normally with a known count.
module counts;
    initial begin
        #10 $display("checks = 40");
        $display("failures = 7");
        $finish;
    end
endmodule
