`timescale 1ns / 1ps

module model_row;
    logic clock = 0, reset_n = 0, start = 0, range_h = 0;
    logic sel, rstb, sh, az, tr, stb, kn, rng, busy, kflag;
    real col, vout, swing;
    real reset_level = 2.0;

    atalum_seq sequencer (.CLK(clock), .RST_N(reset_n), .START(start), .RANGE(range_h),
        .SEL(sel), .RSTB(rstb), .SH(sh), .AZ(az), .TR(tr), .STB(stb), .KN(kn), .RNG(rng),
        .BUSY(busy));

    atalum_model channel (.SH(sh), .AZ(az), .TR(tr), .STB(stb), .KN(kn), .RNG(rng),
        .COL(col), .VCM(1.0), .VREF(2.35), .VKNL(1.35), .VKNH(1.55), .VOUT(vout), .KFLAG(kflag));

    always #50 clock = !clock;

    // pixel: the column steps up by the swing when the hard reset starts
    always @(negedge rstb) col = reset_level;

    initial begin
        if (!$value$plusargs("swing=%f", swing))
            $fatal(1, "no +swing=V given");
        if (!$value$plusargs("range_h=%d", range_h))
            $fatal(1, "no +range_h=0|1 given");
        col = reset_level - swing;
        #320 reset_n = 1;
        @(negedge clock) start = 1;
        @(posedge busy) start = 0;
        #12500 $display("vout %.6f kflag %0d", vout, kflag);
        #7300 $display("late %.6f", vout);
        $finish;
    end
endmodule
