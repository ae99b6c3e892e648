ATALUM datasheet
================

ATALUM reads one column of a 3T-pixel image sensor on IHP SG13G2. The column line is
sampled twice, at the signal level and at the reset level after a hard reset, and a
switched-capacitor amplifier turns the difference into an output voltage with a
two-segment transfer. The knee is a backward-Euler positive concave switched-capacitor
conductance: a comparator decides whether the output has passed the knee level, a latch
holds the decision, and the knee phase then connects a capacitor of three times the
feedback capacitance, precharged to the knee level, across the amplifier. Every analog
device is sg13_hv and every capacitor a cap_cmim.

The channel holds a pixel (PMOS hard reset, NMOS source follower and row select), a
cascoded column sink of about 5 uA with the channel's 4 pF on the column, and the
switched-capacitor core (sccore: capacitor array, switches, folded-cascode amplifier and
comparator with its decision latch). Every block is drawn from the kit's PCells, and every
bench simulates the extracted netlists. A phase
sequencer (``logic/atalum_seq.sv``) makes the phases from a 10 MHz clock in the kit's 1.2 V
standard cells, and one level shifter for each phase (``cells/lshift.spice``) raises it to
VDD. A timed real-number model (``model/atalum_model.sv``) stands for the channel in the
logic bench and in records too long for the transistors.

Figures
-------

Unless a figure names another run, it comes from the run of ``.ci/run`` on a clean clone of
commit a0492ea with an empty HOME (``signoff run`` on each configuration in ``signoff/``). Each
figure says which view made it:

- extracted: every block from its extracted layout (the core, the pixel, the column sink,
  the level shifters and the kit's standard-cell inverters);
- schematic: every block from its schematic (``make schematic``, a record of the same
  cells and benches);
- model: the real-number model with parameters from the block simulations of the model
  bench at the same corner.

Noise figures are estimates from .noise plus the kT/C of each sampling event, because
ngspice has no periodic noise analysis and its devices are silent in transient.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Kind
     - Value
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
   * - PD
     - photodiode node
     - bench photodiode and photocurrent
   * - RSTB, SEL, SH, AZ, TR, STB, KN, RNG
     - digital in, VDD level
     - phases of the conversion from the level shifters, RNG high for range H
   * - PWDN
     - digital in, VDD level
     - high for power-down, from its own level shifter
   * - IBN, IBA, IBC
     - bias current in
     - 1 uA each
   * - VCM
     - reference
     - 1.0 V, amplifier input level
   * - VREF
     - reference
     - 2.35 V, output start level
   * - VKNL, VKNH
     - reference
     - 1.35 V and 1.55 V, knee level at the output in range L and H
   * - COL
     - analog
     - column line
   * - VOUT
     - analog out
     - to the next stage, 2 pF
   * - KFLAG
     - digital out
     - high when the knee was engaged

The drawn core has one more pin, AOUT, the amplifier's own output. The channel top
(atalum_core) joins it to VOUT, and only the loop bench keeps them apart.

.. list-table:: Sequencer
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 10 MHz, VDDL level
   * - RST_N
     - in
     - asynchronous reset, low active. Every output goes inactive at once (RSTB high, PWDN
       high), and the release is synchronised to CLK over two flip-flops.
   * - START
     - in
     - starts a row at the next rising clock edge. It is ignored while a row runs, except on
       the row's last cycle, so rows can follow each other every 20 us.
   * - RANGE
     - in
     - range of the next row, taken where the row starts
   * - KNEE
     - in
     - taken where a row starts, as RANGE. Low: a linear row, with STB and KN held low.
   * - SLEEP
     - in
     - taken where a row would start. High: no row starts and PWDN is high.
   * - SEL, RSTB, SH, AZ, TR, STB, KN
     - out
     - phases of the timing table, registered
   * - RNG
     - out
     - registered range, changed only where a row starts (after TR ends, before AZ starts)
   * - PWDN
     - out
     - registered power-down, high out of reset and changed only between rows. Every fall
       starts a wake of WAKE_CYCLES (150) clocks, during which START is ignored.
   * - BUSY
     - out
     - high while a row runs

.. list-table:: Level shifter (lshift)
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - input at VDDL level
   * - OUT, OUTB
     - output and its complement at VDD level
   * - VDDL, VDD, VSS
     - 1.08 to 1.32 V, 3.0 to 3.6 V, ground

Default conditions
------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - VDD, VDDL, temperature
     - 3.3 V, 1.2 V, 27 C (tt). Corners ss_cold at 3.0 V, 1.08 V and -20 C with passives
       wcs, and ff_hot at 3.6 V, 1.32 V and 85 C with passives bcs
   * - references
     - from 100 ohm with 1 pF of decoupling each
   * - bias currents
     - 1 uA into IBN, IBA and IBC, drawn from VDD
   * - photodiode
     - 16 fF bench capacitor with its photocurrent, because the kit's antenna diode leaks
       far more than a pixel's dark current. Every figure taken through the photodiode
       comes from light integrated within one row (the channel bench's exposure window of
       7.6 us), except the pixel's own row, whose 60 us discharge measures the column
       against PD itself. The pixel's own leakage into PD through the reset device grows
       steeply at hot and fast corners and pulls PD toward VDD over a longer integration,
       such as a frame, so that a dim pixel reads darker; no figure covers that. With no
       light, the dark row of the channel bench samples 15.5 mV of column swing at ff_hot in
       range L and 15.6 mV in range H (extracted, ``signoff sim`` of the channel bench on
       commit ab62f34); the design notes (Reset kick of the photodiode) give the cause
   * - column line
     - 1 pF of kit wire load (cparasitic), which runs through the pixel array, and the
       channel's own 4 pF of cap_cmim
   * - VOUT, KFLAG loads
     - a 36.5 um square cap_cmim (2 pF), 50 fF
   * - phases
     - the sequencer in Icarus through d_cosim, an sg13g2_inv_1 on VDDL and one lshift each
       in the channel bench; in the core benches, sources through 200 ohm with 5 ns edges
   * - clock
     - 10 MHz at VDDL with 2 ns edges
   * - simulator
     - ``method=gear``, ``reltol=1e-5``, a shunt of 1e12 ohm from every node, except where
       the design notes give another setting

Conversion timing
-----------------

A row takes 20 us on the 100 ns clock grid. Phases that share a capacitor plate or the
decision latch keep at least 100 ns apart, across the row boundary too. The column steps
when the pixel reset starts, at 4.2 us.

.. list-table::
   :header-rows: 1

   * - Signal
     - On, us
     - Off, us
     - Purpose
   * - SEL
     - 0
     - 20.0
     - row select
   * - AZ
     - 0.1
     - 4.0
     - auto-zero, precharge of Cf and Ck, latch clear
   * - SH
     - 0.1
     - 12.0
     - Cs bottom plate on the column line
   * - TR
     - 4.1
     - 19.9
     - Cf across the amplifier
   * - RSTB (low)
     - 4.2
     - 5.4
     - pixel hard reset, held while the column follows it
   * - STB
     - 6.4
     - 6.8
     - latch follows the comparator
   * - KN
     - 7.0
     - 19.9
     - Ck across the amplifier if latched
   * - output valid
     - 12.5
     - 19.8
     - next stage samples VOUT

Transfer
--------

The output starts at VREF and moves down by G1 times the column swing up to the knee E,
and by G2 times the swing above it. Swing is taken from the output of the same channel at
zero input.

.. list-table::
   :header-rows: 1

   * - Range
     - Cs
     - Cf
     - Ck
     - G1
     - G2
     - E at the column
     - Knee reference
     - Output full scale
   * - L (RNG low)
     - 8 Cu
     - 2 Cu
     - 6 Cu
     - 4
     - 1
     - 0.25 V
     - VKNL, 1.35 V
     - 1.75 V
   * - H (RNG high)
     - 8 Cu
     - 4 Cu
     - 12 Cu
     - 2
     - 0.5
     - 0.40 V
     - VKNH, 1.55 V
     - 1.10 V

Cu is an 8.1 um square cap_cmim, about 100 fF. The array holds 24 dummy units in a ring.

.. image:: transfer.png

The transfer bench drives the core through 20 kohm at zero, E/2, E - 20 mV, E - 5 mV,
E + 5 mV, E + 20 mV, 0.6 V and 1.0 V, one row each, as consecutive rows of one run. The
channel bench converts a full-scale row, a dark row and a row below the knee from the
photodiode, with the sequencer driving the phases and PWDN. It runs as two simulations at
once, each from the sequencer's reset: a full-scale row after a sleep and a wake, followed
by a dark row, and a row below the knee after the wake that follows the reset.

Results
-------

Where a row covers both ranges, the worse range is given in parentheses. A dash marks a
view that the figure does not apply to or that was not run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt schematic
     - tt extracted
     - tt model
     - ss_cold schematic
     - ss_cold extracted
     - ss_cold model
     - ff_hot schematic
     - ff_hot extracted
     - ff_hot model
   * - channel error, % of full scale
     - 1
     - not run
     - 0.61 (L)
     - –
     - not run
     - 0.54 (L)
     - –
     - not run
     - 0.66 (L)
     - –
   * - full-scale column swing sampled, V
     - at least 1
     - not run
     - 1.14
     - –
     - not run
     - 1.12
     - –
     - not run
     - 1.15
     - –
   * - transfer error, % of full scale
     - 1
     - 0.23 (H)
     - 0.51 (L)
     - 0.39 (H)
     - 0.15 (H)
     - 0.49 (L)
     - 0.34 (H)
     - 0.34 (H)
     - 0.46 (L)
     - 0.37 (H)
   * - model against transistors, % of full scale
     - 1
     - –
     - –
     - 0.16 (L)
     - –
     - –
     - 0.18 (L)
     - –
     - –
     - 0.14 (L)
   * - Voff, mV, range L and H
     - 2.3 and 1.5 (budget)
     - -0.79, -0.43
     - 0.86, 0.38
     - –
     - -0.92, -0.48
     - 1.25, 0.56
     - –
     - 0.25, 0.03
     - 2.56, 1.20
     - –
   * - settling to 0.1 %, us from the column step
     - 5
     - 3.35 (H)
     - 3.37 (H)
     - –
     - 3.40 (H)
     - 3.42 (H)
     - –
     - 3.30 (H)
     - 3.33 (H)
     - –
   * - phase margin, lowest state, degrees
     - at least 55
     - 68.8 (H, knee)
     - 70.4 (H, knee)
     - –
     - 70.0 (H, knee), one state failed
     - 71.5 (H, knee)
     - –
     - 67.5 (H, knee)
     - 69.3 (H, knee)
     - –
   * - knee placement, mean and 3 sigma, mV at the column
     - within 30
     - 1.9 to 5.1 (H)
     - 2.6 to 5.9 (H)
     - –
     - –
     - –
     - –
     - –
     - –
     - –
   * - knee hysteresis, mV at the column
     - 5
     - not run
     - 0
     - –
     - not run
     - 0
     - –
     - not run
     - 0
     - –
   * - readout noise, range L, uV rms at the column (estimate)
     - 500
     - 187
     - 187
     - –
     - 163
     - 163
     - –
     - 217
     - 217
     - –
   * - readout noise, range H, uV rms at the column (estimate)
     - none
     - not run
     - 197
     - –
     - not run
     - 171
     - –
     - not run
     - 228
     - –
   * - dynamic range, range H, dB
     - 72 (stretch)
     - –
     - –
     - 74.1
     - –
     - –
     - 75.3
     - –
     - –
     - 72.8
   * - photodiode reset noise, uV rms at the column (estimate)
     - none
     - 575
     - 569
     - –
     - 523
     - 517
     - –
     - 634
     - 627
     - –
   * - supply current, uA
     - 60
     - 34.0
     - 34.0
     - –
     - –
     - –
     - –
     - –
     - –
     - –
   * - least phase gap after the level shifters, ns
     - at least 80 (own row)
     - –
     - 97.1
     - –
     - –
     - 96.3
     - –
     - –
     - 97.3
     - –

The schematic column is the record ``make schematic`` of commit 4251bb8 (the cells and core
benches of the CI run's commit, run with six workers). In it the loop bench's operating point of one state at ss_cold, in range L
with the knee engaged (Cs on the column near the bottom of the segment), landed on the
clipped output at 0.318 V, and the bench rejects a state more than 20 mV from its level, so
that case has no margin. The extracted column is the CI run, with every block extracted.
The model column's transfer error is the transfer bench's measure applied to the model's
outputs at the same points in the model bench's runs of the CI run, and its agreement is
against the extracted core. The knee placement and the supply current are judged at tt
only, as the specification asks. The hysteresis bench resolves each knee to 0.156 mV, so a
width of 0 means that the rising and falling knees fell in the same 0.156 mV code.

Voff at ff_hot is above its share of the transfer budget in range L (2.56 mV against
2.3 mV) and within it in range H (1.20 mV against 1.5 mV), and the transfer error there is
0.46 %. The 4 pF on the column lowered Voff at every corner (3.22 to 2.53 mV at ff_hot in
range L) and raised the settling time by up to 0.13 us (ss_cold, range H). The extracted core's 0.57 fF between the summing node and VOUT lies in parallel with
Cf and lowers G1 by about 0.3 %, which accounts for most of the difference between the
schematic and the extracted transfer error.

Settling
--------

.. image:: settle.png

The plot shows VOUT in the slowest settling run of the CI run, with a full-scale step and a
step just below the knee. The output clips at the bottom of its swing until the knee phase
starts at 7.0 us, and the time is counted from the column step at 4.2 us to the last
moment that VOUT leaves 0.1 % of full scale of the value that it holds 30 us later.

Loop gain
---------

.. image:: loop.png

The loop gain is taken by double injection at the amplifier's output, between AOUT and
VOUT: a series voltage source and a shunt current source, each driven alone in its own AC
run, give Tv and Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2). The bench covers five switch
states for each range and knee setting: auto-zero, the transfer or knee phase with Cs on
the column at the top and near the bottom of the output's segment, and the same two
levels in the hold after SH opens. Each state's operating point is set by bench resistors
of 10 Mohm at DC and 1 Gohm in the AC runs, and must put VOUT within 20 mV of its level. The
plot shows the state with the lowest margin of the CI run.

Noise
-----

The readout noise is an estimate from .noise plus the kT/C of each sampling event, referred
to the column line. The AZ event is the charge that the auto-zero switch lets onto the
summing node, the time integral of its current to 10 GHz, carried to the column by the
transfer phase's charge gain over its signal gain (about the charge over Cs). The column's
noise is present at both column samples, 8 us apart, and is weighted by
2 - 2 cos(2 pi f dt) from 10 Hz. The photodiode is held through a noiseless 100 kohm so
that its leakage stays out of the band, and its reset noise is reported apart. The
channel's 4 pF on the column and the 2 pF filter on the sink's gate line set the column
event.

.. list-table::
   :header-rows: 1

   * - Event, uV rms at the column, range L (range H)
     - tt
     - ss_cold
     - ff_hot
   * - AZ opening, charge through the auto-zero switch
     - 138 (138)
     - 119 (119)
     - 162 (162)
   * - SH opening, kT/C on Cs
     - 72 (72)
     - 63 (63)
     - 83 (83)
   * - amplifier in TR, sampled by the next stage
     - 64 (87)
     - 55 (74)
     - 75 (102)
   * - pixel follower, row select and column sink, double sampled
     - 80 (80)
     - 72 (72)
     - 89 (89)
   * - next stage kT/C on 2 pF
     - 11 (23)
     - 10 (20)
     - 13 (26)
   * - total
     - 187 (197)
     - 163 (171)
     - 217 (228)
   * - dynamic range in range H, 1 V at the column, dB
     - 74.1
     - 75.3
     - 72.8

Range L is the noise bench and range H the model bench, both on the extracted core, pixel
and column sink in the CI run; the model bench's range L figures are the same. In range H the terms after AZ reach
the column through G1 = 2, so they are larger than in range L. At the corners between the
locked ones range H read at most 227 uV (ff at 3.0 V and 85 C; records, before the pixel
and the sink were drawn). The amplifier's
noise at AZ and in TR is counted as two independent events, which overstates its share.

Modes
-----

PWDN high puts the channel in power-down. Every bias mirror is then held off by a small
device of its own, the decision latch is cleared and VOUT is not driven. The array's bias
generator is off too, so IBN, IBA and IBC carry no current. The sequencer raises PWDN while
SLEEP is high, between rows only, and out of reset. Every exit from power-down starts a wake
of 150 clocks (15 us), during which START is ignored, because the bias takes up to 7.1 us to
settle to 0.1 % at ss_cold (records). A row taken with KNEE low is a linear readout: STB and
KN stay low, KFLAG stays low and the transfer is G1 alone, from zero to 1.75 V at the output
in both ranges (VREF down to 0.60 V, 0.4375 V of column swing in range L and 0.875 V in range
H). A larger swing is clipped.

.. list-table:: Nodes held in power-down
   :header-rows: 1

   * - Block
     - To VSS
     - To VDD
   * - amplifier
     - IBA, vcn
     - vcp, mg
   * - comparator
     - IBC, mirror, stage1, stage2, and the latch cleared (KFLAG low)
     - pbias
   * - column sink
     - IBN
     - –

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - standby current from VDD and VDDL, nA
     - 100 at tt, 1000
     - 2.6
     - 2.0
     - 43.6
   * - first row after a wake, full scale, % of full scale, range L and H
     - 1
     - 0.61, 0.48
     - 0.54, 0.46
     - 0.66, 0.48
   * - linear readout, % of 1.75 V, range L and H
     - 1
     - 0.44, 0.27
     - 0.41, 0.25
     - 0.48, 0.28

The figures are extracted figures from the CI run. The standby current is the mean
over 6 to 12 us after PWDN rose, with the sequencer's inverters and the level shifters on
VDDL; at ff_hot 38.8 nA of it comes from VDDL. The first row after a wake is the channel
bench's first row, a full-scale row that starts as soon as the wake allows after a sleep of
1 us with PWDN high, against the two-segment transfer from the dark row after it. The
linear rows are the transfer bench's zero, half and full linear scale, with KFLAG checked
low in each.

Knee placement
--------------

.. image:: knee.png

The knee bench converts one partial row with a column ramp of 5 mV/us from 20 mV short of
E and reads the trip point less E, on 30 fixed-seed mismatch samples a range at tt. The
histogram and the table hold every sample of the run of ``.ci/run`` on commit a0492ea
(extracted core). The limit is 30 mV at the column.

.. list-table::
   :header-rows: 1

   * - Range
     - Mean, mV at the column
     - Sigma, mV at the column
     - Mean and 3 sigma, mV
     - Comparator offset sigma at the output, mV
   * - L
     - 3.70
     - 0.32
     - 2.7 to 4.7
     - 1.05
   * - H
     - 4.28
     - 0.56
     - 2.6 to 5.9
     - 1.03

The comparator's budget is 1.5 mV of offset sigma at the output. The comparator offset is
the output less the knee reference at the trip of the slow ramp, so its mean (-10.2 mV in
range L and -7.4 mV in range H) also holds the comparator's delay on that ramp. ``make
mismatch`` converts E - 3 mV and E + 3 mV on the same number of samples and finds a worst
transfer error of 0.36 % in range L and 0.30 % in range H (see the records).

Model
-----

The model is a timed real-number SystemVerilog module with the channel's phase inputs, the
column and the references as inputs, and VOUT and KFLAG as outputs. It steps every 5 ns.
The column is sampled where AZ ends, and the swing dV follows the column until SH opens,
where it is held (with the readout noise added when the model runs with noise). During TR
the output moves toward

    VOUT = VREF + Voff + (k Ck (VKN - VREF - Voff) - Cs dV) / (Cf + k Ck + (Cs + Cf + k Ck + Cin) / A)

clipped to the output's swing, with k = 1 while KN is high and the latch holds a knee
decision. VOUT follows that target with one time constant and is limited to the slew rate.
STB makes the latch follow VOUT < VKN + Vtrip, and AZ clears it. The parameters are read
from a file, one name and value a line, and any missing, unknown or unreadable entry stops
the run.

The model bench measures every parameter at the corner that signoff sets: the array's
units and wiring from the extracted netlist with one unit's value from a small simulation,
the summing node's capacitance Cin, the open-loop gain at VREF, the comparator's trip on a
slow ramp, the slew rate and time constant from a full-scale step, the output's swing, the
offset at zero input of each range, and the noise estimate of each range. It then converts
the transfer bench's points on the transistors and on the model and prints the largest
difference.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - unit capacitor, fF
     - 99.7
     - 109.5
     - 89.9
   * - Cs, fF
     - 804.9
     - 883.5
     - 726.4
   * - Cf in range L and H, fF
     - 201.9, 403.1
     - 221.5, 442.4
     - 182.2, 363.8
   * - Ck in range L and H, fF
     - 609.7, 1229.1
     - 668.6, 1347.0
     - 550.7, 1111.3
   * - Cin, fF
     - 258.6
     - 259.7
     - 256.6
   * - G1 and G2, range L
     - 3.988, 0.992
     - 3.989, 0.993
     - 3.986, 0.991
   * - G1 and G2, range H
     - 1.997, 0.493
     - 1.997, 0.494
     - 1.996, 0.492
   * - open-loop gain at VREF, dB
     - 84.3
     - 84.0
     - 84.9
   * - Vtrip in range L and H, mV
     - -3.93, -2.75
     - -3.81, -2.67
     - -4.07, -2.85
   * - slew rate in range L and H, V/us
     - 4.48, 3.70
     - 4.06, 3.40
     - 4.93, 4.02
   * - time constant in range L and H, ns
     - 65, 55
     - 65, 58
     - 66, 52
   * - output swing, V
     - 0.02 to 3.29
     - 0.02 to 2.99
     - 0.03 to 3.57
   * - Voff in range L and H, mV
     - 0.86, 0.38
     - 1.25, 0.56
     - 2.56, 1.20
   * - noise estimate in range L and H, uV rms
     - 187, 197
     - 163, 171
     - 217, 228
   * - agreement with the transistors, range L and H, % of full scale
     - 0.16, 0.09
     - 0.18, 0.10
     - 0.14, 0.10

The parameters come from the model bench's runs in the CI run, on the extracted core. The
gain is the ratio of VOUT to VCM less INN at 0.1 Hz with the output at VREF, and the time
constant is read from the settling after KN. The largest difference lies at the late sample
of 1.0 V in range L, where the amplifier's gain falls at the bottom of its swing and one gain
value measured at VREF cannot follow it.

Two records run on the model with the parameters of tt (``make model-transfer`` and
``make model-dr``, see the records). A 1,000-point transfer departs from the two-segment
transfer by 0.37 % of full scale at most in range L and 0.39 % in range H, both at 1.0 V.
5,000 conversions at 0.2 V in range H with the model's noise give 195.7 uV rms at the column
against the 196.8 uV estimate, 74.2 dB of dynamic range at tt.

Sequencer and level shifters
----------------------------

The sequencer counts 200 clock cycles a row and registers every output, so that no decoding
glitch reaches a shifter. The logic bench runs it around the model for eight rows, back to
back and with idle time between them, in both ranges. It checks every output against the
timing table on every clock, every gap between AZ, TR, KN and STB and every change of RNG
against AZ, TR and KN, a start pulse and a range change in the middle of a row, and VOUT and
KFLAG of each row against the two-segment transfer. The reset test holds RST_N low with the
other inputs unknown and checks every output on the RTL and on a netlist synthesised onto
the kit's standard cells.

The level shifter is a cross-coupled pair of long, narrow PMOS pull-ups with NMOS
pull-downs driven from an inverter on VDDL, followed by one inverter on each output. Its
worst case is ss at 3.6 V and -20 C with VDDL at 1.08 V, where the VDD-side pull-up is
strongest and the VDDL-side pull-down weakest. No CI corner covers it, so it is run as a
record.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - logic bench failures
     - 0
     - 0 (8 rows)
   * - unknown outputs after reset, RTL and gates
     - 0
     - 0 (240 checks each)
   * - routing and antenna violations after the stock flow
     - 0
     - 0
   * - setup and hold slack, slow Liberty (1.08 V, 125 C), 5 % derate, ns
     - at least 0
     - 78.54, 0.41
   * - setup and hold slack, fast Liberty (1.32 V, -40 C), 5 % derate, ns
     - at least 0
     - 79.29, 0.14
   * - level shifter delay to OUT, rise and fall, ns (tt, ss_cold, ff_hot)
     - –
     - 0.50 and 3.41, 0.74 and 4.38, 0.38 and 3.10
   * - level shifter's largest delay, ns (own row shifter_delay)
     - at most 10
     - 3.41, 4.38, 3.10
   * - least phase gap after the shifters at ss, 3.6 V, -20 C, VDDL 1.08 V, ns
     - at least 80
     - 96.8 (AZ to TR)

The first six figures are from the CI run, the shifter's from its own bench on the
extracted shifter (``signoff/lshift.toml``), which drives IN from a kit inverter on VDDL and
loads each output with a phase's complement inverter, NMOS switch gates and 20 fF of wire.
The worst case is the record ``make lshift-worst`` of commit 0bc540e on the extracted
shifter and kit inverters. At that worst case the shifter on its schematic still flipped with VDDL down to
0.8 V. In each CI run the smallest gap lies between AZ falling and TR rising, where AZ's
shifter falls about 2 ns later than TR's rises.

Layout
------

Every block of the channel is drawn with KLayout from the kit's PCells by its own script in
``layout/``, and every bench simulates the extracted netlists. The kit's DRC finds no error
in any block, LVS matches each block's schematic, and the project's own check (``make
rules``) finds no N+ area more than 20 um from a substrate tie and no space below the
wide-metal rules, in the CI run above. Each image is drawn from the GDS by
``doc/plot/layout.py``.

.. list-table::
   :header-rows: 1

   * - Block
     - Size, um
     - Area, um2
     - Count in a channel
   * - sccore
     - 379.3 x 165.1
     - 62,629
     - 1
   * - colbias, with the column's 4 pF and the 2 pF gate-line filter
     - 127.2 x 68.1
     - 8,663
     - 1
   * - lshift
     - 18.0 x 16.6
     - 299
     - 9
   * - pixel
     - 5.1 x 5.1
     - 26
     - one a row of the array

The core, the column sink and nine shifters come to 73,982 um2. The sequencer's placed and
routed block (141 x 147 um) is made by the stock flow in CI and is not drawn here.

Each block besides the core has a configuration of its own (``signoff/pixel.toml``,
``colbias.toml`` and ``lshift.toml``) with DRC, LVS, extraction and one row on the
extracted block alone, at the three corners. These rows are the project's own, and the
figures below are extracted, from the CI run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - pixel_swing: column swing below the reset level with the follower's gain within 5 %
       of its value there, V
     - at least 1
     - 1.67
     - 1.41
     - 1.93
   * - sink_current_at_0v4: fall of the sink's current at a column of 0.4 V against VDD less
       1.3 V, %
     - at most 1
     - 0.46
     - 0.32
     - 0.84
   * - shifter_delay: largest delay from IN to OUT or OUTB, ns
     - at most 10
     - 3.41
     - 4.38
     - 3.10

The pixel's bench discharges a 16 fF photodiode over 60 us into the column sink (from its
schematic) and 1 pF of line. A gain that falls by f across the swing bends the photodiode
to column transfer by about f/8, so 5 % keeps the bend near 0.6 %, and 1 V is the swing that
the channel's full-scale row needs. The sink's bench steps the column through 20 kohm with
1 uA on IBN. Its current falls by 1 % at a column of 0.357, 0.334 and 0.392 V at tt, ss_cold
and ff_hot, while the channel's full-scale column goes no lower than 0.62 V (ss_cold, channel
bench of the CI run).

Core
~~~~

.. image:: layout_sccore.png

The core's four blocks stand in a row with their top edges aligned: the capacitor array
(82 x 119 um), the switches (54 x 28 um), the amplifier (141 x 47 um) and the comparator
(84 x 28 um). Every block brings its ports to Metal2 pins on its top edge, and one Metal3
track a net above the blocks joins them. The summing node runs between the VSS and VCM
tracks, away from the phase lines. Every port of the core is labelled on its track in the
top cell.

The capacitor units stand on a 13.3 um pitch in a 4 x 6 core inside a ring of dummies, and
every group (Cs, both halves of Cf and both halves of Ck) is placed in pairs that are
point-symmetric about the array's centre. Top plates (the summing node and the summing
plates of Ck) run on TopMetal2 and bottom plates on Metal4 in the gaps. The input pairs of
the amplifier and the comparator are interdigitated ABBA rows with a dummy finger at each
end, each in an n-well of its own tied to its tail. Substrate ties run along every NMOS row
and around the array.

Column sink
~~~~~~~~~~~

.. image:: layout_colbias.png

The sink's bottom devices and their mirror reference share one row, and the cascodes
another above it. Each row holds the sink's five fingers with the reference finger in the
middle and a shorted dummy at each end. The power-down hold sits at the left of the cascode
row. The three capacitors (two on the column, one on IBN) stand under the transistors
inside a substrate tie ring, with their top plates on TopMetal2 to the COL and IBN pins.

Level shifter
~~~~~~~~~~~~~

.. image:: layout_lshift.png

The shifter is drawn as two mirrored halves about its centre line, each with a pull-down,
its cross-coupled pull-up and the output inverter of its node. The input inverter sits on
the centre line in a VDDL n-well of its own. The VSS, VDD and VDDL rails run across the
cell on Metal1, and IN, OUT and OUTB are Metal2 pins.

Pixel
~~~~~

.. image:: layout_pixel.png

The pixel pitch is 5.1 um in both directions. COL, VDD and VSS run up the column on Metal2,
and RSTB and SEL across the row on Metal3, so that pixels abut into an array. Each pixel
holds its own substrate tie and the reset device's n-well tie. PD is a Metal1 pin at the
follower's gate, because the photodiode is the benches' model (16 fF and a photocurrent).
The pitch is set up the column by the select device's 4 um gate with its contact and by the
reset device's n-well, which must end 0.62 um short of the N+ of the next pixel.

Plots
-----

``make plots SPEC=DIR`` draws the plots of this page from the run folders of one signoff run
(``build/signoff/atalum/spec`` after ``make signoff`` or ``.ci/run``) with the generators in
``doc/plot`` and copies them here. The plots on this page come from the CI run above.

Run time
--------

One row of the extracted core takes about 5 s of CPU with a 50 ns largest step. The
sequencer's clock reaches its bridge as a triangle whose peaks are breakpoints, so the
channel bench's longer run, a sleep, a wake and two rows with the sequencer, its inverters
and shifters, takes about 1.5 min, beside its shorter run of a wake and one row. The run of
``.ci/run`` on a clean clone of commit a0492ea took 14.8 min of wall time on eight cores and
65.1 min of user and system CPU, with 26.4 s of CPU for the frozen reference deck that it
times first. ``make check`` took 863 s, and the spec check of ``signoff/atalum.toml`` took
769 s. Signoff runs one worker for every two cores, so that the second simulation of each
channel, hysteresis and model run has a core of its own. The speed of this machine moved by
about a third from one run to the next (reference deck 26.4 to 37.6 s). The table of CPU by
bench is in the records.
