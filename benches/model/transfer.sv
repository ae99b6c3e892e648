`timescale 1ns / 1ps

module model_transfer;

    logic CLK = 1'b0, RST_N = 1'b0, START = 1'b0, RANGE = 1'b0, KNEE = 1'b1, SLEEP = 1'b0;
    logic SEL, RSTB, SH, AZ, TR, STB, KN, RNG, PWDN, BUSY, KFLAG;
    real COL, VOUT;
    real VCM = 1.0, VREF = 2.35, VKNL = 1.35, VKNH = 1.55;

    atalum_seq sequencer (.*);
    atalum_model dut (.SH, .AZ, .TR, .STB, .KN, .RNG, .PWDN, .COL, .VCM, .VREF, .VKNL, .VKNH, .VOUT, .KFLAG);

    always #50 CLK = ~CLK;

    // rows start on a rising clock edge, and the column rises at 4.2 us into the row as in
    // the transistor benches
    localparam realtime CYCLE = 100.0;
    localparam realtime ROW = 20000.0;
    localparam realtime COLUMN_STEP = 4200.0;
    localparam realtime EARLY = 12500.0;
    localparam realtime LATE = 19800.0;

    // the transistor benches open AZ at 4.0 us and SH at 12.0 us into the row, which every
    // row checks
    localparam realtime AZ_FALL = 4000.0;
    localparam realtime SH_FALL = 12000.0;

    realtime row_start, az_fall, sh_fall;

    always @(negedge AZ) az_fall = $realtime;
    always @(negedge SH) sh_fall = $realtime;

    string points_file, output_file;
    int range_h, points, results, count, status;
    real reset_level, swing, early;
    logic flag;
    real swings[$];

    initial begin
        if (!$value$plusargs("points=%s", points_file))
            $fatal(1, "+points=FILE is required");
        if (!$value$plusargs("output=%s", output_file))
            $fatal(1, "+output=FILE is required");
        if (!$value$plusargs("range_h=%d", range_h) || !(range_h === 0 || range_h === 1))
            $fatal(1, "+range_h=0 or +range_h=1 is required");
        if (!$value$plusargs("reset_level=%f", reset_level))
            reset_level = 2.0;

        points = $fopen(points_file, "r");
        if (points == 0)
            $fatal(1, "cannot read %s", points_file);
        while (!$feof(points)) begin
            status = $fscanf(points, "%f\n", swing);
            if (status != 1)
                $fatal(1, "unreadable swing in %s after %0d values", points_file, swings.size());
            swings.push_back(swing);
        end
        $fclose(points);
        if (swings.size() == 0)
            $fatal(1, "no swings in %s", points_file);

        results = $fopen(output_file, "w");
        if (results == 0)
            $fatal(1, "cannot write %s", output_file);

        RANGE = range_h[0];
        COL = reset_level - swings[0];
        #500 RST_N = 1'b1;

        // START is ignored until the wake after reset has run out, and the first row starts on
        // the wake's last edge
        START = 1'b1;
        @(negedge PWDN);
        #(sequencer.WAKE_CYCLES * CYCLE - 50.0);

        for (count = 0; count < swings.size(); count++) begin
            // START is held until the last row, so each row follows the one before on its final cycle
            #50 row_start = $realtime;
            COL = reset_level - swings[count];
            #(COLUMN_STEP) COL = reset_level;
            if (count == swings.size() - 1)
                START = 1'b0;
            #(EARLY - COLUMN_STEP) early = VOUT;
            flag = KFLAG;
            if (az_fall != row_start + AZ_FALL || sh_fall != row_start + SH_FALL)
                $fatal(1, "row %0d: AZ fell at %.1f ns and SH at %.1f ns, not %.1f ns and %.1f ns", count,
                       az_fall, sh_fall, row_start + AZ_FALL, row_start + SH_FALL);
            #(LATE - EARLY) $fwrite(results, "%.9g %.9g %.9g %0d\n", swings[count], early, VOUT, flag);
            #(ROW - LATE - 50.0) ;
        end
        $fclose(results);
        $finish;
    end

endmodule
