Design notes
============

Each note records a failure met while the channel was built and its core drawn, its cause
and its fix. Figures are from simulations at tt unless a corner is named, made with
``signoff sim signoff/atalum.toml BENCH`` on the bench that the note names, except where a
note says otherwise. Notes written before the core was drawn give schematic figures, and
later ones say whether a figure is schematic or extracted.

Photodiode leakage of the kit's antenna diode
---------------------------------------------

The pixel was first simulated with the kit's ``dantenna`` as the photodiode. At 3 V of
reverse bias its soft-breakdown term leaks about 0.5 nA, thousands of times a pixel's dark
current, and the reset level moved before it was sampled. The channel and supply benches
now model the photodiode as a 16 fF bench capacitor, about the capacitance of the kit's
5 um antenna diode, with the photocurrent beside it.

Pixel select device and column sink
-----------------------------------

The first select device ran saturated at the top of the column swing, and the follower's
gain fell. The select device was widened to 4 um and the follower lengthened to 1 um. The
first column sink was not flat over the swing, and its bottom device was made longer.

Floating plates at the operating point
--------------------------------------

A switched-capacitor network has plates with no DC path when its switches are open, and the
operating point failed on them. Every run now carries the simulator's shunt of 1e12 ohm to
ground (``rshunt``), and every transient bench starts with AZ and SH already closed, so that
no plate floats at the operating point. At ff_hot the operating point still failed with the
shunt alone.

The simulator's shunt as a leakage
----------------------------------

The kit's MIM capacitor has a series resistor and so an inner node, and the shunt sits on
each. Thirteen such nodes at the summing node drew about 14 pA, a drift of 70 uV/us on Cf in
range L. The settle bench read 9.9 us for a step just below the knee, because the drift
moved the output out of tolerance over the 30 us hold. The settle bench now sets the shunt
to 1e13 ohm, where the drift is a tenth as large (3.2 us). The loop bench's DC bias
resistors were lowered from 10 Gohm to 1 Gohm for the same reason, since the shunt current
had moved the output 0.14 V away from its set level.

Timestep too small at fast edges
--------------------------------

The transient benches stopped now and then with "timestep too small", at the comparator's
decision, at a column step or in the first auto-zero, in about one run in thirty of the
mismatch run. The node that ngspice names is the first free node and says nothing about the
cause. Trapezoidal integration, a smaller largest step, KLU and other decoupling on the
references only moved the failures to other samples. With ``reltol=1e-5`` no run of 60
failed. The loop and noise benches, which need only an operating point and a small-signal
analysis, keep ``reltol=1e-4`` because the operating point of the switched network did not
converge with the tighter tolerance at ss_cold and ff_hot.

Loop gain of the switched network
---------------------------------

A loop gain taken by injecting current at the summing node read wrong, because the
feedback capacitor and the switches carry part of the injected current. The first loop
bench then drove the amplifier's non-inverting input and took
T = v(inn) / (v(vcm) - v(inn)), which leaves out the input pair's feed-forward and
common-mode paths and read 7 to 15 degrees high (75.1 against 68.0 degrees at ff_hot in
range H with the knee engaged). The loop is now broken at the amplifier's own output pin,
AOUT, which sccore brings out apart from VOUT and atalum_core joins to it. A series voltage
source and a shunt current source at that break, each driven alone in its own AC run, give
Tv and Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2). The computation is tested on a two-pole
loop of bench elements in ngspice whose margin is known in closed form (77.5 degrees).

Loop operating point and the simulator's shunt
----------------------------------------------

With the loop bench's DC bias set through 1 Gohm, the simulator's shunts on the nodes
around the summing node moved VOUT 14 mV from its set level without the knee and 21 mV
with it, at tt. The bench now fails when VOUT lies more than 20 mV from its level, so these
states failed. A shunt of 1e13 ohm took the offset to 1.5 mV but stopped the knee states'
operating point with "timestep too small". A correction of the bias source by the measured
offset then landed ff_hot range H on a clipped output at 0.002 V, and on the extracted core
ss_cold with the knee engaged clipped too.

The bias resistors are now 10 Mohm at the operating point and 1 Gohm in the AC runs (the
resistor's ``ac`` value), so that the operating point is well conditioned while the loop
stays open at the crossover. The operating point of the knee states in range H at ss_cold
still failed at ``reltol=1e-4`` with every stepping method, on the schematic and the
extracted core alike, and the loop bench now runs at ``reltol=1e-3``. The level of the
state near the bottom of the first segment in range H was 1.55 V, exactly the knee
reference, where the comparator sits at its threshold. It is now 1.65 V, 0.1 V above the
knee as in range L. Every state then lands within 3.4 mV of its level on the extracted core
at all three corners (``signoff sim signoff/atalum.toml loop --corner tt,ss_cold,ff_hot``).

Amplifier first cut
-------------------

The first amplifier drew more than its 22 uA budget, and its folding sinks added too much
flicker noise. The sinks were made long (8 um) and the tail set to about 10.5 uA. Its first
step bench applied the step too early and read the slew rate low. Its loop operating point
needed the shunt described above.

Photodiode noise at the operating point
---------------------------------------

The first noise run overstated the photodiode reset noise, because the photodiode node was
held by the simulator's shunt alone, and it was then held through 1 Gohm. At ff_hot the
pixel's own leakage noise through that resistor reached the column at low frequency, and
the column term read 372 uV (readout 453 uV). A floating photodiode only integrates its
dark current over one row, a few uV. The noise bench now holds it through a noiseless
100 kohm, and takes the reset noise as kT/C of the photodiode through the follower's gain,
for two uncorrelated resets.

The column term was also counted as two independent samples integrated from 1 kHz. The
pixel follower, row select and column sink are present at both column samples, 8 us apart
(AZ opens at 4.0 us and SH at 12.0 us), so their spectrum from 10 Hz is now weighted by
2 - 2 cos(2 pi f dt). At ff_hot the column term then reads 156 uV and the readout estimate
303 uV on the schematic core (294 uV on the extracted core in the CI run of commit 8119c25). The amplifier's own noise at AZ and in TR is still counted as two independent
events.

Switch leakage on the summing node at ff_hot
--------------------------------------------

The first switches were transmission gates on every plate. At ff_hot the pmos halves on the
summing node leak from their well at VDD, about 4 pA for a 2 um device with its gate at
3.6 V and its drain near 1 V, against a few fA for the nmos (an operating point of the
single devices at the ff models and 85 C, a scratch deck that is not kept). Four such drains put about
13 pA on the summing node. The output of a conversion just below the knee drifted 63 uV/us
in range L, the settle bench read 7.4 us, and the loop bench's operating point settled on a
clipped output. Because the summing node and the summing plates of Ck stay near VCM, their
switches are now nmos alone, with the half-size nmos dummy kept on the auto-zero switch.
Settling at ff_hot then read 3.2 us in both ranges.

Dark row at ff_hot
------------------

At ff_hot the dark row of the channel bench samples 5.7 mV of swing, from the pixel's own
leakage over the row and the reset's feedthrough. The channel measurement took only a point
within 5 mV of zero as the zero-input point and stopped. A dark row lies far below either
knee, so the measurement now takes the nearest point within 20 mV and extends it along the
first segment.

Comparator offset at the edge of its budget
-------------------------------------------

With 32 um2 input devices the comparator's offset sigma at the output read 1.33 mV in the
first knee mismatch run and 1.52 mV after the switch changes above, against 1.5 mV in the
budget. The spread of a sigma taken from 30 samples is about 13 %, so the device area left
no margin. The input pair was doubled to 64 um2 a device, and the knee run at tt then read
1.12 mV in both ranges.

Loop operating point near the bottom of the swing
-------------------------------------------------

The loop bench first stepped through its five switch states with ``alter``, each operating
point starting from the one before. At ss_cold, with the knee engaged in range L, the state
with the output near 0.6 V either failed or settled on an output clipped at 0.03 V. A first
guess of the set level (``.nodeset``) made it fail at every try. Each state now sets its
levels by parameter and starts afresh after ``reset``, and the operating point then lands
at 0.62 V.

Block deck of the comparator's trip point
-----------------------------------------

The block deck ``benches/blocks/comparator_trip.sp``, which ramps the comparator's input
slowly across the knee reference, stopped at 53 us with "timestep too small" at tt, with
both ``reltol=1e-4`` and ``1e-5``. The default largest step of that 204 us transient is 4 us,
and the simulator stepped across the latch's flip. A largest step of 50 ns mended tt and
ss_cold but still stopped at ff_hot, and 10 ns runs at all three corners in 15 to 19 s (``make blocks``, block schematics). The
trip lies within 0.06 mV of the reference in both ranges.

Summing-node coupling in the drawn core
---------------------------------------

The extracted core gives the summing node 31 fF to ground, 14 fF to the input pair's tail
and 0.57 fF to VOUT, about half of it inside the switches and half in the core's wiring
where the INN and VOUT pins of the switches sit side by side. The coupling to VOUT lies in
parallel with Cf and lowers G1 by about 0.3 % in range L. The fringe of each unit capacitor
to the summing node (about 0.9 fF) adds to Cs and Cf alike and leaves the ratio. The
transfer error at tt rose from 0.16 % on the schematic to 0.49 % on the extracted core in
range L (``signoff sim signoff/atalum.toml transfer --corner tt`` with and without
``--schematic``), which leaves about half of the limit.

Gnuplot on a fresh machine
--------------------------

``make`` on a clean clone with an empty HOME ran both simulations and stopped with
"gnuplot: not found", because nothing installed gnuplot, and it wrote over the committed
``doc/transfer.png``. ``make`` now installs Debian's gnuplot-nox where gnuplot is missing and
writes its plot to ``build/doc/``. ``make plots`` copies fresh plots into ``doc/``. The
first run of the new ``make`` on a clean clone left ``layout/__pycache__`` beside the layout
scripts, which import each other, so the Makefile sets ``PYTHONDONTWRITEBYTECODE``.

Gate-level sequencer in Icarus
------------------------------

Icarus stops on the kit's ``sg13g2_stdcell.v`` with "sorry: ifnone with an edge-sensitive
path is not supported" on 68 lines. Removing the specify blocks whole is not a fix, because
the flip-flop models read ``delayed_CLK``, ``delayed_D`` and ``delayed_RESET_B``, which only
the ``$setuphold`` and ``$recrem`` checks in those blocks drive. Without them every
flip-flop output stays unknown, and the gate-level reset test counted 2,160 unknowns (all
nine outputs at all 240 checks). The reset bench now compiles a run-time copy of the models
with only the ``ifnone`` lines removed. Icarus ignores specify paths in any case and still
drives the delayed nets from the timing checks, so the gate run gives no unknown.

Routing violations of the sequencer's flow
------------------------------------------

``flow.violations`` counts the detailed router's final violations, which must equal the
entries of its DRC report, and the antenna nets that remain after repair. The stock
``make drc`` on the 141 x 147 um block lists only density rules (AFil, GFil, the Metal1 to
Metal5 fill rules and TopMetal fill), which a chip-level fill meets and a lone block
cannot, so they are not counted. With ``USE_FILL=1`` the two TopMetal items clear and 13
remain.

Knee capacitance of the model from the drawn core
-------------------------------------------------

The model bench first took Ck as the array's units between the knee plates and the wiring
between those same two nets. In range H at tt the model's second segment then had a slope
of 0.4977 against 0.4935 on the extracted core. The drawn core holds 14.9 fF of wiring from
the knee plates to the feedback plates, to VOUT and to each other (for example 7.9 fF from
the KAO plate to the KBS plate), which the knee state puts across the amplifier as well.
Each capacitor of the model is now the capacitance between the two groups of nets that the
closed switches join in its state, and the model's slope became 0.4932.

Operating points of the model bench at ff_hot
---------------------------------------------

The model bench measured the summing node's capacitance with a source on INN and every
switch open. The output then sat at a rail, and at ff_hot the operating point gave no
number. The open-loop gain was first read from INN at two DC levels of the loop, held by
10 Gohm bench resistors. At ff_hot that loop has a second operating point with VOUT at
ground and INN at 1.28 V, which both a cold operating point and a DC sweep from VREF
reached. Both decks now solve the auto-zero state first and start the measured state from
it. The capacitance is read at 100 MHz through a 1 nF coupling capacitor, and the gain is the
ratio of VOUT to VCM less INN at 0.1 Hz with the output at VREF (84.3 dB at tt, extracted
core).

Time steps with XSPICE devices
------------------------------

Once the channel bench held the sequencer's d_cosim instance and its bridges, a run at tt
took about twice as many time points. ngspice lowers trtol from 7 to 1 for the whole
circuit when XSPICE devices are present. The channel bench sets ``xtrtol=7``, which gives
back the trtol of the other benches. What remains of the extra cost comes from the clock's
edges and the 96 transistors of the inverters and shifters, and a run takes about 3.5 min at
tt against 1 min with ideal phase sources.

Operating point with the sequencer
----------------------------------

At ff_hot in range H the channel bench stopped with "timestep too small" at its start.
XSPICE solves the operating point again once the sequencer's first outputs arrive, and those
outputs read 0, so every switch was open, every plate floated and RSTB held the pixel in
reset. The bench now starts the plates at their auto-zero levels with an ``.ic`` (the summing
node and the knee capacitor's summing plates at 1.0 V, the Cf plates at 2.35 V, the knee
reference plates at 1.35 V and the Cs bottom plate at 0), and row 0 sets them again before
any sample is taken.

Control vectors shadowed by digital nodes
-----------------------------------------

Every row of the first channel bench with the sequencer read the values of row 0. The
sequencer's digital node ``start`` shadowed the ``.control`` vector of the same name, which
sets each row's measurement instants. The digital nodes now end in ``_d``.

Level shifter margin
--------------------

The first shifter, with 0.5/1 um pull-ups, flipped at its worst case (ss, 3.6 V, -20 C) only
with VDDL down to 0.85 V, 0.23 V of margin below 1.08 V. Pull-ups of 0.3/2 um flip down to
0.8 V, and the delay at 1.08 V is still 3 ns.

Reset kick of the photodiode
----------------------------

The shifter drives RSTB with an edge of under 1 ns, where the earlier bench sources gave
5 ns through 200 ohm. When the reset ends, the reset device's overlap lifts the photodiode
about 45 mV above VDD, and the excess leaks back through its junction during the row. The
dark row now samples 14 to 16 mV of swing at ff_hot, against 5.7 mV before, and the zero-input
point that the transfer measure accepts lies within 20 mV. In an array the reset line of a
row carries the gates of every pixel in it, and its edge is slower. The pixel and its
reset driver were left as they are.

Reset release of the sequencer
------------------------------

The flow timed RST_N as an input against the clock, which holds only if RST_N is released
from a register on CLK. The sequencer now asserts reset at once and releases it two clock
edges later through two flip-flops, so every register leaves reset on the same edge whatever
the timing of RST_N.

Dynamic range in range H
------------------------

The stretch row asks for 72 dB in range H, so the readout noise estimate of range H must
stay at or below 251 uV. The model bench reads 272 uV at tt and 303 uV at ff_hot (70.4 dB) on
the extracted core. At ff_hot in range H the events are 222 uV at AZ, 83 uV at SH, 102 uV
from the amplifier in TR, 155 uV from the pixel and column sink and 26 uV of the next
stage's kT/C (CI run of commit 620f544, model bench). The last two terms after AZ are
referred to the column through G1 = 2, so they are larger than in range L. A larger unit
capacitor lowers the AZ and SH terms by about the square root of its ratio and leaves the
others, so 150 fF would give about 269 uV at ff_hot and 200 fF about 252 uV, with twice the
array's area and a slower loop. Reaching 72 dB at every corner also needs less noise from
the pixel and the column sink, or from the amplifier in TR. Three such changes have been
measured (records, Range H noise, attempts not yet taken into the design), and none reached
251 uV at ff_hot. The row was met later by taking the AZ event as the charge that the
auto-zero switch lets onto the summing node and by two levers on the column (The AZ event
as a charge; Column capacitor and gate-line filter).

Range of the model bench in Icarus
----------------------------------

The first model bench read an agreement of 175 % in range H. signoff sets
``SIGNOFF_RANGE_H=1.0``, the testbench's ``%d`` plusarg misread it, and the model ran in
range L. The bench now passes the range as an integer, and the testbench stops unless it is
exactly 0 or 1.

Parameter names in Icarus
-------------------------

The model's first parameter reader kept each name in a ``string`` and chose the parameter
with a ``case`` on it. Icarus compiled it and then stopped at every line with "%load/v
error: Net arg not a signal", so no parameter was ever set. The names are now read into
packed vectors, which Icarus compares with string literals.

Back-to-back rows in the logic bench
------------------------------------

The first logic bench raised START for the next row when the row counter read 198, one
cycle early. The sequencer ignored it, as it must, and the bench then waited for a count
that an idle sequencer never reaches, so it never finished. The bench now raises START
while the count reads 199, the last cycle of the row.

Largest time step of the transient benches
------------------------------------------

``tran 5n TSTOP`` with no fourth argument limits every internal step to 5 ns, about 4,000
points a 20 us row, although most figures are read at a fixed time and interpolated. The
transfer, channel, supply and settle benches now give a largest step (50 ns, and 20 ns in the
settle bench), while the phase edges still set their own short steps. The settle bench took
the last sample outside the tolerance band as the settling time, which a coarse step would
read short by up to one step. It now interpolates the entry into the band between the last
sample outside and the first inside, and its tests include a 50 ns sampled exponential.
The figures before and after are in the records.

Digital clock for the sequencer
-------------------------------

Most time points of the channel bench sit on the 10 MHz clock's analog edges, about 25 after
each, because ngspice cuts the step after every breakpoint. A clock made by an XSPICE
digital oscillator (d_osc) that feeds the sequencer alone would need about 11,000 time
points for the bench's 80 us at tt, where the analog clock takes 27,800 (from a run that
reached 45 us). The Icarus shim then stopped with "time reversal" where the simulator
rejected a step after d_cosim had been called at its end, at 5.0 us and 7.6 us (RSTB and
KN edges). Delaying the sequencer's outputs by 1 ns, a 20 ns largest step and a clock with 10 ns
edges each still gave reversals at one corner or another. The clock stays an analog pulse
with 2 ns edges, whose short steps keep the co-simulation's time monotonic.

Hysteresis search in whole rows
-------------------------------

The first hysteresis bench found the knee by bisection on partial conversions and then
converted 22 whole rows 1 mV apart, up across the knee and back down, with every step
limited to 5 ns. Each run took about 15 CPU minutes in CI and resolved only 1 mV. The bench
now runs two bisections in one transient of whole rows with the product phases. A row that
follows a row without the knee is a trial of the rising knee, and one that follows a knee
row is a trial of the falling knee. ngspice pauses after each decision, and its control
script sets the next row's swing through a bench source. Nine trials a search resolve
0.156 mV across the 80 mV bracket. The decisions choose which search gets each row, so a
search that finishes first makes the other wait on preparation rows at the far end of the
bracket, 28 rows at most. The bench replays every row against its own rules and fails on
any row that differs. With a 50 ns largest step the output at each decision agrees with a
5 ns step to 20 uV, against about 625 uV a code.

One such run took 617 s on the slowest machine that ran CI, too long for a time-out of
three times the run within 20 minutes. The two searches now run as two transients started
together. The search from below finds the rising knee, and each of its trials follows a row
without the knee. The search from above finds the falling knee, and each of its trials
follows a knee row. Each run begins with a conditioning row at the far end of the bracket
(the lower end for the rising search, the upper end for the falling one), and a trial that
leaves the other state is followed by another conditioning row there, 10 rows at most. The
bracket is now plus and minus 2.5 mV in 32 codes of 0.156 mV. The bench runs nominal devices,
whose knee lies within 1 mV of the breakpoint at every corner and range, and a conditioning
row that decides wrong, or a bisection that never leaves an end of the bracket, puts the
knee outside the bracket and fails the run. Brackets of plus and minus 10 mV and 5 mV were
tried first. The two searches share the cores with the other workers in CI, and at ss_cold
in range H a run took 177 s and 149 s there, about 450 s and 430 s on the slowest machine
that ran CI, more than a 20 minute time-out allows at three times the run. A 100 ns largest
step in place of 50 ns saved only 3 s of 106 s. The knees and the width were unchanged at
every corner and range with each bracket (records, Bench run time).

Time steps of the model bench
-----------------------------

The model bench's transients had no largest step, so ngspice never stepped more than 5 ns
(2 ns in the step deck). The swing limits and the zero-input offsets are read at fixed
times and now use a 50 ns step, as the transfer bench does. The trip ramp moves the output
by 4 mV/us at most, so a 50 ns step leaves the level at the trip within 0.2 mV. The ramp
stops once KFLAG is high, and a ramp whose KFLAG never rises runs to its end, where its
measure fails. The slew rate and the time constant come from crossings interpolated
between time points, so the step deck keeps a 5 ns step, and each figure fails unless the
part it reads holds time points no farther apart than a tenth of its length. The run
without a range computes only the range H noise that the dynamic range needs. A range
run still computes both ranges, because the parameter file holds both. On the transistors
the bench converts six of the transfer bench's eight rows, leaving out E - 20 mV and
E + 20 mV. Along each segment the model and the transistors are straight, so their
difference is largest at the segment's ends, and at every corner the left-out points lay
within 0.08 mV of their neighbours at E - 5 mV and E + 5 mV.

Knee bench run length and step
------------------------------

The knee run ends once KFLAG has passed 2.5 V and steps at most 50 ns. A stop at the 1.5 V
trip level left the crossing a few picoseconds past the last point, because the trip time
is read back with seven digits. Against a 5 ns step the trip moved by at most 2 uV at the
column over 60 samples, and a 100 ns step moved it by 10 uV. A run whose KFLAG never rises
goes on to the end of the ramp and fails on its trip measure.

The ramp starts 20 mV short of the breakpoint, where it started 40 mV short, at the same
5 mV/us, so a nominal run at tt ends after 9.6 us in place of 13.6 us and takes 5 s of CPU
in place of 8 s. Every sample placed its knee 2.7 to 4.5 mV above the breakpoint, well
inside the ramp, and a knee outside it still fails the run. The row's figure moved from
5.234 to 5.126 mV (tt, range H, 30 samples, extracted core), with the trip 4 us nearer the auto-zero.

At ``reltol=1e-4`` the stopped run failed 8 of 60 samples on the extracted core and 10 of 60
on the schematic. Every failure came while the comparator's second stage left its rail or
crossed the slicer threshold, before KFLAG moved. The failed Newton solution is NaN, and the
accepted point before it evaluates cleanly. Capacitance on the slicer or latch nodes, 50 ns
phase edges and a larger iteration limit only moved the failures, so the benches keep
``reltol=1e-5``.

The cause was then traced by logging every Newton iterate of the kit's compiled MOS model
in a failing sample (range H, sample 10, extracted core). A failure starts when one time
step spans the comparator's decision, so that the slicer, the latch and the KFLAG driver
must all flip within one Newton solve. The model gives ngspice no limiting, so the
iteration overshoots at the slicer output (``above``), then at ``below``, and the inner
nodes of the stacked gates, which have almost no conductance while both of their
transistors are off, reach hundreds of volts. After a failed solve ngspice retries a
smaller step from the last iterate, not from the accepted point, so the divergence grows
until a junction evaluates to NaN at 1e5 V or more (XIDN in that sample, other gates of the
latch in others), and every later retry starts from NaN. At ``reltol=1e-5`` the decision
takes steps of a few picoseconds and no solve needs more than six iterations. With
``reltol=1e-4 trtol=0.7``, which keeps the step control of ``1e-5`` and loosens only the
Newton tolerance, all 60 samples passed with every figure within 0.01 mV of the tighter
run, and the CPU moved by -12 to +5 % a run. The saving of ``reltol=1e-4`` came only from
the steps that the decision cannot take, so every bench keeps ``reltol=1e-5``. No change to
the slicer or the latch was made, because any gate chain that flips within one step of a
model without limiting fails the same way.

Noise by device in range H
--------------------------

The readout estimate's events were split by device with ngspice's per-source noise summary
(``noise ... 1``), summing the sources of each device (drain, flicker, gate, resistances)
as squares, because the line named after a device alone is wrong for the kit's MOS models.
The run was the noise bench at range_h=1 with every block on its schematic (``signoff sim
... noise --schematic``, cells of commit 0d1fe0c), whose events lie within 6 % of the
extracted core's (AZ 234 against 222 uV at ff_hot). The extracted core gives the AZ switch
the same share, 31 %. Figures are referred to the column, in uV rms, at ff_hot.

.. list-table::
   :header-rows: 1

   * - Event
     - Total
     - Devices, largest first (share of the event's variance)
   * - AZ opening
     - 234
     - AZ switch xazsn 128 (30 %), input pair xpip 79 (12 %) and xpin 64 (7 %), folding
       sinks xnso 64 (7 %) and xnsm 55 (5 %), SH switch xshsp 66 (8 %) and xshsn 45 (4 %),
       Cf plate switches xfarp and xfbrp 56 each (6 % each), mirror xpto 45 and xptm 39
   * - amplifier in TR
     - 103
     - folding sinks xnso 49 (22 %) and xnsm 46 (20 %), input pair xpip 43 (17 %) and xpin
       36 (13 %), mirror xpto 35 (12 %) and xptm 33 (10 %)
   * - column, single-sided before double sampling
     - 124
     - pixel follower 88 (51 %), column sink reference bottom xbottom 60 (23 %), sink
       bottom xsinkbottom 38 (9 %), SH switch xshsn 30 (6 %) and xshsp 22 (3 %)

At tt and ss_cold the shares are within a few points of these, with the AZ switch at 33 to
34 % of the AZ event. The AZ switch's channel noise reaches the summing node only between
the auto-zero loop's crossover (2.6 MHz) and the switch's own RC pole, so it behaves as a
kT/C share of the node, and the rest of the AZ event is the amplifier's white noise over
the loop's bandwidth. The SH and Cf plate switches reach the summing node through Cs and Cf
above the loop's crossover. The column's noise at Cs's plate would count the SH switch's
own noise, which the SH event already holds, so the column event stays on the column node.

The AZ event of this table, and of the bench when it was written, was the summing node's
noise times (Cs + Cf + parasitics) / Cs. An earlier version of this note compared it with
the charge on the node, Cs (v(inn) - v(csb)) + Cf (v(inn) - v(cfa)) + Cf (v(inn) - v(cfb))
plus the parasitics, over Cs, and found 222.2 against 222.4 uV at ff_hot. That comparison
does not reproduce, and its probes' names were not recorded. A probe named
``xcore.xcore.csb`` in a deck that signoff runs on the extracted core is rewritten into a
new node that floats at 0 V (tool notes), and the plan (Range H noise) reports that such
probes read about 223 uV. The bench now takes the AZ event as the charge through the
auto-zero switch (The AZ event as a charge, below).

Latch state at the noise and loop operating points
--------------------------------------------------

With AZ and STB low the comparator's decision latch has two stable states, and an operating
point may settle in either. Every operating point of the noise bench is reached by gmin
stepping, which releases nodesets, and a ``.nodeset`` on KFLAG and on the latch's own nodes
still left the core's latch set at tt in range H. The noise bench's transfer phase and the
loop bench's states outside auto-zero now hold STB high, so that the latch follows the
comparator. VOUT sits above the knee level in every state without the knee and below it in
every knee state, so the latch comes up cleared or set as the state needs. KN stays low in
the noise bench, so the latch moves no charge and the estimate is unchanged (302.59 uV at
ff_hot in range H and 293.81 uV in range L, extracted core), and the loop margins without
the knee are unchanged as well (80.60 and 72.67 degrees at tt, extracted core).

Each bench checks the state it got. The loop bench fails unless KFLAG is low in auto-zero
and in every state without the knee, and high in every knee state. The noise bench reads
the gain of each run at 10 kHz, where the noise analysis gives it as the ratio of its output
and input spectra, and fails unless the auto-zero gain is within 2 % of unity, the signal
gain within 2 % of G1 of the range, and the noise gain of the noise run within 2 % of the
AC run's, with both latches cleared. A copy of the noise bench with 2 pF from IBN to VSS
read 294.15 uV at ff_hot in range H, and a measurement file doctored to a signal gain of
0.023 is refused.

Layouts drawn at the same moment
--------------------------------

Two builds of the core's layout at once, as signoff's two layout faults run, failed now and
then with "module 'sg13g2_pycell_lib.ihp.via_stack_code' has no attribute 'via_stack'". The
kit's PCell library writes each preprocessed PCell module to a fixed name in the temporary
folder, loads it and removes it, so two processes load each other's half-written or removed
files. Four draws started together failed twice with the shared folder. The Makefile now
gives every layout run a temporary folder of its own, and 16 draws in four rounds of four
then all passed. Clones whose layouts were drawn at the same moment share the folder too,
which explains layouts that had failed there.

The AZ event as a charge
------------------------

When AZ opens, the summing node keeps whatever charge it holds, and while AZ is high that
charge can change only through the auto-zero switch's channel: every other device on the
node is a capacitor, a gate, a junction or a switch that is off. So the charge that AZ
freezes is the time integral of the switch's current. The noise bench runs on a copy of the
cells' netlist in which the switch's summing-node terminal goes through a 0 V source, and a
noiseless current-controlled source copies its current into 1 pF with a 1 Tohm noiseless
path to ground; the voltage there is the charge over 1 pF, and ``.noise`` integrates it
from 1 kHz to 10 GHz. The transfer phase's charge gain (VOUT over a charge put on the
summing node, from an AC current at 10 kHz), over the signal gain, refers that charge to
the column; on an ideal core that is the charge over Cs. The copy is made by the bench
(``benches/post/charge.tcl``), because signoff's netlist of the extracted core has no place
for the source: it finds the MOS devices whose gate is AZ and which have exactly one channel
terminal on INN, and fails when there is none.

The old method, v(inn) times (Cs + Cf + Cp) / Cs, counted the summing node's noise up to
1 GHz. Above a few MHz the plates of Cs and Cf follow the summing node (through the
column's 20 kohm, the SH switch and the Cf plate switches), so much of that noise moves no
charge. On the extracted core at ff_hot in range H the bench's AZ event was 222.4 uV, and
the charge reads 156.5 uV (noise bench, cells of commit a54bced, extracted core). Of the
charge, 147.5 uV lies below 100 MHz and 155.5 uV below 1 GHz. The plan (Range H noise)
expected about 145.6 uV at ff_hot. Its figures divide the charge by Cs at its nominal
0.8 pF, while the bench divides by the Cs that the run's own gains give, 0.726 pF with the
ff_hot corner's capacitors. 156.5 uV times 0.726 over 0.8 is 142 uV, in line with the plan's
141.7 uV for the capacitors on the node.

Each run checks its probes before it reports:
- the summing node and the probe's switch side sit within 0.3 V of VCM, and within 1 mV of
  each other (a probe on a node that does not exist, or floats at 0 V, fails);
- the probe sees the node's capacitance: its charge over the node's voltage in auto-zero,
  times the charge gain, equals the transfer phase's noise gain within 5 %, since both are
  the node's whole capacitance over Cf (1.143 pF, 6.262 against 6.290 at ff_hot, range L);
- the gains of the auto-zero loop, the signal path and the noise run, and both latches, as
  before.
A test runs the probe on a passive network in ngspice, a 10 kohm resistor into 1.2 pF,
whose charge noise is the square root of kT C: 70.47 aC rms against 70.51.

The series source also carries the displacement current of the switch's own capacitance on
the summing node (a junction and an overlap of about 1 fF), which is part of the node. That
charge is left out of the integral; it is about 0.1 % of the node's capacitance.

The column event and the range
------------------------------

The core deck runs in each range, and the column deck once, in range L. In the sampling
state RNG moves only the feedback and knee units' far plates, which the column does not
see: the column deck at tt read 77.7367 uV in range L and 77.7371 uV in range H (scratch
run of the column deck, cells of commit aff74f9, extracted core). The two decks were one
deck before; apart, each noise analysis solves half the circuit, and the amplifier and
column events moved by up to 2 % because the two circuits no longer share the reference
buffers' nodes.

Operating points of the noise decks
-----------------------------------

With 4 pF on the column, the core deck's transfer-phase operating point at ff_hot in range H
failed: dynamic gmin stepping, true gmin stepping, source stepping and the transient
operating point all gave up. A capacitor does not enter the DC solution, so this is how the
iteration fell, not a change of the circuit's state. With ``itl1=1000`` (1,000 Newton
iterations before gmin stepping, in place of 100) the point was found directly, and the
decks keep that option. ``reltol=1e-3`` and ``gmin=1e-11`` did not help. The model bench's
gain deck met the same at ff_hot in range L in the first CI run with the capacitor, where
its transfer-phase point came only from the transient fallback, which the bench refuses;
the model's core decks take ``itl1=1000`` as well, and all nine model runs then passed.

Column capacitor and gate-line filter
-------------------------------------

With the AZ event as a charge, the column event was the largest at ff_hot in range H
(155.9 uV), and the estimate was 257.9 uV. Two levers were built as devices of the kit:
- 4 pF of cap_cmim on the column in the channel (two 36.5 um squares, beside the 1 pF
  estimate of the line itself). The follower's and the sink's noise on the column is mostly
  white, so its double-sampled share falls with the square root of the column's
  capacitance. More capacitance on the column also lets Cs's far plate follow the summing
  node less, so the AZ charge rises (156.5 to 162.1 uV at ff_hot).
- 2 pF of cap_cmim on the sink's gate line IBN inside the column sink. The reference's
  diode stack presents 220 kohm there, and with the sink's gates the pole falls near
  330 kHz at tt (AC run of the column sink alone), so the reference's white noise reaches
  the sink only at the low end of the band that the double sampling passes.
Together they give 228.5 uV at ff_hot in range H (72.8 dB), against a target of 237 uV
that leaves room for the corners between the locked ones; the crossing corners read at most
227.0 uV (records). Each step, with its figures at every corner and range, is in the records
(Range H noise, the charge method and the column levers). The costs: the column step of
the pixel reset settles to 0.01 % in 1.58 to 1.69 us, against 0.48 to 0.49 us before, of
the 7.8 us before SH opens; the sink's current starts within 1 % in 3.9 to 4.6 us after its
bias returns, against 0.35 to 0.38 us (``make costs``); and the channel grows by about
4,400 um2 of capacitor, counted in the datasheet's area estimate until the column sink is
drawn.

Power-down
----------

PWDN (VDD level) holds every bias mirror of the channel off, because the array's bias
generator is off in power-down and the bias inputs carry no current. A small device of its
own pulls each gate line to its off rail: IBA, vcn, IBC, the comparator's mirror node and
IBN to VSS, and vcp, mg and pbias to VDD. The comparator's stage1 and stage2 are pulled to
VSS, so that no gate floats and the slicer draws no current, and PWDN is the third input of
the latch's clear, so KFLAG is low. The amplifier's output stage is off and VOUT is not
driven. The amplifier and the comparator each make PWDNB with an inverter of their own. The
core grew from 375.2 x 163.7 um to 379.3 x 165.1 um with these devices.

The sequencer takes SLEEP where a row would start, as it takes RANGE. PWDN is a registered
output, set by reset, that changes only on an edge where no row continues. Every edge on
which PWDN falls loads a wake counter, and a row can start only once it has run out, so the
first row's SEL rises exactly WAKE_CYCLES clocks after PWDN falls. The wake time was read as
the time for the channel's supply current to settle within 1 % after PWDN falls, with the
bias inputs returning with it (``make costs`` on the cells of commit b5d1542, extracted
core): 6.0 to 6.3 us at the three corners, and
7.1 us to 0.1 % at ss_cold, where the column sink's gate-line filter takes about 4.6 us. The
architecture's hand estimate of at least 15 us at ss_cold assumed the mirror gates charged
by the bias currents alone. WAKE_CYCLES is 150 (15 us), twice the measured settling to
0.1 %, and the first row after a wake, a full-scale row, is judged at every corner in both
ranges (wake_error). A wake of 200 clocks was tried first and took the channel bench's
slowest CI run to 139 s, more than a 20-minute time-out allows at three times the slower
machine's scale.

A floating mirror gate was tried as the planted fault first, with the pull-up of the
comparator's pbias left out of a copy. The standby current stayed at 2.9 nA at tt, because
every mirror gate in the channel sits on a diode-connected device that turns itself off
once its bias current is gone. The planted fault is a hold whose source is wired to VDD in
place of VSS in the column sink, which lifts IBN and draws 11.5 uA at tt.

Linear readout
--------------

A row taken with KNEE low holds STB and KN low, so the latch stays cleared from AZ, KFLAG
stays low and the transfer is G1 alone. Below an output of 0.60 V the amplifier's gain is
not budgeted, so the linear full scale is 1.75 V at the output in both ranges (0.4375 V of
column swing in range L and 0.875 V in range H), and a swing beyond it is reported as
clipped. The transfer bench converts zero, half and full linear scale after its eight knee
rows, with STB and KN gated off from 160 us.

Reset pulse and the column capacitor
------------------------------------

With the channel's 4 pF on the column, a full-scale row followed by a dark row of the same
pixel read a dark swing of -12 mV at tt in range L, against +3 mV after a dark row. The
column needs about 1.6 us to follow a 1 V reset step to 0.01 %, and the reset lasted
0.2 us. The column went on rising after the reset switch opened and lifted the photodiode
through the follower's gate, so the reset level of a bright row was 16 mV high, which reads
as lag in the pixel's next frame. The channel bench had no row after its full-scale row
until the first row after the wake became a full-scale row. The reset now lasts 1.2 us
(4.2 to 5.4 us). At ss_cold in range L the four rows' reset levels then agree within
0.07 mV, the dark row after the full-scale row reads +3.2 mV, and the reset kick has
settled to 1.4 mV at the column by the strobe at 6.4 us (scratch runs of the channel bench,
extracted core).

Run time with the modes
-----------------------

The first clean CI run with the modes took 88.9 CPU minutes against a budget of 80: the
channel and level-shifter benches simulate the wake, the transfer bench three more rows, and
the standby bench and its planted fault are new. Three benches were made cheaper without
moving a figure. The model bench runs the noise decks once a corner, in the run of the
dynamic range row, which estimates both ranges and writes the pair to ``noise.txt``; the runs
of each range no longer estimate it, and their parameter files leave the noise pair out,
which the model reads only when it runs with noise. The hysteresis search takes 16 codes of
0.156 mV from 0.5 mV below the breakpoint in place of 32 from 2.5 mV below, because every
knee lies 0.2 to 1.2 mV above it. The standby bench reads 6 to 12 us after the bias turns
off. The next CI run took
70.6 CPU minutes, and the run with the wake of 150 clocks 73.5 (records, CPU by bench with
the modes).

Loop operating points with the power-down holds
-----------------------------------------------

The first clean CI run with the power-down devices failed one loop run: at ss_cold in range
H with the knee engaged, the knee state near the bottom of the segment found no operating
point (dynamic and true gmin stepping, source stepping and the transient fallback all gave
up), and another state of the same run landed 344 mV from its level. The holds add no DC
path, so this is how the iteration fell, as in the noise decks. ``itl1=1000`` and a
``.nodeset`` on VOUT and INN did not help. With ``reltol=1e-2`` every state of the 12 runs
lands within 3.4 mV of its level (the bench allows 20 mV), and the phase margins moved by at
most 0.05 degrees (loop bench at the three corners, extracted core, runs of the tree
committed as d6bf7ae).

Channel bench in two runs
-------------------------

The channel bench's slowest run was 139 s in the CI run of 00088f6, so its 20 minutes held
only up to a machine 2.88 times slower, below the 2.93 measured. The bench now runs two
simulations at once, each from the sequencer's reset: the wake run sleeps, wakes and
converts the full-scale row and then the dark row, so the lag of the reset level after a
bright row is still seen, and the knee run converts the row below the knee after the wake
that follows the reset. Both runs' rows are joined before the figures are taken, and the
first row after the wake is still judged against the dark row of its own run. At tt on the
extracted core with the other blocks from their schematics, the wake run took 103 and 105 s
and the knee run 61 and 65 s (ranges L and H, four simulations sharing the machine with
other work), where the three-row run had taken 134 and 129 s in CI. The bench costs about a
fifth more CPU, because both runs simulate the wake.

The deck of the earlier bench tied the channel's PWDN pin low, as every bench did before the
modes were built, so its sleep turned off only the bias currents and the first row after the
wake never saw the holds. The channel's PWDN pin now follows the sequencer, as in the
standby bench. With both changes the figures at tt are 0.6098 % in range L and 0.4897 % in
range H, for the whole error and for the first row after the wake alike, against 0.61 and
0.49 in the CI run of 8d851dc (``signoff sim signoff/atalum.toml channel --corner tt``).

Pixel layout
------------

The pixel is drawn at a 5.1 um square pitch. Up the column, the pitch is set by the select
device's 4 um gate with its end caps and SEL contact, and by the reset device's n-well,
which must end 0.62 um short of the N+ of the pixel above (NW.d1): a 3 x 3 array of the cell
passes the kit's DRC at 5.1 um and fails NW.d1 at 5.0 um. COL, VDD and VSS run the cell's
height on Metal2 and RSTB and SEL its width on Metal3, so pixels abut into a column, and
each pixel holds its own substrate tie and the reset device's n-well tie. The n-well tie is
0.6 um wide, because the buried layer that ntap1 draws needs 1 um (NBL.a). PD is a Metal1
pin at the follower's gate contact, since the photodiode stays the benches' model.

The drawn node PD carries 0.4 fF more than the 2.5 fF that the channel bench had assumed
for the pixel's own capacitance, so the same photocurrent dropped PD about 2 % less and the
full-scale row sampled 1.114 V in place of 1.142 V at tt (channel bench with ``signoff
sim``, extracted pixel against its schematic). The bench's photocurrent is sized for 2.9 fF
on PD, and the full-scale row samples 1.137 V at tt again (extracted, CI run of 67969d3).

The pixel's own row measures the column swing below the reset level over which the
follower's incremental gain stays within 5 % of its value at the reset level, with a
photocurrent discharging a 16 fF photodiode into the column sink. A gain that falls by f
bends the photodiode-to-column transfer by about f/8, so 5 % keeps the bend near 0.6 %. The
gain first rises by about 2 % as the select device leaves triode and collapses where the
sink leaves saturation.

Column sink layout and compliance
---------------------------------

The channel's 4 pF on the column moved from the channel top into the column sink, so the
column's foot (sink, gate-line filter and column capacitor) is one drawn block. The benches
that drive the core alone through a pixel-like source keep the same two units on the
column from a bench library (``benches/lib/column.spice``), and their transfer, settling
and knee figures at tt were identical before and after the move.

Each row of the sink holds its five fingers with the reference finger in the middle and a
shorted dummy at each end (dummy, sink, sink, reference, sink, sink, sink, dummy), with the
cascode row above the bottom row and the hold at its left. The three capacitors sit under
the transistors inside a substrate tie ring.

The sink's own row asks for its current at a column of 0.4 V within 1 % of its current at
the pixel's reset level (VDD less 1.3 V), the compliance that the cell's comment claimed.
The first drawn sink missed it at ff_hot with 1.230 % (extracted, and 1.2299 % on the
schematic), its 1 % point at 0.419 V. The channel itself was not hurt, because its
full-scale column stays at 0.61 V or above (0.612 V at ss_cold with the first drawn sink,
0.620 V with the one built). Four other cascode sizes were simulated on the
schematic at the three corners (tt, ss_cold, ff_hot drop at 0.4 V):

.. list-table::
   :header-rows: 1

   * - Cascode fingers
     - Drop at 0.4 V, %
     - 1 % point, V
   * - 4 um x 2 um (first cut)
     - 0.81, 0.62, 1.23
     - 0.381, 0.353, 0.419
   * - 2 um x 2 um
     - 1.49, 1.21, no figure (the current fell too far between two steps)
     - 0.526, 0.457, –
   * - 4 um x 1 um
     - 0.89, 0.66, 1.28
     - 0.384, 0.347, 0.438
   * - 6 um x 2 um
     - 0.58, 0.42, 0.97
     - 0.365, 0.340, 0.398
   * - 8 um x 2 um (built)
     - 0.46, 0.32, 0.84
     - 0.357, 0.334, 0.392

The drop comes from the cascode's saturation voltage on top of the tail, which stays near
0.3 V (0.315 V at tt, 0.338 V at ff_hot with 8 um fingers), so a wider cascode lowers it and
a shorter one does not help. The cascodes were widened to 8 um fingers, 32 times the bottom's
w/l, both in the reference and in the sink. The extracted sink then reads 0.462, 0.320 and
0.840 % at tt, ss_cold and ff_hot (CI run of 67969d3), and the block grows from 8,155 to
8,663 um2. The noise at tt (186.86 against 186.82 uV in range L) and the supply current
(34.004 against 34.013 uA) hardly moved (``signoff sim`` at tt, extracted sink).

Level shifter layout
--------------------

The shifter is drawn as two mirrored halves about its centre line. Each half holds a
pull-down, its cross-coupled pull-up and the output inverter of its node, and each
pull-down's drain lies under its pull-up's drain. The input inverter sits on the centre line
in a VDDL well of its own, 1.9 um from each VDD well (NW.b1 asks 1.8 um). Its well runs under
the VDD rail to a tie in the VDDL rail, so that the VSS, VDD and VDDL rails run whole across
the cell. The two cross-coupling wires cannot mirror each other where they cross, so the
channel tracks are ordered inb, q, qb, IN, an order that flips under the mirror, and each
node sees the same neighbours as its partner. The extracted wiring adds about 5 fF to each
latch node, and the slow edges, which are charged through the 0.3/2 um pull-ups, become
about 28 % slower than on the schematic (3.41 against 2.65 ns at tt, shifter bench on the
extracted and the schematic shifter). The first drawn shifter failed the kit's DRC with 34
off-grid errors, because two wires were centred between two others and landed on 2.5 nm;
every such centre is now snapped to the 5 nm grid.

The shifter's own row bounds its largest delay, from IN at VDDL/2 to OUT or OUTB at VDD/2,
by 10 ns, because the phases leave the sequencer 100 ns apart and the gaps after the
shifters must keep 80 ns. The bench drives IN from a kit inverter on VDDL and loads each
output with a phase's complement inverter, NMOS switch gates and 20 fF of wire, 48 fF at tt
from the charge drawn on OUT's rise.

Kit inverters from their layout
-------------------------------

The sequencer's outputs reach the shifters through the kit's sg13g2_inv_1. It is listed as a
cell of the channel's configuration with the kit's own GDS and SPICE netlist, so signoff
extracts it too, and every device of the channel's benches comes from a layout. The
standby current at tt read 2.602 nA with it against 2.607 nA from the kit's netlist
(standby bench with ``signoff sim``, every other block extracted).

Knee fault patch context
------------------------

The planted fault knee_before_strobe_end was written before the reset pulse and the wake
changed the sequencer's constants beside KN_ON. It still applied, but only with a fuzz of
two lines (``patch --dry-run``), so a further edit nearby could have made it miss its line
and the fault run fail for the wrong reason. The patch now carries the sequencer's current
lines and applies with no fuzz, as every other planted fault does.

Signoff workers and the channel's runs
--------------------------------------

Signoff starts every run of a bench that its workers allow at once, and with three workers
for every four cores the six channel runs of two simulations each put twelve simulations on
eight cores. In the CI run of commit cc1897e the wake runs took 135 to 149 s, where alone
they take about 90 s, and three times 149 s at the slower machine's 2.93 is 21.8 minutes,
over the channel's 20. ``make check`` now runs one worker for every two cores (two at the
least), so every channel, hysteresis and model run has a core for its second simulation.
In the CI run of commit a0492ea the channel's slowest run was 95 s and the hysteresis
search's 54 s, the whole run took 65.1 CPU minutes against 70.8 to 80.6 for the same tree
before, and its wall time grew from 12.5 to 14.8 minutes.
