`timescale 1ns / 1ps

module atalum_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic START,
    input  logic RANGE,
    input  logic KNEE,
    input  logic SLEEP,
    output logic SEL,
    output logic RSTB,
    output logic SH,
    output logic AZ,
    output logic TR,
    output logic STB,
    output logic KN,
    output logic RNG,
    output logic PWDN,
    output logic BUSY
);

    // row timing in 100 ns clock cycles
    localparam int ROW = 200;
    localparam int AZ_ON = 1, AZ_OFF = 40;
    localparam int SH_ON = 1, SH_OFF = 120;
    localparam int TR_ON = 41, TR_OFF = 199;
    // the reset is held until the loaded column has followed the photodiode, because a
    // column still rising after it lifts the photodiode through the follower's gate
    localparam int RESET_ON = 42, RESET_OFF = 54;
    localparam int STB_ON = 64, STB_OFF = 68;
    localparam int KN_ON = 70, KN_OFF = 199;

    // cycles from PWDN falling to the first row's SEL, while the channel's bias returns
    localparam int WAKE_CYCLES = 150;

    logic [7:0] count, count_next;
    logic [$clog2(WAKE_CYCLES + 1)-1:0] wake, wake_next;
    logic busy_next, last, starting, power_down_next;
    logic knee_row, knee_next;
    logic reset_meta, reset_n;

    // reset is asserted at once and released two clocks later, so that every register
    // leaves reset on the same edge whatever RST_N's timing
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            reset_meta <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n <= reset_meta;
        end
    end

    assign last = BUSY && count == ROW - 1;

    // SLEEP and START count only when no row runs, or on the row's last cycle, and START
    // only once the wake has run out
    always_comb begin
        busy_next = BUSY;
        count_next = count;
        power_down_next = PWDN;
        wake_next = wake == 0 ? wake : wake - 1'b1;
        starting = 1'b0;

        if (last) begin
            busy_next = 1'b0;
            count_next = '0;
        end else if (BUSY) begin
            count_next = count + 8'd1;
        end

        if (!BUSY || last) begin
            power_down_next = SLEEP;
            if (PWDN && !SLEEP)
                wake_next = WAKE_CYCLES - 1;
            else if (!PWDN && !SLEEP && wake == 0 && START)
                starting = 1'b1;
        end

        if (starting) begin
            busy_next = 1'b1;
            count_next = '0;
        end
        knee_next = starting ? KNEE : knee_row;
    end

    function automatic logic during(input logic [7:0] t, input int on, input int off);
        return t >= on && t < off;
    endfunction

    // outputs are registered so that no decoding glitch reaches a level shifter
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            wake <= '0;
            knee_row <= 1'b0;
            BUSY <= 1'b0;
            PWDN <= 1'b1;
            SEL <= 1'b0;
            RSTB <= 1'b1;
            SH <= 1'b0;
            AZ <= 1'b0;
            TR <= 1'b0;
            STB <= 1'b0;
            KN <= 1'b0;
            RNG <= 1'b0;
        end else begin
            count <= count_next;
            wake <= wake_next;
            knee_row <= knee_next;
            BUSY <= busy_next;
            PWDN <= power_down_next;
            SEL <= busy_next;
            RSTB <= !(busy_next && during(count_next, RESET_ON, RESET_OFF));
            SH <= busy_next && during(count_next, SH_ON, SH_OFF);
            AZ <= busy_next && during(count_next, AZ_ON, AZ_OFF);
            TR <= busy_next && during(count_next, TR_ON, TR_OFF);

            // a row taken with KNEE low never strobes the latch, so KFLAG stays cleared from AZ
            STB <= busy_next && knee_next && during(count_next, STB_ON, STB_OFF);
            KN <= busy_next && knee_next && during(count_next, KN_ON, KN_OFF);

            // the range is taken only where a row starts, between TR of the last row and AZ
            if (starting)
                RNG <= RANGE;
        end
    end

endmodule
