`timescale 1ns / 1ns

// Behavioural reference of the Salpix sequencer, built from the row timing and power-down rules.
module salpix_seq_ref #(
    parameter int N_WAKE = 3,
    parameter int N_WAIT = 2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd_req,
    input  logic        pwm,
    output logic        pd_n,
    output logic        wake,
    output logic [15:0] rst,
    output logic [15:0] sel,
    output logic        ramp_rst,
    output logic        ramp_pre,
    output logic        az,
    output logic [7:0]  code,
    output logic [3:0]  code_row,
    output logic        code_valid
);

    // ROW TIMING, CLOCKS FROM THE ROW START
    localparam int ROW_LENGTH = 266;
    localparam int RESET_FALL = 9;      // ramp_rst and ramp_pre switch half a clock later
    localparam int AZ_FALL = 8;         // az falls half a clock after this clock's edge
    localparam int COUNT_START = 10;
    localparam int LAST_SAMPLE = ROW_LENGTH - 1;
    localparam int SYNC_STAGES = 2;     // clocks from an input sample to the logic that acts on it

    typedef enum {POWERED_DOWN, WAKING, WAITING, READING} mode_t;

    mode_t mode;
    int    phase;                       // clocks since the mode or the row began
    int    row;
    longint edge_count;                 // rising edges since reset release
    logic  pd_history [SYNC_STAGES];    // [0] is the newest sample

    logic  found;                       // the running row has its code
    logic  pd_acted;                    // pd_req took effect at the last rising edge
    int    dropped;                     // codes that the last rising edge cancelled

    // codes waiting for the synchroniser's latency to pass
    logic [7:0] pending_value [$];
    logic [3:0] pending_row [$];
    longint     pending_due [$];

    function automatic logic [15:0] one_hot(input int index);
        return 16'd1 << index;
    endfunction

    task automatic clear_pending();
        pending_value.delete();
        pending_row.delete();
        pending_due.delete();
    endtask

    task automatic add_pending(input logic [7:0] value);
        pending_value.push_back(value);
        pending_row.push_back(row[3:0]);
        pending_due.push_back(edge_count + SYNC_STAGES);
    endtask

    task automatic drive_rising_outputs();
        pd_n     = (mode != POWERED_DOWN);
        wake     = (mode == WAKING);
        sel      = (mode == READING) ? one_hot(row) : '0;
        rst      = (mode == READING && phase < RESET_FALL) ? one_hot(row) : '0;
        ramp_rst = !(mode == READING && phase > RESET_FALL);
        ramp_pre = 1'b0;
        az       = (mode == READING && phase <= AZ_FALL);
    endtask

    // RISING EDGE
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode       = POWERED_DOWN;
            phase      = 0;
            row        = 0;
            edge_count = 0;
            found      = 1'b0;
            pd_acted   = 1'b0;
            dropped    = 0;
            for (int stage = 0; stage < SYNC_STAGES; stage++)
                pd_history[stage] = 1'b1;
            clear_pending();
            code       = '0;
            code_row   = '0;
            code_valid = 1'b0;
            drive_rising_outputs();
        end else begin
            logic pd_seen;
            edge_count++;
            pd_seen = pd_history[SYNC_STAGES - 1];
            for (int stage = SYNC_STAGES - 1; stage > 0; stage--)
                pd_history[stage] = pd_history[stage - 1];
            pd_history[0] = pd_req;

            // mode and row
            pd_acted = pd_seen;
            dropped = 0;
            if (pd_seen) begin
                mode = POWERED_DOWN;
                phase = 0;
                dropped = pending_due.size();
                clear_pending();
            end else begin
                phase++;
                case (mode)
                    POWERED_DOWN: begin
                        mode = WAKING;
                        phase = 0;
                    end
                    WAKING:
                        if (phase == N_WAKE) begin
                            mode = WAITING;
                            phase = 0;
                        end
                    WAITING:
                        if (phase == N_WAIT) begin
                            mode = READING;
                            phase = 0;
                            row = 0;
                        end
                    READING:
                        if (phase == ROW_LENGTH) begin
                            phase = 0;
                            row = (row + 1) % 16;
                        end
                endcase
            end

            // issue a code whose latency has passed
            if (pending_due.size() > 0 && pending_due[0] == edge_count) begin
                code       = pending_value.pop_front();
                code_row   = pending_row.pop_front();
                code_valid = 1'b1;
                void'(pending_due.pop_front());
            end else begin
                code_valid = 1'b0;
            end

            // sample pwm over the count
            // A high sample at t us stands for an edge in (t - 1, t], whose code is t - 11. The
            // level at the count start reads 0, and nothing sampled before it counts.
            if (mode == READING) begin
                if (phase == COUNT_START)
                    found = 1'b0;
                if (phase >= COUNT_START && phase <= LAST_SAMPLE && !found) begin
                    if (pwm === 1'b1) begin
                        found = 1'b1;
                        add_pending((phase <= COUNT_START + 1) ? 8'd0 : 8'(phase - COUNT_START - 1));
                    end else if (phase == LAST_SAMPLE) begin
                        add_pending(8'd255);
                    end
                end
            end

            drive_rising_outputs();
        end
    end

    // FALLING EDGE
    always @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ramp_pre = 1'b0;
        end else if (mode == READING && phase == RESET_FALL) begin
            ramp_rst = 1'b0;
            ramp_pre = 1'b1;
        end else if (mode == READING && phase == AZ_FALL) begin
            az = 1'b0;
        end
    end

endmodule
