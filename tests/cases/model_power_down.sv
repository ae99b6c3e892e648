`timescale 1ns / 1ps

module model_power_down;

    logic CLK = 1'b0, RST_N = 1'b0, START = 1'b0, RANGE = 1'b0, KNEE = 1'b1, SLEEP = 1'b0;
    logic SEL, RSTB, SH, AZ, TR, STB, KN, RNG, PWDN, BUSY, KFLAG;
    real COL = 2.0, VOUT;

    atalum_seq sequencer (.*);
    atalum_model dut (.SH, .AZ, .TR, .STB, .KN, .RNG, .PWDN, .COL, .VCM(1.0), .VREF(2.35),
        .VKNL(1.35), .VKNH(1.55), .VOUT, .KFLAG);

    always #50 CLK = ~CLK;
    always @(negedge RSTB) COL = 2.0;

    task automatic row(input string name, input real swing);
        START = 1'b1;
        @(posedge BUSY);
        #50 START = 1'b0;
        COL = 2.0 - swing;
        #12450 $display("%s %.4f %0d", name, VOUT, KFLAG);
        @(negedge BUSY);
    endtask

    initial begin
        #500 RST_N = 1'b1;
        row("knee", 0.5);

        SLEEP = 1'b1;
        @(posedge PWDN);
        #1000 $display("asleep %.4f %0d", VOUT, KFLAG);

        SLEEP = 1'b0;
        row("linear", 0.1);
        $finish;
    end

endmodule
