`timescale 1ns / 1ps

module atalum_seq_check;
    localparam real VREF = 2.35, VKNL = 1.35, VKNH = 1.55, RESET_LEVEL = 2.0;
    localparam real GAP = 100.0;
    localparam real TOLERANCE = 0.002;
    localparam int AZ = 0, TR = 1, KN = 2, STB = 3;

    logic clock = 0, reset_n = 0, start = 0, range_in = 0;
    logic sel, rstb, sh, az, tr, stb, kn, rng, busy, kflag;
    real col = RESET_LEVEL;
    real vout;
    integer failures = 0;

    atalum_seq dut (.CLK(clock), .RST_N(reset_n), .START(start), .RANGE(range_in),
        .SEL(sel), .RSTB(rstb), .SH(sh), .AZ(az), .TR(tr), .STB(stb), .KN(kn), .RNG(rng),
        .BUSY(busy));

    atalum_model channel (.SH(sh), .AZ(az), .TR(tr), .STB(stb), .KN(kn), .RNG(rng),
        .COL(col), .VCM(1.0), .VREF(VREF), .VKNL(VKNL), .VKNH(VKNH), .VOUT(vout), .KFLAG(kflag));

    always #50 clock = !clock;

    task automatic fail(input string message);
        failures++;
        $display("fail at %0.1f ns: %s", $realtime, message);
    endtask

    // reference row counter, taken on each rising edge before the outputs change
    logic expected_busy = 0, expected_range = 0;
    int count = 0, rows = 0;
    realtime row_start[$];

    always @(posedge clock) if (reset_n) begin
        if (start && (!expected_busy || count == 199)) begin
            expected_busy = 1;
            count = 0;
            expected_range = range_in;
            rows++;
            row_start.push_back($realtime);
        end else if (expected_busy && count == 199) begin
            expected_busy = 0;
            count = 0;
        end else if (expected_busy)
            count++;
    end

    function automatic logic during(input int on, input int off);
        return expected_busy && count >= on && count < off;
    endfunction

    // timing table, checked half a clock after each edge
    always @(negedge clock) if (reset_n) begin
        if (busy !== expected_busy) fail($sformatf("BUSY %b, expected %b", busy, expected_busy));
        if (sel !== expected_busy) fail($sformatf("SEL %b at cycle %0d", sel, count));
        if (az !== during(1, 40)) fail($sformatf("AZ %b at cycle %0d", az, count));
        if (sh !== during(1, 120)) fail($sformatf("SH %b at cycle %0d", sh, count));
        if (tr !== during(41, 199)) fail($sformatf("TR %b at cycle %0d", tr, count));
        if (rstb !== !during(42, 44)) fail($sformatf("RSTB %b at cycle %0d", rstb, count));
        if (stb !== during(64, 68)) fail($sformatf("STB %b at cycle %0d", stb, count));
        if (kn !== during(70, 199)) fail($sformatf("KN %b at cycle %0d", kn, count));
        if (rng !== expected_range) fail($sformatf("RNG %b, expected %b", rng, expected_range));
    end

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

    function automatic real ideal(input logic high, input real swing);
        real g1 = high ? 2.0 : 4.0;
        real g2 = high ? 0.5 : 1.0;
        real knee = high ? 0.40 : 0.25;
        return swing < knee ? VREF - g1 * swing : VREF - g1 * knee - g2 * (swing - knee);
    endfunction

    // one row: the signal level is set before AZ ends, the output read in its valid window
    task automatic row(input logic high, input real swing, input logic back_to_back);
        // back to back, START is high at the last clock of the running row
        if (back_to_back)
            wait (expected_busy && count == 199);
        @(negedge clock);
        range_in = high;
        start = 1;
        @(negedge clock);
        start = 0;
        col = RESET_LEVEL - swing;
        #(12500.0 - 50.0);
        check_output(high, swing, "early");
        #7300.0;
        check_output(high, swing, "late");
    endtask

    task automatic check_output(input logic high, input real swing, input string when);
        real expected = ideal(high, swing);
        logic knee = swing > (high ? 0.40 : 0.25);
        if (vout - expected > TOLERANCE || expected - vout > TOLERANCE)
            fail($sformatf("row %0d (%s, %0.3f V, %s): VOUT %0.4f, expected %0.4f", rows,
                high ? "H" : "L", swing, when, vout, expected));
        if (kflag !== knee)
            fail($sformatf("row %0d: KFLAG %b, expected %b", rows, kflag, knee));
    endtask

    initial begin
        #320 reset_n = 1;
        #430;

        // a start pulse and a range change in the middle of a row are ignored
        fork
            row(0, 0.10, 0);
            begin
                #8000 range_in = 1;
                #2000 start = 1;
                #100 start = 0;
            end
        join
        if (rows != 1) fail($sformatf("%0d rows after a start pulse mid-row", rows));

        row(1, 0.70, 1);
        #1000;
        row(0, 0.50, 0);
        row(1, 0.20, 1);
        row(0, 1.00, 1);
        row(1, 0.00, 1);
        row(1, 1.00, 1);
        row(0, 0.00, 1);
        #1000;

        if (rows != 8) fail($sformatf("%0d rows started, expected 8", rows));
        if (busy) fail("BUSY still high after the last row");
        $display("rows %0d", rows);
        $display("failures %0d", failures);
        $finish;
    end
endmodule
