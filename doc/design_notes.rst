Design notes
============

Each entry records a design or bench failure met while building the converter, with its cause and
the fix that was kept.

Code map in the simulator
-------------------------

The first function bench passed the whole map and all outputs of code_map through d_cosim as one
119-bit input vector and one 77-bit output vector. ngspice stalled at the first clock edge. A probe
with a plain pass-through module showed that Icarus under d_cosim drops every bit above 32 of a port,
so the wrapper carried the map in 27-bit slices and the outputs in 18-bit slices.

Under d_cosim the registers of code_map are unknown at the operating point, so every cell started
disabled, and readings taken 0.5 us after the load were still 0.5% high and falling. Any XSPICE
device also makes ngspice lower trtol to 1. Pass 2 now runs code_map in Icarus first, on the pass's
own clock edges, and drives its outputs into the converter as PWL sources with 100 ps edges through
500 ohm, which hold the first state from time zero. The pass costs 40% less, and a pytest test
checks that the replay gives the outputs of the model.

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

Pass 3 wrote PWL times with four digits, so past 10 us each 100 ps edge fell onto its step, ngspice
only warned, and one decision at ff_hot was settled by the solver (the cmp_pairs miss of the first
cut). Times are now written at twelve digits, the writer refuses times that do not strictly
increase, and any ngspice warning fails the pass.

Pass 1 read each cell on OUTP at reltol 1e-4, which put the pair differences of pass 3 up to 280 nA
away from what the calibration lines carry. It now reads the cells two at a time on CALA and CALB
with the comparator in reset, at reltol 1e-5, within 15 nA of pass 1b. Pass 3 started with empty
calibration lines, and its first line readings drifted by up to 85 nA over 1.5 us, so the first pair
now sits on the lines from time zero.

A faster function bench held each pass 1b reading 111 ns and rested only 0.5 us before the first
reading. At tt the model still agreed within 0.09 LSB, but at ss_cold the summed cells came out
170 ppm low and the agreement grew with the code to 0.18 LSB at code 1023. The 2.5 us rest alone
brought it to 0.16 LSB, and reading pass 1b 150 ns to 200 ns after each step, as pass 2 does, to
0.07 LSB.

The operating point leaves each driver's master latch wherever Newton lands, and in pass 1b it put
every cell on OUTP. The first clock edge then swung the whole array and kicked VBC by 2.9 mV, which
still showed 54 uV after 200 ns, and the 2.5 us rest was waiting this out. Every pass now gives each
master latch a nodeset at the level that its data source holds from time zero. VBN, VBC and VBNL then
stay within 15 uV of their final values from the first point, which is the solver's own scatter, and
the rest is 0.5 us. Pass 1 fell from 2182 to 1700 points. The agreement came to 0.072 and 0.096 LSB
at tt, against 0.036 and 0.071 LSB with the long rest, inside the run-to-run scatter of about
0.1 LSB, and to 0.049 and 0.055 LSB at ss_cold.

Holding pass 1b for 121 ns and pass 2 for 171 ns as well would have cut their points by a further
fifth, but at ss_cold the pass 1b cells read 84 ppm to 120 ppm low on average and the agreement grew
to 0.13 and 0.20 LSB, so both holds stay at 221 ns. A truncation tolerance of 20 in place of 7 cut
the points of pass 2 by a fifth and moved its readings by up to 0.09 LSB, so it was not kept.

The settle deck also started with its latches at random and spent 100 ns before its first step.
With a nodeset at code 511 the first step comes after three clock cycles and the run ends at 120 ns
in place of 190 ns. At tt the settling came to 1.091 ns and 1.039 ns and the glitch to 0.220 pV s
and 0.250 pV s at -40 C and 85 C, against 1.091 ns, 1.038 ns, 0.222 pV s and 0.238 pV s with the
long start.

Driver size
-----------

The driver uses a two-phase local clock and clocked master keepers, and the 41 drivers hold most of
the devices of the whole circuit. A 24-transistor version with one local clock inverter, always-on
keepers and NOR output gates was tried to cut simulation time. With keepers 1 um long, three MSB
drivers and one LSB driver of one mismatch sample stuck with their slave node near 0.79 V, because
the keeper held it against the master through the slave gate. With 4 um keepers the drivers
switched, but the softly held slave node let the clock edges reach the switch gates, and the output
glitched by 100 uV at every edge, which broke the 8 ns settling. A clocked slave keeper still left
90 uV glitches when the wider slave gate opened, so the clocked 32-transistor driver was kept.

Mid-scale carry glitch
----------------------

The 32-transistor driver fed its two switch paths from the slave node S1 and from its inverter Q,
one gate apart. An incoming cell therefore reached OUTP about 40 ps before an outgoing cell left it,
and the 511 to 512 step glitched by -165 LSB peak and -8.3 pV s at tt (-124 to -331 LSB and -5.5 to
-15.5 pV s over the three corners). The slave now has two equal transmission gates, one for each
path, held by a weak cross-coupled pair, so S1 and SQ change together.

Both slave gates were first driven from the master node M2 and from its inverter. Pulling S1 through
its gate loaded M2, which moved the input of the other path's inverter, and at -40 C the outgoing
cells still handed over their current 25 ps after the incoming ones (2.7 pV s). Each slave gate now
has an inverter of its own, and the skew of a two-cell deck fell to about 1 ps. The 36-transistor
driver brought the glitch at tt to 0.22 pV s at -40 C and 0.24 pV s at 85 C.

CI time
-------

The resized comparator bench costs 3.1 CPU minutes a run, about twice the first cut's, and the
crossed corners add about 60 minutes of run time. The whole CI run took 50.7 minutes on eight cores
and needs about 270 CPU minutes, which would take about 135 minutes on two, over the 120 allowed.
Fourteen of the 22 decisions of each comparator run belonged to its offset search, which no row
judges, so the search left the comparator bench, which now decides the four checks at each size and
reads the margins and the headroom. A run at tt took 65 s of CPU on an idle machine, of which 18 s
is parsing the kit's models.

Drawn MSB array
---------------

The array is drawn as 52 cells of 12.0 um by 14.8 um on the 8 by 7 grid, inside a ring of 38 dummy
cells, 157.2 um by 133.2 um in all. The device generators draw each transistor kind once, without a
guard ring. Every cell has a p-tap on AVSS, the substrate net, and no tap on its row rail, because
the extraction joins every net that taps the substrate.

Each row rail is a met4 stripe 9 um wide across the array, fed at both ends, with two via stacks
down to each source. With 64 uA in every cell the rail drop stays between 45 uV and 73 uV in the
rows of eight cells and between 46 uV and 61 uV in the rows of six, and the stacks add 82 uV to every
source alike. The worst source difference between two cells at full current is 28 uV, against the
0.5 mV allowed, and a cell ranked alone sits at most 60 uV away from its row in operation. The mean
source resistance seen from each row, 0.356 ohm for rows 0 and 6 and 0.282 ohm for the others, is
the row resistor of dac_ground, because the extraction holds capacitance only.

The output and calibration tracks inside the array are met2 0.32 um wide with met3 straps, about
1.3 ohm seen by OUTP at full scale and under 3 ohm on CALA at eight units. dac_core's line resistors
hold these values together with the route beyond the array.

Current arrays and bias
-----------------------

LSB units of 1 um by 12 um ran near 0.5 V of overdrive and sat in triode, which gave a gain error of
-1.2% and a spread of 0.7% between bits. Units of 2 um by 10 um at about 0.25 V of overdrive fixed
both.

A 1/2 diode for VBC left the MSB source device only 10 mV above saturation. A 0.7/2 diode raised the
margin by about 0.1 V at every corner.

The plain lvt replica mirror ran its output drain 0.2 V to 0.45 V away from its diode and gave a
ratio error of -0.26% at tt and -0.5% at ss_cold. Wide-swing cascodes on both sides fixed the drain
voltages. A cascode of W/L 256 then pushed the mirror units into triode at ff_hot, and cascodes of
W/L 1000 with 160/11 units brought the ratio within 0.09% at every corner.

A shared short cascode on LSB bit 0 had a different threshold from the wider ones and cost that
bit 0.3%. Every LSB unit now has its own identical cascode.

ngspice could not solve the wide-swing diode loops of the bias from a zero start at -40 C and fell
back to gmin stepping at every operating point. A nodeset on the reference, the replica gate and
IREP inside dac_bias brings each operating point down to about 19 iterations.

The LSB diode and the unit replica XMR1 first sat on the bias ground, which carries about 212 uA
through 1 ohm, while the LSB units and the MSB cells sat on their own grounds. That is about -0.15%
of LSB gain error, and 0.8% for each millivolt between the grounds, which a bias bench with every
ground on node 0 could not see. dac_bias now takes the MSB and LSB array grounds on the sense pins
AVSSM and AVSSL, which carry no other current, and the bias bench uses dac_core's ground network.
Its LSB gain error is -0.016% at tt, -0.095% at ss_cold and +0.082% at ff_hot.

Comparator
----------

A fixed cascode bias from a standard-threshold diode put the mirror cascodes in triode at ff and
85 C with 64 uA, where the lvt gate drive is only 0.36 V, and the unit offset reached 340 nA. No
fixed bias holds both 64 uA and 512 uA at that corner, so an nfet follower on CALA now drives the
cascode gates about 0.78 V below CALA, and VBPC sets the follower's 8 uA sink.

With 14 kohm loads and 10 um2 inputs the preamp gain was 4, which left 98 nA of unit offset from the
latch. Loads of 28 kohm and lvt inputs of 20 um2 raise the gain to between 7 and 10.

StrongARM kickback pulled the preamp outputs down by 0.38 V at the clock and flipped decisions near
the threshold. A 0.2 pF MIM capacitor on each preamp output fixed it.

A NAND set-reset latch loaded the StrongARM outputs unequally depending on its state, about 10 mV of
latch offset. Equal inverters on both outputs and a symmetric NOR latch replaced it.

With a fixed 8 uA the cascode follower kept its gate-source voltage while the cascodes needed more
with the cell current, so at eight units its sink collapsed at ss_cold and mirror M1 fell 33 mV into
triode at ff_hot. The follower's current now follows the mirror current through a sixteenth-size copy
of the mirror device, and the cascodes are wide and short. Four cascode instances at L 0.35 lost about
40% of the charge on CALB at each CHOP swap and tripled the offset, so two folded instances at L 0.3
are used. A wide chopper pfet moved the ff_hot offset from 40 nA to 200 nA, and with a wider nfet as
well it gave three dead-cell errors at ff_hot, so only the lvt nfet side of the chopper is wide.

The resized cascodes lowered the integrator gain to 19 mV to 24 mV for 500 nA, so the 20 um2 preamp
inputs set most of the comparator offset, whose sigma at eight units reached 135 nA at ff_hot. Inputs
of 80 um2 at the same W/L brought it to 63 nA.

In the ngspice control language ">" redirects output, so a comparison written with it wrote a file
and corrupted the decoded answers. The decks use "gt".

The headroom sweep fell back to gmin stepping at every point under signoff's compatibility mode. A
slow transient ramp of the line ammeter replaced the sweep.

Search logic
------------

Yosys's slang front end rejected a loop variable named cell, which is a reserved word of
SystemVerilog configurations, so it was renamed.

Writing the ranked order with a variable index added about 400 cells. Writing each entry through a
comparison with its own index gave 3311 cells.

In Icarus 13, $isunknown over a concatenation of known outputs returned 1, so the bench now tests
each output on its own. $readmemh into a fixed array could not reject a garbled transcript line, so
the bench reads the transcript line by line and the runner checks that every case ran.

With the FOLD read registered, a pre-layout estimate of dac_digital at ss_100C_1v60 still missed
100 MHz by 0.1 ns to 1.9 ns, depending on the mapping, on the insertion into order. The position
compared with every index, the priority of the search states and the enable of 216 order bits fell
in one cycle. The insertion now runs one cycle after the place is found, from position masks
registered every cycle, the binary-search step is registered before it addresses order, and a fold
walks an address counter of its own. The estimate then gave 0.96 ns of slack. The first comparison
after each insertion now reaches the sequencer one cycle after the 100-cycle slot and starts 10 ns
late, about 0.6 us over a calibration.

Written as a loop of bit assignments in its clocked block, code_map cost Icarus 18 s for 40,000
clock cycles, about one calibration of dac_digital, and the position masks of the search written
the same way nearly tripled the logic bench. Continuous assignments for each cell or position and
one vector register take 0.4 s for the same cycles.

Icarus compared a string against the items of a case statement as vectors of the widest item and
reported an operand width mismatch, so the bench chooses its scenario with if and else.

Pass 3 on the sequencer
-----------------------

Pass 3 drove the comparator pins from PWL sources that the bench wrote on the sequencer's intended
timing. It now runs rtl/cal_sequencer.sv and code_map in d_cosim through tb/cal_sequencer_cosim.sv,
which asks for each firm pair in both orders as cal_search does and records every pin edge and each
answer the sequencer read. The bench takes those answers, checks each against Q at the same moment,
and reads each pair on the lines in the 100 ns before the release that the record gives.

d_cosim holds every output at zero through the operating point, which would have started the
comparator out of reset and powered with the clock gated. The wrapper sends CKEN, CMPRST and PD
inverted and d_inverter gates restore them, so the operating point is the reset state of the logic
with every cell disabled. The sequencer enables all 36 cells at the first clock edge, which kicks VBN
by 31 mV and VBC by 0.3 V. Both settle to the solver's scatter in about 1.5 us, while the sequencer
rests 0.5 us before its first decision, so the first reading of a run sees VBN a few tenths of a
millivolt high.
The bench raises the first request at once, as cal_search does, and so decides on the chip's timing.

Each time ngspice rejects a step that d_cosim has already run Icarus to, the Icarus shim prints a
time reversal error and d_cosim reports that XSPICE time is behind. Both came only during the six
clock pulses at the start, by up to 1.9 ns, and the bench accepts them below 5 ns and fails on any
other message.

Any XSPICE device lowers trtol from 7 to 1, and set xtrtol=7 restores it. In sample 2 at tt each
order then read up to 24 nA from its value at reltol 3e-6, against 11 nA for the PWL pass, in the
same direction for both orders, so each pair's difference moved by 5.7 nA at most. At 3e-6 the two
passes gave pair differences within 2.2 nA of each other.

At tt the pass took 4220 and 4211 accepted points and 330 and 299 CPU-s for the two samples, against
3734 and 3727 points and 259 and 266 CPU-s for the PWL pass. The extra points come from six driver
clock pulses in place of one, the enable of every cell out of reset, and a rejected step at each
output edge of d_cosim. Every pair was decided as before, with margins of 42.1 nA and 150.3 nA
against 33.9 nA and 148.9 nA.
