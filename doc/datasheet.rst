ATALUM datasheet
================

ATALUM reads one column of a 3T-pixel image sensor. A switched-capacitor amplifier turns
the difference of the sampled signal and reset levels into an output voltage with a
two-segment transfer, and a comparator engages a precharged knee capacitor across the
amplifier for swings above the breakpoint. Every device is sg13_hv and every capacitor a
cap_cmim of IHP SG13G2. The switched-capacitor core (sccore: capacitor array, switches,
amplifier and comparator) is drawn with KLayout from the kit's PCells, and its extracted
netlist stands in every bench. The pixel and the column sink are schematics.

Unless a figure says otherwise, it comes from the run of ``.ci/run`` on a clean clone of
commit 8119c25 (``signoff run`` on ``signoff/atalum.toml`` and ``signoff/sccore.toml``), on
the extracted core. The model is not built, so no figure comes from it.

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
     - phases of the conversion, RNG high for range H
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

The plot is drawn by ``make`` from the transfer and channel benches at tt (``make plots``
copies it here). The transfer bench drives the core through 20 kohm at zero, E/2,
E - 20 mV, E - 5 mV, E + 5 mV, E + 20 mV, 0.6 V and 1.0 V. The channel bench converts a
dark row, a row below the knee and a full-scale row from the photodiode.

Characteristics
---------------

Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V,
85 C, passives bcs). Where a row covers both ranges, the worse range is given with the
range in parentheses. Every figure is from the extracted core. The channel, noise and
supply benches hold the pixel and the column sink as schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - channel error, % of full scale
     - 1
     - 0.57 (L)
     - 0.54 (L)
     - 0.53 (L)
   * - full-scale column swing sampled, V
     - at least 1
     - 1.11
     - 1.10
     - 1.11
   * - transfer error, % of full scale
     - 1
     - 0.49 (L)
     - 0.48 (L)
     - 0.43 (L)
   * - Voff, mV, range L and H
     - 2.3 and 1.5 (budget)
     - 1.34, 0.63
     - 1.49, 0.69
     - 3.21, 1.54
   * - settling to 0.1 %, us from the column step
     - 5
     - 3.25 (H)
     - 3.29 (H)
     - 3.23 (L)
   * - phase margin, lowest state, degrees
     - at least 55
     - 70.5 (H, knee)
     - 71.5 (H, knee)
     - 69.3 (H, knee)
   * - knee hysteresis, mV at the column
     - 5
     - 0
     - 0
     - 0
   * - readout noise, range L, uV rms at the column (estimate)
     - 500
     - 264
     - 238
     - 294
   * - photodiode reset noise, uV rms at the column (estimate)
     - none
     - 575
     - 523
     - 634
   * - supply current, uA
     - 60
     - 34.0
     -
     -

The hysteresis bench steps 1 mV a conversion, so a width of 0 means less than 1 mV. Voff
at ff_hot is above its share of the transfer budget in both ranges (3.21 mV against 2.3 mV
in range L, 1.54 mV against 1.5 mV in range H), and the transfer error there is 0.43 %. On the schematic the transfer error at tt is 0.16 % in range L and
0.23 % in range H (``signoff sim signoff/atalum.toml transfer --corner tt --schematic``).
The extracted core's 0.57 fF between the summing node and VOUT lies in parallel with Cf and
lowers G1 by about 0.3 %, which accounts for most of the difference.

Knee placement
--------------

The knee bench converts one partial row with a slow column ramp and reads the trip point
less E, on 30 fixed-seed mismatch samples a range at tt.

.. list-table::
   :header-rows: 1

   * - Range
     - Mean, mV at the column
     - Sigma, mV at the column
     - Mean and 3 sigma, mV
     - Comparator offset sigma at the output, mV
   * - L
     - 3.48
     - 0.28
     - 2.6 to 4.3
     - 0.88
   * - H
     - 3.91
     - 0.44
     - 2.6 to 5.2
     - 0.87

The limit is 30 mV and the comparator's budget 1.5 mV of offset sigma. The comparator
offset is the output less the knee reference at the trip of the slow ramp, so its mean
(-9.4 mV in range L and -6.8 mV in range H) also holds the comparator's delay on that ramp.
``make mismatch`` converts E - 3 mV and E + 3 mV on the same number of samples and finds a
worst transfer error of 0.36 % in range L and 0.30 % in range H (see the records).

Loop gain
---------

The loop gain is taken by double injection at the amplifier's output, between AOUT and
VOUT: a series voltage source and a shunt current source, each driven alone in its own AC
run, give Tv and Ti, and T = (Tv Ti - 1) / (Tv + Ti + 2). The bench covers five switch
states for each range and knee setting: auto-zero, the transfer or knee phase with Cs on
the column at the top and near the bottom of the output's segment, and the same two
levels in the hold after SH opens. Each state's operating point is set by bench resistors
of 10 Mohm at DC and 1 Gohm in the AC runs, and must put VOUT within 20 mV of its level.

The lowest margin is 69.3 degrees, at ff_hot in range H with the knee engaged, in the hold
after SH opens near the bottom of the segment, where the loop factor is highest. The hold
is the lowest state in every case but one: without the knee in range H it gives 71.6 to
73.7 degrees, and in range L 79.8 to 81.4 degrees, except at ff_hot, where the auto-zero
state is lowest (79.1 degrees). With Cs on the column the transfer and knee phases keep 81
to 91 degrees.

Noise
-----

The readout noise is an estimate from .noise plus the kT/C of each sampling event, in range
L, referred to the column line. ngspice has no periodic noise analysis, and its devices are
silent in transient. The column's noise is present at both column samples, 8 us apart, and
is weighted by 2 - 2 cos(2 pi f dt) from 10 Hz. The photodiode is held through a noiseless
100 kohm so that its leakage stays out of the band, and its reset noise is reported apart.

.. list-table::
   :header-rows: 1

   * - Event, uV rms at the column
     - tt
     - ss_cold
     - ff_hot
   * - AZ opening, switch and amplifier, frozen on the summing node
     - 204
     - 187
     - 222
   * - SH opening, kT/C on Cs
     - 72
     - 63
     - 83
   * - amplifier in TR, sampled by the next stage
     - 65
     - 55
     - 76
   * - pixel follower, row select and column sink, double sampled
     - 137
     - 121
     - 155
   * - next stage kT/C on 2 pF
     - 11
     - 10
     - 13
   * - total
     - 264
     - 238
     - 294

The amplifier's noise at AZ and in TR is counted as two independent events, which
overstates its share.

Supply
------

The supply current is the mean of the VDD current over the second of two conversions of
the whole channel at tt, with the column sink and the three 1 uA bias inputs drawn from
VDD: 34.0 uA against 60 uA.

Layout
------

.. image:: layout.png

The core measures 375 x 164 um (61,420 um2). Its four blocks stand in a row with their top
edges aligned: the capacitor array (82 x 119 um), the switches (54 x 28 um), the amplifier
(141 x 47 um) and the comparator (84 x 28 um). Every block brings its ports to Metal2 pins
on its top edge, and one Metal3 track a net above the blocks joins them. The summing node
runs between the VSS and VCM tracks, away from the phase lines. Every port of the core is
labelled on its track in the top cell.

The capacitor units stand on a 13.3 um pitch in a 4 x 6 core inside a ring of dummies, and
every group (Cs, both halves of Cf and both halves of Ck) is placed in pairs that are
point-symmetric about the array's centre. Top plates (the summing node and the summing
plates of Ck) run on TopMetal2 and bottom plates on Metal4 in the gaps. The input pairs of
the amplifier and the comparator are interdigitated ABBA rows with a dummy finger at each
end, each in an n-well of its own tied to its tail. Substrate ties run along every NMOS row
and around the array.

The image is drawn from the GDS by ``doc/plot/layout.py``. The kit's DRC finds no error,
LVS matches the schematic, and the project's own check (``make rules``) finds no N+ area
more than 20 um from a substrate tie and no space below the wide-metal rules, in the CI run
above.

Conditions
----------

The photodiode is a 16 fF bench capacitor with the photocurrent beside it, because the
kit's antenna diode leaks far more than a pixel's dark current. References come from 100 ohm
sources with 1 pF of decoupling, bias currents from ideal 1 uA sources, and phases from
sources through 200 ohm with 5 ns edges. The column line carries an estimated 1 pF of kit
wire load, and the core's own wiring comes from its extraction. Every run sets
``method=gear``, ``reltol=1e-5`` and a simulator shunt of 1e12 ohm to ground, except the
noise bench (``reltol=1e-4``), the loop bench (``reltol=1e-3``) and the settle bench
(shunt 1e13 ohm). The design notes give the reasons.

Run time
--------

One conversion of the whole channel takes about 8 s of CPU at ss_cold on the schematic, and
the extracted core roughly doubles the time of a transient. The spec check of
``signoff run signoff/atalum.toml`` took 689 s with eight workers in the CI run above, and
``make check`` as a whole took 782 s.
