Design notes
============

Each entry records a design or bench failure met while building the converter, with its cause and
the fix that was kept.

Code map in the simulator
-------------------------

The first function bench passed the whole map and all outputs of code_map through d_cosim as one
119-bit input vector and one 77-bit output vector. ngspice stalled at the first clock edge. A probe
with a plain pass-through module showed that Icarus under d_cosim drops every bit above 32 of a port.
The cosimulation wrapper now carries the map in four 27-bit slices and the outputs in 18-bit slices,
and d_cosim lists each port most significant bit first.

Values that d_source sets at time zero never reached d_cosim, so the stimulus file now starts with
every bit low and the first step begins at 60 ns.

Simulation time of the whole circuit
------------------------------------

A transient of the whole converter took five minutes for 20 ns. The print step of 20 ps also capped
the internal time step, so the run took a point every 20 ps. The passes now use a 1 ns print step
with a 4 ns ceiling and let truncation error set the step.

Once any XSPICE device is present ngspice lowers trtol to 1, and with abstol at 0.1 pA and the default
charge tolerance each clock edge took about 260 points. An absolute current tolerance of 1 pA, vntol of
1 uV and chgtol of 1 fC cut the points by three while keeping reltol at 1e-5, which still resolves a
64 uA cell to about 1 nA. KLU and device bypass cut the cost of each point by a further third.

The cost of a pass grows with clock edges, not with simulated time, so the function bench updates the
code once per 30 ns clock cycle and reads each level in the last 10 ns before the next capture. The
settle and power decks still clock the converter at 100 MHz.

Settling measurement
--------------------

The first settling script took any clock edge after which the output moved by ten LSB as a step. A
slow step then produced false steps at the edges that followed it, and the script reported no
settling at all. Steps are now keyed on the data line, each latched by the next falling clock edge.

Static readings of the function bench
-------------------------------------

The first function bench started each pass from an operating point with every cell disabled. The
bias filters then settled for microseconds and the pass 1 readings drifted from 70 uA down to 64 uA
across the steps. Each pass now starts in the state of its first step, clocks it in at once and rests
for 2.5 us before the first reading.

With a code held for 30 ns the staircase at code 1023 fell 0.1% (1.2 LSB) short of the summed
single-cell readings, while an operating point of the same arrays showed superposition within
17 ppm. The cells and their bias recover from a switching step with a tail of about 50 ns, so a
reading 20 ns after the step is still low. Holding each code for 150 ns brought the full-scale
ratio within 60 ppm.

Run-to-run scatter of the readings stays near 100 ppm of the output current with reltol at 1e-5,
because a bias line near 0.85 V is only solved to about 9 uV.

Driver size
-----------

The driver uses a two-phase local clock and clocked keepers, 32 transistors, and the 41 drivers
hold 70% of the devices of the whole circuit. A 24-transistor version with one local clock
inverter, always-on keepers and NOR output gates was tried to cut simulation time. With keepers
1 um long, three MSB drivers and one LSB driver of one mismatch sample stuck with their slave node
near 0.79 V, because the keeper held it against the master through the slave gate. With 4 um
keepers the drivers switched, but the softly held slave node let the clock edges reach the switch
gates, and the output glitched by 100 uV at every edge, which broke the 8 ns settling. A clocked
slave keeper still left 90 uV glitches when the wider slave gate opened. The 32-transistor driver,
whose glitches stay under 100 uV, was kept.
