`timescale 1ns / 1ps

module atalum_seq_check;
    localparam real VREF = 2.35, VKNL = 1.35, VKNH = 1.55, RESET_LEVEL = 2.0;
    localparam real GAP = 100.0, CYCLE = 100.0;
    localparam real TOLERANCE = 0.002;
    localparam int AZ = 0, TR = 1, KN = 2, STB = 3;

    logic clock = 0, reset_n = 0, start = 0, range_in = 0, knee_in = 1, sleep = 0;
    logic sel, rstb, sh, az, tr, stb, kn, rng, pwdn, busy, kflag;
    real col = RESET_LEVEL;
    real vout;
    integer failures = 0;

    atalum_seq dut (.CLK(clock), .RST_N(reset_n), .START(start), .RANGE(range_in),
        .KNEE(knee_in), .SLEEP(sleep), .SEL(sel), .RSTB(rstb), .SH(sh), .AZ(az), .TR(tr),
        .STB(stb), .KN(kn), .RNG(rng), .PWDN(pwdn), .BUSY(busy));

    atalum_model channel (.SH(sh), .AZ(az), .TR(tr), .STB(stb), .KN(kn), .RNG(rng),
        .PWDN(pwdn), .COL(col), .VCM(1.0), .VREF(VREF), .VKNL(VKNL), .VKNH(VKNH),
        .VOUT(vout), .KFLAG(kflag));

    always #50 clock = !clock;

    task automatic fail(input string message);
        failures++;
        $display("fail at %0.1f ns: %s", $realtime, message);
    endtask

    // the wake length is the sequencer's own
    int wake_cycles;
    initial wake_cycles = dut.WAKE_CYCLES;

    // reference sequencer, taken on each rising edge before the outputs change
    logic expected_busy = 0, expected_range = 0, expected_knee = 0, expected_power_down = 1;
    int count = 0, rows = 0, released = 0, awake = 0;

    always @(negedge reset_n) begin
        expected_busy = 0;
        expected_range = 0;
        expected_knee = 0;
        expected_power_down = 1;
        count = 0;
        released = 0;
    end

    // the sequencer's own registers run from the third edge after RST_N rises
    always @(posedge clock) if (reset_n) begin
        if (released < 2)
            released++;
        else begin
            logic between_rows;
            between_rows = !expected_busy || count == 199;
            awake++;
            if (expected_busy && count == 199) begin
                expected_busy = 0;
                count = 0;
            end else if (expected_busy)
                count++;
            if (between_rows) begin
                if (sleep)
                    expected_power_down = 1;
                else if (expected_power_down) begin
                    expected_power_down = 0;
                    awake = 0;
                end else if (start && awake >= wake_cycles) begin
                    expected_busy = 1;
                    count = 0;
                    expected_range = range_in;
                    expected_knee = knee_in;
                    rows++;
                end
            end
        end
    end

    function automatic logic during(input int on, input int off);
        return expected_busy && count >= on && count < off;
    endfunction

    // timing table and power-down, checked half a clock after each edge from the first
    // edge of reset on
    logic last_pwdn = 1;

    always @(negedge clock) begin
        if (busy !== expected_busy) fail($sformatf("BUSY %b, expected %b", busy, expected_busy));
        if (sel !== expected_busy) fail($sformatf("SEL %b at cycle %0d", sel, count));
        if (az !== during(1, 40)) fail($sformatf("AZ %b at cycle %0d", az, count));
        if (sh !== during(1, 120)) fail($sformatf("SH %b at cycle %0d", sh, count));
        if (tr !== during(41, 199)) fail($sformatf("TR %b at cycle %0d", tr, count));
        if (rstb !== !during(42, 54)) fail($sformatf("RSTB %b at cycle %0d", rstb, count));
        if (stb !== (expected_knee && during(64, 68)))
            fail($sformatf("STB %b at cycle %0d, KNEE %b", stb, count, expected_knee));
        if (kn !== (expected_knee && during(70, 199)))
            fail($sformatf("KN %b at cycle %0d, KNEE %b", kn, count, expected_knee));
        if (rng !== expected_range) fail($sformatf("RNG %b, expected %b", rng, expected_range));
        if (pwdn !== expected_power_down)
            fail($sformatf("PWDN %b, expected %b", pwdn, expected_power_down));

        if (pwdn && busy)
            fail("a row runs in power-down");
        if (pwdn !== last_pwdn && busy)
            fail($sformatf("PWDN changes inside a row, at cycle %0d", count));
        last_pwdn = pwdn;
        if (pwdn && (kflag !== 1'b0 || vout != 0.0))
            fail($sformatf("model in power-down: KFLAG %b, VOUT %0.4f", kflag, vout));
    end

    // no row starts sooner than the wake after PWDN falls
    realtime woken = 1.0e18;

    always @(posedge pwdn) woken = 1.0e18;
    always @(negedge pwdn) woken = $realtime;
    always @(posedge busy)
        if ($realtime - woken < wake_cycles * CYCLE)
            fail($sformatf("row starts %0.1f ns after PWDN falls", $realtime - woken));

    // phases that share a plate or the decision latch never overlap and keep 100 ns apart
    realtime last_fall[4] = '{-1.0e9, -1.0e9, -1.0e9, -1.0e9};
    realtime last_range = -1.0e9;
    logic [3:0] phase;
    string names[4] = '{"AZ", "TR", "KN", "STB"};
    int pairs[4][2] = '{'{AZ, TR}, '{AZ, KN}, '{AZ, STB}, '{STB, KN}};

    assign phase = {stb, kn, tr, az};

    task automatic rising(input int which);
        foreach (pairs[i]) begin
            int other;
            if (pairs[i][0] == which) other = pairs[i][1];
            else if (pairs[i][1] == which) other = pairs[i][0];
            else continue;
            if (phase[other])
                fail($sformatf("%s rises while %s is on", names[which], names[other]));
            else if ($realtime - last_fall[other] < GAP)
                fail($sformatf("%s rises %0.1f ns after %s falls", names[which],
                    $realtime - last_fall[other], names[other]));
        end
        if (which != STB && $realtime - last_range < GAP)
            fail($sformatf("%s rises %0.1f ns after RNG changes", names[which], $realtime - last_range));
    endtask

    always @(posedge az) rising(AZ);
    always @(posedge tr) rising(TR);
    always @(posedge kn) rising(KN);
    always @(posedge stb) rising(STB);
    always @(negedge az) last_fall[AZ] = $realtime;
    always @(negedge tr) last_fall[TR] = $realtime;
    always @(negedge kn) last_fall[KN] = $realtime;
    always @(negedge stb) last_fall[STB] = $realtime;

    always @(rng) if (reset_n) begin
        last_range = $realtime;
        if (az || tr || kn)
            fail("RNG changes while AZ, TR or KN is on");
        foreach (last_fall[i])
            if (i != STB && $realtime - last_fall[i] < GAP)
                fail($sformatf("RNG changes %0.1f ns after %s falls", $realtime - last_fall[i], names[i]));
    end

    // pixel: the column steps up by the swing when the hard reset starts
    always @(negedge rstb) col = RESET_LEVEL;

    function automatic real ideal(input logic high, input logic knee, input real swing);
        real g1 = high ? 2.0 : 4.0;
        real g2 = high ? 0.5 : 1.0;
        real breakpoint = high ? 0.40 : 0.25;
        if (!knee || swing < breakpoint)
            return VREF - g1 * swing;
        return VREF - g1 * breakpoint - g2 * (swing - breakpoint);
    endfunction

    task automatic check_output(input logic high, input logic knee, input real swing,
            input string when);
        real expected = ideal(high, knee, swing);
        logic flag = knee && swing > (high ? 0.40 : 0.25);
        if (vout - expected > TOLERANCE || expected - vout > TOLERANCE)
            fail($sformatf("row %0d (%s, KNEE %b, %0.3f V, %s): VOUT %0.4f, expected %0.4f",
                rows, high ? "H" : "L", knee, swing, when, vout, expected));
        if (kflag !== flag)
            fail($sformatf("row %0d: KFLAG %b, expected %b", rows, kflag, flag));
    endtask

    // how a row's START comes: at the next falling clock edge, at the running row's last
    // clock, or already high and held until the row is taken
    typedef enum {NEXT, BACK_TO_BACK, HELD} start_mode;

    // one row: the signal level is set before AZ ends, and the output is read in its valid
    // window. RANGE and KNEE are turned over right after the start, and a dozing row raises
    // SLEEP in its middle, and neither may reach the row.
    task automatic row(input logic high, input logic knee, input real swing,
            input start_mode mode, input logic doze = 0);
        int earlier = rows;
        if (mode == BACK_TO_BACK)
            wait (expected_busy && count == 199);
        if (mode != HELD)
            @(negedge clock);
        range_in = high;
        knee_in = knee;
        start = 1;
        if (mode == HELD)
            wait (rows == earlier + 1);
        @(negedge clock);
        start = 0;
        range_in = !high;
        knee_in = !knee;
        col = RESET_LEVEL - swing;
        if (rows != earlier + 1)
            fail($sformatf("START for row %0d not taken", earlier + 1));
        if (doze) begin
            #3000 sleep = 1;
            #8000 sleep = 0;
            #(12500.0 - 50.0 - 11000.0);
        end else
            #(12500.0 - 50.0);
        check_output(high, knee, swing, "early");
        #7300.0;
        check_output(high, knee, swing, "late");
    endtask

    task automatic pulse_start();
        start = 1;
        @(negedge clock);
        start = 0;
    endtask

    // SLEEP with START at a row's last clock: the row ends and the channel powers down
    task automatic sleep_after_row();
        int earlier = rows;
        wait (expected_busy && count == 199);
        @(negedge clock);
        sleep = 1;
        pulse_start();
        if (rows != earlier || busy || !pwdn)
            fail("a START with SLEEP at a row's end was taken");
    endtask

    // SLEEP falls between edges, and the wake runs from the edge that takes it
    task automatic wake_up(output realtime fall);
        @(negedge clock);
        sleep = 0;
        @(negedge expected_power_down);
        fall = $realtime;
        @(negedge clock);
    endtask

    // the falling clock edge before the rising edge that lies given cycles after a time
    task automatic before_edge(input realtime from, input int cycles);
        while ($realtime < from + cycles * CYCLE - 50.0)
            @(negedge clock);
    endtask

    // the first row after a wake starts on the wake's last edge
    realtime busy_rise;
    always @(posedge busy) busy_rise = $realtime;

    task automatic check_wake(input realtime fall);
        if (busy_rise - fall != wake_cycles * CYCLE)
            fail($sformatf("first row after the wake starts %0.1f ns after PWDN falls, not %0.1f ns",
                busy_rise - fall, wake_cycles * CYCLE));
    endtask

    realtime fall;

    initial begin
        // the wake's own checks need a pulse inside it
        #1 if (wake_cycles < 4) begin
            fail($sformatf("WAKE_CYCLES is %0d, the bench needs at least 4", wake_cycles));
            $display("rows %0d", rows);
            $display("failures %0d", failures);
            $finish;
        end

        // power-on reset with SLEEP low: the wake starts as soon as reset is released, and a
        // START pulse in its middle is ignored
        #319 reset_n = 1;
        @(negedge expected_power_down);
        fall = $realtime;
        before_edge(fall, wake_cycles / 2);
        pulse_start();

        // START raised in the wake's last cycle waits for the first edge after the wake, and a
        // start pulse in the middle of the row is ignored
        before_edge(fall, wake_cycles - 1);
        fork
            row(0, 1, 0.10, HELD);
            begin
                #10000 start = 1;
                #100 start = 0;
            end
        join
        check_wake(fall);
        if (rows != 1) fail($sformatf("%0d rows after a start pulse mid-row", rows));

        row(1, 1, 0.70, BACK_TO_BACK, 1);
        #1000;

        // linear rows: no strobe and no knee, KFLAG low past the knee level
        row(0, 0, 0.40, NEXT);
        row(1, 0, 0.70, BACK_TO_BACK, 1);
        row(0, 1, 0.50, BACK_TO_BACK);
        row(1, 1, 0.20, BACK_TO_BACK);
        row(0, 0, 0.20, BACK_TO_BACK);
        row(0, 1, 1.00, BACK_TO_BACK);
        row(1, 1, 0.00, BACK_TO_BACK);
        row(1, 1, 1.00, BACK_TO_BACK);
        row(0, 1, 0.00, BACK_TO_BACK);

        // power-down between rows, START ignored while asleep
        sleep_after_row();
        #5000;
        pulse_start();

        // reset while asleep keeps PWDN high, and with SLEEP still high no wake starts
        #2000 reset_n = 0;
        #1000 reset_n = 1;
        #5000;
        pulse_start();
        if (rows != 11) fail($sformatf("%0d rows started before the second wake", rows));

        // START held through the whole wake
        wake_up(fall);
        row(1, 1, 0.70, HELD);
        check_wake(fall);

        // SLEEP in the middle of a wake powers down again, and the next wake runs in full
        @(negedge clock);
        sleep = 1;
        #1000;
        wake_up(fall);
        before_edge(fall, wake_cycles / 3);
        sleep = 1;
        #1000;
        wake_up(fall);
        before_edge(fall, wake_cycles - 1);
        row(1, 0, 0.30, HELD);
        check_wake(fall);
        row(0, 1, 0.30, BACK_TO_BACK);
        #1000;

        if (rows != 14) fail($sformatf("%0d rows started, expected 14", rows));
        if (busy) fail("BUSY still high after the last row");
        $display("rows %0d", rows);
        $display("failures %0d", failures);
        $finish;
    end

    // a sequencer that never wakes must still end the run
    initial begin
        #2;
        #(1.0e6 + 10 * wake_cycles * CYCLE);
        fail("the bench ran out of time");
        $display("rows %0d", rows);
        $display("failures %0d", failures);
        $finish;
    end
endmodule
