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

cal_search and cal_sequencer take their clock through the kit's integrated clock gate
sky130_fd_sc_hd__dlclkp_1, which is open in reset and calibration and closed in normal and bypass
operation. While codes are converted only code_map and the mode, reset and BYPASS registers take
CLK, 87 of the 1086 flip-flops of dac_digital. The two blocks are idle when the gate closes, and a
new calibration starts on the first edge that the gate passes again.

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
ranking state into the drivers on four pulses, lowers CKEN on a falling edge, and lowers PD 1.515 us
ahead. The comparator mirror gate needs about 0.4 us to settle after power-up, but enabling every
cell out of reset kicks VBN by 31 mV and VBC by 0.3 V, and the bias needs about 1.5 us. Pass 3 of
the function bench drives the transistor comparator with the same times. The dead-cell case releases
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

The figures below come from one clean-clone CI run of commit 7bbd55e, `signoff run` on each
configuration in signoff/. In the converter benches the MSB array is the netlist extracted from its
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
     - 0.23
     - 0.38
     - 0.18
   * - power of dac_core and dac_digital (mW)
     - 10
     - 7.76
     - not run
     - not run
   * - dac_digital_power (mW), OpenSTA estimate
     - 2
     - 1.19
     - not run
     - not run
   * - agreement (LSB), 2 samples
     - 0.25
     - 0.029 and 0.030
     - 0.032 and 0.033
     - 0.028 and 0.029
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
     - 148, 203, 303, 81
     - 210, 383, 70, 86
     - 84, 54, 529, 55
   * - dead_cell errors
     - 0
     - 0
     - 0
     - 0

The comparator bench no longer searches for the offset. The model bench measures it over twenty
comparators at each size (see Error model), and benches/comparator_offset.sp, run by `make
comparator-offset` at tt over ten samples, found sigmas of 38.6 nA at one unit and 38.4 nA at eight,
against design targets of 50 nA and 200 nA. In pass 3 of the function bench, which cal_sequencer
drives through d_cosim, every firm pair of the six runs was decided correctly, and the smallest
measured difference of each run lay 1.9 nA to 80.6 nA above its 500 nA floor. The logic bench ran 344 cases, 263 searches, 61 code
maps and 20 runs of dac_digital, with no failure, and the reset test found no unknown output.

signoff/dac_msb_array.toml found no DRC error in the kit's KLayout deck or in Magic's full rules, an
LVS match of 312 devices, and a full-scale current of 2.048 mA to 2.051 mA from 32 extracted cells
alone at the three corners. The planted faults were each caught: the crossed calibration routing by
LVS, the cascode gates on VBN by full_scale, the fold pairing by the logic bench, and the clock gate
enable that decodes START in place of CONVERT by dac_digital_power, which read 8.01 mW.

Area and power
--------------

The gate area of each block is the sum of W times L over its schematic's transistors, with the
MIM capacitor and poly resistor areas beside it, printed by `python3 layout/block_area.py`. Only
dac_msb_array is drawn, 157.2 um by 133.2 um (20,939 um2) with its dummies.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - Gate area (um2)
     - MIM (um2)
     - Poly resistor (um2)
   * - dac_msb_array, 36 cells and 16 replicas
     - 312
     - 1,214
     - 0
     - 0
   * - dac_lsb_array
     - 72
     - 637
     - 0
     - 0
   * - dac_driver, each of 41
     - 36
     - 4.5
     - 0
     - 0
   * - dac_clock
     - 10
     - 6.0
     - 0
     - 0
   * - dac_bias, with the replica mirror of about 29,900 um2
     - 113
     - 34,070
     - 0
     - 14
   * - dac_comparator, with its mirror of 8,000 um2
     - 95
     - 10,649
     - 2,700
     - 338

The power bench of the CI run of commit 7bbd55e splits the 7.76 mW at tt, with codes alternating
between 0 and 1023 at 100 MS/s, as below. dac_core's shares come from its supply currents on
transistors. dac_digital's share comes from OpenSTA's report_power with the tt Liberty, on its
netlist synthesised by Yosys and run through reset, calibration and 200 cycles of the same codes
in Icarus, with a clock tree of clkbuf_16 leaves of ten sinks, as the flow builds, and the
Liberty's wire load model. The replica cells and their mirror cost 24% of the power to make the LSB
gain follow the MSB unit (R25).

.. list-table::
   :header-rows: 1

   * - Share
     - Power at tt (mW)
   * - output current into the loads
     - 3.73
   * - replica cells on IREP
     - 1.84
   * - drivers, clock tree and logic inputs on DVDD
     - 0.59
   * - bias, LSB diode and the comparator powered down
     - 0.40
   * - dac_digital, registers
     - 0.45
   * - dac_digital, combinational cells and output ports
     - 0.48
   * - dac_digital, clock tree
     - 0.26
   * - total
     - 7.76

dac_core was planned at 7.9 mW, which leaves 2.1 mW of the power row, and the row dac_digital_power
holds the logic to 2 mW of it. While codes are converted only 87 flip-flops of dac_digital take the
clock, and the 999 of cal_search and cal_sequencer sit behind the closed clock gate. The routed
netlist of the flow run of commit c39789f, simulated through the same bench and given to OpenROAD
with its SPEF, drew 1.69 mW. Its clock tree carries six clkbuf_16 delay buffers that match the
latency behind the gate, its output buffers are larger, and its routed wires load every net more
than the wire load model does. With that figure the converter draws 8.26 mW at tt.

Error model
-----------

The model bench measures the parameters of the error model on transistors at each corner and
mismatch sample, with the MSB array extracted, and then runs 1000 trials of the search with a fixed
seed. Each trial draws new unit currents, a new LSB gain error and a new comparator offset from the
measured spread. It runs in no configuration and so outside CI, because one run takes about ten
CPU minutes. The figures below come from its runs at the three corners with two samples each, made
with `signoff sim` of the model bench before it left the configurations. Rows
inl and dnl are met at every corner, and so are the stretch rows inl_stretch and sfdr.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - inl_lsb, 99th percentile
     - 0.5 (stretch 0.3)
     - 0.203, 0.207
     - 0.23 to 0.25
     - 0.18 to 0.20
   * - dnl_lsb, 99th percentile
     - 0.5
     - 0.259, 0.260
     - 0.27 to 0.31
     - 0.24 to 0.29
   * - inl_uncal_lsb, fixed map
     - printed
     - 1.41, 1.62
     - 1.67 to 1.91
     - 1.26 to 1.46
   * - sfdr_dbc, 1st percentile
     - 62 (stretch)
     - 81.3, 81.6
     - 72.7 to 78.0
     - 79.4 to 81.6
   * - sigma_u (%)
     - model input
     - 0.53, 0.61
     - 0.62 to 0.72
     - 0.47 to 0.55
   * - LSB gain error, mean and sigma (%)
     - model input
     - -0.03 to 0.05, 0.23
     - -0.09 to 0.00, 0.27 to 0.28
     - 0.07 to 0.13, 0.20 to 0.21
   * - comparator offset at one unit, mean and sigma (nA), 20 comparators
     - model input
     - 1.1 to 10.9, 29.0 to 29.8
     - 1.6 to 8.5, 25.6 to 27.9
     - 9.4 to 19.3, 28.7 to 29.1
   * - comparator offset at eight units, mean and sigma (nA), 20 comparators
     - model input
     - 30.6 to 54.8, 47.6 to 55.0
     - -28 to -16, 28 to 32
     - 31 to 80, 82 to 108
   * - input noise at one and eight units (nA), estimate from .noise
     - model input
     - 20.7, 57.5
     - 22.2, 62
     - 19.5, 53.8
   * - settling (ns) and glitch (pV s) at the corner's temperature, with mismatch
     - model input
     - 1.01 to 1.02, 0.19 to 0.23
     - 1.27 to 1.40, 0.55 to 1.08
     - 0.87 to 0.90, 0.06 to 0.11

The plots below are regenerated by benches/plot_model.py from the figures that the model bench
printed for sample 1 at tt (commit b6470cc) and at ss_cold (the run before the move into
signoff/sweep), rerunning the same 1000 trials. The ff_hot run of the plots was stopped to leave
the machine to CI, so ff_hot is not plotted. `make model-plots` draws all three corners from the
model bench's logs in MODEL_LOGS. The typical trial is the one with the median INL after calibration at tt, shown with
the fixed map and calibrated, and its spectrum is that of the full-scale tone at 0.1002 of the
clock with each element's glitch.

.. image:: model_linearity.png

.. image:: model_histogram.png

.. image:: model_spectrum.png

With the planted fault that holds CHOP inactive, the same bench at tt found offset sigmas of 174 nA
to 183 nA at one unit and 557 nA to 757 nA at eight, and inl of 0.63 and 0.73 LSB, so the inl row
catches it. The fault was not run at ss_cold or ff_hot.

Logic flow
----------

`make flow` runs the kit's stock OpenROAD flow on dac_digital at 100 MHz, platform sky130hd, with
the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty of sky130_fd_sc_hd and a 5%
derate. The driver lines are constrained against the falling edge of CLK with the dac_clock delay
and the driver window that the driver_timing rows hold. Its run at commit c39789f, outside CI,
took 25.6 minutes and 46 CPU minutes on two threads. The die is 429.8 um square with 64,068 um2 of
cells. Clock tree synthesis built 109 buffers under the clock gate for the 999 flip-flops of
cal_search and cal_sequencer, and 9 for the 87 others on CLK, with 6 delay buffers ahead of them to
match the latency behind the gate.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - route (violations)
     - 0
     - 0
   * - setup_slack (ns), worst of slow and fast
     - at least 0
     - -1.611, missed at the slow corner
   * - hold_slack (ns), worst of slow and fast
     - at least 0
     - +0.037

The worst paths of each corner, from the path report of the routed block with its SPEF, are given
below. Setup fails only at CKEN and CHOP, whose falling-edge flip-flops carry an output delay
counted from the next rising edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Check
     - Worst endpoint
     - Slack (ns)
   * - slow
     - setup
     - CKEN, from sequencer.cken
     - -1.611
   * - slow
     - setup, registers
     - search.tag[122]
     - +1.745
   * - slow
     - hold
     - reset_sync[0] removal, from RST_N
     - +0.037
   * - slow
     - clock gate enable, setup
     - calibration_gate, from mode
     - +4.480
   * - fast
     - setup
     - CKEN, from sequencer.cken
     - -0.583
   * - fast
     - hold
     - conversion.en[24] removal, from reset_sync[1]
     - +0.069

.. image:: flow.png

The plot of the routed block is drawn by flow/image.py (`make flow-image`).

Crossed corners
---------------

signoff/crossings.toml runs the short benches at six corners that cross process, supply, temperature
and passives. Every row was met in the CI run of commit 7bbd55e, with the worst figures below.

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
     - 2.044 (ss_cold_passive_low)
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
     - 0.36 (ss_hot_low)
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

The time of each bench in the CI run of commit 7bbd55e is given below beside the CI run of commit
826e526, summed over its runs from the moment each deck was written to the end of its last file.
dac.toml ran on all eight cores and the other configurations beside it on two, so up to ten runs
shared eight cores, nothing else ran on the machine, and a run's time there is longer than its CPU
time. The planted faults run after every row and are not in the table.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Bench
     - Runs
     - Summed time, 7bbd55e
     - Longest run, 7bbd55e
     - Summed time, 826e526
     - Longest run, 826e526
   * - crossings
     - bias
     - 6
     - 3.0 min
     - 0.7 min
     - 2.8 min
     - 0.8 min
   * - crossings
     - comparator
     - 12
     - 15.6 min
     - 2.6 min
     - 13.8 min
     - 2.2 min
   * - crossings
     - comparator_noise
     - 6
     - 5.9 min
     - 3.0 min
     - 4.3 min
     - 1.8 min
   * - crossings
     - full_scale
     - 6
     - 7.0 min
     - 1.4 min
     - 5.9 min
     - 1.1 min
   * - crossings
     - settle
     - 6
     - 17.3 min
     - 3.3 min
     - 14.3 min
     - 2.7 min
   * - dac
     - bias
     - 3
     - 4.2 min
     - 1.6 min
     - 3.5 min
     - 1.2 min
   * - dac
     - comparator
     - 30
     - 76.9 min
     - 2.8 min
     - 65.9 min
     - 2.6 min
   * - dac
     - comparator_noise
     - 3
     - 3.1 min
     - 1.2 min
     - 2.7 min
     - 1.0 min
   * - dac
     - dead_cell
     - 3
     - 9.4 min
     - 3.5 min
     - 8.4 min
     - 3.1 min
   * - dac
     - driver_timing
     - 6
     - 2.4 min
     - 0.5 min
     - 2.1 min
     - 0.4 min
   * - dac
     - full_scale
     - 3
     - 4.2 min
     - 1.5 min
     - 3.4 min
     - 1.2 min
   * - dac
     - function
     - 6
     - 95.5 min
     - 16.3 min
     - 84.9 min
     - 14.7 min
   * - dac
     - logic
     - 1
     - 1.6 min
     - 1.6 min
     - 1.4 min
     - 1.4 min
   * - dac
     - logic_power
     - 1
     - 0.6 min
     - 0.6 min
     - not in that run
     - not in that run
   * - dac
     - power
     - 1
     - 7.8 min
     - 7.8 min
     - 6.1 min
     - 6.1 min
   * - dac
     - settle
     - 6
     - 19.0 min
     - 3.5 min
     - 16.9 min
     - 3.1 min
   * - dac_msb_array
     - msb_array
     - 3
     - 0.6 min
     - 0.3 min
     - 0.4 min
     - 0.2 min

The whole CI run of commit 7bbd55e took 33.2 minutes on eight cores and 227 CPU minutes, against
28.5 minutes and 201 CPU minutes for commit 826e526 and the 30 minutes aimed at. The power bench's
post and the bench logic_power, which synthesise and simulate dac_digital, took about half a
minute each, and the three planted faults 116 s. Every other bench ran the same decks as before and
took 7% to 37% longer. At tt sample 1 the function bench's transients took 32,841 iterations, as in
the run of commit 826e526, while it printed 88 s to 108 s for pass 1, 465 s to 520 s for the
staircase pass and 190 s to 207 s for pass 3, against 69 s to 94 s, 432 s to 490 s and 174 s to
194 s. The same work took more CPU time on the day of this run. The later CI run of commit
0a40724, which changes no bench and gave the same figures, took 27.2 minutes and 186 CPU minutes on
the same eight cores.

The CI run of commit 7bbd55e held to two cores with taskset, on a clean clone, took 88.8 minutes
and 174 CPU minutes and gave the same figures, against 90.2 minutes and 177 CPU minutes for commit
4a5f3a7. The model bench (about 10 CPU minutes a run, twelve runs with its fault) and the OpenROAD
flow (46 to 56 CPU minutes) run outside CI.
