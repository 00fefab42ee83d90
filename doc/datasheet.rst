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
off. The switch drivers cross high, so a cell is never left without a path while EN is high. An MSB
cell in group G(2^k) follows code bit 5+k and LSB bit k follows code bit k.

Before calibration the fixed map takes G16 from cells 0 to 15, G8 from 16 to 23, G4 from 24 to 27,
G2 from 28 and 29 and G1 from cell 30, and leaves cells 31 to 35 off. The cell numbers follow the
common-centroid grid of dac_msb_array.

Calibration
-----------

During calibration CKEN is low, every EN is low and CA and CB route the two groups under comparison
to CALA and CALB. Each comparison is decided twice, first with group A on CALA and then with group
B on CALA. A decision d reads "the CALA side is larger". A is greater on (1, 0), B is greater on
(0, 1), and any other pair is a tie, which counts as not greater. The search ranks the 36 cells,
trims five, and folds the kept 31 four times. It takes 174 to 207 comparisons in the logic bench's
trials.

The comparator decides one pair in 750 ns, with the times below counted from the moment CA and CB
select the pair. PD must fall at least 0.5 us before the first decision, because the mirror gate
takes about 0.4 us to settle after power-up. A comparison takes two decisions, so a search of 174
to 207 comparisons lasts 0.26 ms to 0.31 ms. The function bench holds reset for 400 ns and takes
1 us a decision.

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

RESULTS_SECTION
