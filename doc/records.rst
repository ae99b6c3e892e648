Records outside CI
==================

These runs are too long or too rare for CI and are made by make targets. Each table gives
the figures of one run, with the command that made it and whether the core was simulated
from its schematic or from its extracted layout. The runs below were made on the cells,
decks and layout of commit 307ee04.

Corner crossings
----------------

``make crossings`` runs the shortest block decks and the core's transfer and settle benches
at the crossings that the locked corners leave out. The block decks simulate the block
schematics, and the core benches the extracted core (``benches/crossings/blocks.toml`` and
``benches/crossings/core.toml``, with ``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD, V
     - Temperature, C
     - Passives
   * - ss_hot
     - ss
     - 3.0
     - 85
     - wcs
   * - ff_cold
     - ff
     - 3.6
     - -20
     - bcs
   * - ff_low_hot
     - ff
     - 3.0
     - 85
     - bcs
   * - ss_bcs
     - ss
     - 3.0
     - -20
     - bcs
   * - ff_wcs
     - ff
     - 3.6
     - 85
     - wcs

.. list-table::
   :header-rows: 1

   * - Figure
     - Bound
     - ss_hot
     - ff_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
   * - amplifier gain, lowest over the swing, dB (schematic)
     - at least 70
     - 82.5
     - 82.7
     - 83.5
     - 84.1
     - 81.7
   * - comparator trip less VKNL, mV (schematic)
     - 1.5
     - -0.04
     - -0.06
     - -0.04
     - -0.05
     - -0.04
   * - comparator trip less VKNH, mV (schematic)
     - 1.5
     - -0.05
     - -0.06
     - -0.05
     - -0.06
     - -0.05
   * - comparator input capacitance below the knee, fF (schematic)
     - none
     - 79.9
     - 86.6
     - 83.7
     - 82.4
     - 83.9
   * - column swing of the pixel and sink, V (schematic)
     - at least 1
     - 1.26
     - 1.99
     - 1.38
     - 1.36
     - 1.89
   * - transfer error, range L, % of full scale (extracted)
     - 1
     - 0.47
     - 0.39
     - 0.54
     - 0.57
     - 0.38
   * - transfer error, range H, % of full scale (extracted)
     - 1
     - 0.40
     - 0.26
     - 0.44
     - 0.48
     - 0.26
   * - Voff, range L, mV (extracted)
     - 2.3 (budget)
     - 1.82
     - 3.80
     - 2.14
     - 2.08
     - 1.99
   * - settling, range L, us (extracted)
     - 5
     - 3.35
     - 3.17
     - 3.23
     - 3.18
     - 3.32
   * - settling, range H, us (extracted)
     - 5
     - 3.35
     - 3.18
     - 3.23
     - 3.20
     - 3.32

Every bound is met at every crossing. The comparator's trip deck ramps 0.2 mV/us and reads
0.54 to 0.68 mV between its up and down trips, which is the ramp's lag over the decision
delay. The zero-input offset in range L at ff_cold is 3.8 mV, above its 2.3 mV share of the
transfer budget, and the transfer error there is still 0.39 %. The column sink's lowest
column level is 0.35 to 0.42 V.

Mismatch transfer next to the knee
----------------------------------

``make mismatch`` converts a zero point and the points E - 3 mV and E + 3 mV in both ranges
on 30 fixed-seed mismatch samples at tt, on the extracted core
(``benches/mismatch/mismatch.toml``). A comparator offset moves the trip away from the level
where Ck joins the segments, so these points show it as a transfer error. Every sample
holds the transfer limit.

.. list-table::
   :header-rows: 1

   * - Range
     - Worst error, % of full scale
     - Sigma, % of full scale
     - Limit
   * - L
     - 0.36 (sample 23)
     - 0.048
     - 1
   * - H
     - 0.30
     - 0.053
     - 1

Model records
-------------

These runs were made on the cells, benches and layout of commit 4251bb8 (the design of the
CI run of commit 68ff9be).
``make model-transfer`` and ``make model-dr`` run the real-number model in Icarus. They
first run the model bench at tt in both ranges (``make model-bench``), which measures the
parameters on the extracted core and writes one parameter file a range under
``build/records/model/bench``. The records then use those files, so their figures come from
the model. Data and logs are written to ``build/records/model``.

``make model-transfer`` converts 1,000 swings from 0 to 1 V in each range with the product
row timing and compares each output, 0.5 us after SH opens and 0.1 us before TR ends, with
the ideal two-segment transfer from the output at zero swing (``transfer_l.txt``,
``transfer_h.txt`` and the departure of each point in ``transfer_l_departure.txt`` and
``transfer_h_departure.txt``).

.. list-table::
   :header-rows: 1

   * - Range
     - Largest departure, % of full scale
     - At swing
     - G1 and G2 from the parameters
   * - L
     - 0.37
     - 1.0 V
     - 3.988 and 0.992
   * - H
     - 0.39
     - 1.0 V
     - 1.997 and 0.493

The departure grows along the second segment because Ck's wiring to the feedback plates
adds to the knee's capacitance. The transfer bench reads 0.39 % on the transistors in
range H at tt.

``make model-dr`` converts a swing of E/2 (0.2 V) 5,000 times in range H with the model's
noise on (seed 1), refers the rms of the output to the column through the first segment's
gain, and writes the histogram to ``noise_h_histogram.txt`` (50 bins over five times the rms
either side of the mean). The model's noise is the readout noise estimate from .noise plus
kT/C that the bench measured at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Conversions
     - 5,000 at 0.2 V, range H
   * - Output rms referred to the column
     - 195.7 uV (gain 1.996)
   * - Estimate in the parameter file
     - 196.8 uV
   * - Dynamic range, 1 V over the rms
     - 74.2 dB (stretch row 72 dB)

The rms of 5,000 samples has a statistical spread of 1 %, which covers its 0.6 % difference
from the estimate. The estimate takes the AZ event as the charge through the auto-zero
switch (design notes, The AZ event as a charge); the run of commit 8e79e3c, before that
method and the column levers, read 269.9 uV against an estimate of 271.5 uV.

Level shifter at its worst case
-------------------------------

``make lshift-worst`` runs the lshift bench at ss, 3.6 V and -20 C with VDDL at 1.08 V and
passives wcs (``benches/crossings/lshift.toml``), where the VDD-side pull-up is strongest
and the VDDL-side pull-down weakest. The sequencer runs in Icarus through d_cosim, and
each phase passes an sg13g2_inv_1 on VDDL and the shifter, all on their schematics. The
run was made on commit 62583cd.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - least gap after shifting
     - 97.6 ns, AZ falling to TR rising (limit 80 ns)
   * - shifter delay, rise and fall
     - 0.71 ns and 2.98 ns

The shifter still flipped at this corner with VDDL down to 0.8 V in a sweep made while it
was sized, with 22 ns rise and 34 ns fall delay.

With the shifter drawn, the same record on its extracted layout (commit 87fa585, the kit
inverters still from their netlist) gives a least gap of 96.75 ns and delays of 0.81 ns
rising and 3.95 ns falling. With the kit inverters from the kit's layout too (commit
0bc540e) it gives 96.77 ns, 0.81 ns and 3.95 ns.

Core benches on the schematic
-----------------------------

``make schematic`` runs the transfer, knee, settle, loop, noise and supply benches with
every block from its schematic (``signoff sim ... --schematic``) at the three locked
corners, for the schematic column of the datasheet. The run was made on commit 8e79e3c and
took 11 min at two workers.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - transfer error, % of full scale, L and H
     - 0.16, 0.23
     - 0.09, 0.15
     - 0.26, 0.35
   * - settling, us, L and H
     - 3.22, 3.23
     - 3.25, 3.27
     - 3.20, 3.19
   * - phase margin, lowest state, degrees
     - 68.8 (H, knee)
     - 70.0 (H, knee), range L with the knee failed
     - 67.5 (H, knee)
   * - readout noise, range L, uV
     - 276
     - 252
     - 303
   * - knee placement, mean and 3 sigma, mV
     - 2.1 to 4.1 (L), 1.9 to 5.1 (H)
     - not run
     - not run
   * - supply current, uA
     - 34.0
     - not run
     - not run

At ss_cold in range L with the knee engaged, the loop bench's operating point of state 2
(Cs on the column, VOUT near the bottom of the segment) landed on the clipped output, at
0.318 V against its level of 0.600 V, and the bench rejected it, so that case gave no
margin. On the extracted core the same state sat 1.3 mV from its level in the CI run of commit
620f544.

Bench run time
--------------

A clean-clone run of ``.ci/run`` on commit baba3cd took 51 minutes and 326 CPU minutes on
another 8-core machine of the same kind and failed, because four transfer runs were cut off
at the bench's 5 minutes. The benches below were changed to simulate less. Each change was
measured with ``signoff sim signoff/atalum.toml BENCH`` on the extracted core before and
after it, one ngspice run a core, on this machine while other runs shared it. Run times are
user CPU seconds of one run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figure before and after
     - Run before and after, s
   * - transfer
     - 50 ns largest step, the eight points as consecutive rows of one run
     - 0.4933 and 0.4922 % (tt, L), Voff 1.34 and 1.36 mV
     - 102 and 43 (tt, L)
   * - channel
     - 50 ns largest step
     - 0.5763 and 0.5763 % (tt, L)
     - 177 and 151 (tt, L)
   * - settle
     - 20 ns largest step, settling interpolated at the band's edge
     - 3.254 and 3.248 us (tt, H)
     - 44 and 19 (tt, H)
   * - supply
     - 50 ns largest step
     - 34.011 and 34.014 uA (tt)
     - 29 and 16
   * - knee
     - the run stops once KFLAG has passed 2.5 V, 50 ns largest step
     - 5.233 and 5.234 mV (mean and 3 sigma, range H, 30 samples); no sample moved by more
       than 0.01 mV
     - 14.2 and 5.4 (mean of 60), slowest 21.0 and 7.7
   * - hysteresis
     - bisection from below and from above in whole rows of one transient, 0.156 mV a code
       in place of 1 mV steps, 50 ns largest step
     - 0 and 0 mV (tt, L); knee 0.31 mV above its breakpoint before, 0.23 mV after
     - 369 and 143 (tt, L)
   * - model
     - largest steps on its transients, trip ramp stopped at the decision, one noise deck
       in the run without a range, six of the transfer bench's rows on the transistors
     - agreement 0.1611 and 0.1609 % (tt, L), 0.1842 and 0.1840 % (ss_cold, L)
     - 176 and 110 (tt, L), 45 and 23 (no range, tt)

The settle bench's 5 ns run read 3.257 us with the same interpolation, and a 50 ns largest
step read 3.243 us, so its 20 ns step keeps the figure within 10 ns of the fine one. The
hysteresis bench's new figures at every corner and range are a width of 0 mV, with both
knees 0.08 to 0.86 mV above the breakpoint, in 22 to 25 rows and 127 to 162 s a run. At tt
in range L the same rows in a plain transient gave the same 24 decisions with a 50 ns and a
5 ns largest step, and the whole search at 5 ns chose the same rows in 292 s. In the model
bench the time constants moved by 0.13 % at most, the slew rates by 0.01 % and the
zero-input offsets by 0.03 mV at most, where 0.1 mV moves the agreement by 0.009 points.
The knee bench's 60 samples took 4.5 CPU minutes against 14.1. A second draw of 60 samples
(``--seed 2``) also passed every sample, with a row figure of 5.87 mV.

Two levers were tried and not kept. At ``reltol=1e-4`` the stopped knee run failed 8 of 60
samples on the extracted core with "timestep too small" (design notes, Knee bench run
length and step), so every bench keeps ``reltol=1e-5``. A digital clock for the sequencer
cut the channel bench's time points to about 40 % but broke the co-simulation's time order
(design notes, Digital clock for the sequencer). A 50 ns largest step in the lshift bench
moved its least gap at tt from 97.78 to 97.29 ns for a saving of 12 s a run, and was not
kept, because that bench times edges.

The floating Cs unit, a layout slip, is now caught by the core's LVS. Both of the core's
LVS faults took 11 s together, where the transfer bench would have run at every corner.

Bench run time, second round
----------------------------

A clean-clone run of ``.ci/run`` on commit 79d4677 took 229 CPU minutes and 30.2 minutes of
wall time on a slower 8-core machine of the same kind, with its slowest runs within 1.46
times of their time-outs, where commit 390acfb, with the same benches, had taken 93 CPU
minutes on the machine of the first round. The benches below
were changed again, each measured before and after with ``signoff sim`` on the extracted
core, one run a core, while other runs shared the machine. Run times are seconds of one
run, and where a bench runs two simulations at once the CPU of each is given.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figure before and after
     - Run before and after, s
   * - hysteresis
     - the search from below and the search from above as two transients started
       together, each with its own conditioning rows, over plus and minus 10 mV in 128
       codes of 0.156 mV
     - width 0 and 0 mV; rising and falling knees 0.234 mV (tt, L), 0.391 mV (tt, H) and
       0.234 mV (ss_cold, H) above the breakpoint, before and after
     - wall 166 and 93 (tt, L), 199 to 223 and 108 (ss_cold, H); CPU 172 and 93 + 69
       (tt, L), 199 to 222 and 108 + 86 (ss_cold, H)
   * - hysteresis
     - then plus and minus 5 mV in 64 codes, and then plus and minus 2.5 mV in 32 codes,
       each of 0.156 mV
     - width 0 mV at every corner and range, both knees 0.08 (ss_cold, L) to 0.86 mV
       (ff_hot, H) above the breakpoint with each bracket, as in the first round
     - plus and minus 5 mV: 106 and 92 of wall time side by side (ss_cold, H), 19 rows in
       place of 22; plus and minus 2.5 mV: 16 rows, 93 at worst with eight simulations on
       the machine
   * - channel
     - the sequencer's clock a triangle whose peaks are breakpoints, read by its bridge at
       0.99 VDDL; time points 27,800 before and 15,000 after at every corner and range
     - 0.5763 and 0.5752 % (tt, L), 0.4456 and 0.4460 % (ss_cold, H)
     - 163 and 121 (tt, L); beside each other at ss_cold 166 and 112 (L), 155 and 115 (H)
   * - lshift
     - the same clock
     - 97.78 and 97.78 ns (tt), 97.31 and 97.31 ns (ss_cold)
     - 33 and 24
   * - model
     - the offset of the run's own range from the transfer deck's zero-input row, 1 us of
       auto-zero before the step deck, and the two noise decks in a process beside the
       block decks
     - agreement 0.18396 and 0.18396 % (ss_cold, L), 0.096014 and 0.096014 % (ss_cold, H)
     - ss_cold, L: 134 and 129 with the first two changes, then 77 of wall time with the
       noise decks beside
   * - knee
     - the ramp starts 20 mV short of the breakpoint, where it started 40 mV short, at the
       same 5 mV/us
     - 5.234 and 5.126 mV (mean and 3 sigma, range H, 30 samples); every knee 2.7 to
       4.5 mV above the breakpoint
     - 8 and 5 (tt, nominal)
   * - noise
     - STB high in the transfer phase, one more operating point, each run's gain read
     - 302.59 and 302.59 uV (ff_hot, H), 293.81 and 293.81 uV (ff_hot, L)
     - about 30 before and after (tt)
   * - loop
     - STB high outside auto-zero, KFLAG checked in every state
     - 80.60 and 80.60 degrees (tt, L, without the knee), 72.67 and 72.67 (tt, H)
     - about 31 before and after (tt)

The model bench's two noise decks take about 50 s of its run, and its transfer deck about
40 s. They now run one after the other in a second process, so a range run uses two cores
for most of its length, as a hysteresis run does.

``reltol=1e-4`` was tried once more, after the cause of its failures was found (design
notes, Knee bench run length and step). Alone it failed 8 of 60 knee samples and the
transfer bench in range H at tt, and it moved every knee sample that finished by +0.06 mV
and the transfer error in range L from 0.492 to 0.481 %. With ``reltol=1e-4 trtol=0.7``,
which keeps the step control of ``1e-5``, every run passed and every figure stayed within
0.01 mV or 0.001 %, but each run's CPU moved by -12 to +5 %, within the spread of a shared
machine (knee 385 and 368 s for 60 runs, transfer 53 and 52 s in range L, settle 20 and
21 s, supply 15 and 15 s). Every bench keeps ``reltol=1e-5``.

CPU by bench in the CI run
--------------------------

``time bash .ci/run`` on a clean clone of commit bf6e8ce, with ``shared`` beside it and an
empty HOME, on this 8-core machine: exit 0 in 13.5 minutes of wall time, with 78.3 minutes
of user and 0.7 minutes of system CPU, 79.0 in all. The frozen reference deck took 26.9 s
of CPU, timed first. ``make check`` took 781 s, and both configurations gave SIGNOFF PASS
with six signoff workers. The run before this round, commit e24bce9 (the benches of commit
79d4677 and the reference deck), took 11.5 minutes and 81.4 CPU minutes here with the
reference deck at 32.1 s.

Each run's length is the time between its command file and its log in the run folders
under ``build/signoff``. A run is one single-threaded process, except that a hysteresis run
and a model run each hold a second simulation for most of their length, so their CPU is up
to twice their length, while every run's length also holds the time it waited for a core.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Length before, min
     - Length after, min
     - Slowest run before, s
     - Slowest run after, s
     - minutes
   * - atalum
     - hysteresis
     - 6
     - 21.1
     - 10.4
     - 226 (tt, H)
     - 114 (ss_cold, H)
     - 20
   * - atalum
     - model
     - 9
     - 14.4
     - 14.3
     - 133 (ss_cold, L)
     - 129 (ss_cold, H)
     - 19
   * - atalum
     - channel
     - 6
     - 16.9
     - 14.0
     - 177 (tt, H)
     - 145 (tt, L)
     - 19
   * - atalum
     - loop
     - 12
     - 6.8
     - 7.6
     - 53 (ss_cold, L, knee)
     - 57 (tt, H, knee)
     - 10
   * - atalum
     - knee
     - 60
     - 6.0
     - 7.1
     - 8
     - 9
     - 3
   * - atalum
     - transfer
     - 6
     - 5.9
     - 6.6
     - 62 (tt, H)
     - 71 (ss_cold, H)
     - 10
   * - sccore
     - settle
     - 6
     - 2.5
     - 2.6
     - 28 (tt, L)
     - 30 (tt, L)
     - 5
   * - atalum
     - settle
     - 6
     - 2.6
     - 2.4
     - 31 (ff_hot, H)
     - 29 (ss_cold, H)
     - 8
   * - atalum
     - noise
     - 3
     - 1.2
     - 1.7
     - 25 (ss_cold)
     - 39 (ff_hot)
     - 7
   * - atalum
     - lshift
     - 3
     - 1.3
     - 1.4
     - 29 (ff_hot)
     - 29 (tt)
     - 5
   * - atalum
     - flow
     - 1
     - 1.1
     - 1.4
     - 69
     - 82
     - 11
   * - atalum
     - faults (two supply reruns, the logic bench)
     - 3
     - 1.2
     - 1.4
     - 18
     - 24
     - as their benches
   * - atalum
     - supply
     - 1
     - 0.2
     - 0.2
     - 13
     - 15
     - 4
   * - sccore
     - DRC, LVS, extraction, two LVS faults
     - –
     - 0.5
     - 0.5
     - 7
     - 8
     - –
   * - atalum
     - reset, logic
     - 2
     - 0.0
     - 0.0
     - 1
     - 1
     - 2

The same benches gave different totals from one clean run to the next on this machine:
67.7 CPU minutes for commit 0458b50 (reference deck 28.7 s, hysteresis bracket of plus and
minus 5 mV, eight workers), 77.6 for commit 48a7dd9 (32.8 s, six workers) and 79.0 for
commit bf6e8ce. The reference deck is timed once before the checks, so it does not follow
a machine whose speed changes during the run, as it did in the last of these, whose
unchanged benches ran up to 15 % longer than in the run before it.

The minutes of each bench are at least three times its slowest run on the slower machine
and at most 20. That machine's slowest runs of the unchanged benches (transfer, loop, settle,
supply and flow) took 2.17 to 2.93 times those of this run, 2.56 as the median, which makes
the slowest hysteresis, model and channel runs there about 290, 330 and 370 s. At the
largest ratio the channel run would take 425 s and want 21 minutes.

Range H noise, attempts not yet taken into the design
-----------------------------------------------------

A larger unit capacitor was tried with the array drawn again (DRC and LVS clean) and the
noise bench's SH term taken from the array's units, on the extracted core, in a copy of
commit cc0eefb (the noise bench at both ranges and ``signoff run signoff/atalum.toml --only
spec``). Estimates are in uV rms at the column (AZ, SH, amplifier in TR, column, next
stage, total). The change is not in the design.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Unit 100 fF (design)
     - Unit 200 fF (11.5 um)
   * - tt, H
     - 204 / 72 / 87 / 137 / 23, 271.6
     - 187 / 51 / 78 / 133 / 23, 248.5
   * - ss_cold, H
     - 187 / 63 / 75 / 121 / 20, 244.2
     - 172 / 45 / 67 / 118 / 20, 224.5
   * - ff_hot, H
     - 222 / 83 / 102 / 155 / 26, 302.6
     - 201 / 59 / 91 / 151 / 26, 275.2
   * - ff_hot, L
     - 293.8
     - 267.6

At 200 fF every locked row was met (settling 3.44 us, phase margin 68.6 degrees, supply
33.9 uA, transfer 0.26 %, knee 5.34 mV, channel 0.35 %, model agreement 0.11 %), the core
grew from 375.2 x 163.7 um to 395.6 x 190.9 um, and the dynamic range in range H was 72.1,
73.0 and 71.2 dB at tt, ss_cold and ff_hot. The AZ term fell by only 10 % for twice the
unit, against 29 % for a kT/C term, because most of it is the amplifier's noise over the
auto-zero loop's bandwidth. A 436 fF unit (17 um) reached 250.1 uV at ff_hot with settling
at 3.77 us, but the model bench then stopped in range L on its own check of the step
trace's time points, so that run gave no agreement figure.

A wider AZ switch was tried on the schematic alone, with its half-size dummy scaled (noise
and transfer benches with ``--schematic`` on scratch copies of the cells of commit 0d1fe0c).
At 3 um in place of 1 um the range H estimate at ff_hot fell from 311.9 to 283.6 uV and
Voff became -7.2 mV in range L. At 12 um it fell to 260 uV, but Voff reached -54 mV and the
transfer error 2.1 %, because the dummy no longer takes back the switch's channel charge.

A series resistor on the column side of Cs was tried as well, in another copy of commit
cc0eefb with the same runs, with the core drawn again (16 rppd segments of 0.5 x 36.2 um in series, 300 kohm at tt, under the switch band; DRC
and LVS clean, core size unchanged). The noise bench then weighted the column spectrum by
|v(csb) / v(pcol)|^2 from an AC run. On today's design that weighting alone lowers the
column term from 155.3 to 143.7 uV at ff_hot, because the SH switch and Cs already cut
the column's noise above 10 MHz. With the resistor, range H read 253.4, 227.6 and
282.3 uV at tt, ss_cold and ff_hot. The column term fell to 85 uV at ff_hot, but the AZ
term rose from 222 to 232 uV, because above the resistor's pole Cs no longer loads the
summing node. Settling at ss_cold in range H grew to 4.56 us against 5 us, which bounds
the resistor, and the model bench gave no agreement in three of its six runs (its step
trace check in range L and an operating point at ff_hot in range H). The change is not
in the design.

Range H noise, the charge method and the column levers
-------------------------------------------------------

The AZ event is now the charge that the auto-zero switch lets onto the summing node (design
notes, The AZ event as a charge). The old figures are the model bench's noise decks in the
CI run of commit bf6e8ce, read again with that commit's post; the new ones are the noise
bench of commit 6bb1eeb on the same cells (``signoff sim signoff/atalum.toml noise --corner
tt,ss_cold,ff_hot --at range_h=0,1``). Both are on the extracted core, in uV rms at the
column: AZ / SH / amplifier in TR / column / next stage, then the total. The old method
counted the summing node's noise up to 1 GHz; the charge is integrated to 10 GHz. The
amplifier and column events moved by up to 2 % because the new bench runs the core and
the column as two decks, which no longer share the reference buffers' nodes.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - Old method
     - Charge through the switch
   * - tt, L
     - 204.1 / 72.0 / 64.7 / 136.8 / 11.4, 264.3
     - 132.9 / 72.0 / 63.6 / 137.3 / 11.4, 214.1
   * - tt, H
     - 204.1 / 72.0 / 87.5 / 136.8 / 22.8, 271.5
     - 132.9 / 72.0 / 85.5 / 137.3 / 22.8, 222.5
   * - ss_cold, L
     - 187.2 / 63.0 / 55.2 / 120.9 / 10.0, 238.3
     - 114.1 / 63.0 / 54.7 / 121.3 / 10.0, 186.6
   * - ss_cold, H
     - 187.2 / 63.0 / 74.6 / 120.9 / 20.0, 244.1
     - 114.2 / 63.0 / 73.4 / 121.3 / 20.0, 193.7
   * - ff_hot, L
     - 222.4 / 82.9 / 75.6 / 155.3 / 13.2, 293.8
     - 156.5 / 82.9 / 75.0 / 155.9 / 13.2, 247.9
   * - ff_hot, H
     - 222.4 / 82.9 / 102.2 / 155.3 / 26.3, 302.6
     - 156.5 / 82.9 / 100.8 / 155.9 / 26.3, 257.9

With the method alone, range H read 257.9 uV at ff_hot (71.8 dB), short of 72 dB, and the
column event was the largest. The target was 237 uV (72.5 dB) at each locked corner, to
leave room for the corners between them. Three steps followed, each a change of the cells
measured with the same noise bench command on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner, range
     - B: 2 pF on the column, 2 pF on IBN
     - C: 4 pF on the column
     - D: 4 pF on the column, 2 pF on IBN (design)
   * - tt, L
     - 136.5 / 72.0 / 63.8 / 90.3 / 11.4, 190.1
     - 138.2 / 72.0 / 64.0 / 90.1 / 11.4, 191.4
     - 138.2 / 72.0 / 64.0 / 80.2 / 11.4, 186.9
   * - tt, H
     - 136.5 / 72.0 / 86.2 / 90.3 / 22.8, 199.8
     - 138.3 / 72.0 / 86.6 / 90.1 / 22.8, 201.1
     - 138.3 / 72.0 / 86.6 / 80.2 / 22.8, 196.8
   * - ss_cold, L
     - 117.5 / 63.0 / 54.9 / 81.2 / 10.0, 165.8
     - 119.1 / 63.0 / 55.0 / 80.6 / 10.0, 166.7
     - 119.1 / 63.0 / 55.0 / 72.5 / 10.0, 162.9
   * - ss_cold, H
     - 117.6 / 63.0 / 74.0 / 81.2 / 20.0, 174.0
     - 119.3 / 63.0 / 74.4 / 80.6 / 20.0, 175.0
     - 119.3 / 63.0 / 74.4 / 72.5 / 20.0, 171.4
   * - ff_hot, L
     - 160.2 / 82.9 / 75.2 / 101.0 / 13.2, 220.4
     - 162.1 / 82.9 / 75.3 / 101.2 / 13.2, 221.9
     - 162.1 / 82.9 / 75.3 / 89.2 / 13.2, 216.7
   * - ff_hot, H
     - 160.2 / 82.9 / 101.5 / 101.0 / 26.3, 231.8
     - 162.1 / 82.9 / 102.0 / 101.2 / 26.3, 233.4
     - 162.1 / 82.9 / 102.0 / 89.2 / 26.3, 228.5

- B: a 2 pF cap_cmim on the column in the channel, because the column's noise is mostly the
  follower's and the sink's white noise over the column's bandwidth, and a 2 pF cap_cmim on
  IBN in the column sink, because the sink's reference device carried about a quarter of
  the column event through the gate line. Range H met 237 uV at every corner, with 2.2 %
  to spare at ff_hot. More column capacitance raised the AZ charge by 2.4 %, as the plan
  expected. Only the noise bench was run on this step.
- C: 4 pF on the column and no filter on IBN, to part the two levers: the column alone took
  the column event at ff_hot from 155.9 to 101.2 uV, about what 2 pF and the filter gave in
  B (101.0 uV), and the filter is worth the step from C to D (101.2 to 89.2 uV). Only the
  noise bench was run.
- D: 4 pF on the column and 2 pF on IBN, the design: 228.5 uV at ff_hot in range H
  (72.8 dB), 3.6 % inside 237 uV and 9.0 % inside 251 uV. The model bench gives the same
  range H figures in the CI run of commit 68ff9be.

The rows that D moved, worst over corners and ranges, from the CI run of commit bf6e8ce to
the CI run of commit 68ff9be (``.ci/run`` on clean clones, extracted core):

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - function_typical, % of full scale
     - 0.575 (tt, L)
     - 0.593 (tt, L)
   * - function, % of full scale
     - 0.616 (ff_hot, L)
     - 0.636 (ff_hot, L)
   * - transfer_error, % of full scale
     - 0.492 (tt, L)
     - 0.515 (tt, L)
   * - knee_placement, mV, mean and 3 sigma
     - 5.13 (tt, H)
     - 5.16 (tt, H)
   * - settling, us, channel and core configurations
     - 3.29 (ss_cold, H)
     - 3.42 (ss_cold, H)
   * - readout_noise, uV, range L
     - 293.8 (ff_hot)
     - 216.7 (ff_hot)
   * - supply_current, uA
     - 34.014
     - 34.013
   * - model_agreement, % of full scale
     - 0.184 (ss_cold, L)
     - 0.185 (ss_cold, L)
   * - dynamic_range_h, dB
     - 70.38 (ff_hot, unmet)
     - 72.82 (ff_hot)

knee_hysteresis stayed 0 at every corner and range, with each knee one 0.156 mV code
higher than before: 0.39 and 0.55 mV above the breakpoint at tt in range L and H, 0.23 and
0.39 mV at ss_cold, 0.86 and 1.02 mV at ff_hot. Voff fell at every corner: in range L and H,
1.36 and 0.63 to 0.86 and 0.38 mV at tt, 1.52 and 0.70 to 1.25 and 0.56 mV at ss_cold, 3.22
and 1.54 to 2.53 and 1.19 mV at ff_hot (model bench). The phase margin, the gaps after the
level shifters, the logic and the flow rows did not move.

The noise bench was also run at the crossing corners on D (``signoff sim
benches/crossings/core.toml noise``, part of ``make crossings``), in range L and H: ss_hot
195.8 and 206.0, ff_cold 180.1 and 189.9, ff_low_hot 215.8 and 227.0, ss_bcs 180.7 and
190.2, ff_wcs 195.0 and 205.5 uV. None is above ff_hot's 228.5 uV. On the schematic of D,
ff_hot in range H reads 228.7 uV with an AZ event of 161.5 uV (``--schematic``).

The costs of D at the three corners (``make costs``, schematic column sink and pixel,
extracted core), against the cells of commit a54bced in a scratch worktree:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - column step of about 1 V at the pixel reset, to 0.01 %, us (before, after)
     - 0.48, 1.63
     - 0.49, 1.58
     - 0.49, 1.69
   * - sink current within 1 % after IBN returns from zero, us (before, after)
     - 0.36, 4.24
     - 0.35, 4.63
     - 0.38, 3.92

SH opens 7.8 us after the column step. The sink starts from a gate line at 0 V, as after a
power-down that turns the array's bias off; the wake time of a power-down mode must cover
it.

CPU by bench after the charge method
------------------------------------

``time bash .ci/run`` on a clean clone of commit 68ff9be, with ``shared`` beside it and an
empty HOME, on this 8-core machine: exit 0 in 12.3 minutes of wall time, with 69.7 minutes
of user and 0.7 minutes of system CPU, 70.4 in all, and 28.6 s for the reference deck.
``make check`` took 707 s, and both configurations gave SIGNOFF PASS. The first clean-clone
run of this round, on commit 31065cf, before the model bench took ``itl1``, failed one model
run at ff_hot in range L (design notes, Operating points of the noise decks); it took 11.1
minutes and 64.6 CPU minutes. Lengths are measured as in the section before, against the CI run of commit
bf6e8ce.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Length before, min
     - Length after, min
     - Slowest run before, s
     - Slowest run after, s
     - minutes
   * - atalum
     - model
     - 9
     - 14.3
     - 12.1
     - 129
     - 114
     - 19
   * - atalum
     - channel
     - 6
     - 14.0
     - 11.4
     - 145
     - 118
     - 19
   * - atalum
     - hysteresis
     - 6
     - 10.4
     - 9.6
     - 114
     - 105
     - 20
   * - atalum
     - loop
     - 12
     - 7.6
     - 7.2
     - 57
     - 55
     - 10
   * - atalum
     - transfer
     - 6
     - 6.6
     - 6.8
     - 71
     - 75
     - 12
   * - atalum
     - knee
     - 60
     - 7.1
     - 6.7
     - 9
     - 9
     - 3
   * - sccore
     - settle
     - 6
     - 2.6
     - 2.4
     - 30
     - 28
     - 5
   * - atalum
     - settle
     - 6
     - 2.4
     - 2.0
     - 29
     - 27
     - 8
   * - atalum
     - lshift
     - 3
     - 1.4
     - 1.5
     - 29
     - 30
     - 5
   * - atalum
     - flow
     - 1
     - 1.4
     - 1.3
     - 82
     - 81
     - 12
   * - atalum
     - noise
     - 3
     - 1.7
     - 1.2
     - 39
     - 25
     - 4
   * - atalum
     - supply
     - 1
     - 0.2
     - 0.3
     - 15
     - 15
     - 4

The lengths add to 71.6 minutes before and 64.2 after. The model bench's noise decks now
solve the core and the column apart, and the column once for both ranges, which took 2.2
minutes off it; the noise bench's runs are a third shorter for the same reason. The
channel's 13 % comes from no change of its own and lies within the spread of earlier runs.
Each bench's minutes are at least three times its slowest run here times 2.93, the largest
ratio measured between the slower machine and this one (section before); the transfer and
flow benches were raised to 12 for that (commit 4251bb8, which changes nothing else).

Power-down and wake time
------------------------

``make costs`` (bench ``wake``) holds the whole channel in power-down with the array's bias
off until PWDN falls at 2 us, with AZ and SH closed, and reads when the supply current has
settled within 1 % of its value at 80 us. The run was made on the cells of commit b5d1542,
extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, uA
     - Wake to 1 %, us
   * - tt
     - 32.92
     - 6.18
   * - ss_cold
     - 32.89
     - 6.29
   * - ff_hot
     - 32.95
     - 5.98

At ss_cold the current settles to 0.1 % in 7.09 us (the same deck, scratch run). The column
sink's start-up with its 2 pF filter is the longest part (4.6 us at ss_cold, Range H noise,
the charge method and the column levers). The sequencer's wake is 150 clocks (15 us).

In power-down the whole channel drew 1.02 nA from VDD at tt, 0.91 nA at ss_cold and 1.99 nA
at ff_hot with the core on its schematic (``make blocks`` bench ``standby``, commit 4ea9ffd,
20 to 22 us after PWDN rose), and the held nodes sat within 3 uV of their rails. A copy
without the comparator's pbias pull-up drew 2.92 nA at tt, and a copy whose column-sink hold
has its source on VDD drew 11.47 uA (standby bench at tt, scratch copies of the tree of
commit 493697c).

CPU by bench with the modes
---------------------------

``time bash .ci/run`` on a clean clone of commit 8d851dc, with ``shared`` beside it and an
empty HOME, on this 8-core machine: exit 0 in 13.1 minutes of wall time, with 72.7 minutes
of user and 0.7 minutes of system CPU, 73.5 in all, and 31.5 s for the reference deck (28.2
to 37.6 s in the runs of this round, so the machine's speed moved by a third between runs).
``make check`` took 753 s, and both configurations gave SIGNOFF PASS. The clean runs before
it: commit bb91421 failed one loop run (ss_cold, range H, knee) at 89.8 CPU minutes with the
reference deck at 34.3 s; commit d6bf7ae passed at 88.9 CPU minutes (28.2 s); commit 55b51a8,
with the changes of the design notes' Run time with the modes, passed at 70.6 CPU minutes
(37.6 s) with a wake of 200 clocks, whose channel run of 139 s was too long for a 20-minute
time-out at the slower machine's scale. Lengths against the CI run of commit 30f8ef3:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Length before, min
     - Length after, min
     - Slowest run after, s
     - minutes
   * - channel
     - 6
     - 12.0
     - 12.2
     - 130
     - 20
   * - model
     - 9
     - 13.6
     - 11.8
     - 100
     - 19
   * - transfer
     - 6
     - 6.0
     - 9.2
     - 103
     - 16
   * - hysteresis
     - 6
     - 10.0
     - 9.2
     - 109
     - 20
   * - knee
     - 60
     - 6.2
     - 7.8
     - 11
     - 3
   * - loop
     - 12
     - 7.6
     - 7.7
     - 65
     - 11
   * - settle (channel, core)
     - 6, 6
     - 2.0, 2.9
     - 2.5, 2.4
     - 31, 27
     - 8, 5
   * - lshift
     - 3
     - 1.6
     - 1.5
     - 31
     - 7
   * - noise
     - 3
     - 1.5
     - 1.7
     - 38
     - 6
   * - flow
     - 1
     - 1.3
     - 1.4
     - 84
     - 13
   * - standby
     - 3
     - –
     - 0.7
     - 17
     - 3

Each bench's minutes are at least three times its slowest run here times 2.93, the largest
ratio measured to the slower machine, except the channel's. Its slowest run was 130 s in this
run and 139 s in the clean run of commit 00088f6 (12.3 minutes, 68.5 CPU minutes, reference
deck 30.6 s, figures identical). Three times 139 s at 2.93 is 20.4 minutes, over both its 20
and the 20-minute cap, and 17.8 minutes at the median ratio of 2.56. The channel bench is the
one to split next, by its rows in two runs that each start from reset.

The rest of the channel drawn
-----------------------------

The pixel, the column sink and the level shifter were drawn, and the kit's inverters listed
with the kit's own layout, so every device of the channel's benches comes from an extracted
layout. Each step was measured at tt with ``signoff sim signoff/atalum.toml BENCH --corner
tt`` before and after it, with other runs sharing the machine.

.. list-table::
   :header-rows: 1

   * - Step
     - Bench, figure
     - Before
     - After
   * - level shifter drawn
     - lshift, least gap
     - 97.78 ns
     - 97.08 ns
   * - 
     - lshift, AZ delay rise and fall
     - 0.47 and 2.61 ns
     - 0.52 and 3.35 ns
   * - 
     - channel, error in range L
     - 0.6083 %
     - 0.6082 %
   * - 
     - standby
     - 2.612 nA
     - 2.610 nA
   * - pixel drawn
     - channel, error in range L and H
     - 0.6083 and 0.4888 %
     - 0.5895 and 0.4743 %
   * - 
     - channel, full-scale swing sampled
     - 1.142 V
     - 1.114 V
   * - 
     - noise, readout in range L and H
     - 186.90 and 196.82 uV
     - 186.90 and 196.82 uV
   * - 
     - noise, photodiode reset and PD capacitance
     - 575.2 uV, 17.50 fF
     - 568.9 uV, 17.89 fF
   * - 
     - supply
     - 34.013 uA
     - 34.016 uA
   * - column capacitor moved into the sink
     - transfer, settle, knee
     - 0.5149 %, 3.3716 us, 5.949 mV
     - identical
   * - column sink drawn (4 um cascode fingers)
     - noise, readout in range L and H
     - 186.90 and 196.82 uV
     - 186.82 and 196.75 uV
   * - 
     - channel, error in range L and H
     - 0.6090 and 0.4888 %
     - 0.6089 and 0.4901 %
   * - 
     - supply, standby
     - 34.013 uA, 2.610 nA
     - 34.013 uA, 2.612 nA
   * - cascodes at 8 um fingers
     - noise in range L, supply
     - 186.82 uV, 34.013 uA
     - 186.86 uV, 34.004 uA
   * - photocurrent sized for 2.9 fF on PD
     - channel, full-scale swing sampled
     - 1.114 V
     - 1.137 V
   * - kit inverters from their layout
     - standby
     - 2.607 nA
     - 2.602 nA

The pixel and the first two sink rows were run on separate branches, each with the other
blocks as they stood, so their before figures differ slightly. The channel runs of the
pixel were made before the channel bench was split in two runs. The sink's row at 0.4 V,
its first miss and the cascode sizes tried are in the design notes (Column sink layout and
compliance).

The blocks' own rows from the CI run of commit 67969d3 (below), extracted:

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_cold
     - ff_hot
   * - pixel_swing, V (gain at the reset level)
     - 1.672 (0.812)
     - 1.411 (0.802)
     - 1.933 (0.819)
   * - sink_current_at_0v4, % (1 % point, V)
     - 0.462 (0.357)
     - 0.320 (0.334)
     - 0.840 (0.392)
   * - shifter_delay, ns (OUT rise, OUT fall, OUTB rise, OUTB fall)
     - 3.41 (0.50, 3.41, 0.87, 2.84)
     - 4.38 (0.74, 4.38, 1.63, 3.24)
     - 3.10 (0.38, 3.10, 0.62, 2.70)

In the CI run of commit f8f2944 the pixel's row failed at every corner with 0.017 to
0.019 V. Its bench had
been written against the sink before the column capacitor moved into it: with 4 pF more on
the column, the column lagged the 20 us ramp at its start so far that the gain at the reset
level read 0.741 in place of 0.812 at tt, and the first chord after it read more than 5 %
off. The ramp now takes 60 us and the row reads as above.

CPU by bench with every block drawn
-----------------------------------

``time bash .ci/run`` on a clean clone of commit 67969d3, with ``shared`` beside it and an
empty HOME: exit 0 in 12.6 minutes of wall time, with 70.7 minutes of user and 0.8 of system
CPU, 71.5 in all, and 27.5 s for the reference deck (30.6 s in the run of 00088f6, 68.5 CPU
minutes). ``make check`` took 729 s, and every configuration gave SIGNOFF PASS. The run of
commit f8f2944 before it took 72.3 CPU minutes (reference deck 29.0 s) and failed on the
pixel's row alone (above); the channel's figures of both runs are identical. Lengths of
each bench's runs against the run of 00088f6, with the channel's as the wall time of its
two simulations at once:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Length before, min
     - Length after, min
     - Slowest run after, s
     - minutes
   * - channel
     - 6
     - 13.2
     - 11.5 (19.8 of CPU)
     - 119
     - 20
   * - model
     - 9
     - 12.3
     - 11.6
     - 93
     - 19
   * - loop
     - 12
     - 7.6
     - 8.0
     - 66
     - 11
   * - hysteresis
     - 6
     - 8.1
     - 7.8
     - 91
     - 20
   * - transfer
     - 6
     - 7.3
     - 7.5
     - 79
     - 16
   * - knee
     - 60
     - 5.5
     - 5.9
     - 9
     - 3
   * - settle (channel, core)
     - 6, 6
     - 2.1, 2.3
     - 1.9, 2.5
     - 20, 30
     - 8, 5
   * - lshift
     - 3
     - 1.6
     - 2.0
     - 42
     - 7
   * - flow
     - 1
     - 1.5
     - 1.6
     - 95
     - 15
   * - noise
     - 3
     - 1.3
     - 1.3
     - 28
     - 6
   * - standby
     - 3
     - 0.8
     - 0.9
     - 21
     - 4
   * - DRC of pixel, colbias, lshift
     - 3 each
     - –
     - 0.2 each
     - 6
     - –
   * - pixel, compliance, shifter
     - 3 each
     - –
     - under 0.1 each
     - 2
     - 1, 1, 2

The channel's slowest run fell from 139 to 119 s, so its 20 minutes now hold up to a
machine 3.4 times slower. The bench costs half as much CPU again (19.8 against 13.2
minutes): both of its runs simulate a wake, which adds a fifth to the simulated time, and
the extracted pixel, sink, shifters and inverters most of the rest (at tt the two runs
took 164 s with those blocks from their schematics, in a run while other work shared the
machine, and 190 s extracted in this CI run). The flow's slowest run was 98 s in the failed run, three times which
at 2.93 is 14.4 minutes, so its minutes went from 13 to 15, and the standby's 21 s gives
3.1 minutes, so its minutes went from 3 to 4 after this run. Every other bench's minutes
are at least three times its slowest run here times 2.93.

A second clean run, of commit 5a047a3 with the standby's 4 minutes, passed in 13.3 minutes of
wall time and 75.3 CPU minutes, with 27.9 s for the reference deck and 772 s for ``make
check``, and every figure of every configuration identical. Its slowest runs were longer
than in the run above, although the reference deck was not: model 119 s, channel 110 s,
flow 100 s, noise 36 s, the core's settle 34 s and standby 24 s. At 2.93 the core's settle
then needs 4.98 of its 5 minutes and the flow 14.65 of its 15, so their minutes went to 6
and 16.

A third clean run, of commit c2faa45 with those minutes, passed in 14.1 minutes of wall time
and 80.6 CPU minutes, with 33.4 s for the reference deck and 810 s for ``make check``, and
every figure of every configuration identical again. The machine ran about a fifth slower
than in the first run by its reference deck. Its slowest runs were channel 138 s,
hysteresis 110 s, model 106 s, loop 80 s and flow 91 s. Three times each at 2.93 fits its
minutes except the channel's, 20.2 minutes against 20. The ratio of 2.93 was measured
against this machine at its usual speed, and scaled by the reference deck (27.5 s in the
first run) the channel's 138 s stand for 114 s, or 16.6 minutes. The three runs of the same
tree took 71.5, 75.3 and 80.6 CPU minutes, so the total now stands at about the 80 minutes
that the budget allows on this machine. The channel bench's second wake (about 3 CPU
minutes) and its longer run are the first candidates for a cut. A largest step of 100 ns in
place of 50 ns in the channel's runs gave the same figures to every printed digit and the
same run times at tt (89 and 96 s for the wake runs, 56 and 62 s for the knee runs), because
the clock's breakpoints, not the largest step, set the time step during the wake and the
rows, so it was not taken.

A fourth clean run, of commit cc1897e, passed in 12.5 minutes and 70.8 CPU minutes
(reference deck 31.0 s, ``make check`` 716 s) with the same figures, but its six channel
runs, which signoff starts together, ran twelve simulations on eight cores: the wake runs
took 135 to 149 s and the knee runs 98 to 103 s. Three times 149 s at 2.93 is 21.8 minutes,
over the channel's 20. Signoff's workers were cut from three for every four cores to one for
every two (design notes, Signoff workers and the channel's runs). The run of commit a0492ea
then passed in 14.8 minutes of wall time and 65.1 CPU minutes, with 26.4 s for the reference
deck, 769 s for the spec check and 863 s for ``make check``, and every figure of every
configuration identical:

.. list-table::
   :header-rows: 1

   * - Bench
     - Length, min
     - Slowest run, s
     - Three times at 2.93, min
     - minutes
   * - channel (wake runs 76 to 95 s, knee runs 48 to 62 s)
     - 8.4 (13.9 of CPU)
     - 95
     - 13.9
     - 20
   * - model
     - 11.5
     - 98
     - 14.4
     - 19
   * - loop
     - 6.9
     - 57
     - 8.4
     - 11
   * - transfer
     - 6.4
     - 69
     - 10.1
     - 16
   * - hysteresis
     - 4.7
     - 54
     - 7.9
     - 20
   * - knee
     - 5.6
     - 8
     - 1.2
     - 3
   * - flow
     - 1.4
     - 81
     - 11.9
     - 16
   * - settle (channel, core)
     - 1.9, 2.1
     - 23, 24
     - 3.4, 3.5
     - 8, 6
   * - lshift
     - 1.6
     - 34
     - 5.0
     - 7
   * - noise
     - 1.2
     - 24
     - 3.5
     - 6
   * - standby
     - 0.7
     - 16
     - 2.3
     - 4

With half the cores to the workers the run took 2.3 minutes more of wall time and about 6
CPU minutes less than the runs of the same tree with three workers for four cores, because
the simulations no longer share cores.
