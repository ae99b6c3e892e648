`timescale 1ns / 1ps

module atalum_seq_reset_tb;

    logic CLK = 1'bx, RST_N = 1'bx, START = 1'bx, RANGE = 1'bx, KNEE = 1'bx, SLEEP = 1'bx;
    wire SEL, RSTB, SH, AZ, TR, STB, KN, RNG, PWDN, BUSY;

    atalum_seq dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .RANGE(RANGE), .KNEE(KNEE), .SLEEP(SLEEP),
        .SEL(SEL), .RSTB(RSTB), .SH(SH), .AZ(AZ), .TR(TR), .STB(STB), .KN(KN),
        .RNG(RNG), .PWDN(PWDN), .BUSY(BUSY)
    );

    integer checks = 0;
    integer unknowns = 0;
    integer awake = 0;
    integer rows = 0;

    task automatic check_port(input string phase, input string name, input value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknowns = unknowns + 1;
            $display("unknown %s at %0t ns in %s: %b", name, $time, phase, value);
        end
    endtask

    // in reset, and after it until SLEEP is taken low, the channel stays powered down
    task automatic check(input string phase);
        checks = checks + 1;
        check_port(phase, "SEL", SEL);
        check_port(phase, "RSTB", RSTB);
        check_port(phase, "SH", SH);
        check_port(phase, "AZ", AZ);
        check_port(phase, "TR", TR);
        check_port(phase, "STB", STB);
        check_port(phase, "KN", KN);
        check_port(phase, "RNG", RNG);
        check_port(phase, "PWDN", PWDN);
        check_port(phase, "BUSY", BUSY);
        if ((phase == "reset" || phase == "asleep") && PWDN === 1'b0) begin
            awake = awake + 1;
            $display("PWDN low at %0t ns in %s", $time, phase);
        end
    endtask

    task automatic cycles(input integer count, input string phase);
        repeat (count) begin
            @(negedge CLK);
            check(phase);
        end
    endtask

    // the clock stays unknown for the first 200 ns of reset
    initial begin
        #200;
        CLK = 1'b0;
        forever #50 CLK = ~CLK;
    end

    initial begin
        $timeformat(-9, 0, "", 1);
        #1 RST_N = 1'b0;
        #20 check("reset");
        #100 check("reset");

        cycles(5, "reset");

        // inputs known, reset released between clock edges with SLEEP high
        START = 1'b0;
        RANGE = 1'b0;
        KNEE = 1'b1;
        SLEEP = 1'b1;
        cycles(2, "reset");
        RST_N = 1'b1;
        cycles(10, "asleep");

        // START is held through the wake, which both netlists must end on the same cycle to
        // make the same number of checks
        SLEEP = 1'b0;
        START = 1'b1;
        RANGE = 1'b1;
        while (BUSY !== 1'b1 && checks < 10000)
            cycles(1, "wake");
        if (BUSY === 1'b1)
            rows = 1;
        START = 1'b0;
        RANGE = 1'b0;
        cycles(220, "row");

        $display("reset test: %0d checks, %0d unknown, %0d with PWDN low, %0d rows", checks, unknowns,
            awake, rows);
        $finish;
    end

endmodule
