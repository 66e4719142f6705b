`timescale 1ns / 1ns

// Self-checking testbench of salpix_seq against its behavioural reference.
module salpix_seq_tb;

    localparam int PERIOD      = 1000;
    localparam int ROW_NS      = 266 * PERIOD;
    localparam int CYCLE_LIMIT = 60000;
    localparam int RANDOM_ROWS = 60;
    localparam int SHOWN       = 40;     // failures printed in full

    localparam int NONE    = -1;         // no literal code for the row
    localparam int DROPPED = -2;         // the row must issue no code

    // event kinds of a row plan
    localparam int PWM_LOW       = 0;
    localparam int PWM_HIGH      = 1;
    localparam int PD_HIGH       = 2;
    localparam int PD_LOW        = 3;
    localparam int RESET_ASSERT  = 4;
    localparam int RESET_RELEASE = 5;

    // reference modes
    localparam int POWERED_DOWN = 0;
    localparam int WAKING       = 1;
    localparam int WAITING      = 2;
    localparam int READING      = 3;

    logic clk = 1'b0;
    logic rst_n;
    logic pd_req;
    logic pwm;

    logic        pd_n, wake, ramp_rst, ramp_pre, az, code_valid;
    logic [15:0] rst, sel;
    logic [7:0]  code;
    logic [3:0]  code_row;

    logic        ref_pd_n, ref_wake, ref_ramp_rst, ref_ramp_pre, ref_az, ref_code_valid;
    logic [15:0] ref_rst, ref_sel;
    logic [7:0]  ref_code;
    logic [3:0]  ref_code_row;

    salpix_seq dut (
        .clk, .rst_n, .pd_req, .pwm, .pd_n, .wake, .rst, .sel, .ramp_rst, .ramp_pre, .az,
        .code, .code_row, .code_valid
    );

    salpix_seq_ref reference (
        .clk, .rst_n, .pd_req, .pwm,
        .pd_n(ref_pd_n), .wake(ref_wake), .rst(ref_rst), .sel(ref_sel),
        .ramp_rst(ref_ramp_rst), .ramp_pre(ref_ramp_pre), .az(ref_az), .code(ref_code),
        .code_row(ref_code_row), .code_valid(ref_code_valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // FAILURE COUNT
    int failures = 0;
    int checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    // WATCHDOG
    int cycles = 0;

    always @(posedge clk) begin
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "the bench passed its limit of %0d clocks without finishing", CYCLE_LIMIT);
    end

    // COMPARISON WITH THE REFERENCE
    // Every output can only change at a clock edge or at rst_n, so looking 1 ns after each of
    // them sees every edge at its own time.
    bit comparing = 1'b0;

    task automatic compare_outputs();
        check(pd_n === ref_pd_n, $sformatf("pd_n %b, reference %b", pd_n, ref_pd_n));
        check(wake === ref_wake, $sformatf("wake %b, reference %b", wake, ref_wake));
        check(rst === ref_rst, $sformatf("rst %h, reference %h", rst, ref_rst));
        check(sel === ref_sel, $sformatf("sel %h, reference %h", sel, ref_sel));
        check(ramp_rst === ref_ramp_rst, $sformatf("ramp_rst %b, reference %b", ramp_rst, ref_ramp_rst));
        check(ramp_pre === ref_ramp_pre, $sformatf("ramp_pre %b, reference %b", ramp_pre, ref_ramp_pre));
        check(az === ref_az, $sformatf("az %b, reference %b", az, ref_az));
        check(code_valid === ref_code_valid, $sformatf("code_valid %b, reference %b", code_valid, ref_code_valid));
        check(code === ref_code, $sformatf("code %0d, reference %0d", code, ref_code));
        check(code_row === ref_code_row, $sformatf("code_row %0d, reference %0d", code_row, ref_code_row));
    endtask

    always @(clk or rst_n) begin
        #1;
        if (comparing)
            compare_outputs();
    end

    // GLITCHES
    // Each output must change no more often than the looks after the edges see it change.
    int events [8];
    int seen_changes [8];

    always @(pd_n) events[0]++;
    always @(wake) events[1]++;
    always @(rst) events[2]++;
    always @(sel) events[3]++;
    always @(ramp_rst) events[4]++;
    always @(ramp_pre) events[5]++;
    always @(code_valid) events[6]++;
    always @(az) events[7]++;

    // ROW PLANS
    int plan_time [$];
    int plan_kind [$];

    task automatic plan(input int offset, input int kind);
        check(offset % PERIOD != 0, $sformatf("plan puts an input on a sampling edge at %0d ns", offset));
        plan_time.push_back(offset);
        plan_kind.push_back(kind);
    endtask

    task automatic plan_row(input int low_at);
        plan_time.delete();
        plan_kind.delete();
        if (low_at != NONE)
            plan(low_at, PWM_LOW);
    endtask

    // literal codes, keyed by the time the row started
    longint expected_start [$];
    int     expected_code [$];
    int     expected_hits [$];
    string  expected_name [$];

    event row_started;
    int   order [$];                    // plan entries in time order

    always @(ref_sel)
        if (ref_sel != '0)
            -> row_started;

    // Waits for the next row start and plays the plan from it, in time order.
    task automatic run_row(input string name, input int wanted);
        longint start;
        @(row_started);
        start = $time;
        expected_start.push_back(start);
        expected_code.push_back(wanted);
        expected_hits.push_back(0);
        expected_name.push_back(name);

        order.delete();
        for (int index = 0; index < plan_time.size(); index++) begin
            int place = 0;
            while (place < order.size() && plan_time[order[place]] <= plan_time[index])
                place++;
            order.insert(place, index);
        end

        foreach (order[step]) begin
            longint at = start + plan_time[order[step]];
            if (at > $time)
                #(at - $time);
            case (plan_kind[order[step]])
                PWM_LOW:       pwm = 1'b0;
                PWM_HIGH:      pwm = 1'b1;
                PD_HIGH:       pd_req = 1'b1;
                PD_LOW:        pd_req = 1'b0;
                RESET_ASSERT:  rst_n = 1'b0;
                RESET_RELEASE: rst_n = 1'b1;
            endcase
        end
        plan_row(NONE);
    endtask

    // CONTRACT TIMING OF THE DUT
    // Literal times from the row start, independent of the reference.
    logic        last_pd_n, last_wake, last_ramp_rst, last_ramp_pre, last_az, last_code_valid;
    logic [15:0] last_rst, last_sel;
    longint      row_start = 0, release_time = 0, valid_rise = 0;
    longint      row_start_of [16];
    int          last_row = 0;
    bit          reset_seen = 1'b1;

    function automatic int index_of(input logic [15:0] lines);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (lines[bit_index])
                return bit_index;
        return -1;
    endfunction

    always @(negedge rst_n)
        reset_seen = 1'b1;

    // input edges for the synchroniser latency
    longint abort_causes [$];           // pd_req rising
    longint release_causes [$];         // pd_req falling, rst_n rising

    always @(posedge pd_req) abort_causes.push_back($time);
    always @(negedge pd_req) release_causes.push_back($time);
    always @(posedge rst_n) release_causes.push_back($time);

    // An input edge reaches the outputs two to three clocks later.
    function automatic bit caused(input bit at_release, input longint now);
        if (at_release) begin
            foreach (release_causes[index])
                if (now - release_causes[index] > 2 * PERIOD && now - release_causes[index] <= 3 * PERIOD)
                    return 1'b1;
        end else begin
            foreach (abort_causes[index])
                if (now - abort_causes[index] > 2 * PERIOD && now - abort_causes[index] <= 3 * PERIOD)
                    return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic check_literal_code(input longint now);
        longint start = row_start_of[code_row];
        int match = -1;
        foreach (expected_start[index])
            if (expected_start[index] == start)
                match = index;
        if (match < 0)
            return;
        expected_hits[match]++;
        if (expected_code[match] == DROPPED)
            check(1'b0, $sformatf("%s: code %0d issued where none may be", expected_name[match], code));
        else if (expected_code[match] != NONE)
            check(code == expected_code[match],
                  $sformatf("%s: code %0d, contract %0d", expected_name[match], code, expected_code[match]));
    endtask

    task automatic check_contract(input longint now);
        int index;

        // row start
        if (sel != last_sel && sel != '0) begin
            index = index_of(sel);
            check((sel & (sel - 16'd1)) == '0, $sformatf("sel %h is not one line", sel));
            check(rst == sel, $sformatf("row start: rst %h with sel %h", rst, sel));
            check(ramp_rst && !ramp_pre && pd_n && !wake, "row start: ramp_rst, ramp_pre, pd_n or wake wrong");
            check(az, "row start: az low");
            if (last_sel != '0) begin
                check(now - row_start == ROW_NS, $sformatf("row %0d lasted %0d ns", last_row, now - row_start));
                check(index == (last_row + 1) % 16, $sformatf("row %0d followed row %0d", index, last_row));
            end else begin
                check(now - release_time == 5 * PERIOD,
                      $sformatf("first row started %0d ns after pd_n rose", now - release_time));
                check(index == 0, $sformatf("first row after wake-up is %0d", index));
            end
            row_start = now;
            last_row = index;
            row_start_of[index] = now;
        end

        // within the row
        if (last_rst != '0 && rst == '0 && sel == last_sel)
            check(now - row_start == 9 * PERIOD, $sformatf("rst fell %0d ns into the row", now - row_start));
        if (last_ramp_rst && !ramp_rst)
            check(sel != '0 && now - row_start == 9 * PERIOD + PERIOD / 2,
                  $sformatf("ramp_rst fell %0d ns into the row", now - row_start));
        if (!last_ramp_pre && ramp_pre)
            check(sel != '0 && now - row_start == 9 * PERIOD + PERIOD / 2,
                  $sformatf("ramp_pre rose %0d ns into the row", now - row_start));
        if (last_ramp_pre && !ramp_pre)
            check(now - row_start == 10 * PERIOD || (last_pd_n && !pd_n),
                  $sformatf("ramp_pre fell %0d ns into the row", now - row_start));
        if (!last_ramp_rst && ramp_rst)
            check((sel != last_sel && sel != '0) || (last_pd_n && !pd_n), "ramp_rst rose away from a row start or abort");
        if (last_az && !az)
            check(now - row_start == 8 * PERIOD + PERIOD / 2 || (last_pd_n && !pd_n),
                  $sformatf("az fell %0d ns into the row", now - row_start));
        if (!last_az && az)
            check(sel != last_sel && sel != '0, "az rose away from a row start");
        if (az)
            check(rst == sel && rst != '0 && now - row_start < 8 * PERIOD + PERIOD / 2,
                  $sformatf("az high %0d ns into the row with rst %h", now - row_start, rst));
        if (last_sel != '0 && sel == '0)
            check(last_pd_n && !pd_n, "sel fell without an abort");
        if (rst != '0)
            check(rst == sel && now - row_start < 9 * PERIOD, $sformatf("rst %h high %0d ns into the row", rst, now - row_start));

        // power-down and wake-up, two to three clocks after the input edge
        if (!last_pd_n && pd_n) begin
            check(wake && sel == '0, "pd_n rose without wake");
            check(caused(1'b1, now), "pd_n rose without pd_req falling or rst_n rising 2 to 3 clocks before");
            release_time = now;
        end
        if (last_pd_n && !pd_n) begin
            check(sel == '0 && rst == '0 && !wake && !az && ramp_rst && !ramp_pre, "abort left a control line active");
            check(caused(1'b0, now), "pd_n fell without pd_req rising 2 to 3 clocks before");
        end
        if (last_wake && !wake)
            check(!pd_n || now - release_time == 3 * PERIOD,
                  $sformatf("wake fell %0d ns after pd_n rose", now - release_time));

        // code_valid is one clock wide
        if (!last_code_valid && code_valid) begin
            valid_rise = now;
            check_literal_code(now);
        end
        if (last_code_valid && !code_valid)
            check(now - valid_rise == PERIOD, $sformatf("code_valid high for %0d ns", now - valid_rise));
    endtask

    task automatic count_changes();
        if (pd_n !== last_pd_n) seen_changes[0]++;
        if (wake !== last_wake) seen_changes[1]++;
        if (rst !== last_rst) seen_changes[2]++;
        if (sel !== last_sel) seen_changes[3]++;
        if (ramp_rst !== last_ramp_rst) seen_changes[4]++;
        if (ramp_pre !== last_ramp_pre) seen_changes[5]++;
        if (code_valid !== last_code_valid) seen_changes[6]++;
        if (az !== last_az) seen_changes[7]++;
    endtask

    always @(clk) begin
        #1;
        if (comparing) begin
            if (reset_seen || !rst_n) begin
                // an asynchronous reset moves the outputs between the looks
                foreach (events[signal]) begin
                    events[signal] = 0;
                    seen_changes[signal] = 0;
                end
                if (rst_n)
                    reset_seen = 1'b0;
            end else begin
                count_changes();
                check_contract($time - 1);
            end
            last_pd_n       = pd_n;
            last_wake       = wake;
            last_rst        = rst;
            last_sel        = sel;
            last_ramp_rst   = ramp_rst;
            last_ramp_pre   = ramp_pre;
            last_az         = az;
            last_code_valid = code_valid;
        end
    end

    int glitch_total = 0;

    always @(negedge rst_n) begin
        // fold the counts of the span that ends here
        foreach (events[signal])
            glitch_total += events[signal] - seen_changes[signal];
    end

    // ABORT COVERAGE
    // Every mode that pd_req can abort, taken from the reference half a clock before the edge.
    localparam int BINS = 7;
    string bin_name [BINS];
    initial begin
        bin_name[0] = "OFF";
        bin_name[1] = "WAKE";
        bin_name[2] = "WAIT";
        bin_name[3] = "row reset";
        bin_name[4] = "precharge";
        bin_name[5] = "count";
        bin_name[6] = "code dropped";
    end
    int covered [BINS];
    int mode_before, phase_before;

    always @(negedge clk) begin
        mode_before  = int'(reference.mode);
        phase_before = reference.phase;
    end

    always @(posedge clk) begin
        #1;
        if (rst_n && reference.pd_acted) begin
            case (mode_before)
                POWERED_DOWN: covered[0]++;
                WAKING:       covered[1]++;
                WAITING:      covered[2]++;
                default:
                    if (phase_before < 9)
                        covered[3]++;
                    else if (phase_before == 9)
                        covered[4]++;
                    else
                        covered[5]++;
            endcase
            if (reference.dropped > 0)
                covered[6]++;
        end
    end

    // RANDOM ROWS
    int seed = 1337;

    function automatic int pick(input int low, input int high);
        return low + int'({1'b0, $random(seed)} % (high - low + 1));
    endfunction

    // keeps input edges off the sampling edges
    function automatic int off_edge(input int offset);
        return (offset % PERIOD == 0) ? offset + 7 : offset;
    endfunction

    task automatic random_row(input int number);
        int low_at, rise_at, fall_at, glitch_on, pd_at, pd_length;
        bit with_pd;

        low_at = (pick(0, 9) == 0) ? NONE : off_edge(pick(100, 9400));
        plan_row(low_at);

        if (pick(0, 9) < 3) begin
            glitch_on = off_edge(pick(100, 9900));
            plan(glitch_on, PWM_HIGH);
            plan(off_edge(glitch_on + pick(50, 1500)), PWM_LOW);
        end

        case (pick(0, 9))
            0:       rise_at = NONE;
            1, 2:    rise_at = off_edge(pick(0, 10600));
            3, 4:    rise_at = off_edge(pick(250000, ROW_NS - 1));
            default: rise_at = off_edge(pick(10001, ROW_NS - 1));
        endcase
        if (rise_at != NONE) begin
            plan(rise_at, PWM_HIGH);
            if (pick(0, 4) == 0) begin
                fall_at = off_edge(rise_at + pick(100, 5000));
                if (fall_at < ROW_NS - 1) begin
                    plan(fall_at, PWM_LOW);
                    if (pick(0, 1) == 0)
                        plan(off_edge(pick(fall_at + 1, ROW_NS - 1)), PWM_HIGH);
                end
            end
        end

        // an abort, long or shorter than a clock; the row plays no pwm edge after it
        with_pd = (pick(0, 11) == 0);
        if (with_pd) begin
            pd_at = off_edge(pick(0, ROW_NS - 2000));
            pd_length = (pick(0, 1) == 0) ? pick(100, 900) : pick(1000, 30000);
            for (int index = plan_time.size() - 1; index >= 0; index--)
                if (plan_time[index] >= pd_at) begin
                    plan_time.delete(index);
                    plan_kind.delete(index);
                end
            plan(pd_at, PD_HIGH);
            plan(off_edge(pd_at + pd_length), PD_LOW);
        end

        run_row($sformatf("random row %0d", number), NONE);
    endtask

    // DIRECTED SEQUENCE
    task automatic edge_row(input string name, input int rise_at, input int wanted);
        plan_row(300);
        plan(rise_at, PWM_HIGH);
        run_row(name, wanted);
    endtask

    initial begin
        pd_req = 1'b1;
        pwm = 1'b0;
        #100 rst_n = 1'b0;
        comparing = 1'b1;
        #4200 rst_n = 1'b1;
        #20000 pd_req = 1'b0;

        // codes over the row, rows 0 to 15
        edge_row("edge mid-count", 110300, 100);
        edge_row("edge 1 ns before the count start", 9999, 0);
        edge_row("edge 1 ns after the count start", 10001, 0);
        edge_row("edge in the first count clock", 10500, 0);
        edge_row("edge in the second count clock", 11500, 1);
        edge_row("edge just after 2 us of count", 12001, 2);

        plan_row(300);
        plan(9010, PWM_HIGH);
        plan(9490, PWM_LOW);
        plan(60400, PWM_HIGH);
        run_row("injection pulse at the reset release", 50);

        plan_row(300);
        plan(8600, PWM_HIGH);
        plan(9400, PWM_LOW);
        run_row("glitch over the 9 us sample, no edge", 255);

        plan_row(300);
        plan(1500, PWM_HIGH);
        plan(8500, PWM_LOW);
        plan(137900, PWM_HIGH);
        run_row("long glitch in reset", 127);

        plan_row(300);
        plan(50200, PWM_HIGH);
        plan(51700, PWM_LOW);
        plan(80300, PWM_HIGH);
        run_row("pulse before the edge", 40);

        edge_row("edge 252.5 us into the count", 262500, 252);
        edge_row("edge 253.5 us into the count", 263500, 253);
        edge_row("edge 255.5 us into the count", 265500, 255);
        edge_row("edge 1 ns before the row end", ROW_NS - 1, 255);

        plan_row(300);
        run_row("no edge", 255);

        // row 15, so that the code of its last sample comes out after the wrap
        edge_row("edge 254.5 us into the count", 264500, 254);

        // rows 0 to 4 after the wrap
        edge_row("edge left high into the next row", 200300, 190);

        plan_row(NONE);
        run_row("pwm high since the previous row", 0);

        plan_row(9600);
        plan(30300, PWM_HIGH);
        run_row("pwm high through reset, low before the count", 20);

        plan_row(300);
        plan(9800, PWM_HIGH);
        plan(10200, PWM_LOW);
        run_row("glitch across the count start", 0);

        plan_row(300);
        plan(70200, PWM_HIGH);
        plan(70700, PWM_LOW);
        plan(90300, PWM_HIGH);
        run_row("pulse between two samples", 80);

        // aborts in the row
        plan_row(300);
        plan(3300, PD_HIGH);
        plan(5800, PD_LOW);
        run_row("abort in reset", DROPPED);

        plan_row(300);
        plan(6300, PD_HIGH);
        plan(8300, PD_LOW);
        run_row("abort as rst falls", DROPPED);

        plan_row(300);
        plan(7300, PD_HIGH);
        plan(9300, PD_LOW);
        run_row("abort in precharge", DROPPED);

        plan_row(300);
        plan(50300, PWM_HIGH);
        plan(50700, PD_HIGH);
        plan(52700, PD_LOW);
        run_row("abort as the code is due", DROPPED);

        plan_row(300);
        plan(50300, PWM_HIGH);
        plan(51700, PD_HIGH);
        plan(53700, PD_LOW);
        run_row("abort a clock after the code", 40);

        plan_row(300);
        plan(264600, PD_HIGH);
        plan(267600, PD_LOW);
        run_row("abort as the no-edge code is due", DROPPED);

        plan_row(300);
        plan(265600, PD_HIGH);
        plan(268600, PD_LOW);
        run_row("abort after the no-edge code", 255);

        plan_row(300);
        plan(264500, PWM_HIGH);
        plan(265600, PD_HIGH);
        plan(268600, PD_LOW);
        run_row("abort after a code from the last clock", 254);

        plan_row(300);
        plan(100300, PD_HIGH);
        plan(100700, PD_LOW);
        run_row("pd_req shorter than a clock", 255);

        // abort mid-count, then pd_req again in WAKE and in WAIT
        plan_row(300);
        plan(100300, PD_HIGH);
        plan(120300, PD_LOW);
        run_row("abort mid-count", DROPPED);
        #1500 pd_req = 1'b1;
        #600  pd_req = 1'b0;
        #4000 pd_req = 1'b1;
        #1000 pd_req = 1'b0;
        edge_row("first row after aborts in WAKE and WAIT", 30300, 20);

        // rst_n in the row and in WAKE
        plan_row(300);
        plan(30300, PWM_HIGH);
        plan(20300, RESET_ASSERT);
        plan(22600, RESET_RELEASE);
        run_row("reset mid-count", DROPPED);
        #2700 rst_n = 1'b0;
        #1100 rst_n = 1'b1;
        edge_row("first row after a reset in WAKE", 110300, 100);

        for (int number = 0; number < RANDOM_ROWS; number++)
            random_row(number);

        repeat (300) @(posedge clk);
        #10;
        finish_bench();
    end

    // END OF THE BENCH
    task automatic finish_bench();
        foreach (events[signal])
            glitch_total += events[signal] - seen_changes[signal];
        check(glitch_total == 0, $sformatf("%0d output changes between clock edges", glitch_total));

        foreach (expected_start[index]) begin
            if (expected_code[index] == DROPPED)
                check(expected_hits[index] == 0, $sformatf("%s: a code was issued", expected_name[index]));
            else if (expected_code[index] != NONE)
                check(expected_hits[index] == 1,
                      $sformatf("%s: %0d codes issued, 1 expected", expected_name[index], expected_hits[index]));
        end

        $write("aborts by mode:");
        foreach (covered[bin]) begin
            $write(" %s %0d", bin_name[bin], covered[bin]);
            check(covered[bin] > 0, $sformatf("no abort in %s", bin_name[bin]));
        end
        $write("\n");

        $display("rows planned %0d, clocks %0d", expected_start.size(), cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
