source [file join [file dirname [info script]] post measure.tcl]
source [file join [file dirname [info script]] post decks.tcl]

set directory $env(SIGNOFF_DIR)
set range_h $env(SIGNOFF_RANGE_H)
set vdd $env(SIGNOFF_VDD)
set root [pwd]
set knee [measure::range $range_h knee]
set reset_level [expr {$vdd - 1.3}]

# search bracket at the column and bisection depth: 2.5 mV in 2^4 codes of 0.156 mV, from
# 0.5 mV below the breakpoint. The nominal knee lies 0.2 to 1.2 mV above the breakpoint at
# every corner, and one outside the bracket fails.
set below 0.0005
set span 0.0025
set trials 4
set top [expr {1 << $trials}]
set lowest [expr {$knee - $below}]
set step [expr {$span / $top}]
set rows_most [measure::search_rows_most $trials]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        error "$name does not name a readable file: '$env($name)'"
    }
}

# Each search runs inside one transient. ngspice pauses after each row's decision, the
# control script picks the next row's code by the same rules as measure::search_next, and
# the column source reads the code through vcode. The code changes at 12.6 us, while the
# column already sits at its reset level, and takes effect when the next row starts.
# Decisions are KFLAG levels read at fixed times, so the largest step is 50 ns.
set control {
save v(kflag)
@STOPS@
tran 5n @STOP@ 0 50n
let trials = @TRIALS@
let needs = @NEEDS@
let low = 0
let high = @TOP@
let count = 0
let role = 0
let code = @FAR@
let row = 0
while row lt @ROWS@
  let at = row * 20u + 12.5u
  let level = @MIDDLE@
  meas tran level find v(kflag) at=$&at
  echo "$&row $&role $&code $&level" >> search.rows
  let flag = level gt @MIDDLE@
  if role eq 0
    if flag ne needs
      break
    end
  end
  if role ne 0
    if flag
      let high = code
    else
      let low = code
    end
    let count = count + 1
  end
  if count ge trials
    break
  end
  if flag eq needs
    let role = @ROLE@
    let code = floor((low + high) / 2)
  else
    let role = 0
    let code = @FAR@
  end
  alter vcode dc = $&code
  let row = row + 1
  resume
end
}

set stops {}
for {set row 0} {$row < $rows_most} {incr row} {
    lappend stops [format "stop when time = %.6gu" [expr {20.0 * $row + 12.6}]]
}

proc write_deck {deck direction} {
    global env root control stops rows_most trials top vdd range_h reset_level lowest step

    set needs [expr {$direction eq "falling"}]
    set script [string map [list @STOPS@ [join $stops \n] \
        @STOP@ [format %.6gu [expr {20.0 * $rows_most}]] @TRIALS@ $trials @TOP@ $top \
        @ROWS@ $rows_most @MIDDLE@ [expr {0.5 * $vdd}] @NEEDS@ $needs \
        @ROLE@ [expr {$needs ? 2 : 1}] @FAR@ [expr {$needs ? $top : 0}]] $control]

    set channel [open $deck w]
    puts $channel "knee search from [expr {$needs ? "above" : "below"}] in whole rows"
    puts $channel ".include $env(SIGNOFF_HEADER)"
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root cells atalum.spice]"
    puts $channel ".include [file join $root benches lib column.spice]"
    puts $channel ".include [file join $root benches lib supplies.spice]"
    puts $channel ".include [file join $root benches lib phases.spice]"
    puts $channel "vrng rng_drv 0 [expr {$range_h * $vdd}]"
    puts $channel "rrng rng_drv rng 200 noisy=0"
    puts $channel "vcode code 0 dc [expr {$needs ? $top : 0}]"
    puts $channel "vgate gate 0 pulse(1 0 4.2u 20n 20n 15.78u 20u)"
    puts $channel [format "bcol col_drv 0 v = %.10g - (%.10g + %.10g * v(code)) * v(gate)" \
        $reset_level $lowest $step]
    puts $channel "rcol col_drv col 20k noisy=0"
    puts $channel "xdut col inn vout kflag sh az tr stb kn rng vss vcm vref vknl vknh iba ibc vdd vss atalum_core"
    puts $channel "xcolumn col vss column"
    puts $channel "xload vout vss cap_cmim w=36.5u l=36.5u"
    puts $channel "cflag kflag vss 50f"
    puts $channel ".control"
    puts $channel [string trim $script]
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# both searches run at once, each in its own folder
set runs {}
foreach direction {rising falling} {
    set folder [file join $directory $direction]
    file mkdir $folder
    set deck [file join $folder search.sp]
    file delete [file join $folder search.rows]
    write_deck $deck $direction
    lappend runs [list $folder $deck [file join $folder search.log]]
}
decks::run_at_once $runs

# every row must be the one that its search asks for
set rows 0
foreach direction {rising falling} {
    set rows_file [file join $directory $direction search.rows]
    set records [measure::read_rows $rows_file 4 "search row"]
    set state [measure::search_replay $records $trials $direction $vdd]
    set $direction [expr {$lowest + $step * [measure::search_knee $state]}]
    incr rows [dict get $state rows]
}

measure::print rows $rows
measure::print knee_mv [expr {1000.0 * (0.5 * ($rising + $falling) - $knee)}]
measure::print rising_mv [expr {1000.0 * ($rising - $knee)}]
measure::print falling_mv [expr {1000.0 * ($falling - $knee)}]
measure::print width_mv [expr {1000.0 * abs($rising - $falling)}]
