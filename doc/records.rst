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

These runs were made on the cells and layout of commit 8e79e3c.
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
     - 0.35
     - 1.0 V
     - 3.988 and 0.992
   * - H
     - 0.37
     - 1.0 V
     - 1.997 and 0.493

The departure grows along the second segment because Ck's wiring to the feedback plates
adds to the knee's capacitance. The transfer bench reads the same 0.37 % on the transistors
in range H at tt.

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
     - 269.9 uV (gain 1.996)
   * - Estimate in the parameter file
     - 271.5 uV
   * - Dynamic range, 1 V over the rms
     - 71.4 dB (stretch row 72 dB)

The rms of 5,000 samples has a statistical spread of 1 %, which covers its 0.6 % difference
from the estimate.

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
