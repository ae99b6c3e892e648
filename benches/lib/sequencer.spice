* phase sequencer in Icarus, each output raised to VDD by its own lshift. The deck compiles
* atalum_seq.vvp into its run folder before the first analysis, which is when d_cosim loads it.
* The deck sets sleep_until before it includes this file, 50 ns past a clock edge: SLEEP is
* high until then. PWDN falls at the next edge, or at the third edge after the reset's
* release, and the first row starts at row_start, once the sequencer's wake of wake_cycles
* clocks (its WAKE_CYCLES) has run out; row_start lies 2 ns before a clock edge, as every
* bench's row times assume.
.param wake_cycles=150
.param row_start={max(sleep_until, 0.35u) + 0.55u + wake_cycles * 100n}
.csparam row_start={row_start}
vvddl vddl 0 {vddl}

* clock, reset, start and sleep at VDDL; the deck drives range_drv and knee_drv
vrstn rstn_drv 0 pwl(0 0 0.35u 0 0.352u {vddl})
vsleep sleep_drv 0 pwl(0 {vddl} {sleep_until} {vddl} {sleep_until + 2n} 0)
vstart start_drv 0 pulse(0 {vddl} {row_start - 50n} 2n 2n 98n 20u)
aseqin [rstn_drv start_drv range_drv knee_drv sleep_drv] [rstn_d start_d range_d knee_d sleep_d] seq_in
.model seq_in adc_bridge in_low={vddl / 2} in_high={vddl / 2}

* The clock is a triangle with its first peak at 2 ns, and its bridge reads high only near
* the peaks, so every rising edge lands on a breakpoint of the source. Square edges of 2 ns
* cut the time step at four breakpoints a cycle and took twice the time points, and a
* threshold inside a slow edge would move the clock by up to a time step.
vclk clk_drv 0 pwl(0 0 2n {vddl} 52n 0 102n {vddl}) r=2n
aclkin [clk_drv] [clk_d] clk_in
.model clk_in adc_bridge in_low={0.99 * vddl} in_high={0.99 * vddl}

* The bridges drive each phase's complement, and the kit inverter restores it with real edges.
* The sequencer's outputs read 0 until the first clock edge at 3 ns, so RSTB holds the pixel
* in reset for those first few ns.
* PWDN's bridge drives it uncomplemented, so that it reads low at the operating point and the
* channel starts biased; the sequencer raises it at the first clock edge, in reset. Its
* shifter therefore takes the complement and gives PWDN on its complementary output.
aseq [clk_d rstn_d start_d range_d knee_d sleep_d] [~sel_d ~rstb_d ~sh_d ~az_d ~tr_d ~stb_d ~kn_d ~rng_d pwdn_d busy_d] seq
.model seq d_cosim simulation="ivlng" sim_args=["atalum_seq.vvp"]
aseqout [sel_d rstb_d sh_d az_d tr_d stb_d kn_d rng_d pwdn_d] [sel_n rstb_n sh_n az_n tr_n stb_n kn_n rng_n pwdn_n] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=2n t_fall=2n
xinvsel sel_l sel_n vddl vss sg13g2_inv_1
xinvrstb rstb_l rstb_n vddl vss sg13g2_inv_1
xinvsh sh_l sh_n vddl vss sg13g2_inv_1
xinvaz az_l az_n vddl vss sg13g2_inv_1
xinvtr tr_l tr_n vddl vss sg13g2_inv_1
xinvstb stb_l stb_n vddl vss sg13g2_inv_1
xinvkn kn_l kn_n vddl vss sg13g2_inv_1
xinvrng rng_l rng_n vddl vss sg13g2_inv_1
xinvpwdn pwdnb_l pwdn_n vddl vss sg13g2_inv_1

* one shifter a phase
xlssel sel_l sel sel_b vddl vdd vss lshift
xlsrstb rstb_l rstb rstb_b vddl vdd vss lshift
xlssh sh_l sh sh_b vddl vdd vss lshift
xlsaz az_l az az_b vddl vdd vss lshift
xlstr tr_l tr tr_b vddl vdd vss lshift
xlsstb stb_l stb stb_b vddl vdd vss lshift
xlskn kn_l kn kn_b vddl vdd vss lshift
xlsrng rng_l rng rng_b vddl vdd vss lshift
xlspwdn pwdnb_l pwdnb pwdn vddl vdd vss lshift
