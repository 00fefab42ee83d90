agofolddac datasheet
====================

agofolddac is a 10-bit, 100 MS/s current-steering DAC on SKY130 with differential current outputs.
Each output is loaded by 50 ohm to AVDD and 2 pF. One LSB is 2 uA, so full scale is 1023 LSB
(2.046 mA) and each output swings about 102 mV below AVDD. The five upper bits are steered by 31 of
36 cascoded MSB cells of 64 uA, grouped at power-up into binary groups G16, G8, G4, G2 and G1 by a
current comparator and the complete-folding search. The five lower bits are steered by a binary array
of 2 uA units whose bias follows 16 replica MSB cells.

Ports of dac_core
-----------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IREF
     - input
     - 64 uA reference current into the bias, from the AVDD side
   * - CLK
     - input
     - conversion clock, 100 MHz
   * - CKEN
     - input
     - enables the driver clock, low during calibration
   * - D[35:0], EN[35:0]
     - input
     - data and enable of each MSB cell, from code_map
   * - L[4:0]
     - input
     - LSB data, from code_map
   * - CA[35:0], CB[35:0]
     - input
     - route a cell to CALA or CALB during calibration
   * - CMPCLK, CMPRST, CHOP, PD
     - input
     - comparator latch clock, reset, chop phase and power-down
   * - Q, QB
     - output
     - comparator decision, Q high when the CALA side is larger
   * - OUTP, OUTN
     - output
     - differential current outputs
   * - AVDD, AVSS, DVDD, DVSS
     - supply
     - 1.71 V to 1.89 V, analog and driver supplies

Normal operation
----------------

code_map registers D, EN and L on the rising edge of CLK. dac_clock buffers CLK to the 41 driver
latches, and each dac_driver captures its data on the falling edge, which leaves half a clock period
of setup and hold between the logic and the drivers. A driver with EN low holds both of its switches
off. The switch drivers cross high, so a cell is never left without a path while EN is high, and the
two switch paths of every driver leave its slave latch at the same moment, so an incoming and an
outgoing cell hand over their current together at a major carry. An MSB cell in group G(2^k) follows
code bit 5+k and LSB bit k follows code bit k.

Before calibration the fixed map takes G16 from cells 0 to 15, G8 from 16 to 23, G4 from 24 to 27,
G2 from 28 and 29 and G1 from cell 30, and leaves cells 31 to 35 off. The cell numbers follow the
common-centroid grid of dac_msb_array.

Calibration
-----------

During calibration CKEN is low. Every cell not under comparison stays enabled with D low, so it
conducts into OUTN and loads the array ground as in operation, while the cells under comparison have
EN low and CA or CB route them to CALA and CALB. EN acts after the driver latch, so this state needs
no clock once D low has been latched. Each comparison is decided twice, first with group A on CALA and then with group
B on CALA. A decision d reads "the CALA side is larger". A is greater on (1, 0), B is greater on
(0, 1), and any other pair is a tie, which counts as not greater. The search ranks the 36 cells,
trims five, and folds the kept 31 four times. It takes 174 to 207 comparisons in the logic bench's
trials.

The comparator decides one pair in 750 ns, with the times below counted from the moment CA and CB
select the pair. PD must fall at least 0.5 us before the first decision, because the mirror gate
takes about 0.4 us to settle after power-up. A comparison takes two decisions, so a search of 174
to 207 comparisons lasts 0.26 ms to 0.31 ms. The dead-cell case runs exactly this timing at every
corner, after a cell whose gate is grounded, and the comparator bench keeps the same times after the
release of reset. Pass 3 of the function bench holds reset for 400 ns and takes 1 us a decision.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - CA and CB select the pair, CMPRST rises and holds the integrating node, CHOP is low
   * - 200 ns
     - CMPRST falls and the difference current starts to integrate
   * - 325 ns to 575 ns
     - CHOP high swaps the two mirror devices for the middle half of the integration
   * - 700 ns
     - CMPCLK rises, the StrongARM latch fires and the SR latch sets Q
   * - 740 ns
     - CMPCLK falls, Q holds until the next decision sets it

MSB array layout
----------------

dac_msb_array is drawn by layout/dac_msb_array.tcl from the kit's device generators in Magic, and
`make layout` writes its GDS into build/layout. The 52 cells, 36 unit cells and 16 replicas, sit on
an 8 by 7 grid without its corners in the order of the schematic, so that each fixed-map group is
symmetric about the centre, and 38 dummy cells ring the grid. The array measures 157.2 um by
133.2 um (20,939 um2), and each cell 12.0 um by 14.8 um.

Each grid row has its own met4 source rail, labelled AVSSR0 to AVSSR6 at both edges, and the p-taps
of every cell sit on AVSS alone. dac_core joins the rows through one resistor a row, 0.356 ohm for
rows 0 and 6 and 0.282 ohm for the others, because the extraction holds capacitance only. The
switch gates of each cell are labelled on a met3 pad over the cell, where the driver wiring lands
from above.

.. image:: msb_array.png

The plot is drawn by layout/plot_layout.py from the GDS.

Results
-------

The figures below come from `signoff run signoff/dac.toml` as CI runs it, on the transistor
schematics with junction areas and the estimated wire loads of dac_core. No block is drawn yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - full_scale (mA)
     - 1.8432 to 2.2528
     - 2.049
     - 2.045
     - 2.048
   * - cmp_unit and cmp_group, 10 samples
     - 1
     - 1
     - 1
     - 1
   * - cmp_noise_unit (nA), estimate from .noise
     - 166.6
     - 21.0
     - 22.6
     - 19.6
   * - cmp_noise_group (nA), estimate from .noise
     - 666.6
     - 57.6
     - 62.1
     - 53.6
   * - settle (ns), worst of -40 C and 85 C
     - 8
     - 1.38
     - 1.67
     - 1.22
   * - power (mW)
     - 10
     - 6.39
     - not run
     - not run
   * - agreement (LSB), 2 samples
     - 0.25
     - 0.082 and 0.102
     - 0.079 and 0.104
     - 0.084 and 0.054
   * - cmp_pairs, 2 samples
     - 0
     - 0 and 0
     - 0 and 0
     - 1 and 0

The comparator bench of the same run measured input offsets from -66 nA to 51 nA at one unit (30 nA
rms) and from -78 nA to 47 nA at eight units (39 nA rms) over its 30 runs, against design targets of
50 nA and 200 nA sigma. The one pair error at ff_hot is a tie on a pair 614 nA apart in the last
decision of pass 3, whose cause is not found yet, and cmp_pairs stands in signoff/pending. The logic bench ran 303
cases, 243 searches and 60 code maps of 64 codes, with no failure.

Simulation cost
---------------

The wall time of each bench in that run, summed over its runs while up to eight runs shared eight
cores, is given below. Each whole-circuit ngspice process takes about 1.5 GB, so the function bench
runs its passes one after another.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed wall time
     - Longest run
   * - function
     - 6
     - 120.5 min
     - 20.9 min
   * - comparator
     - 30
     - 38.6 min
     - 1.4 min
   * - settle
     - 6
     - 21.7 min
     - 3.7 min
   * - power
     - 1
     - 3.4 min
     - 3.4 min
   * - full_scale
     - 3
     - 2.0 min
     - 0.7 min
   * - logic
     - 1
     - 0.8 min
     - 0.8 min
   * - comparator_noise
     - 3
     - 0.7 min
     - 0.3 min

The whole CI run, with the build, the tests and the planted logic fault, took about 31 minutes on
eight cores.

