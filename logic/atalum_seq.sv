`timescale 1ns / 1ps

module atalum_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic START,
    input  logic RANGE,
    output logic SEL,
    output logic RSTB,
    output logic SH,
    output logic AZ,
    output logic TR,
    output logic STB,
    output logic KN,
    output logic RNG,
    output logic BUSY
);

    // row timing in 100 ns clock cycles
    localparam int ROW = 200;
    localparam int AZ_ON = 1, AZ_OFF = 40;
    localparam int SH_ON = 1, SH_OFF = 120;
    localparam int TR_ON = 41, TR_OFF = 199;
    localparam int RESET_ON = 42, RESET_OFF = 44;
    localparam int STB_ON = 64, STB_OFF = 68;
    localparam int KN_ON = 70, KN_OFF = 199;

    logic [7:0] count, count_next;
    logic busy_next, last;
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

    // a start pulse counts only when no row runs, or on the row's last cycle
    always_comb begin
        busy_next = BUSY;
        count_next = count;
        if (START && (!BUSY || last)) begin
            busy_next = 1'b1;
            count_next = '0;
        end else if (last) begin
            busy_next = 1'b0;
            count_next = '0;
        end else if (BUSY) begin
            count_next = count + 8'd1;
        end
    end

    function automatic logic during(input logic [7:0] t, input int on, input int off);
        return t >= on && t < off;
    endfunction

    // outputs are registered so that no decoding glitch reaches a level shifter
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            count <= '0;
            BUSY <= 1'b0;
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
            BUSY <= busy_next;
            SEL <= busy_next;
            RSTB <= !(busy_next && during(count_next, RESET_ON, RESET_OFF));
            SH <= busy_next && during(count_next, SH_ON, SH_OFF);
            AZ <= busy_next && during(count_next, AZ_ON, AZ_OFF);
            TR <= busy_next && during(count_next, TR_ON, TR_OFF);
            STB <= busy_next && during(count_next, STB_ON, STB_OFF);
            KN <= busy_next && during(count_next, KN_ON, KN_OFF);

            // the range is taken only where a row starts, between TR of the last row and AZ
            if (busy_next && count_next == 0)
                RNG <= RANGE;
        end
    end

endmodule
