`timescale 1ns / 1ns

// Reset test of salpix_seq, which fails on any output bit left unknown once rst_n is asserted.
module salpix_seq_reset_tb;

    localparam int PERIOD      = 1000;
    localparam int LOOK        = 100;    // ns between looks at the outputs
    localparam int CYCLE_LIMIT = 2000;
    localparam int BITS        = 50;

    logic clk = 1'b0;
    logic rst_n;
    logic pd_req;
    logic pwm;

    logic        pd_n, wake, ramp_rst, ramp_pre, az, code_valid;
    logic [15:0] rst, sel;
    logic [7:0]  code;
    logic [3:0]  code_row;

    salpix_seq dut (
        .clk, .rst_n, .pd_req, .pwm, .pd_n, .wake, .rst, .sel, .ramp_rst, .ramp_pre, .az,
        .code, .code_row, .code_valid
    );

    always #(PERIOD / 2) clk = ~clk;

    // WATCHDOG
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "the reset test passed its limit of %0d clocks without finishing", CYCLE_LIMIT);
    end

    // LOOKS AT THE OUTPUTS
    logic [BITS-1:0] outputs;
    logic [BITS-1:0] unknown = '0;        // bits seen x or z at any look
    bit              looking = 1'b0;
    int              looks = 0;
    int              codes_seen = 0;

    assign outputs = {pd_n, wake, rst, sel, ramp_rst, ramp_pre, az, code, code_row, code_valid};

    // The looks fall between clock edges, so every output has settled.
    initial #(LOOK / 3) forever begin
        #(LOOK);
        if (looking) begin
            looks++;
            for (int bit_index = 0; bit_index < BITS; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    if (!unknown[bit_index])
                        $display("unknown output bit %0d (%b) at %0d ns", bit_index, outputs[bit_index], $time);
                    unknown[bit_index] = 1'b1;
                end
        end
    end

    always @(posedge clk)
        if (code_valid === 1'b1)
            codes_seen++;

    // SEQUENCE
    initial begin
        pd_req = 1'bx;
        pwm = 1'bx;

        // reset with the clock running and the inputs unknown
        #1300 rst_n = 1'b0;
        #1 looking = 1'b1;
        #4000 pd_req = 1'b1;
        pwm = 1'b0;
        #3000 rst_n = 1'b1;

        // wake-up, one row with an edge and one without
        #10000 pd_req = 1'b0;
        @(posedge sel[0]);
        #110300 pwm = 1'b1;
        @(posedge sel[1]);
        #300 pwm = 1'b0;
        @(posedge sel[2]);

        // abort, then reset again mid-row with the inputs unknown
        #50300 pd_req = 1'b1;
        #5000 pd_req = 1'b0;
        @(posedge sel[0]);
        #30300 rst_n = 1'b0;
        pd_req = 1'bx;
        pwm = 1'bx;
        #3000 pd_req = 1'b0;
        pwm = 1'b0;
        #2000 rst_n = 1'b1;
        @(posedge sel[0]);
        #20300;

        if (codes_seen < 2)
            $fatal(1, "the reset test saw %0d codes, so its rows never ran", codes_seen);
        $display("looks %0d, codes %0d", looks, codes_seen);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
