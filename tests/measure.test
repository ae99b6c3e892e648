package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. benches post measure.tcl]
set cases [file join [file dirname [info script]] cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# two-segment transfer
test ideal-low-l {first segment of range L} -body {
    near [measure::ideal_swing 0.1 0] 0.4 1e-12
} -result 1
test ideal-high-l {second segment of range L} -body {
    near [measure::ideal_swing 0.5 0] 1.25 1e-12
} -result 1
test ideal-high-h {second segment of range H reaches full scale} -body {
    near [measure::ideal_swing 1.0 1] 1.10 1e-12
} -result 1
test ideal-bad-range {a range other than 0 or 1 fails} -body {
    measure::ideal_swing 0.1 2
} -returnCodes error -match glob -result {range_h must be*}

# transfer error
proc exact_points {range_h output_zero} {
    set points {}
    foreach swing {0.0 0.125 0.23 0.27 0.6 1.0} {
        lappend points [list $swing [expr {$output_zero - [measure::ideal_swing $swing $range_h]}]]
    }
    return $points
}
test transfer-exact {an exact transfer has no error} -body {
    near [measure::transfer_error [exact_points 0 2.351] 0] 0.0 1e-9
} -result 1
test transfer-one-percent {17.5 mV low at full scale in range L is 1 %} -body {
    set points [exact_points 0 2.35]
    lset points end 1 [expr {[lindex $points end 1] + 0.0175}]
    near [measure::transfer_error $points 0] 1.0 1e-9
} -result 1
test transfer-worst-either-order {the larger error wins in both orders} -body {
    set points [exact_points 1 2.35]
    lset points 1 1 [expr {[lindex $points 1 1] - 0.0011}]
    lset points 4 1 [expr {[lindex $points 4 1] + 0.0033}]
    set forward [measure::transfer_error $points 1]
    set backward [measure::transfer_error [lreverse $points] 1]
    list [near $forward 0.3 1e-9] [near $backward 0.3 1e-9]
} -result {1 1}
test transfer-early-or-late {the worse of the early and late readings wins, either way round} -body {
    set points [exact_points 0 2.35]
    set samples [lmap point $points {list [lindex $point 0] [lindex $point 1] [lindex $point 1]}]
    lset samples end 1 [expr {[lindex $samples end 1] + 0.0175}]
    lset samples 1 2 [expr {[lindex $samples 1 2] - 0.00875}]
    set early_worse [measure::sampled_transfer_error $samples 0]
    set swapped [lmap sample $samples {list [lindex $sample 0] [lindex $sample 2] [lindex $sample 1]}]
    list [near $early_worse 1.0 1e-9] [near [measure::sampled_transfer_error $swapped 0] 1.0 1e-9]
} -result {1 1}
test transfer-late-missing {a sample without its late reading fails} -body {
    measure::sampled_transfer_error {{0.0 2.35 2.35} {0.1 1.95}} 0
} -returnCodes error -match glob -result {a transfer sample needs*}
test transfer-sign {an output that rises with swing is wrong by twice its swing} -body {
    set points {{0.0 2.35} {0.1 2.75}}
    near [measure::transfer_error $points 0] [expr {100.0 * 0.8 / 1.75}] 1e-9
} -result 1
test transfer-zero-offset {a zero point off by 2 mV of swing is extended along the first segment} -body {
    set points {{0.002 2.342} {0.1 1.95}}
    near [measure::transfer_error $points 0] 0.0 1e-9
} -result 1
test transfer-no-zero {a transfer without a zero point fails} -body {
    measure::transfer_error {{0.1 1.95} {0.2 1.55}} 0
} -returnCodes error -match glob -result {no zero-input point*}
test transfer-no-zero-near {a nearest point just past 20 mV is not a zero point} -body {
    measure::transfer_error {{0.021 2.266} {0.2 1.55}} 0
} -returnCodes error -match glob -result {no zero-input point*}
test transfer-dark-zero {a dark row 6 mV from zero is extended along the first segment} -body {
    near [measure::transfer_error {{0.006 2.326} {0.2 1.55} {0.6 1.0}} 0] 0.0 1e-9
} -result 1

# settling
proc exponential {tau step final span points} {
    set times {}
    set values {}
    for {set i 0} {$i <= $points} {incr i} {
        set time [expr {$span * $i / double($points)}]
        lappend times $time
        if {$time < $step} {
            lappend values 0.0
        } else {
            lappend values [expr {$final * (1.0 - exp(-($time - $step) / $tau))}]
        }
    }
    return [list $times $values]
}
test settle-exponential {first-order step settles to 0.1 % in 6.91 tau} -body {
    lassign [exponential 1e-6 4e-6 1.0 40e-6 40000] times values
    near [measure::settle_time $times $values 4e-6 1.0 1e-3] 6.9078e-6 2e-9
} -result 1
test settle-from-step {time is counted from the step, not from zero} -body {
    lassign [exponential 1e-6 2e-6 1.0 40e-6 40000] times values
    set early [measure::settle_time $times $values 2e-6 1.0 1e-3]
    lassign [exponential 1e-6 4e-6 1.0 40e-6 40000] times values
    set late [measure::settle_time $times $values 4e-6 1.0 1e-3]
    near $early $late 2e-9
} -result 1
test settle-tolerance {a doubled tolerance settles 0.69 tau sooner} -body {
    lassign [exponential 1e-6 0.0 1.0 40e-6 40000] times values
    set tight [measure::settle_time $times $values 0.0 1.0 1e-3]
    set loose [measure::settle_time $times $values 0.0 1.0 2e-3]
    near [expr {$tight - $loose}] [expr {log(2.0) * 1e-6}] 2e-9
} -result 1
test settle-coarse {a 50 ns time step reads the same settling, interpolated} -body {
    lassign [exponential 1e-6 4e-6 1.0 40e-6 800] times values
    near [measure::settle_time $times $values 4e-6 1.0 1e-3] 6.9078e-6 2e-9
} -result 1
test settle-from-above {a trace that falls onto its final value settles alike} -body {
    lassign [exponential 1e-6 4e-6 -1.0 40e-6 800] times values
    set falling [lmap value $values {expr {$value + 2.0}}]
    near [measure::settle_time $times $falling 4e-6 1.0 1e-3] 6.9078e-6 2e-9
} -result 1
test settle-never {a trace that never settles fails} -body {
    lassign [exponential 1e-6 0.0 1.0 3e-6 300] times values
    measure::settle_time $times $values 0.0 1.0 1e-3
} -returnCodes error -match glob -result {*never settles*}
test settle-unequal {unequal lists fail} -body {
    measure::settle_time {0 1 2} {0 1} 0 1 1e-3
} -returnCodes error -match glob -result {*equal lists*}

# phase margin
test margin-with-dc-gain {a two-pole loop with dc gain gives its analytic margin} -body {
    # T = 1000 / ((1 + s/p1)(1 + s/p2)), p1 = 1 kHz, p2 = 1 MHz
    set frequencies {}
    set magnitudes {}
    set phases {}
    for {set i 0} {$i <= 800} {incr i} {
        set f [expr {pow(10.0, 1.0 + 7.0 * $i / 800.0)}]
        lappend frequencies $f
        lappend magnitudes [expr {1000.0 / sqrt((1 + pow($f / 1e3, 2)) * (1 + pow($f / 1e6, 2)))}]
        lappend phases [expr {-(atan($f / 1e3) + atan($f / 1e6)) * 180.0 / acos(-1.0)}]
    }
    lassign [measure::phase_margin $frequencies $magnitudes $phases] margin crossover
    # exact crossover from |T| = 1
    set low 1e3
    set high 1e7
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {1000.0 / sqrt((1 + pow($middle / 1e3, 2)) * (1 + pow($middle / 1e6, 2))) > 1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set expected [expr {180.0 - (atan($low / 1e3) + atan($low / 1e6)) * 180.0 / acos(-1.0)}]
    list [near $margin $expected 0.3] [near $crossover $low [expr {0.01 * $low}]]
} -result {1 1}
test margin-wrapped {a phase reported past -180 as +180 is unwrapped} -body {
    set frequencies {1e3 1e4 1e5 1e6}
    set magnitudes {100.0 10.0 2.0 0.5}
    set phases {-10.0 -100.0 -170.0 170.0}
    lassign [measure::phase_margin $frequencies $magnitudes $phases] margin crossover
    expr {$margin < 10.0 && $margin > -30.0}
} -result 1
test margin-sign {a loop gain with the wrong sign fails} -body {
    measure::phase_margin {1e3 1e6} {10.0 0.1} {180.0 90.0}
} -returnCodes error -match glob -result {*not between*}
test margin-integrator {a loop that starts at -90 degrees is accepted} -body {
    lassign [measure::phase_margin {1e4 1e6 1e7} {100.0 1.0 0.1} {-90.0 -120.0 -150.0}] margin crossover
    list [near $margin 60.0 1e-9] [near $crossover 1e6 1e-3]
} -result {1 1}
test margin-no-crossing {a loop gain that stays above one fails} -body {
    measure::phase_margin {1e3 1e6} {10.0 2.0} {0.0 -90.0}
} -returnCodes error -match glob -result {*never crosses*}

# noise
test total-rss {3 and 4 give 5} -body {
    near [measure::total {3.0 4.0}] 5.0 1e-12
} -result 1
test kt-over-c {kT/C of 1 pF at 27 C is 64.4 uV} -body {
    near [measure::kt_over_c 1e-12 27.0] 64.36e-6 0.05e-6
} -result 1
test total-negative {a negative contribution fails} -body {
    measure::total {1.0 -2.0}
} -returnCodes error -match glob -result {negative*}

# measurement files
test read-good {a good file gives its values} -body {
    set values [measure::read_values [file join $cases measures_good.txt]]
    list [measure::value $values vout0] [measure::series $values swing]
} -result {2.351 {0.0 0.125}}
test read-garbled {a garbled line fails} -body {
    measure::read_values [file join $cases measures_garbled.txt]
} -returnCodes error -match glob -result {unreadable line*}
test read-nan {a failed measure written as nan fails} -body {
    measure::read_values [file join $cases measures_nan.txt]
} -returnCodes error -match glob -result {*not a number*}
test read-missing-file {a missing file fails} -body {
    measure::read_values [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no measurement file*}
test read-missing-key {a missing measurement fails} -body {
    measure::value [measure::read_values [file join $cases measures_good.txt]] vout9
} -returnCodes error -match glob -result {missing measurement*}


# noise events
proc noise_values {} {
    dict create signal_gain {4.0} noise_gain {6.0} az_charge_v {96e-6} charge_gain {5e12} \
        transfer_v {200e-6} column_v {50e-6} pd_capacitance {16e-15} follower_gain {0.8}
}
test events-known {each event scales as designed} -body {
    # 96 uV on the probe's 1 pF is 96 aC; 5 V/pC over a signal gain of 4 puts it at the
    # column over 0.8 pF: 120 uV
    set events [measure::readout_events [noise_values] 27.0 1.0]
    list [near [dict get $events az] 120e-6 1e-12] [near [dict get $events amplifier] 50e-6 1e-12] \
        [near [dict get $events column] 50e-6 1e-12] \
        [near [dict get $events sh] 71.96e-6 0.05e-6] [near [dict get $events next_stage] 11.38e-6 0.02e-6]
} -result {1 1 1 1 1}
test events-charge-gain {twice the charge gain doubles the auto-zero event alone} -body {
    set values [noise_values]
    dict set values charge_gain {10e12}
    set events [measure::readout_events $values 27.0 1.0]
    list [near [dict get $events az] 240e-6 1e-12] [near [dict get $events amplifier] 50e-6 1e-12]
} -result {1 1}
test events-gains-swapped {noise gain below signal gain is refused} -body {
    set values [noise_values]
    dict set values noise_gain {3.0}
    measure::readout_events $values 27.0 1.0
} -returnCodes error -match glob -result {*not those of the core*}
test events-charge-gain-sign {a charge gain that is not positive is refused} -body {
    set values [noise_values]
    dict set values charge_gain {-5e12}
    measure::readout_events $values 27.0 1.0
} -returnCodes error -match glob -result {charge gain -5e12 is not that of the core}
test events-missing {a missing event fails} -body {
    set values [noise_values]
    dict unset values az_charge_v
    measure::readout_events $values 27.0 1.0
} -returnCodes error -match glob -result {missing measurement*}

# states of the noise runs: the probe sees 1.04 pF and the charge gain is 5 V/pC, which
# gives the noise gain of 5.2
proc noise_state {range_h} {
    set g1 [expr {$range_h ? 2.0 : 4.0}]
    dict create signal_gain [list $g1] noise_gain {5.2} az_gain {1.003} transfer_gain {5.21} \
        gain_frequency {10000.0} transfer_frequency {10000.0} supply_level {3.6} \
        transfer_kflag {2e-8} column_pflag {1e-7} vcm_level {1.0} az_inn_level {1.0001} \
        az_probe_level {1.0001} transfer_inn_level {1.00007} column_level {1.80} \
        probe_gain {1.04} charge_gain {5e12}
}
test noise-state-good {gains within 2 % of their states pass in both ranges} -body {
    set low [noise_state 0]
    dict set low signal_gain {3.93}
    set high [noise_state 1]
    dict set high signal_gain {2.035}
    list [measure::check_noise_state $low 0] [measure::check_noise_state $high 1.0]
} -result {{} {}}
test noise-state-latched-gain {the gain of a run whose latch came up set is refused} -body {
    set values [noise_state 1]
    dict set values signal_gain {0.023}
    measure::check_noise_state $values 1
} -returnCodes error -result {signal gain 0.023 is more than 2 % off 2 in range H}
test noise-state-gain-off-low {a signal gain 2.5 % below G1 is refused in range L} -body {
    set values [noise_state 0]
    dict set values signal_gain {3.9}
    measure::check_noise_state $values 0
} -returnCodes error -result {signal gain 3.9 is more than 2 % off 4 in range L}
test noise-state-gain-off-high {a signal gain 2.5 % above G1 is refused in range H} -body {
    set values [noise_state 1]
    dict set values signal_gain {2.05}
    measure::check_noise_state $values 1
} -returnCodes error -result {signal gain 2.05 is more than 2 % off 2 in range H}
test noise-state-ranges-swapped {range L's gain read as range H is refused} -body {
    measure::check_noise_state [noise_state 0] 1
} -returnCodes error -result {signal gain 4 is more than 2 % off 2 in range H}
test noise-state-auto-zero {an auto-zero gain off unity is refused} -body {
    set values [noise_state 0]
    dict set values az_gain {0.5}
    measure::check_noise_state $values 0
} -returnCodes error -match glob -result {auto-zero gain 0.5 is more than 2 %*}
test noise-state-runs-differ {a noise run whose gain differs from the AC run's is refused} -body {
    set values [noise_state 0]
    dict set values transfer_gain {5.4}
    measure::check_noise_state $values 0
} -returnCodes error -match glob -result {noise gain of the noise run 5.4 is more than 2 % off 5.2*}
test noise-state-latch-set {a set latch in either deck is refused} -body {
    set core [noise_state 0]
    dict set core transfer_kflag {3.6}
    set pixel [noise_state 0]
    dict set pixel column_pflag {3.59}
    list [catch {measure::check_noise_state $core 0} one] $one \
        [catch {measure::check_noise_state $pixel 0} two] $two
} -result {1 {the decision latch of transfer_kflag is set} 1 {the decision latch of column_pflag is set}}
test noise-state-missing-gain {a missing gain fails} -body {
    set values [noise_state 0]
    dict unset values signal_gain
    measure::check_noise_state $values 0
} -returnCodes error -result {missing measurement 'signal_gain'}
test noise-state-wrong-frequency {gains read away from 10 kHz fail, in the AC runs and in the noise run} -body {
    set ac [noise_state 0]
    dict set ac gain_frequency {1000.0}
    set noise [noise_state 0]
    dict set noise transfer_frequency {12589.0}
    list [catch {measure::check_noise_state $ac 0} one] $one \
        [catch {measure::check_noise_state $noise 0} two] $two
} -result {1 {the noise runs' gains were read at 1000.0 Hz, not 10 kHz (gain_frequency)} 1 {the noise runs' gains were read at 12589.0 Hz, not 10 kHz (transfer_frequency)}}
test noise-state-probe-at-zero {a probe on a node that floats at 0 V is refused} -body {
    set values [noise_state 0]
    dict set values az_probe_level {0.0}
    measure::check_noise_state $values 0
} -returnCodes error -result {az_probe_level is 0 V, not within 0.3 V of VCM at 1 V}
test noise-state-probe-off-node {a probe whose switch side is 2 mV off the summing node is refused} -body {
    set values [noise_state 0]
    dict set values az_probe_level {1.0021}
    measure::check_noise_state $values 0
} -returnCodes error -result {the probe's switch side is 0.002 V off the summing node}
test noise-state-summing-node {a summing node away from VCM in either phase is refused} -body {
    set az [noise_state 0]
    dict set az az_inn_level {1.4}
    dict set az az_probe_level {1.4}
    set transfer [noise_state 0]
    dict set transfer transfer_inn_level {0.6}
    list [catch {measure::check_noise_state $az 0} one] $one \
        [catch {measure::check_noise_state $transfer 0} two] $two
} -result {1 {az_inn_level is 1.4 V, not within 0.3 V of VCM at 1 V} 1 {transfer_inn_level is 0.6 V, not within 0.3 V of VCM at 1 V}}
test noise-state-column-floats {a column at 0 V or at the supply is refused} -body {
    set low [noise_state 0]
    dict set low column_level {0.0}
    set high [noise_state 0]
    dict set high column_level {3.5}
    list [catch {measure::check_noise_state $low 0} one] [catch {measure::check_noise_state $high 0} two]
} -result {1 1}
test noise-state-probe-half {a probe that sees half or twice the node's capacitance is refused} -body {
    set half [noise_state 0]
    dict set half probe_gain {0.52}
    set twice [noise_state 1]
    dict set twice probe_gain {2.08}
    list [catch {measure::check_noise_state $half 0} one] [string range $one 0 40] \
        [catch {measure::check_noise_state $twice 1} two] [string range $two 0 40]
} -result {1 {the probe sees 5.2e-13 F, whose charge ga} 1 {the probe sees 2.08e-12 F, whose charge g}}
test noise-state-probe-edge {a probe 4 % off the noise gain passes, 6 % off is refused} -body {
    set near_one [noise_state 0]
    dict set near_one probe_gain {1.0816}
    set far [noise_state 0]
    dict set far probe_gain {0.9776}
    list [measure::check_noise_state $near_one 0] [catch {measure::check_noise_state $far 0}]
} -result {{} 1}
test noise-estimate-checks-state {the estimate refuses a doctored signal gain} -body {
    set values [dict merge [noise_values] [noise_state 1]]
    dict set values signal_gain {0.023}
    measure::readout_estimate $values {{10.0 0.0} {1e9 0.0}} 1 27.0 1.0
} -returnCodes error -match glob -result {signal gain 0.023 *}
# double sampling of the column's noise, on logarithmic grids as .noise gives them
proc spectrum {start stop density_of} {
    set points {}
    for {set i 0} {$i <= 20 * round(log10($stop / $start))} {incr i} {
        set frequency [expr {$start * pow(10.0, $i / 20.0)}]
        lappend points [list $frequency [apply $density_of $frequency]]
    }
    return $points
}
test double-sampled-white {white noise sampled twice 8 us apart has twice one sample's variance} -body {
    set points [spectrum 10.0 1e9 {{f} {expr {1e-8}}}]
    set variance [measure::double_sampled_variance $points 8e-6]
    # 2 S (F - f1) less the cosine term's (sin(w F) - sin(w f1)) / (pi dt), which is tiny
    set omega [expr {2 * acos(-1) * 8e-6}]
    set expected [expr {1e-16 * (2.0 * (1e9 - 10.0) - (sin($omega * 1e9) - sin($omega * 10.0)) / (acos(-1) * 8e-6))}]
    near [expr {$variance / $expected}] 1.0 1e-6
} -result 1
test double-sampled-flicker {1/f noise sampled twice 8 us apart, from 10 Hz to 1 GHz} -body {
    # K / f weighted by 2 - 2 cos(2 pi f dt) integrates to 2 K (gamma + ln(2 pi F dt) - Ci(2 pi F dt))
    # less 2 K (2 pi f1 dt)^2 / 4 below the grid; at F dt = 8000 Ci is below 2e-5
    set points [spectrum 10.0 1e9 {{f} {expr {sqrt(1e-10 / $f)}}}]
    set variance [measure::double_sampled_variance $points 8e-6]
    set x [expr {2 * acos(-1) * 1e9 * 8e-6}]
    set expected [expr {2e-10 * (0.5772156649 + log($x))}]
    near [expr {$variance / $expected}] 1.0 0.003
} -result 1
test double-sampled-flicker-interval {doubling dt adds 2 K ln 2 to 1/f noise} -body {
    set points [spectrum 10.0 1e9 {{f} {expr {sqrt(1e-10 / $f)}}}]
    set short [measure::double_sampled_variance $points 8e-6]
    set long [measure::double_sampled_variance $points 16e-6]
    near [expr {($long - $short) / (2e-10 * log(2.0))}] 1.0 0.01
} -result 1
test double-sampled-removes-low {noise far below 1 / dt is cancelled, not doubled} -body {
    set points [spectrum 10.0 1e3 {{f} {expr {1e-6}}}]
    set variance [measure::double_sampled_variance $points 8e-6]
    # (2 pi f dt)^2 S integrated: 4 pi^2 dt^2 S (F^3 - f1^3) / 3 = 8.42e-13, against 2e-9 undoubled
    near [expr {$variance / 8.422e-13}] 1.0 0.01
} -result 1
test spectrum-garbled {a garbled spectrum line fails} -body {
    measure::read_spectrum [file join $cases spectrum_garbled.txt]
} -returnCodes error -match glob -result {unreadable noise spectrum line*}
test spectrum-missing {a missing spectrum fails} -body {
    measure::read_spectrum [file join $cases no_such_spectrum.txt]
} -returnCodes error -match glob -result {no noise spectrum*}
test spectrum-falling {frequencies that do not rise fail} -body {
    measure::read_spectrum [file join $cases spectrum_falling.txt]
} -returnCodes error -match glob -result {*do not rise*}
test pd-reset-known {16 fF, gain 0.8, two resets} -body {
    near [measure::pd_reset_noise [noise_values] 27.0] [expr {0.8 * sqrt(2.0) * 508.8e-6}] 0.5e-6
} -result 1
test cap-corner {the kit's capacitor corners} -body {
    list [measure::cap_factor typ] [measure::cap_factor wcs] [measure::cap_factor bcs]
} -result {1.0 1.1 0.9}
test cap-corner-unknown {an unknown corner fails} -body {
    measure::cap_factor nokit
} -returnCodes error -match glob -result {unknown capacitor corner*}


# linear readout
proc linear_samples {range_h errors} {
    # VREF at 2.35 V less G1 times the swing, plus each row's error in V
    set g1 [expr {$range_h ? 2.0 : 4.0}]
    set fullscale [expr {1.75 / $g1}]
    set samples {}
    foreach swing [list 0.0 [expr {$fullscale / 2}] $fullscale] error $errors {
        set output [expr {2.35 - $g1 * $swing + $error}]
        lappend samples [list $swing $output $output]
    }
    return $samples
}
test linear-exact {an exact G1 transfer reads no error in either range} -body {
    list [measure::linear_error [linear_samples 0 {0 0 0}] {0 0 0} 0 3.3] \
        [measure::linear_error [linear_samples 1 {0 0 0}] {0 0 0} 1 3.3]
} -result {0.0 0.0}
test linear-known {17.5 mV off at full scale is 1 % of 1.75 V, in either row order} -body {
    set forward [linear_samples 1 {0 0.004 0.0175}]
    set backward [lreverse $forward]
    list [format %.4f [measure::linear_error $forward {0 0 0} 1 3.3]] \
        [format %.4f [measure::linear_error $backward {0 0 0} 1 3.3]]
} -result {1.0000 1.0000}
test linear-range-swapped {range L's rows read as range H are far off} -body {
    expr {[measure::linear_error [linear_samples 0 {0 0 0}] {0 0 0} 1 3.3] > 40.0}
} -result 1
test linear-early-late {the worse of the early and late readings counts} -body {
    set samples [linear_samples 0 {0 0 0}]
    lset samples 2 2 [expr {[lindex $samples 2 2] - 0.00875}]
    format %.3f [measure::linear_error $samples {0 0 0} 0 3.3]
} -result 0.500
test linear-flag-set {a set latch in a linear row fails} -body {
    measure::linear_error [linear_samples 0 {0 0 0}] {0 3.29 0} 0 3.3
} -returnCodes error -match glob -result {KFLAG is set in a linear row*}
test linear-clipped {a swing beyond the linear full scale has no figure} -body {
    set samples [linear_samples 1 {0 0 0}]
    lset samples 2 0 0.95
    measure::linear_error $samples {0 0 0} 1 3.3
} -returnCodes error -match glob -result {*clipped*}
test linear-no-zero {rows with no zero swing fail} -body {
    set samples [lrange [linear_samples 0 {0 0 0}] 1 2]
    measure::linear_error $samples {0 0} 0 3.3
} -returnCodes error -match glob -result {no zero-input point*}
test linear-flags-missing {a missing flag fails} -body {
    measure::linear_error [linear_samples 0 {0 0 0}] {0 0} 0 3.3
} -returnCodes error -match glob -result {*a flag for each*}

# power-down current
proc standby_values {} {
    dict create vdd_current {-2.5e-8} vddl_current {-1.0e-9} pwdn_level {3.2998} \
        kflag_level {1e-9} supply_level {3.3}
}
test standby-known {25 nA from VDD and 1 nA from VDDL give 26 nA} -body {
    format %.4g [expr {1e9 * [measure::standby_current [standby_values]]}]
} -result 26
test standby-sign {a source current of the wrong sign reads as a negative current} -body {
    set values [standby_values]
    dict set values vdd_current {2.5e-8}
    format %.4g [expr {1e9 * [measure::standby_current $values]}]
} -result -24
test standby-awake {a run whose PWDN stayed low fails} -body {
    set values [standby_values]
    dict set values pwdn_level {0.0}
    measure::standby_current $values
} -returnCodes error -match glob -result {PWDN is at 0 V*}
test standby-flag {a set latch in power-down fails} -body {
    set values [standby_values]
    dict set values kflag_level {3.29}
    measure::standby_current $values
} -returnCodes error -result {KFLAG is set in power-down}
test standby-missing {a missing current fails} -body {
    set values [standby_values]
    dict unset values vddl_current
    measure::standby_current $values
} -returnCodes error -result {missing measurement 'vddl_current'}

cleanupTests
