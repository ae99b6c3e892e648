Design review
=============

The plan was read against the specification before design work began, and was read a
second time later. Each fault below was shown with a failing case by hand calculation. The
table gives the fix that the design carries now and the bench, bench point or run that
covers it. Rows 14 to 17 come from the second reading. Rows 18 to 22 and 24 come from a
reading of the first cut, whose cases were rerun on its schematic, and row 23 from a
reading of the level shifter once the sequencer was built. Rows 25 to 28 come from a rerun
of CI on a clean clone of the finished channel on another machine of the same kind, and
from a third reading of the plan with the built circuits. Rows 34 to 40 come from a CI run on
a slower machine of the same kind, scratch runs of the noise bench, and a fourth reading of
the plan's CI budget. Rows 29, 41 and 42 come from runs of the range H levers and a reading
of the AZ event's method. Rows 30 to 33 are faults of the power-down and linear modes, found
by reading the plan of those modes. Rows 43 to 48 come from drawing the pixel, the column
sink and the level shifter, from the runs of their own rows and of the channel's benches on
them.

.. list-table::
   :header-rows: 1
   :widths: 4 8 40 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - serious
     - SH opened before KN while VOUT was clipped. In range L at 1.0 V of swing the summing
       node sits 0.24 to 0.35 V above VCM, that charge stays on the floating Cs, and VOUT
       ends 13 to 20 % of full scale high.
     - The knee is decided and engaged with Cs still on the column (STB 6.4 us, KN 7.0 us to
       the end of TR), and SH opens at 12.0 us once the loop has settled.
     - transfer at 0.6 V and 1.0 V in range L at every corner; channel at full scale
   * - 2
     - serious
     - The zero-input offset Voff shifts the lower segment but not the upper one, so points
       above the knee are off by 0.75 Voff.
     - Voff has its own line in the transfer budget (2.3 mV in L, 1.5 mV in H). The AZ switch
       has a half-size dummy on the summing node, and the amplifier has about 84 dB of gain
       (ota_gain block deck, schematic, tt).
     - transfer at E + 5 mV and E + 20 mV in both ranges at every corner, with voff_mv printed
   * - 3
     - serious
     - The locked rows need about 300 conversions, which at 2 minutes each would take far
       longer than the CI budget.
     - Benches simulate only the phases that they measure. One conversion takes about 8 s at
       ss_cold (channel bench on the schematic, 4 conversions in 32 s). Each bench sets
       ``minutes``.
     - CI wall time and each bench's run time, recorded in the datasheet
   * - 4
     - serious
     - Settling against each phase's own end value reads a slow tail as settled.
     - The final value is taken after a further 30 us hold, and time is counted from the
       column step with the product timing after it.
     - settle
   * - 5
     - serious
     - TR opening on the same edge as AZ, SH and SEL closing lets the two level-shifter
       outputs overlap and tie VREF to VOUT through the Cf plate switches.
     - Gaps of at least 100 ns between phases that share a plate, across the row boundary
       too, in every bench's phase sources.
     - the logic bench, which checks every gap between AZ, TR, KN and STB and every change of
       RNG against AZ, TR and KN on every row and across the row boundary, with a start pulse
       mid-row (0 failures, CI run of commit 620f544); the planted fault
       ``knee_before_strobe_end``, which it catches; the lshift bench after the shifters
   * - 6
     - serious
     - The channel bench could not show full scale: steady light samples only part of the
       swing, and the first row read a photodiode that was never reset.
     - The photocurrent is on only in an exposure window, the pixel is reset in a prime row,
       and the bench fails if the full-scale point samples less than 1 V of swing.
     - channel at every corner
   * - 7
     - serious
     - With Cs floating in the knee phase the loop margin falls to about 40 degrees, and the
       AZ state, with the highest crossover, was not tested.
     - Cs stays on the column through KN. The loop bench covers AZ, TR, KN and the hold after
       SH opens.
     - loop, lowest margin over five switch states
   * - 8
     - serious
     - A comparator offset moves the trip point away from the level where Ck joins the
       segments, a step of 0.75 times the offset on a mismatched channel.
     - Comparator offset sigma at most 1.5 mV at the output, by input pair area (64 um2 a
       device) in a well tied to the tail.
     - knee, 30 samples a range at tt, with comparator_offset_mv printed; ``make mismatch``
       converts E - 3 mV and E + 3 mV on 30 samples a range on the extracted core (worst
       0.36 % in range L and 0.30 % in range H, in the records)
   * - 9
     - serious
     - A coarse ramp quantises hysteresis to about 4.3 mV, and a fast ramp reads its own lag
       as hysteresis.
     - A command bench bisects for the knee from below and from above in whole rows of the
       product phases, KN included, to 0.156 mV, and reads each decision at a fixed time
       after the strobe.
     - hysteresis
   * - 10
     - minor
     - KN opening as output valid began put the knee switch charge on Cf alone.
     - KN stays on until TR ends.
     - transfer above the knee
   * - 11
     - minor
     - RNG was not held during a row.
     - RNG must be stable from the start of AZ to the end of TR. See row 17.
     - the logic bench, which checks RNG on every clock (0 failures, CI run of commit
       620f544)
   * - 12
     - minor
     - The noise budget left out the SH sample and undercounted the AZ sample.
     - Ck is precharged off the summing node, and every sampling event is listed with its
       gain to the column.
     - noise, printing each event
   * - 13
     - minor
     - A 1.5 MHz loop bandwidth needs a 35 to 40 uA amplifier.
     - The budget is 0.7 MHz at about 22 uA.
     - settle
   * - 14
     - serious
     - Transfer and settling must both be shown on extracted transistors, but the drawn core
       was planned with a single row of its own, so one of the two is never checked there. A
       5 fF layout coupling across Cf moves G1 to 3.90 in range L, 1.3 % of full scale, while
       the schematic row passes.
     - The configuration of the drawn core must carry transfer_error and settling, each at
       all three corners and in both ranges, on the extracted netlist.
     - sccore has its layout in the channel's configuration, so the transfer and settle
       benches run on the extracted core at every corner in both ranges, and the drawn core's
       own configuration holds settling there too (CI run of both configurations)
   * - 15
     - serious
     - The column steps when the pixel reset starts (RSTB falling), not when it ends, so
       settling counted from the end of the reset was 1 us late and a printed 4.5 us hid a
       5.5 us miss.
     - The reset starts at 4.2 us and lasts 1.2 us (to 5.4 us, lengthened from 0.2 us with
       the column capacitor), STB and KN come at 6.4 and 7.0 us, and the settle bench steps
       at 4.2 us and counts from there.
     - settle; channel with the same timing
   * - 16
     - serious
     - A comparator that trips 30 mV early in range H gives a 1.9 % error for a swing just
       above the trip, while points 20 mV from the knee are right.
     - Nominal transfer points at E - 5 mV and E + 5 mV in both ranges at every corner, with
       the points 20 mV away kept.
     - transfer
   * - 17
     - minor
     - No block holds RNG during a row: a sequencer with no range input leaves the pin wired
       straight to the core, and a change at 10 us switches Cf mid-conversion.
     - The sequencer takes a range input and gives a registered RNG output, level-shifted
       like the phases, that changes only between rows. Its logic bench changes the input
       mid-row and checks that RNG holds.
     - the logic bench, which changes RANGE at 8 us into a row and checks RNG on every clock
       (0 failures, CI run of commit 620f544)
   * - 18
     - serious
     - The loop bench took T = v(inn) / (v(vcm) - v(inn)), which leaves out the input pair's
       feed-forward and common-mode paths. Double injection at the amplifier output gave
       68.0 degrees at ff_hot in range H with the knee engaged, in the hold after SH opens,
       against the bench's 75.1, and 80 against 95 degrees at tt in range L.
     - The loop is broken at the amplifier's output, with a series voltage source and a shunt
       current source each driven alone, and T = (Tv Ti - 1) / (Tv + Ti + 2), in every state.
     - loop, 69.3 degrees at worst on the extracted core (ff_hot, range H, knee engaged, CI
       run of commit 8119c25); the test of the computation on a two-pole loop of bench
       elements in ngspice (77.5 degrees in closed form), and a loop of the wrong sign, which
       fails
   * - 19
     - serious
     - Double injection needs a wire to break, but in the extracted core the amplifier's
       output, the switches, the comparator input and VOUT are one net, so a source at the
       VOUT pin cuts only the load.
     - sccore has a pin of its own for the amplifier's output (AOUT), which atalum_core joins
       to VOUT. The loop bench alone places its sources between the two.
     - loop on the extracted core at every corner (CI run of commit 8119c25)
   * - 20
     - minor
     - The loop bench sets each state's operating point through 1 Gohm paths. A state whose
       operating point clips gives a loop gain of 0 dB and no crossover.
     - The bench fails unless VOUT lies within 20 mV of the state's level. The bias resistors
       are 10 Mohm at the operating point and 1 Gohm in the AC runs, which keeps the
       operating point well conditioned.
     - loop, with each state's vout_*_mv printed, at most 3.4 mV off on the extracted core
       (CI run of commit 8119c25); the test of an output 25 mV off, which fails
   * - 21
     - minor
     - The noise bench held the photodiode through 1 Gohm, so at ff_hot its leakage put
       low-frequency noise into the column term, 372 uV against 171 uV through 10 Mohm
       (readout 453 against 311 uV).
     - The photodiode is held through a noiseless 100 kohm. The column's noise, present at
       both samples 8 us apart, is weighted by 2 - 2 cos(2 pi f dt) from 10 Hz.
     - noise, printing each event: column term 155 uV and readout 294 uV at ff_hot on the
       extracted core (CI run of commit 8119c25); the tests of the weighting on white and
       1/f spectra with known answers
   * - 22
     - serious
     - ``make`` on a clean clone with an empty HOME ran both simulations and stopped with
       "gnuplot: not found", because nothing installed gnuplot, and it wrote over a committed
       plot.
     - ``make`` installs gnuplot-nox and KLayout's Python module where they are missing and
       writes under ``build/``. ``make plots`` renews the committed plots.
     - ``make`` on a clean clone with an empty HOME, which installed gnuplot-nox and ran to
       the end
   * - 23
     - serious
     - The level shifter is worst at ss, 3.6 V and -20 C with VDDL at 1.08 V, where the
       VDD-side pull-up is strongest and the VDDL-side pull-down weakest. No CI corner covers
       it, and near its flip limit its delay grows without bound, so the 100 ns phase gaps
       fail first. An XSPICE bridge at its defaults drives the shifter from 0 to 1 V with
       1 ns edges.
     - Long, narrow pull-ups (0.3/2 um) against 4 um pull-downs, so the shifter flips down to
       VDDL 0.8 V at that corner. The bridges drive an sg13g2_inv_1 on VDDL in front of each
       shifter, and RST_N is held low from time zero.
     - the lshift bench and the project's row shifted_phase_gaps (80 ns at least) at the CI
       corners, 97.3 ns at worst (ss_cold, CI run of commit 620f544); ``make lshift-worst``
       at the worst case, 97.6 ns (AZ to TR, 0.71 ns rise and 2.98 ns fall delay, schematic,
       record of commit 62583cd); the channel bench with the sequencer at every corner
   * - 24
     - minor
     - The plan's settling budget put the decision 2.6 us after the column step and the knee
       phase 2.5 us after that, 5.3 us in all.
     - None needed, because the settle bench holds SH, TR and KN through the final value.
     - settle on the extracted core at every corner, 3.29 us at worst (ss_cold, range H, CI
       run of commit 8119c25)
   * - 25
     - serious
     - ``time bash .ci/run`` on a clean clone of commit baba3cd failed after 51 minutes with
       326 minutes of user and system CPU. Four transfer runs at ss_cold and ff_hot were cut
       off by the bench's 5 minute limit, so transfer_error had no value and the floating Cs
       unit fault could not run. A 2-core machine cannot fit 326 CPU minutes into CI's
       120 minutes.
     - The benches simulate less: a largest time step where the figure is read at a fixed
       time, the transfer points as consecutive rows of one run, knee conversions that stop
       at the decision, a whole-row bisection for hysteresis, and fewer transistor points in
       the model bench. Every bench's minutes is at least three times its slowest run, and
       CI is held at 120 CPU minutes.
     - ``time bash .ci/run`` on a clean clone, commit 0d1fe0c: 10.3 min of wall time and 75.5 CPU
       minutes on eight cores; the table of CPU by bench in the
       records
   * - 26
     - serious
     - Finishing the cut-off runs and the fault would have taken about 355 CPU minutes, and
       a floating Cs unit was caught only by the transfer bench, rerun at every corner.
     - The floating Cs unit is a layout slip and is caught by the core's LVS. The levers of
       row 25 were measured bench by bench before CI was rerun.
     - the records of each bench's change; both LVS faults take 11 s together
   * - 27
     - minor
     - Hysteresis conversions that stop after the decision skip KN, so charge that Ck carries
       into the next auto-zero would go unseen.
     - Every hysteresis trial is a whole 20 us row with the product phases, KN included, and
       follows a row with or without the knee as its search needs.
     - hysteresis at every corner and range; at tt in range L the same 24 rows in a plain
       transient, without the pauses of the search, gave the same decisions
   * - 28
     - minor
     - The specification asks for two planted faults in circuits, one of which moves a
       figure of the model. The floating Cs unit patches the layout, so the circuits held one.
     - A second circuit fault: the column sink's bottom device at 0.8 um in place of 8 um. It
       raises the column's noise, which the model takes as its readout noise parameter, and
       the supply current, whose short bench catches it.
     - signoff's faults check, spec:supply_current; 67.3 uA at tt in the CI run of commit 0d1fe0c.
       With the patch, the noise bench read the column term at 318 uV against 137 uV at tt
       (readout 390 against 264 uV), a scratch run on the extracted core
   * - 29
     - serious
     - Lowering gm to cut noise costs headroom: halving the column sink's gm doubles its
       overdrive, which a 1 V swing at ss_cold leaves no room for, and halving the folding
       sinks' gm lifts the output's low limit from 0.40 to 0.60 V at ss_cold.
     - No gm was lowered. Range H was met with capacitance on the column and on the sink's
       gate line, whose costs are the column step's settling (1.58 to 1.69 us of the 7.8 us
       before SH opens) and the sink's start-up (3.9 to 4.6 us), shown at the three corners.
       The earlier attempts (a 200 fF unit, a series resistor on the column side of Cs, a
       wider AZ switch) are recorded as well.
     - records (Range H noise, attempts not yet taken into the design; Range H noise, the
       charge method and the column levers), ``make costs``
   * - 30
     - serious
     - Linear readout held KN low only. STB still loads the latch, and KFLAG is its
       buffered copy, so every swing above E raised KFLAG, and about half of the linear
       span failed "KFLAG low" at every corner.
     - A row taken with KNEE low holds STB and KN low, so the latch stays cleared from AZ.
     - logic bench (STB, KN and KFLAG in KNEE = 0 rows on every clock); linear_error, which
       fails a run whose KFLAG is set in a linear row
   * - 31
     - serious
     - "Within 1 % from zero to the clip" fails at its own end: below VOUT = 0.60 V the
       cascode and folding sink leave saturation, and near the clip the gain is 20 to 30 dB
       where 1 % needs about 54 dB in range L.
     - Linear full scale 1.75 V at the output in both ranges (0.4375 V of column swing in L,
       0.875 V in H); a swing beyond it is reported as clipped and has no figure.
     - linear_error at every corner in both ranges; the post's tests of a clipped swing
   * - 32
     - serious
     - RST_N made every output inactive, PWDN low included, and the wake wait hung on SLEEP
       alone, so a reset during sleep or at power-on released the bias, and AZ began about
       0.3 us after a START while the bias was still returning. The first row's auto-zero
       was lost.
     - PWDN is high out of reset. Every exit from power-down starts the wake timer
       (WAKE_CYCLES, 150 clocks), and START is ignored until it ends. The wake time was
       measured at the three corners (6.3 us to 1 % at ss_cold, records).
     - reset test (PWDN high out of reset and while asleep, in RTL and gates); logic bench
       (START during and at the end of the wake, reset while asleep); wake_error at every
       corner in both ranges
   * - 33
     - minor
     - Holding only the mirror gates leaves the comparator's stage2 undriven (XM6 and XM7
       both off), and at mid-rail the slicer draws tens of uA.
     - stage2 and stage1 are pulled to VSS in power-down, and the datasheet lists every node
       held.
     - standby_current at every corner; the planted fault of a hold wired to VDD
   * - 34
     - serious
     - The noise bench's transfer-phase operating point was not unique. With 2 pF from IBN to
       VSS (no DC change), ff_hot, range H, extracted core, the comparator's latch came up
       set, VOUT sat at 1.5 mV, and the bench read a signal gain of 0.023 and 3391 uV.
     - With AZ and STB low the latch has two stable states, and every operating point of the
       bench is reached by gmin stepping, which releases nodesets (a nodeset on KFLAG and on
       the latch's own nodes still left it set at tt in range H). STB is held high in the
       transfer phase, so that the latch follows the comparator. The post reads each run's
       gain at 10 kHz and refuses an auto-zero gain more than 2 % off unity, a signal gain
       more than 2 % off G1, a noise run whose gain differs from the AC run's by more than
       2 %, and a set latch.
     - noise at every corner; a copy with 2 pF on IBN read 294.15 uV at ff_hot in range H
       against the design's 302.59 uV (scratch run, extracted core); the post's tests,
       among them a signal gain of 0.023
   * - 35
     - minor
     - The noise post printed "referred to the column in range L" at range H too.
     - The post names the range that it ran.
     - noise at range_h=1 (scratch runs at tt and ff_hot)
   * - 36
     - serious
     - On the slower machine CI took 30.2 minutes and 229 CPU minutes, and runs came within
       1.46 times of their time-outs (hysteresis 617 s of 900 s, transfer 182 of 300, model
       411 of 720). A 2-core machine of that speed would need about 115 of CI's 120 minutes.
     - CI is held at 80 CPU minutes on the machine of the records and 200 on the slower
       one, and every bench's minutes is at least three times its slowest run there, taken
       taken as 2.56 times its slowest run in the records' CI run (the median ratio of the
       unchanged benches' slowest runs), and at most 20. The hysteresis, channel, model and knee
       benches simulate less for the same figures, and the model and hysteresis benches run
       two simulations at once (records, Bench run time, second round).
     - ``time bash .ci/run`` on a clean clone of commit bf6e8ce: 13.5 min of wall time and
       79.0 CPU minutes on eight cores, reference deck 26.9 s; slowest runs channel 145 s,
       model 129 s, hysteresis 114 s; the records' CPU table
   * - 37
     - serious
     - A first budget of 290 CPU minutes on the slower machine does not fit CI's time on a
       2-core machine, and later parts add runs with no allowance.
     - CI is held at 80 CPU minutes on the machine of the records (200 on the slower one),
       and signoff runs one worker a core (``nproc``), so that a run's time-out holds on a
       machine with fewer cores. Each later part states its CPU before it lands.
     - the CPU table of the records, from the CI run of row 36
   * - 38
     - serious
     - Three times the slowest hysteresis run is 31 minutes, longer than the whole CI run,
       so a hung run would be cut only after the rest of CI.
     - The hysteresis bench runs its search from below and its search from above as two
       transients started together, each of whole rows with KN and its own conditioning
       rows, over plus and minus 2.5 mV in 0.156 mV codes. The channel bench's clock is a
       triangle whose peaks are breakpoints, which halves its time points. The model bench
       runs its noise decks beside its block decks. Signoff's workers leave a quarter of the
       cores to those second simulations. No bench has more than 20 minutes.
     - hysteresis, channel and model at every corner and range; the records' bench run
       times
   * - 39
     - minor
     - A machine-speed reference taken from a product run moves with the design.
     - A frozen reference deck (the core's transfer rows at tt in range L on the schematic
       of commit 79d4677), which ``.ci/run`` times before the checks and prints with the
       run's total CPU.
     - ``.ci/run`` output; the records' CPU table
   * - 40
     - serious
     - The loop bench recorded KFLAG in each state but checked only VOUT, so a knee state
       whose latch came up cleared would leave Ck out of the loop and read a margin near
       65 degrees where the true one is near 51.
     - Each state's KFLAG is checked against the state (high in a knee state, low in
       auto-zero and without the knee) before the margin is reported. STB is high outside
       auto-zero, so that the latch follows the comparator; with STB low the states without
       the knee had come up with KFLAG set at tt.
     - loop at every corner, range and knee state; the post's tests of a wrong KFLAG in
       both directions
   * - 41
     - serious
     - The noise bench took the AZ event as v(inn) times (Cs + Cf + Cp) / Cs, which counts
       the summing node's noise above a few MHz, where the plates of Cs and Cf follow the
       node and no charge moves: 222.4 uV at ff_hot in range H on the extracted core. The
       design notes' check that found the charge equal to it did not reproduce; a probe
       whose name signoff rewrites to a floating node gives about that figure.
     - The AZ event is the charge through the auto-zero switch (below). The design note is
       corrected, and the old and new figures of every event at the three corners in both
       ranges are in the records (Range H noise, the charge method and the column levers).
       Every probe's operating point is checked: the summing node and the probe's switch
       side within 0.3 V of VCM and 1 mV of each other, and the probe's capacitance times
       the charge gain within 5 % of the noise gain.
     - noise and model at every corner; the post's tests of a probe at 0 V, off the node,
       at half and twice the node's capacitance
   * - 42
     - serious
     - A charge summed over the capacitors on INN leaves out the device charge on the node,
       and with it range H stood on its limit at ff_hot. More column capacitance also raises
       the AZ charge.
     - A 0 V source in series with the auto-zero switch's summing-node terminal, in a copy
       of the cells' netlist that the noise bench makes, and a noiseless copy of its current
       into 1 pF, integrated to 10 GHz; a test runs it on a resistor into 1.2 pF, whose
       charge noise is the square root of kT C (70.47 against 70.51 aC). Range H then read
       257.9 uV at ff_hot, and the row is met with margin by 4 pF on the column and a 2 pF
       filter on the sink's gate line: 228.5 uV at ff_hot, the AZ charge at 162.1 uV with
       the column lever counted.
     - noise at every corner in range L and model at every corner in both ranges; the
       crossing corners in the records; ``tests/charge.test``
   * - 43
     - serious
     - The channel bench tied the channel's PWDN pin low, as every bench did before the modes,
       so its sleep turned off only the bias currents and the first row after the wake never
       met the holds that PWDN closes.
     - The channel's PWDN pin follows the sequencer in the channel bench, as in the standby
       bench.
     - channel at every corner and range (wake_error)
   * - 44
     - moderate
     - The column sink's schematic claimed its current within 1 % down to a 0.4 V column. At
       ff_hot it fell by 1.23 % there (its 1 % point at 0.419 V), the same on the schematic
       and the extracted sink.
     - Cascodes of 8 um fingers, 32 times the bottom's w/l, in the reference and the sink:
       0.84 % at ff_hot. The attempts are in the design notes.
     - the sink's own row sink_current_at_0v4 at every corner (``signoff/colbias.toml``)
   * - 45
     - moderate
     - The pixel's own bench ramped the photodiode over 20 us. With the channel's 4 pF moved
       into the sink the column lagged the ramp's start, the gain at the reset level read
       0.741 in place of 0.812, and the row read a swing of 0.018 V.
     - A 60 us ramp, slow against the column.
     - the pixel's own row pixel_swing at every corner (``signoff/pixel.toml``)
   * - 46
     - minor
     - The drawn photodiode node carries 0.4 fF more than the 2.5 fF that the channel bench
       assumed, so the full-scale row's photocurrent dropped PD about 2 % less and sampled
       1.114 V in place of 1.142 V at tt, closer to the 1 V that the bench requires.
     - The photocurrent is sized for 2.9 fF on PD.
     - channel at every corner (fullscale_swing_v, which fails below 1 V)
   * - 47
     - minor
     - With the blocks drawn, the sequencer's kit inverters were still simulated from the
       kit's netlist, so every sequencer row reported a schematic cell.
     - sg13g2_inv_1 is listed with the kit's GDS and netlist, and signoff extracts it.
     - channel, lshift and standby at every corner
   * - 48
     - serious
     - With the channel bench in two simulations a run and three signoff workers for every
       four cores, its six runs, started together, put twelve simulations on eight cores.
       The slowest took 149 s, and three times that at the slower machine's scale is 21.8
       minutes, over the bench's 20.
     - Signoff runs one worker for every two cores (two at the least).
     - the records' bench run times of each clean CI run
   * - 49
     - minor
     - The channel bench integrates light within one row, and at hot, fast corners the reset
       device's leakage pulls PD toward VDD over a frame, unstated in the datasheet.
     - The datasheet's photodiode condition states both.
     - no bench
