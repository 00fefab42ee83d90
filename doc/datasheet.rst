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

Ports of dac_digital
--------------------

dac_digital is the synthesisable logic that drives dac_core. It joins cal_search, cal_sequencer
and code_map, and its outputs connect one to one to the dac_core inputs of the same names.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - 100 MHz conversion clock, the same clock as dac_core's CLK
   * - RST_N
     - input
     - asynchronous reset, active low; calibration starts when it is released
   * - CODE[9:0]
     - input
     - converter code, taken on the rising edge of CLK
   * - BYPASS
     - input
     - selects the fixed map, with no calibration
   * - READY
     - output
     - high once a map is loaded; codes are converted only while it is high
   * - Q
     - input
     - comparator decision from dac_core
   * - D[35:0], EN[35:0], L[4:0]
     - output
     - cell data, cell enables and LSB data, registered by code_map
   * - CA[35:0], CB[35:0]
     - output
     - calibration routing of each cell
   * - CKEN, CMPCLK, CMPRST, CHOP, PD
     - output
     - driver clock enable and comparator controls

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered
     - Outputs
   * - reset
     - RST_N low
     - D, EN, L, CA and CB low, CMPRST and PD high, CKEN high, READY low
   * - calibration
     - RST_N released with BYPASS low, or BYPASS falling while no calibrated map is held
     - code-0 current on the outputs, CODE ignored, READY low until the map is loaded
   * - normal
     - the end of calibration, READY high
     - CODE converted through the calibrated map
   * - bypass
     - BYPASS high at the release of RST_N, or set in normal operation
     - CODE converted through the fixed map, READY high, the comparator powered down

RST_N is asserted at once and released on the clock through two flip-flops, and BYPASS passes
through two flip-flops. A second reset clears the map, so calibration runs again when RST_N is
released. Setting BYPASS in normal operation selects the fixed map once it has passed its
flip-flops, and clearing it again returns to the calibrated map without a new search. A calibration
once started runs to its end whatever BYPASS does.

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
no clock once D low has been latched. The outputs carry the code-0 current throughout. Each
comparison is decided twice, first with group A on CALA and then with group B on CALA. A decision d
reads "the CALA side is larger". A is greater on (1, 0), B is greater on (0, 1), and any other pair
is a tie, which counts as not greater. The search ranks the 36 cells, trims five, and folds the kept
31 four times.

cal_sequencer runs each decision in 100 cycles of the 100 MHz clock, with the times below counted
from the clock edge at which CA, CB and EN select the pair. Before the first decision it clocks the
ranking state into the drivers on four pulses, lowers CKEN on a falling edge, and lowers PD 0.515 us
ahead, because the comparator mirror gate takes about 0.4 us to settle after power-up. Pass 3 of the
function bench drives the transistor comparator with the same times. The dead-cell case releases
reset after 200 ns, not 400 ns, and still leaves no error, so the sequencer's reset holds twice the
time that the recovery from a dead cell needs.

.. list-table::
   :header-rows: 1

   * - Time
     - Event
   * - 0
     - CA, CB and EN select the pair, CMPRST holds the integrating node, CHOP is low
   * - 400 ns
     - CMPRST falls and the difference current starts to integrate
   * - 525 ns to 775 ns
     - CHOP high swaps the two mirror devices for the middle half of the integration
   * - 900 ns
     - CMPCLK rises, the StrongARM latch fires and the SR latch sets Q
   * - 930 ns
     - cal_sequencer takes Q as the decision
   * - 960 ns
     - CMPCLK falls, Q holds until the next decision sets it
   * - 1000 ns
     - the next pair is selected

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

The figures below come from one clean-clone CI run, `signoff run` on each configuration in
signoff/, of the circuits, benches and configurations in this revision. In the converter benches the MSB array is the netlist extracted from its
layout, with wiring capacitance, and every other block is its transistor schematic with junction
areas and the estimated wires and ground network of dac_core. The bias bench alone uses the array's
schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - full_scale (mA)
     - 1.8432 to 2.2528
     - 2.047
     - 2.045
     - 2.052
   * - cmp_unit and cmp_group, 10 samples
     - 1
     - 1
     - 1
     - 1
   * - cmp_noise_unit (nA), estimate from .noise
     - 166.6
     - 20.9
     - 22.5
     - 19.6
   * - cmp_noise_group (nA), estimate from .noise
     - 666.6
     - 57.7
     - 62.2
     - 54.1
   * - settle (ns), worst of -40 C and 85 C
     - 8
     - 1.09
     - 1.43
     - 0.93
   * - glitch (pV s), worst of -40 C and 85 C
     - 1.5
     - 0.24
     - 0.34
     - 0.17
   * - power (mW)
     - 10
     - 6.57
     - not run
     - not run
   * - agreement (LSB), 2 samples
     - 0.25
     - 0.036 and 0.071
     - 0.074 and 0.080
     - 0.078 and 0.060
   * - cmp_pairs, 2 samples
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - lsb_gain (%)
     - -0.1 to 0.1
     - -0.018
     - -0.096
     - 0.080
   * - row_ground_spread (uV)
     - 500
     - 36
     - 36
     - 36
   * - comparator margins, mirror, cascode, follower, chopper (mV), worst of 10 samples
     - 50
     - 148, 204, 303, 81
     - 210, 383, 70, 86
     - 84, 54, 529, 55
   * - dead_cell errors
     - 0
     - 0
     - 0
     - 0

The comparator bench of the same run measured input offsets from -74 nA to 74 nA at one unit (36 nA
to 39 nA rms at each corner) and from -109 nA to 141 nA at eight units (38 nA to 60 nA rms), against
design targets of 50 nA and 200 nA sigma. Its offset search moves in steps of 7.8 nA at one unit and
31 nA at eight. In pass 3 of the function bench the four firm pairs of each run were single units
measured 494 nA to 665 nA apart on the calibration lines, and every one was decided correctly. The
logic bench ran 303 cases, 243 searches and 60 code maps of 64 codes, with no failure.

signoff/dac_msb_array.toml found no DRC error in the kit's KLayout deck or in Magic's full rules, an
LVS match of 312 devices, and a full-scale current of 2.048 mA to 2.051 mA from 32 extracted cells
alone at the three corners. The planted faults were each caught: the crossed calibration routing by
LVS, the cascode gates on VBN by full_scale and the fold pairing by the logic bench.

Crossed corners
---------------

signoff/crossings.toml runs the short benches at six corners that cross process, supply,
temperature and passives. Every row was met in the same CI run, with the worst figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
   * - ss_hot_low
     - ss, 1.71 V, 85 C, nominal
   * - ff_cold_high
     - ff, 1.89 V, -40 C, nominal
   * - ff_hot_low
     - ff, 1.71 V, 85 C, nominal
   * - ss_cold_high
     - ss, 1.89 V, -40 C, nominal
   * - ff_hot_passive_high
     - ff, 1.89 V, 85 C, resistors and capacitors high
   * - ss_cold_passive_low
     - ss, 1.71 V, -40 C, resistors and capacitors low

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst over the crossings
   * - full_scale (mA)
     - 1.8432 to 2.2528
     - 2.045 (ss_cold_passive_low)
   * - cmp_unit and cmp_group, 2 samples
     - 1
     - 1
   * - cmp_noise_unit and cmp_noise_group (nA)
     - 166.6 and 666.6
     - 22.7 and 63.0 (ss_cold_high)
   * - settle (ns)
     - 8
     - 1.08 (ss_cold_passive_low)
   * - glitch (pV s)
     - 1.5
     - 0.42 (ss_hot_low)
   * - lsb_gain (%)
     - -0.1 to 0.1
     - -0.096 (ss_cold_passive_low)
   * - comparator margins, mirror, cascode, follower, chopper (mV)
     - 50
     - 68 (ff_hot_low), 55, 74 and 55 (ff_hot_passive_high, ss_cold_passive_low)
   * - bias replica margin (V)
     - 0.05
     - 0.121 (ss_hot_low)

Before the comparator was resized, its margins failed at every crossing, the chopper drop at all
six, the mirror at ff_hot_low (-58 mV) and the follower sink at ss_cold_passive_low (-26 mV). The
other blocks met their rows at every crossing before and after.

Simulation cost
---------------

The time of each bench in that run is given below, summed over its runs from the moment each deck
was written to the end of its last file, while up to eight runs shared eight cores. The function
bench prints the CPU time of each pass, 2.0 min to 2.5 min for pass 1, 7.7 min to 8.4 min for pass
1b, 6.2 min to 6.8 min for pass 2 and 3.6 min to 4.2 min for pass 3 in that run.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Summed time
     - Longest run
   * - dac
     - function
     - 6
     - 124.9 min
     - 21.8 min
   * - dac
     - comparator
     - 30
     - 118.3 min
     - 4.6 min
   * - dac
     - settle
     - 6
     - 22.1 min
     - 3.9 min
   * - dac
     - dead_cell
     - 3
     - 6.8 min
     - 2.4 min
   * - dac
     - power
     - 1
     - 4.8 min
     - 4.8 min
   * - dac
     - full_scale
     - 3
     - 2.7 min
     - 1.0 min
   * - dac
     - bias
     - 3
     - 2.7 min
     - 0.9 min
   * - dac
     - comparator_noise
     - 3
     - 1.7 min
     - 0.6 min
   * - dac
     - logic
     - 1
     - 0.6 min
     - 0.6 min
   * - crossings
     - comparator
     - 12
     - 29.6 min
     - 4.5 min
   * - crossings
     - settle
     - 6
     - 18.5 min
     - 3.3 min
   * - crossings
     - full_scale
     - 6
     - 5.3 min
     - 1.0 min
   * - crossings
     - comparator_noise
     - 6
     - 3.7 min
     - 1.7 min
   * - crossings
     - bias
     - 6
     - 2.2 min
     - 0.5 min
   * - dac_msb_array
     - msb_array
     - 3
     - 0.1 min
     - 0.1 min

The configurations took 8.1 min (crossings), 41 min (dac, with its two planted faults) and 1 min
(dac_msb_array, with DRC, LVS, extraction and its fault), and the whole CI run 50.7 minutes on eight
cores, over the 30 minutes aimed at. The summed time of all runs is about 345 min. A comparator run
that took about 4 min with eight runs sharing the machine took 3.1 min of CPU with two runs on an
idle machine, so the whole run needs about 270 CPU minutes, and on two cores it would take about
135 minutes, over the 120 allowed. A run on two cores was not made. Fourteen of the 22 decisions of
each comparator run belong to its offset search, which no row judges, and the settle runs of the
crossings add about 15 CPU minutes, so those two are the first places to cut.
