ATALUM datasheet
================

ATALUM reads one column of a 3T-pixel image sensor. A switched-capacitor amplifier turns
the difference of the sampled signal and reset levels into an output voltage with a
two-segment transfer, and a comparator engages a precharged knee capacitor across the
amplifier for swings above the breakpoint. The circuit is the first cut on sg13_hv devices
and cap_cmim capacitors of IHP SG13G2. Every figure below comes from the schematic, with
the estimated wire loads of ``cells/atalum.spice``, from the runs
``signoff sim signoff/atalum.toml BENCH --corner CORNER`` of the design as committed. No
layout exists yet, so no figure is extracted, and the model is not built.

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

Cu is an 8.1 um square cap_cmim, about 100 fF. The array holds 16 dummy units.

.. image:: transfer.png

The plot is drawn by ``make`` from the transfer and channel benches at tt. The transfer
bench drives the core through 20 kohm at zero, E/2, E - 20 mV, E - 5 mV, E + 5 mV,
E + 20 mV, 0.6 V and 1.0 V. The channel bench converts a dark row, a row below the knee and
a full-scale row from the photodiode.

Characteristics
---------------

Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, passives wcs) and ff_hot (3.6 V,
85 C, passives bcs). Where a row covers both ranges, the worse range is given with the
range in parentheses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - channel error, % of full scale
     - 1
     - 0.23 (H)
     - 0.15 (H)
     - 0.34 (H)
   * - full-scale column swing sampled, V
     - at least 1
     - 1.11
     - 1.10
     - 1.11
   * - transfer error, % of full scale
     - 1
     - 0.24 (H)
     - 0.15 (H)
     - 0.35 (H)
   * - Voff, mV, range L and H
     - 2.3 and 1.5 (budget)
     - -0.59, -0.33
     - -0.75, -0.39
     - 0.39, 0.11
   * - settling to 0.1 %, us from the column step
     - 5
     - 3.23 (H)
     - 3.28 (H)
     - 3.21 (L)
   * - phase margin, lowest state, degrees
     - at least 55
     - 75.7 (H, knee)
     - 76.4 (H, knee)
     - 75.1 (H, knee)
   * - knee placement, mean and 3 sigma, mV at the column
     - 30
     - 5.4 (H)
     - 5.2 (H)
     - 5.8 (H)
   * - comparator offset sigma at the output, mV
     - 1.5 (budget)
     - 1.12
     - 1.10
     - 1.15
   * - knee hysteresis, mV at the column
     - 5
     - 0
     - 0
     - 0
   * - readout noise, range L, uV rms at the column (estimate)
     - 500
     - 284
     - 257
     - 453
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

The knee placement and comparator offset come from 30 mismatch samples a range at each
corner. The comparator offset is the output less the knee reference at the trip of a slow
ramp, so it also holds the comparator's delay on that ramp (a mean of about -8 mV in range L
and -6 mV in range H at tt). The hysteresis bench steps 1 mV a conversion, so a width of 0
means less than 1 mV. The loop margin at ss_cold and ff_hot comes from the loop bench as
committed, run on the same cells.

Noise
-----

The readout noise is an estimate from .noise plus the kT/C of each sampling event, in range
L, referred to the column line. ngspice has no periodic noise analysis, and its devices are
silent in transient.

.. list-table::
   :header-rows: 1

   * - Event, uV rms at the column
     - tt
     - ss_cold
     - ff_hot
   * - AZ opening, switch and amplifier, frozen on the summing node
     - 217
     - 201
     - 233
   * - SH opening, kT/C on Cs
     - 72
     - 63
     - 83
   * - amplifier in TR, sampled by the next stage
     - 65
     - 55
     - 76
   * - pixel follower, row select and column sink, both samples
     - 155
     - 136
     - 372
   * - next stage kT/C on 2 pF
     - 11
     - 10
     - 13
   * - total
     - 284
     - 257
     - 453

The column term at ff_hot is the largest share of the margin that is left.

Supply
------

The supply current is the mean of the VDD current over the second of two conversions of
the whole channel at tt, with the column sink and the three 1 uA bias inputs drawn from
VDD: 34.0 uA against 60 uA.

Bench run times
---------------

One conversion of the whole channel takes about 8 s of CPU at ss_cold (the channel bench,
four conversions, 32 s). Wall times at tt with the runs of a bench in parallel:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs a corner
     - Wall time at tt
   * - channel
     - 2
     - 31 s
   * - transfer
     - 2
     - 60 s
   * - knee
     - 60
     - 60 s on 8 workers
   * - hysteresis
     - 2
     - 3.5 min
   * - settle
     - 2
     - 25 s
   * - loop
     - 4
     - 20 s
   * - noise
     - 1
     - 14 s
   * - supply
     - 1
     - 16 s

The whole ``signoff run`` of the configuration, as CI runs it with eight workers, took 322 s
for its spec check on a clean clone, and ``.ci/run`` took 5.4 minutes. Its row figures
agree with the table above. Its knee row runs the mismatch samples at tt alone (5.4 mV), so
the ss_cold and ff_hot knee figures above come from ``signoff sim`` only.

Conditions
----------

The photodiode is a 16 fF bench capacitor with the photocurrent beside it, because the
kit's antenna diode leaks far more than a pixel's dark current. References come from 100 ohm
sources with 1 pF of decoupling, bias currents from ideal 1 uA sources, and phases from
sources through 200 ohm with 5 ns edges. Every run sets ``method=gear``, ``reltol=1e-5``
(``1e-4`` for the loop and noise benches) and a simulator shunt of 1e12 ohm to ground
(1e13 ohm in the settle bench). The design notes give the reasons.
