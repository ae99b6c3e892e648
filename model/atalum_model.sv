`timescale 1ns / 1ps

module atalum_model (
    input  logic SH,
    input  logic AZ,
    input  logic TR,
    input  logic STB,
    input  logic KN,
    input  logic RNG,
    input  logic PWDN,
    input  real  COL,
    input  real  VCM,
    input  real  VREF,
    input  real  VKNL,
    input  real  VKNH,
    output real  VOUT,
    output logic KFLAG
);

    localparam real STEP = 5.0;

    real cs, cf_l, cf_h, ck_l, ck_h, cin, gain;
    real voff_l, voff_h, vtrip, slew, tau, vmin, vmax, noise_l, noise_h;
    bit has_noise;

    // parameter file, one "name value" pair a line, SI units
    initial begin : read_parameters
        reg [8*256-1:0] path, line;
        reg [8*16-1:0] name, rest;
        real value;
        integer file, count, seen;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "atalum_model: no +parameters=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "atalum_model: cannot read %0s", path);

        seen = 0;
        while ($fgets(line, file) > 0) begin
            name = 0;
            rest = 0;
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count <= 0 || name == 0)
                continue;
            if (count != 2)
                $fatal(1, "atalum_model: %0s: cannot read '%0s'", path, line);
            case (name)
                "cs":      begin cs = value;      seen |= 1 << 0;  end
                "cf_l":    begin cf_l = value;    seen |= 1 << 1;  end
                "cf_h":    begin cf_h = value;    seen |= 1 << 2;  end
                "ck_l":    begin ck_l = value;    seen |= 1 << 3;  end
                "ck_h":    begin ck_h = value;    seen |= 1 << 4;  end
                "cin":     begin cin = value;     seen |= 1 << 5;  end
                "gain":    begin gain = value;    seen |= 1 << 6;  end
                "voff_l":  begin voff_l = value;  seen |= 1 << 7;  end
                "voff_h":  begin voff_h = value;  seen |= 1 << 8;  end
                "vtrip":   begin vtrip = value;   seen |= 1 << 9;  end
                "slew":    begin slew = value;    seen |= 1 << 10; end
                "tau":     begin tau = value;     seen |= 1 << 11; end
                "vmin":    begin vmin = value;    seen |= 1 << 12; end
                "vmax":    begin vmax = value;    seen |= 1 << 13; end
                "noise_l": begin noise_l = value; seen |= 1 << 14; end
                "noise_h": begin noise_h = value; seen |= 1 << 15; end
                default: $fatal(1, "atalum_model: %0s: unknown parameter %0s", path, name);
            endcase
        end
        $fclose(file);

        // the noise pair is needed only by a run with noise, which checks it where it samples
        if ((seen & 16'h3fff) != 16'h3fff || (seen >> 14) == 2'b01 || (seen >> 14) == 2'b10)
            $fatal(1, "atalum_model: %0s: parameters missing (found mask %h)", path, seen);
        has_noise = (seen >> 14) == 2'b11;
        if (cs <= 0 || cf_l <= 0 || cf_h <= 0 || ck_l <= 0 || ck_h <= 0 || cin < 0)
            $fatal(1, "atalum_model: %0s: capacitances must be positive", path);
        if (gain <= 0 || slew <= 0 || tau <= 0 || vmin >= vmax || noise_l < 0 || noise_h < 0)
            $fatal(1, "atalum_model: %0s: gain, slew, tau, swing or noise out of range", path);
    end

    integer seed;
    bit noisy;

    initial noisy = $value$plusargs("noise_seed=%d", seed);

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    real sample, swing, target;
    real cf, ck, voff, vkn, noise, knee, loop;

    always_comb begin
        cf = RNG ? cf_h : cf_l;
        ck = RNG ? ck_h : ck_l;
        voff = RNG ? voff_h : voff_l;
        vkn = RNG ? VKNH : VKNL;
        noise = RNG ? noise_h : noise_l;
    end

    // column samples: signal level at AZ's end, swing held at SH's end with its noise
    always @(negedge AZ) begin
        sample = COL;
        swing = 0.0;
    end

    always @(negedge SH) begin
        swing = COL - sample;
        if (noisy && !has_noise)
            $fatal(1, "atalum_model: a run with noise needs noise_l and noise_h");
        if (noisy)
            swing = swing + noise * gaussian();
    end

    // decision latch
    always @(posedge AZ) KFLAG = 1'b0;

    // VOUT is undriven in power-down, which the model shows as 0 V
    always @(posedge PWDN) begin
        VOUT = 0.0;
        KFLAG = 1'b0;
    end

    initial begin
        VOUT = 0.0;
        KFLAG = 1'b0;
        sample = 0.0;
        swing = 0.0;
    end

    // charge balance on the summing node with finite gain, then slew and first-order settling
    always begin : settle
        real step_s, next, limit;

        #(STEP);
        wait (!PWDN);
        step_s = STEP * 1.0e-9;
        if (SH && !AZ)
            swing = COL - sample;

        if (AZ)
            target = VCM;
        else if (TR) begin
            knee = (KN && KFLAG) ? ck : 0.0;
            loop = cf + knee + (cs + cf + knee + cin) / gain;
            target = VREF + voff + (knee * (vkn - VREF - voff) - cs * swing) / loop;
        end else
            target = VOUT;
        if (target < vmin)
            target = vmin;
        if (target > vmax)
            target = vmax;

        next = target + (VOUT - target) * $exp(-step_s / tau);
        limit = slew * step_s;
        if (next > VOUT + limit)
            next = VOUT + limit;
        if (next < VOUT - limit)
            next = VOUT - limit;
        VOUT = next;

        if (STB && !AZ)
            KFLAG = VOUT < vkn + vtrip;
    end

endmodule
