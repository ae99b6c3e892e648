source [file join [file dirname [info script]] post measure.tcl]

set directory $env(SIGNOFF_DIR)
set range_h $env(SIGNOFF_RANGE_H)
set vdd $env(SIGNOFF_VDD)
set root [pwd]
set knee [measure::range $range_h knee]
set reset_level [expr {$vdd - 1.3}]
cd $directory

# search bracket at the column and bisection depth: 80 mV in 2^9 codes of 0.156 mV
set window 0.04
set trials 9
set top [expr {1 << $trials}]
set lowest [expr {$knee - $window}]
set step [expr {2.0 * $window / $top}]
set rows_most [measure::search_rows_most $trials]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![file readable $env($name)]} {
        error "$name does not name a readable file: '$env($name)'"
    }
}

# The search runs inside one transient. ngspice pauses after each row's decision, the
# control script picks the next row's code by the same rules as measure::search_next, and
# the column source reads the code through vcode. The code changes at 12.6 us, while the
# column already sits at its reset level, and takes effect when the next row starts.
# Decisions are KFLAG levels read at fixed times, so the largest step is 50 ns.
set control {
save v(kflag)
@STOPS@
tran 5n @STOP@ 0 50n
let trials = @TRIALS@
let top = @TOP@
let rise_low = 0
let rise_high = top
let rise_count = 0
let fall_low = 0
let fall_high = top
let fall_count = 0
let role = 0
let code = 0
let row = 0
while row lt @ROWS@
  let at = row * 20u + 12.5u
  let level = @MIDDLE@
  meas tran level find v(kflag) at=$&at
  echo "$&row $&role $&code $&level" >> search.rows
  let flag = level gt @MIDDLE@
  if role eq 0
    if flag ne (code eq top)
      break
    end
  end
  if role eq 1
    if flag
      let rise_high = code
    else
      let rise_low = code
    end
    let rise_count = rise_count + 1
  end
  if role eq 2
    if flag
      let fall_high = code
    else
      let fall_low = code
    end
    let fall_count = fall_count + 1
  end
  if (rise_count ge trials) * (fall_count ge trials)
    break
  end
  if flag
    if fall_count lt trials
      let role = 2
      let code = floor((fall_low + fall_high) / 2)
    else
      let role = 0
      let code = 0
    end
  else
    if rise_count lt trials
      let role = 1
      let code = floor((rise_low + rise_high) / 2)
    else
      let role = 0
      let code = top
    end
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
set control [string map [list @STOPS@ [join $stops \n] @STOP@ [format %.6gu [expr {20.0 * $rows_most}]] \
    @TRIALS@ $trials @TOP@ $top @ROWS@ $rows_most @MIDDLE@ [expr {0.5 * $vdd}]] $control]

set deck [file join $directory search.sp]
set channel [open $deck w]
puts $channel "knee search from below and from above in whole rows"
puts $channel ".include $env(SIGNOFF_HEADER)"
puts $channel ".include $env(SIGNOFF_NETLIST)"
puts $channel ".include [file join $root cells atalum.spice]"
puts $channel ".include [file join $root benches lib supplies.spice]"
puts $channel ".include [file join $root benches lib phases.spice]"
puts $channel "vrng rng_drv 0 [expr {$range_h * $vdd}]"
puts $channel "rrng rng_drv rng 200 noisy=0"
puts $channel "vcode code 0 dc 0"
puts $channel "vgate gate 0 pulse(1 0 4.2u 20n 20n 15.78u 20u)"
puts $channel [format "bcol col_drv 0 v = %.10g - (%.10g + %.10g * v(code)) * v(gate)" $reset_level $lowest $step]
puts $channel "rcol col_drv col 20k noisy=0"
puts $channel "xdut col inn vout kflag sh az tr stb kn rng vcm vref vknl vknh iba ibc vdd vss atalum_core"
puts $channel "xload vout vss cap_cmim w=36.5u l=36.5u"
puts $channel "cflag kflag vss 50f"
puts $channel ".control"
puts $channel [string trim $control]
puts $channel ".endc"
puts $channel ".end"
close $channel

# run
set log [file join $directory search.log]
set rows_file [file join $directory search.rows]
file delete $rows_file
if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
    error "ngspice failed on $deck: $message"
}
set channel [open $log r]
set text [read $channel]
close $channel
if {[regexp -line {^.*(Error|Timestep too small|aborted).*$} $text line]} {
    error "ngspice reported a failure in $log: $line"
}

# every row must be the one that the search asks for
set records [measure::read_rows $rows_file 4 "search row"]
set state [measure::search_replay $records $trials $vdd]
lassign [measure::search_knees $state] rising falling
set rising [expr {$lowest + $step * $rising}]
set falling [expr {$lowest + $step * $falling}]

measure::print rows [dict get $state rows]
measure::print knee_mv [expr {1000.0 * (0.5 * ($rising + $falling) - $knee)}]
measure::print rising_mv [expr {1000.0 * ($rising - $knee)}]
measure::print falling_mv [expr {1000.0 * ($falling - $knee)}]
measure::print width_mv [expr {1000.0 * abs($rising - $falling)}]
