`timescale 1ns / 1ns

// Row sequencer and PWM code counter of the Salpix column.
module salpix_seq #(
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

    // ROW TIMING (clocks from the row start)
    localparam int RESET_END    = 9;    // rst[r] falls, precharge at the next falling edge
    localparam int AZ_END       = 8;    // az falls at the falling edge of this clock
    localparam int COUNT_START  = 10;   // ramp_pre falls, the count starts
    localparam int ROW_END      = 265;  // last clock of a 266-clock row
    localparam int SYNC_LATENCY = 2;    // clocks from a pwm sample to pwm_sync

    // pwm_sync shows the pwm sample taken at the count start in this clock.
    localparam int FIRST_SAMPLE = COUNT_START + SYNC_LATENCY - 1;

    typedef enum logic [1:0] {
        OFF  = 2'd0,
        WAKE = 2'd1,
        WAIT = 2'd2,
        ROW  = 2'd3
    } state_t;

    state_t      state, state_next;
    logic [8:0]  tick, tick_next;
    logic [3:0]  row, row_next;
    logic [7:0]  count, count_next;
    logic        waiting, waiting_next;

    logic        pd_meta, pd_sync;
    logic        pwm_meta, pwm_sync, pwm_last;

    logic        ramp_hold, ramp_hold_late;
    logic        precharge, precharge_late;
    logic        az_reset, az_keep;

    logic        in_row;
    logic        last_look;
    logic        rising;
    logic        issue;
    logic [7:0]  latched;

    // SYNCHRONISERS
    // pd_sync resets high, so the release waits for two clean clocks after rst_n rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta  <= 1'b1;
            pd_sync  <= 1'b1;
            pwm_meta <= 1'b0;
            pwm_sync <= 1'b0;
            pwm_last <= 1'b0;
        end else begin
            pd_meta  <= pd_req;
            pd_sync  <= pd_meta;
            pwm_meta <= pwm;
            pwm_sync <= pwm_meta;
            pwm_last <= pwm_sync;
        end
    end

    // STATE AND ROW COUNTERS
    always_comb begin
        state_next = state;
        tick_next  = tick + 9'd1;
        row_next   = row;

        case (state)
            OFF: begin
                tick_next = '0;
                if (!pd_sync)
                    state_next = WAKE;
            end
            WAKE: begin
                if (tick == 9'(N_WAKE - 1)) begin
                    state_next = WAIT;
                    tick_next  = '0;
                end
            end
            WAIT: begin
                if (tick == 9'(N_WAIT - 1)) begin
                    state_next = ROW;
                    tick_next  = '0;
                    row_next   = '0;
                end
            end
            default: begin
                if (tick == 9'(ROW_END)) begin
                    tick_next = '0;
                    row_next  = row + 4'd1;
                end
            end
        endcase

        if (pd_sync) begin
            state_next = OFF;
            tick_next  = '0;
            row_next   = '0;
        end
    end

    assign in_row = (state_next == ROW);

    // EDGE DETECTOR
    // The first look at pwm_sync takes its level, so a pixel that is already high at the
    // count start reads 0 and any edge before it is ignored. Later looks need a rising edge.
    // The counter starts SYNC_LATENCY clocks after the count start, so it holds the code of the
    // sample that pwm_sync shows, code = floor((t_pwm - t_count) / 1 us).
    // The row's last sample reaches pwm_sync at tick 0 of the next row. The window closes
    // there, and its code belongs to the previous row.
    assign last_look = (tick == '0);
    assign rising    = pwm_sync && (!pwm_last || tick == 9'(FIRST_SAMPLE));
    assign issue     = waiting && !pd_sync && (rising || last_look);
    assign latched   = !rising ? 8'd255 :
                       (tick == 9'(FIRST_SAMPLE)) ? 8'd0 : count;

    always_comb begin
        if (tick_next == 9'(COUNT_START + SYNC_LATENCY))
            count_next = '0;
        else if (count != 8'd255)
            count_next = count + 8'd1;
        else
            count_next = count;

        if (!in_row || issue)
            waiting_next = 1'b0;
        else if (tick_next == 9'(FIRST_SAMPLE))
            waiting_next = 1'b1;
        else
            waiting_next = waiting;
    end

    // REGISTERS ON THE RISING EDGE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            tick       <= '0;
            row        <= '0;
            count      <= '0;
            waiting    <= 1'b0;
            pd_n       <= 1'b0;
            wake       <= 1'b0;
            rst        <= '0;
            sel        <= '0;
            ramp_hold  <= 1'b1;
            precharge  <= 1'b0;
            az_reset   <= 1'b0;
            code       <= '0;
            code_row   <= '0;
            code_valid <= 1'b0;
        end else begin
            state      <= state_next;
            tick       <= tick_next;
            row        <= row_next;
            count      <= count_next;
            waiting    <= waiting_next;
            pd_n       <= (state_next != OFF);
            wake       <= (state_next == WAKE);
            sel        <= in_row ? (16'd1 << row_next) : '0;
            rst        <= (in_row && tick_next < 9'(RESET_END)) ? (16'd1 << row_next) : '0;
            az_reset   <= in_row && tick_next < 9'(RESET_END);
            ramp_hold  <= !(in_row && tick_next >= 9'(RESET_END));
            precharge  <= in_row && tick_next == 9'(RESET_END);
            code_valid <= issue;
            if (issue) begin
                code     <= latched;
                code_row <= last_look ? row - 4'd1 : row;
            end
        end
    end

    // HALF-CLOCK EDGES
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ramp_hold_late <= 1'b1;
            precharge_late <= 1'b0;
            az_keep        <= 1'b1;
        end else begin
            ramp_hold_late <= ramp_hold;
            precharge_late <= precharge;
            az_keep        <= !(state == ROW && tick >= 9'(AZ_END) && tick != 9'(ROW_END));
        end
    end

    // Each output combines a rising-edge flop with a falling-edge flop. They never switch at
    // the same edge, so neither output can glitch.
    assign ramp_rst = ramp_hold | ramp_hold_late;
    assign ramp_pre = precharge & precharge_late;

    // az rises with rst and falls half a clock before it, so col_out stores col while the pixel
    // is still in reset. az_keep returns high half a clock before the next row starts.
    assign az = az_reset & az_keep;

endmodule
