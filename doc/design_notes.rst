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

With those settings the agreement at ss_cold moved between 0.05 and 0.17 LSB as the step ceiling
of pass 2 went from 2 ns to 4 ns and 12 ns, and the staircase readings moved by up to 280 nA in
either direction.
The cause was ngspice's device bypass, which keeps a device's last current while its terminal
voltages move less than the tolerances, so the cells kept slightly stale currents while the bias
lines settled. It was also the cause of the 100 ppm scatter put down to reltol 1e-5 above. Without
bypass the pass 2 readings at 4 ns and 12 ns ceilings agree within 2 nA, reltol 1e-5 reads within
10 nA of 3e-6, and the agreement of ss_cold sample 1 came to 0.02 LSB. An iteration costs about a
fifth more without bypass, but with the 12 ns ceiling and reltol 1e-5 pass 2 took 359 s against
449 s for the old settings on the same machine. Gear integration with bypass took pass 2 from 5070
to 6121 points and was not kept.

With the scatter gone the tail of a step shows plainly. After 16 cells switch at ss_cold the output
sits 87 nA above its final value 5 ns after the latch edge, 17 nA at 60 ns and 4 nA at 100 ns.
Passes 1b and 2 now hold each code 121 ns and read it 50 ns to 100 ns after its latch edge, within
12 nA of a reading 100 ns later, and the agreement of ss_cold sample 1 was 0.027 LSB. Passes 1 and
3 read the calibration lines, which moved by up to 38 nA and 46 nA at a 12 ns ceiling with or
without bypass, so they keep bypass and the 4 ns ceiling.

The settle deck also started with its latches at random and spent 100 ns before its first step.
With a nodeset at code 511 the first step comes after three clock cycles and the run ends at 120 ns
in place of 190 ns. At tt the settling came to 1.091 ns and 1.039 ns and the glitch to 0.220 pV s
and 0.250 pV s at -40 C and 85 C, against 1.091 ns, 1.038 ns, 0.222 pV s and 0.238 pV s with the
long start.

The settle deck now latches its first step at 17.55 ns, one clock period after the first code, as
the model bench's settle deck does, and ends at 96.5 ns, which still holds the final window of the
second step. At tt the accepted points fell from 1727 to 1384 and the CPU time of a run from about
158 s to 132 s. Without device bypass the figures at -40 C moved by at most 0.5 ps and 0.007 pV s
(1.0943 ns and 0.194 pV s against 1.0945 ns and 0.189 pV s at tt, 1.2384 ns and 0.217 pV s against
1.2386 ns and 0.213 pV s at ss_cold, 0.9131 ns and 0.124 pV s against 0.9135 ns and 0.117 pV s at
ff_hot). With bypass, as the deck runs, the glitch moved by up to 0.05 pV s, the scatter that bypass
already gives.

The nodesets of the driver latches hold only where Newton converges from them. At 85 C it does,
and the run starts at code 511. At -40 C the first attempt fails at every corner, gmin stepping
drops the nodesets, every master starts low and the first falling edge latches 511 at 7.55 ns. The
operating point then takes about 700 iterations and 36 s of a 158 s run at tt. Each nodeset makes
ngspice search every circuit node at each iteration that applies it, and nodesets on M1 alone cut
that to 20 s, but at 85 C Newton then failed as well and the run started at code 0, so both nodes
keep theirs. Newton converged in 54 iterations only with nodesets on the comparator and the bias
together, about a hundred nodes, which cost more than they saved, and an .ic on M1 of each latch
held code 511 at -40 C but took 115 s.

The function passes met the same fallback in 7 of the 12 passes of tt, ss_cold and ff_hot sample 1
in the CI run of commit 4a5f3a7. Each of them starts with every data input low, which is also where
gmin stepping leaves the masters, so every pass started in its first state either way.

A step ceiling of 0.2 ns or none in place of 0.1 ns cut the points of a run to 1217 or 878, but
moved the settling at tt and -40 C from 1.091 ns to 1.106 ns and 1.113 ns, away from the 1.055 ns of
a run at 20 ps without bypass, because the band exit is read between points up to the ceiling
apart. The ceiling stays at 0.1 ns.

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

With the offset search gone, the driver latches started at their first level and the settle deck
shortened, the CI run of commit b6470cc still took 64.7 minutes on eight cores and 287 CPU minutes,
but up to six simulation and flow processes outside CI shared the machine for most of it, and the
comparator runs took about three times their CPU time on an idle machine. The function bench,
about 21 to 25 CPU minutes a run under that load, is now the largest part, and its passes are held
by reading accuracy at ss_cold rather than by idle rest. A run on two cores has not been made.

The CI run of commit 64d973a, with nothing else on the machine, took 43.9 minutes on eight cores
and 288 CPU minutes. The function bench took 154 of the 287 summed minutes, with pass 3 about a
minute longer than before because the sequencer rests 1.5 us and clocks the ranking state in six
pulses. At 288 CPU minutes two cores would need about 144 minutes, so CI time is still open.

In that run the six function runs started 8 to 10 minutes into dac.toml and ran 26 minutes each,
and for their last 17 minutes two of the eight cores stood idle, while crossings.toml had run
alone for 4.8 minutes before it. The other configurations now run beside dac.toml on a quarter of
the cores, and each configuration's log is printed once all have ended.

The CI run of commit 4a5f3a7, with passes 1b and 2 read without bypass and the configurations side
by side, took 36.3 minutes on eight cores. Its function runs counted 19.0 to 20.4 CPU minutes each
by their own prints and ran 22 to 23 minutes, starting 10 to 13 minutes into dac.toml after its 30
comparator runs. The same commit held to two cores with taskset took 90.2 minutes and 177 CPU
minutes, with every figure in values.csv the same, and its function runs counted 13.6 to 15.1 CPU
minutes. Eight runs of about 1.8 GB each share one 8 MB cache and the memory, and a run on eight
cores costs 1.35 to 1.45 times its CPU time on two, so at this CPU time the eight-core run cannot
take much less than 31 minutes. The comparator runs that come before the function runs in the rows' order and pass 3 are
the next places to cut.

The CI run of commit 826e526, with the passes below, took 28.5 minutes on eight cores and 201 CPU
minutes. The six function runs again started 9.8 to 12.0 minutes into dac.toml, after the 30
comparator runs, and each now ran 13.5 to 14.7 minutes. The summed time of all runs fell from 296 to
237 minutes, of which the function bench gave 46 and the comparator deck 4. Every row kept its
verdict. The agreement and the firm pairs of pass 3 moved, because the search now ranks the cells
on pass 1 readings without the ringing described below.

Line readings of passes 1 and 3
-------------------------------

At a 12 ns step ceiling the line readings of passes 1 and 3 had moved by up to 38 nA and 46 nA, so
both passes kept 4 ns. The records show two causes, both in the solver.

Rcala_wire and Rcalb_wire (5 ohm) with Ccala_wire and Ccalb_wire (300 fF) settle in 1.5 ps. The
trapezoidal rule leaves such a node ringing from one point to the next with almost no decay, so in
the reading windows of tt sample 1 at 4 ns the wire currents alternated by up to 2.2 uA peak to peak
in pass 1 and 7.6 uA in pass 3 (1.7 uA and 5.9 uA at ss_cold sample 1). The mean of two neighbouring
points is still the mean current over their step, because the rule integrates each capacitor's charge
exactly, but the window average interpolates between the points around each end of the window and
takes in part of the alternation there. Read as the mean over whole steps, the same records put the
line currents up to 20 nA (pass 1) and 74 nA (pass 3) away from the bench's readings at tt, and 16 nA
and 8 nA at ss_cold sample 1. The printed pair differences carried up to 10.8 nA of it. Pair 1 of
tt sample 1 read 545.4 nA, and 534.6 nA over whole steps.

Device bypass moved both lines of a pass 1 pair together. Read over whole steps, pass 1 at 12 ns and
at 4 ns differed by up to 14.0 nA with bypass and by 0.01 nA without it, while the difference of the
two lines moved by 0.1 nA at most. The 4 ns runs with bypass sat 5.2 nA and 8.8 nA away from runs
without it in the two tt samples, and 10.8 nA and 13.4 nA in the two ss_cold samples.

The attempts on pass 1 of tt sample 1 were compared with a run without bypass at 4 ns and reltol
1e-5, read over whole steps. Without bypass the plain rule at 25 ns and 50 ns took 2895 and 2691
transient iterations against 5876 and read within 0.05 nA over whole steps. Gear at 25 ns and 50 ns
took 3294 and 3151 and read within 0.08 nA through the bench's own window average, which the ringing
no longer reaches. xmu 0.45 at 50 ns took 2749 and read 2.5 nA away, because a window then held two
or three points before the ringing had died, and xmu 0.45 and 0.4 at 25 ns took 2942 and 2914 and
read within 0.36 nA and 0.05 nA. With xmu 0.4 at 25 ns, reltol 3e-5 and 1e-4 took 2341 and 2049
iterations and read within 0.06 nA and 0.17 nA. With bypass, xmu 0.45 at 4 ns moved both lines by
up to 45 nA against the plain rule with bypass, so bypass stays off in pass 1.

In pass 3 the mean over whole steps failed at a 50 ns ceiling. The last step of a window ran past the
release, where the ringing stopped, and one difference moved by 145 nA. Gear at 25 ns cut the
iterations only from 18332 to 16423, with 826 rejected points against 571. At ceilings of 25 ns and
50 ns Icarus ran up to 7.3 ns and 19.7 ns ahead of ngspice at the sequencer's edges, because a
rejected step over an edge of d_cosim takes the analog time back by up to the step. The bench accepts
5 ns, so pass 3 keeps its 4 ns ceiling. At 4 ns with xmu 0.4 and bypass, reltol 3e-5 and 1e-4 took
13316 and 11573 iterations, and every order's difference stayed within 0.15 nA and 0.65 nA of the
run without bypass, with the same answers. Bypass moved the two lines of each order together by up
to 97 nA and 132 nA. Reltol 1e-4 was not kept, because the model bench's comparator decks showed that
bypass at 1e-4 scatters a decision by about 10 nA at one unit.

Pass 1 now runs without bypass with xmu 0.4, a 25 ns ceiling and reltol 3e-5. Pass 3 keeps bypass
and the 4 ns ceiling and runs with xmu 0.4 and reltol 3e-5. Both keep the bench's window average.
The former and the new settings ran side by side on a machine shared with other work. The table
gives their CPU seconds from rusage and the largest change read over whole steps, for pass 1 against
a run without bypass at 4 ns and reltol 1e-5, and for pass 3 against the difference of each order
in the former record.

.. list-table::
   :header-rows: 1

   * - Run
     - Pass 1 CPU (s)
     - Pass 1 reading (nA)
     - Pass 3 CPU (s)
     - Pass 3 difference (nA)
   * - tt sample 1
     - 94.2 to 53.8
     - 0.06
     - 342.8 to 262.6
     - 0.15
   * - ss_cold sample 1
     - 112.5 to 67.5
     - 0.05
     - 334.6 to 256.1
     - 0.33

The transient iterations fell from 5876 to 2341 and from 6001 to 2417 in pass 1, and from 18332 to
13316 and from 18412 to 13491 in pass 3. A second pair at tt sample 1 took 93.9 s and 53.4 s for
pass 1 and 323.3 s and 242.2 s for pass 3. Pass 1 therefore costs 40% to 43% less and pass 3 23%
to 25% less, short of the third aimed at, and about 2250 of the points of pass 3 still come from the
4 ns ceiling. In the second samples of tt and ss_cold, run without the former settings beside
them, pass 1 read within 0.06 nA and 0.05 nA and pass 3 within 0.10 nA and 0.26 nA on the same
terms. The former pass 3 records serve as reference,
because bypass leaves their differences within 0.05 nA of a run without it.

On the same pairs every pass 3 answer stayed as it was, and no pass 3 log held a time reversal above
1.7 ns. Against the readings that the former settings printed, the pass 1 readings move by up to
25 nA and the pair differences by up to 10.6 nA in the four samples, which is the error that those
readings carried.

A run of the bench at tt on both samples met its rows. The new pass 1 readings changed the map of
the search in both samples, so pass 3 judged other firm pairs, and as the bench takes the firm pairs
nearest the floor, the smallest pair margin came to 1.9 nA in both against 45.4 nA and 145.5 nA. The
agreement came to 0.026 and 0.048 LSB against 0.027 and 0.048 LSB. The bench printed 66.8 s and
73.0 s for pass 1 and 239.4 s and 235.1 s for pass 3 on the shared machine, against 80.5 s, 89.5 s,
251.0 s and 252.7 s with the former settings on an idle one.

Passes 1b and 2 ring as well on OUTP, whose 50 ohm load and 2 pF settle in 100 ps. Their
readings over whole steps lie within 2.2 nA and 8.9 nA of the window averages, against currents of
64 uA and up to 2 mA, and both passes were left as they are.

Breakpoints at the logic's edges in pass 3
------------------------------------------

Pass 3 of tt sample 1 at the settings above held 3826 accepted points, of which 2259 were steps at
the 4 ns ceiling. The first 0.4 us took 425 points and the first 1.6 us 739, most of them after the
twelve edges of the clock pin in the first 60 ns. In the 30 ns after each edge of a decision the run
took about 28 points at the selection, 23 at the release, 41 at each CHOP edge, 24 and 23 at the two
latch edges and 28 at the reset, and 1643 points after 1.6 us lay more than 30 ns from any edge.

The time reversals come from d_cosim. When an accepted step ends more than d_cosim's 100 ps delay
after an edge of the logic, d_cosim sets a breakpoint just after the edge and ngspice redoes the
step, and when the shorter step fails as well, the analog time falls behind Icarus. In the runs
below at the 4 ns ceiling every reversal lay at an edge of the clock pin, up to 1.66 ns at tt and
1.39 ns at ss_cold. The sequencer's timing does not depend on its answers, and the runs below
recorded the same pin edges as the preview, so the bench now runs the wrapper alone in Icarus before
the pass (tb/cal_sequencer_preview.sv) and gives ngspice a PWL source into its own resistor with a
corner 50 ps after each time at which an output of the logic moves. Each such step ends within the
delay, so d_cosim sends the output at once and redoes no step over an edge. A moved edge of the
logic that the preview did not give would fall back to the former behaviour, and the bench's
reversal check would still fail it beyond 5 ns.

Each run below was started by hand with ngspice -b from a copy of the pass 3 folder, two at a time
on the shared machine, and read through finish_pass_three, except the tt reference, which is the
pass 3 folder of a bench run whose print gave 263.3 s of CPU. The analysis times come from rusage in
each log. The change is the largest change of the eight differences against the reference at 4 ns
without marks.

.. list-table::
   :header-rows: 1

   * - Run
     - Ceiling (ns)
     - Transient iterations
     - Accepted points
     - Analysis time (s)
     - Largest reversal
     - Change (nA)
   * - tt sample 1, reference
     - 4
     - 13264
     - 3826
     - 254.3
     - 1.66 ns
     -
   * - tt sample 1, marks
     - 12
     - 9541
     - 2278
     - 167.1
     - none
     - 0.21
   * - tt sample 1, marks
     - 25
     - 9096
     - 1960
     - 161.7
     - none
     - 0.22
   * - ss_cold sample 1, reference
     - 4
     - 13491
     - 3775
     - 239.8
     - 1.39 ns
     -
   * - ss_cold sample 1, marks
     - 12
     - 9854
     - 2253
     - 171.0
     - none
     - 0.27

Every answer stayed the same in the three runs with marks. /usr/bin/time gave 177.7 s and 171.1 s of
CPU for the two tt runs with marks, and 246.7 s and 179.9 s for the two ss_cold runs. With marks at
12 ns the first 1.6 us took 443 points and 807 steps were longer than 4 ns. A 25 ns ceiling took 445
fewer iterations at tt, 3% of the reference, and would leave four points in a 100 ns reading window,
so pass 3 now runs with the marks and a 12 ns ceiling. Gear in place of xmu was not tried on pass 3,
and the ss_cold reference is the former ss_cold sample 1 folder rerun at the present settings.

A run of the bench at tt on both samples with the marks and the 12 ns ceiling met its rows and
printed 167.2 s and 172.9 s for pass 3, against 263.3 s and 264.5 s in the run before it on the same
shared machine, 36% and 35% less. Sample 1 took the same 9541 iterations as the run by hand. Sample
2 took 9889 transient iterations against 13297, every answer stayed the same, no log held a time
reversal, and the largest change of a difference was 0.58 nA. Its smallest pair margin came to 2.2
nA against 1.9 nA, and the agreement came out as before.

Cost of the comparator decks
----------------------------

A comparator run at tt spends about 5 s reading the netlist, 70% of its time in the eight
decisions and most of the rest in 19 operating points of about 1.5 s each, of which 0.7 s is
Sparse reordering the matrix at the start of every analysis. Each decision takes about 150
accepted points, and about 105 of them fall within a few nanoseconds of the release, the two
CHOP edges and the latch clock, so the step ceiling and the stop time bear on few of them.

The first operating point only read the supply, which .csparam now gives the control script,
and the operating point of each size in order 1 is the first chop phase of the margins, so a
run takes 16 analyses in place of 19 and the dead-cell case 3 in place of 4. Every decision,
record and margin came out identical at tt, ss_cold and ff_hot in samples 1 and 10, and the
saving is about 5% of a run.

KLU in place of Sparse took each operating point from about 1.4 s to 0.35 s and each
one-unit decision from about 8 s to 4 s. At eight units Newton stopped converging after the
release, up to 27 iterations a point, and one decision took 8,500 iterations and 64 s against
650 iterations and 8 s. The levels of Q at the read moved by up to 4 mV and the lowest CALA by
90 uV. With pivrel at 0.1 the eight-unit decisions converged again, but each operating point
took about 250 iterations and the run was no faster. ngspice's KLU has a relative pivot
tolerance only, so the decks keep Sparse.

A step ceiling of 100 ns in place of 20 ns cut the accepted points of a comparator run by 7%
and its iterations by 4%, and moved the low levels of Q by 3 uV and the lowest CALA by 10 uV.
In the dead-cell case it cut the points by 7% and moved X - G by up to 75 uV. Both decks kept
20 ns then, and the next section gives the later measurements.

Cost of the signoff decks
-------------------------

Each deck below was run by hand with ngspice 45 from a folder of `signoff sim` at tt, with the
corner's header edited for ss_cold and ff_hot, in sample 1 where the row is sampled. A run
folder's deck ends with signoff's own .param lines, and the last .param wins, so a corner run
by hand must change vdd there as well as in the header. Other simulations shared the machine
throughout, and the same comparator run at tt took between 84 s and 102 s of CPU. The
comparator's CPU figures below come from pairs of runs started together, the others from runs
two at a time in one queue, and the counts that `rusage all` gives are the firmer measure.

Each size's headroom ramp of the comparator deck now runs first. Its first point is the
operating point in reset in order 1, which gives the margins of the first chop phase and the
order-1 difference, so the two operating points that gave only these are gone. This alone left
every decision, margin and headroom file identical at tt and saved 1% to 3% of a run. The step
ceiling of a decision went from 20 ns to 100 ns, and a ceiling of 530 ns gave the same points, so
truncation error sets every step below 100 ns. This alone cut the iterations of a run by 4% at tt.
Together the two changes took a run from 16 analyses, 5776 iterations and 1348 accepted points
to 14, 5471 and 1250 at tt, from 5970 to 5624 iterations at ss_cold and from 5467 to 5203 at
ff_hot. At all three corners every answer stayed the same, q_v moved by at most 22 uV, diff_a
not at all, the lowest CALA by at most 20 uV, and the margins, the headroom files and the
figures of comparator_post came out identical. The preamp difference just before each CHOP edge and at the
latch clock moved by at most 0.8 mV. `signoff sim` of the new deck at tt gave the same figures
in both samples. Each change on its own stays under 5% of a run, and both are kept together.

.. list-table::
   :header-rows: 1

   * - Deck and change
     - Corner
     - CPU before (s)
     - CPU after (s)
     - Kept
   * - comparator, ramp first and 100 ns ceiling
     - tt, ss_cold, ff_hot
     - 102.0, 95.3, 80.3
     - 95.4, 88.0, 75.5
     - yes
   * - dead cell, 100 ns ceiling
     - tt, ss_cold, ff_hot
     - 103.6, 89.7, 101.5
     - 90.2, 98.1, 98.9
     - no
   * - full scale, stopped after 50 ns
     - tt, ss_cold, ff_hot
     - 42.6, 38.1, 38.1
     - 35.5, 31.5, 34.3
     - no
   * - settle at -40 C, 0.2 ns ceiling
     - tt
     - 122.1
     - 97.6
     - no

A truncation tolerance of 14 in place of 7 cut the comparator's iterations by 11% at tt, but moved
a q_v by 26.9 mV, the preamp difference at the latch by up to 4.2 mV and the lowest CALA by
0.15 mV, which changed margin_unit_v from 0.5316 V to 0.5317 V. Taking every second point of the
1 us headroom records moved the knee by 0.2 mV to 0.8 mV at the three corners, so the headroom
ramps keep their 1 us step.

In the dead-cell case a 100 ns ceiling cut the iterations by 3.7%, 4.4% and 3.3% at tt, ss_cold
and ff_hot and moved X - G by at most 94 uV. At ss_cold, though, the Q of the first dead-cell
decision read 2.9 uV against 13.6 mV, because the deck reads Q at the first point after 730 ns and
a longer step moves that point. The case keeps 20 ns.

The power deck's average from 50 ns is not periodic. From one 250 ns record at each corner, an
average ending at 170 ns gave a power 0.0018 mW below the full average at tt and 0.0237 mW below
it at ss_cold, and one ending at 210 ns still 0.0117 mW below at ss_cold, where the output share
rises through the whole run. The deck keeps 250 ns. A run took 308 s of CPU at tt and 304 s at
ss_cold.

The full-scale deck was stopped just after 50 ns and read from 40 ns to 50 ns. A stop keeps the
steps of the 60 ns run, where a shorter stop time changes ngspice's first step and, with device
bypass, moved the readings of the early clock periods at tt by up to 1 uA. The stop cut the
iterations by 15% at tt, 15% at ss_cold and 13% at ff_hot, and moved ifs by +0.11 uA, +0.82 uA and
-0.33 uA. At ss_cold the five clock periods from 10 ns read 2.04577, 2.04615, 2.04630, 2.04601 and
2.04515 mA, so a period's reading scatters by about 1 uA and the deck keeps its 60 ns.

A step ceiling of 0.2 ns in the settle deck at tt and -40 C cut the accepted points from 1384 to
973 and the iterations from 6415 to 5190, but moved the settling from 1.0912 ns to 1.1122 ns and the
glitch from 0.1834 pV s to 0.2297 pV s, so the deck keeps 0.1 ns. In that run the operating point
fell back to dynamic gmin stepping and took 706 iterations, 23 s of the 113 s of analysis.
The bias deck was not tried.

Cost of passes 1b and 2
-----------------------

At tt sample 1 on an idle machine pass 1b took 265 s and pass 2 238 s of CPU by the bench's own
prints. Pass 2 made 3269 time points, 549 of them rejected, and 14499 iterations, and ngspice gave
165 s of its 217 s of transient to loading the matrix. Its record holds about 82 accepted points for
each code, 22 in the first 0.5 ns after the rising clock edge, 34 in the first 1 ns after the
falling edge and 7 in the last 90 ns of the hold, where the 12 ns ceiling sets the step. Each PWL
corner restarts the step at a tenth of the 100 ps edge, so each edge takes four points before the
drivers move. Every logic source that holds one level is already written as a constant.

The same record shows i(vmeasp) alternating from one 12 ns point to the next through every hold. At
code 165 of tt sample 1 it reads 327.1114, 327.2040, 327.1072 and 327.1998 uA at four points 50 ns
to 100 ns after the latch edge. This is the trapezoidal rule on the 100 ps pole of the 2 pF pad
behind 50 ohm, which at a 12 ns step hands each error on with a factor of about -0.97. The ringing
reached 249 nA in pass 2 of tt sample 1 and 292 nA at ss_cold sample 1, and up to 90 nA in pass 1b.
The window average of four or five points keeps part of it. Against the same record with each point
replaced by half itself and a quarter of each neighbour, which cancels an alternation, the pass 2
readings of the bench were off by up to 9.0 nA at tt sample 1 (code 528), 8.1 nA at ss_cold sample
1, and 2.5 nA and 3.2 nA in sample 2, and the pass 1b readings by up to 2.4 nA. Reruns of both
passes of sample 1 with xmu 0.45, which damps the ringing and leaves the truncation as it is, read
within 0.51 nA of the filtered records at tt and 0.65 nA at ss_cold, and the bench's readings lay up
to 9.1 nA and 7.8 nA from them. With the reruns' readings the agreement came to 0.03225 and 0.03131
LSB against the bench's 0.02676 and 0.02673, so the ringing alone moves the agreement by about 0.005
LSB. The agreement sums the error of 31 cells and five bits, and at tt sample 2 the bench's pass 1b
cells read about 1 nA high each against idle, so the agreement of 0.04844 LSB there comes to 0.02922
LSB from the filtered records. These comparisons leave out the last reading of each record, whose
window ends one point before the record does, where the filter cannot see both neighbours.

With the trapezoidal rule, trtol 50 in place of 7 cut the first 12 codes of pass 2 at tt sample 1
from 1299 to 907 time points, but the ringing grew to 9 uA and the readings moved by up to 174 nA,
0.088 LSB. That is the size of the 0.09 LSB that trtol 20 gave with bypass in the earlier trial,
which suggests that figure came from the same ringing. trtol 20 with bypass was not rerun. The
settings below were each run over the first 12 codes of pass 2 at tt sample 1 and compared with the
filtered record. The ringing is half the largest step between neighbouring points inside a reading
window. CPU seconds were taken from rusage on a machine shared with other runs and include about 25
s of parsing and operating point.

.. list-table::
   :header-rows: 1

   * - Rule
     - Time points
     - Iterations
     - CPU (s)
     - Ringing (nA)
     - Largest change (nA)
   * - trapezoidal, trtol 7 (the bench)
     - 1299
     - 5693
     - 141
     - 228
     - 4.2
   * - trapezoidal, trtol 50
     - 907
     - 4411
     - 113
     - 9035
     - 169
   * - xmu 0.45, trtol 7
     - 1297
     - 5540
     - 136
     - 9
     - 0.4
   * - xmu 0.45, trtol 30
     - 949
     - 4354
     - 107
     - 171
     - 7.4
   * - xmu 0.4, trtol 30
     - 950
     - 4226
     - 118
     - 8
     - 0.9
   * - xmu 0.4, trtol 30, 16 ns ceiling
     - 918
     - 4153
     - 115
     - 8
     - 1.1
   * - xmu 0.4, trtol 50
     - 903
     - 4106
     - 115
     - 33
     - 2.8
   * - xmu 0.4, trtol 100
     - 756
     - 3516
     - 100
     - 213
     - 13.0
   * - xmu 0.3, trtol 50
     - 879
     - 3844
     - 111
     - 1
     - 0.6
   * - xmu 0.3, trtol 100
     - 768
     - 3511
     - 101
     - 1
     - 0.6
   * - xmu 0.3, trtol 300
     - 666
     - 3011
     - 92
     - 9
     - 1.0
   * - xmu 0.2, trtol 50
     - 873
     - 3716
     - 105
     - 1
     - 0.7
   * - Gear, trtol 30
     - 1131
     - 4750
     - 130
     - 1
     - 0.4

A 16 ns ceiling saved under three points a code. Full runs of both passes with xmu 0.3 at trtol 100
cut the iterations at tt sample 1 from 16423 to 10005 in pass 1b and from 14499 to 8830 in pass 2,
but at ss_cold sample 1 each cell of pass 1b read 0.11 nA to 0.45 nA more against idle than with xmu
0.45 at trtol 7, and over 31 cells and five bits the agreement came to 0.03461 LSB against 0.03131.
An xmu below 0.5 mixes in the backward Euler rule, which is consistent with a slow tail that decays
too slowly. xmu 0.4 at trtol 30 still rang by 60 nA in pass 1b at ss_cold, so xmu was dropped.

Gear's second-order rule damps the pad's ringing at once and stays second order. On the first 11
cells of pass 1b at ss_cold sample 1, trtol 100 and 300 both read within 0.18 nA of xmu 0.45 at
trtol 7 with 880 and 755 time points against 1324, and trtol 300 read the first 12 codes of pass 2
within 0.62 nA of it. Full runs with Gear at trtol 100 gave the figures below, each beside a rerun
of the bench's settings on the same shared machine where one was made.

.. list-table::
   :header-rows: 1

   * - Run
     - Pass
     - CPU (s)
     - Iterations
     - Largest change (nA)
   * - tt sample 1
     - 1b
     - 363 to 263
     - 16423 to 11302
     - 0.8
   * - tt sample 1
     - 2
     - 313 to 241
     - 14499 to 10022
     - 9.1
   * - ss_cold sample 1
     - 1b
     - 386 to 252
     - 17310 to 11099
     - 2.2
   * - ss_cold sample 1
     - 2
     - 320 to 228
     - 15496 to 9888
     - 7.8
   * - tt sample 2
     - 1b
     - 258 to 258
     - 16482 to 11803
     - 2.2
   * - tt sample 2
     - 2
     - 232 to 216
     - 14387 to 10370
     - 2.2
   * - ss_cold sample 2
     - 1b
     - 326 to 233
     - 16215 to 11592
     - 2.4
   * - ss_cold sample 2
     - 2
     - 336 to 221
     - 14607 to 10324
     - 2.9

The runs of tt sample 1 went side by side, two at a time, and together took 503 s against 676 s, 26%
less. The bench's figures for sample 2 are its own prints, on an idle machine at tt and beside other
runs at ss_cold, and the ss_cold sample 1 runs were made at different times, so only the iterations
compare closely there. The largest change is against the bench's readings. The agreement went from
0.02676 to 0.03026 LSB at tt sample 1, 0.02673 to 0.03227 at ss_cold sample 1, 0.04844 to 0.03054 at
tt sample 2 and 0.01975 to 0.03355 at ss_cold sample 2. No run printed a warning.

Gear at trtol 100 cut the iterations of both passes by 28% to 36% and the accepted points a code of
pass 2 at tt sample 1 from 82 to 59, 15 in the first 0.5 ns after the rising edge and 19 in the
first 1 ns after the falling edge. Its readings came within 0.26 nA of the damped rerun in pass 1b
and 0.86 nA in pass 2 at tt sample 1, and within 0.18 nA and 1.2 nA at ss_cold sample 1, and its
agreement came within 0.002 LSB and 0.001 LSB of the reruns'.

Passes 1b and 2 now run Gear at trtol 100. Against the former readings of the bench this moved pass
2 by up to 9.1 nA at tt sample 1 and 7.8 nA at ss_cold sample 1 and the agreement by 0.0035 to 0.018
LSB, at the codes and cells where those readings carried the most ringing, and against the damped
reruns of the former settings by at most 1.2 nA and 0.002 LSB.

A deck that ran the steps of pass 1b and then those of pass 2 in one run, with Gear at trtol 100,
pass 1b's logic from the model and pass 2's from the RTL as before, read every value within 0.08 nA
of the two runs and gave the same agreement at tt and ss_cold sample 1. At tt it took 21010
iterations against 11302 and 10022, and 23 s outside the transient against 29 s and 25 s for the two
runs, which ran on a busier machine. At the joined run's 17.4 ms an iteration the two runs would
have taken about 418 s against its 389 s, 7% more. The bench's own code was not changed to join
them. The edge time of the logic and clock sources is shared with passes 1 and 3 and was left at 100
ps.

The bench now runs passes 1b and 2 as one staircase pass in the same way, in the folder staircase of
each run, with one parse, one operating point and one 0.5 us rest. The cells take code_map's
registers from the model and the staircase those of the RTL replay, and the bench prints
staircase_cpu_s in place of pass1b_cpu_s and pass2_cpu_s. In the bench's run at tt, made beside a
run of the former bench on eight cores at a load average of about eight, lsb_ua, full_scale_ratio,
pair_errors and agree_lsb came out equal to the printed digits in both samples, with agree_lsb at
0.02912 and 0.03005 LSB. The staircase read within 0.074 nA of the two separate runs, and the cell
readings within 0.00001 nA of pass 1b, because the run is the same as pass 1b up to the last of
them. staircase_cpu_s was 473.0 s and 475.9 s against 512.4 s and 500.2 s for the two passes, 7.7%
and 4.9% less. The transient took 20959 and 21810 iterations against 21274 and 22128, at 21.0 ms to
21.5 ms an iteration in every run, and the time outside the transient fell from 63.8 s to 34.4 s in
sample 1 and from 30.3 s to 18.3 s in sample 2. Pass 3, the same deck in both runs, took 249.1 s and
246.2 s against 283.4 s and 271.1 s, so the load alone moved a pass's CPU time by 10% to 14%.

Integration of the settle deck
------------------------------

The settle deck was run by hand with ngspice 45 from a folder of `signoff sim` at tt, with the
corner's header and the last .param line edited for ss_cold and ff_hot, and read by settle_post.py.
The reference is the same deck at a 0.02 ns ceiling without device bypass, which took 15990 to 16428
transient iterations a run and 321 s to 357 s of CPU in the five runs that were timed. At tt and -40
C Gear's rule at 0.02 ns read 1.0608 ns and 0.1417 pV s against the reference's 1.0557 ns and 0.1425
pV s, and the trapezoidal rule at 0.05 ns without bypass read 1.0868 ns and 0.1444 pV s. The table
gives the deck as it runs (trapezoidal rule, 0.1 ns ceiling, bypass) and Gear's rule at a 0.2 ns
ceiling without bypass beside the reference, with the CPU and transient iterations that `rusage all`
printed. All runs shared the machine with other simulations, two of them at a time, and none printed
a warning.

.. list-table::
   :header-rows: 1

   * - Run
     - Reference (ns, pV s)
     - Deck (ns, pV s)
     - Gear at 0.2 ns (ns, pV s)
     - Deck CPU (s), iterations
     - Gear CPU (s), iterations
   * - tt, -40 C
     - 1.0557, 0.1425
     - 1.0912, 0.1834
     - 1.0610, 0.1381
     - 118, 5709
     - 139, 4960
   * - tt, 85 C
     - 1.0497, 0.2321
     - 1.0390, 0.2341
     - 1.0509, 0.2274
     - 106, 5358
     - 106, 4665
   * - ss_cold, -40 C
     - 1.2559, 0.1899
     - 1.2343, 0.2036
     - 1.2588, 0.1766
     - 118, 5631
     - 140, 5317
   * - ss_cold, 85 C
     - 1.1751, 0.3072
     - 1.4325, 0.3799
     - 1.5617, 0.3305
     - 99, 5499
     - 118, 4825
   * - ff_hot, -40 C
     - 0.8993, 0.1165
     - 0.9173, 0.0991
     - 0.9081, 0.1355
     - 141, 5771
     - 141, 5125
   * - ff_hot, 85 C
     - 0.9235, 0.1898
     - 0.9262, 0.1844
     - 0.9370, 0.1763
     - 101, 5472
     - 103, 4652

From 0.5 ns to 2 ns after each latch edge at tt and -40 C, 45% to 77% of the points of the deck and
of the 0.05 ns run lay above and below the chord of their neighbours in turn, against 9% to 25% in
the reference and in Gear's runs. The 100 ps pole of the pads rings there under the trapezoidal
rule. With the truncation error of the longer steps it put the settling of the step from 512 to 511
0.036 ns and the glitch of the step up 0.041 pV s above the reference at tt and -40 C.

At ss_cold and 85 C the overshoot after the step up peaks at 85 uV in the reference, 15 uV inside
the 100 uV band. The deck lifts the peak to 102 uV and Gear at 0.2 ns to 123 uV, so the output
leaves the band again and the settling reads 1.4325 ns and 1.5617 ns against 1.1751 ns. Gear at 0.1
ns read 1.4958 ns and 0.3102 pV s there. The figure at that corner hangs on 15 uV of the overshoot,
and no setting tried there read it within 0.02 ns.

Gear at 0.2 ns took 6% to 15% fewer iterations than the deck, but without bypass an iteration cost
more, and the six runs took 747 s of CPU against 682 s for the deck. At tt and -40 C Gear at 0.1 ns
read 1.0523 ns and 0.1358 pV s in 5812 iterations, a 0.4 ns ceiling 1.0610 ns and 0.1370 pV s in
4543, and trtol 14 at 0.2 ns 1.0597 ns and 0.1479 pV s in 4464. Of these only Gear at 0.1 ns was run
elsewhere, at ss_cold and at ff_hot at 85 C, where it read 0.9283 ns and 0.1741 pV s in 5472
iterations at ff_hot. Gear with bypass was not tried, because bypass scatters the glitch by up to
0.05 pV s, and xmu was not tried.

No setting tried was both cheaper than the deck and within 0.02 ns and 0.02 pV s of the reference in
all six runs, so the deck keeps the trapezoidal rule, bypass and the 0.1 ns ceiling. Its figures lie
up to 0.036 ns and 0.041 pV s from the reference in five runs, and 0.257 ns and 0.073 pV s at
ss_cold and 85 C, against limits of 8 ns and 1.5 pV s. The model bench's settle deck writes its own
copy of the circuit and was neither changed nor run.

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
At ss_cold the first pair then read 18 nA to 21 nA away from the PWL pass, which had started from
a settled bias. cal_sequencer now rests 1.5 us (REST_CYCLES 150, its count widened to eight bits)
before its first decision, and pass 3 waits for it.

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

Error model bench
-----------------

The first comparator decks of the model bench kept ngspice's device bypass on, as the function
bench's passes do. Decisions repeated at one fixed difference then scattered. The preamp output at
the latch moved by up to 40 mV from one identical decision to the next at reltol 1e-3 and by 4 mV
at 1e-4, about 100 nA and 10 nA at one unit, and decisions near the threshold flipped at random.
With bypass off, eight repeated decisions at reltol 1e-3 gave the same preamp output to 10 uV, and
a bisection at 1e-3 read every preamp output within 16 uV (0.05 nA) of the same bisection at 1e-5.
The model bench's comparator and settle decks therefore run without bypass, the comparator at
reltol 1e-3. The settle bench's glitch impulse carries the same scatter. With bypass the short
settle deck gave 0.19 to 0.27 pV s as the step ceiling changed, and without it 0.235 pV s with or
without a ceiling. The comparator bench and its offset deck run with ngspice's defaults, which
leave bypass off.

The ensemble decks move their injections between decisions by stopping the transient. ngspice
sometimes passed a "stop when time = t" without stopping, and the control script, one stop
behind, then read the lines in the middle of an integration. Each stop is now "stop when time >
t", set one at a time and deleted once it has fired, and the readings that the figures use are
taken afterwards from the record at their exact times.

When a step of line current reached the lines, trapezoidal integration left a ringing of about
150 nA on the difference of the two lines for more than a microsecond, which stopped at the next
change of a source. The comparator decks set xmu to 0.45, which damps it.

The first operating point of every comparator deck needs gmin stepping. ngspice keeps the error
message of the failed first attempt and prints it when the transient is first stopped, so the
bench accepts that one line after a completed stepping and fails on any other warning.

Each kit transistor takes about 0.78 MB in ngspice, because every instance carries its own copy of
the model bins for its mismatch, and setting up a netlist costs about 3 ms a transistor. Twenty
copies of the drawn array with its bias and LSB array would take 11 GB. The LSB gain is therefore
read from twenty LSB bias paths, each a dac_bias and a dac_lsb_array on its own dac_ground and fed
with the replica current by an ideal source, so each reads its gain against its own replicas. The
replicas' share, the mean of 16 cells against the mean of 36, comes from sigma_u. At tt the paths
spread by 0.14% to 0.16% and the replicas add 0.16% to 0.18%, and the one drawn instance read an
LSB gain inside that spread.

Twenty comparators with 200 nodesets in one netlist made each Newton iteration of the operating
point about 20 times slower under KLU, so the comparator decks set no nodeset and let gmin
stepping find the operating point.

The comparator noise deck first balanced the integrating node by Newton steps on the trim current,
as the comparator noise bench does. With one comparator and only its own cells the node moved a
volt for a nA, every step railed it and the trim diverged. A bisection of 24 steps now balances it
to microvolts, and the estimates agree with the comparator noise bench's.

The preamp output at the latch is a straight line in the difference of the lines, 0.37 mV/nA at one
unit and 0.29 mV/nA at eight at tt, whose slope varies by 1% between comparators at one unit and by
5% at eight. The latch trip point on that line spreads by 7 mV to 9 mV between comparators, about 20
nA at one unit and 30 nA at eight, and sets as much of the offset as the preamp and the integration
do. Bounding each offset within 5 nA by decisions therefore takes seven decisions at one unit and
eight at eight, and the comparator decks take most of the bench's CPU time.

Comparator offset to 4 nA
-------------------------

benches/comparator_offset.sp is the offset search of the comparator bench, four checks in both
orders and then ten halvings of order-1 decisions at each size, which bound each offset within
1 nA at one unit and 3.9 nA at eight. No row runs it. `make comparator-offset` runs it at tt over
ten samples, two at a time, and took about 4 CPU minutes a sample. Each sample is one comparator
with the drawn array, and the ten gave these offsets.

.. list-table::
   :header-rows: 1

   * - Size
     - Mean (nA)
     - Sigma (nA)
     - Range (nA)
   * - one unit
     - -0.5, 95% interval -28 to 27
     - 38.6, 95% interval 27 to 71
     - -64 to 62
   * - eight units
     - 32.4, 95% interval 5 to 60
     - 38.4, 95% interval 26 to 70
     - -45 to 96

The model bench's twenty comparators at each size gave means and sigmas inside these intervals at
both tt samples. They gave means of 1.1 nA and 10.9 nA with sigmas of 29.0 nA and 29.8 nA at one
unit, and means of 30.6 nA and 54.8 nA with sigmas of 47.6 nA and 55.0 nA at eight, each offset
bounded within 4.1 nA by its decisions.

Cost of the model bench
-----------------------

One run of the model bench took 545 s to 562 s of CPU at tt, 611 s to 644 s at ss_cold and 659 s to
669 s at ff_hot, with two runs sharing a busy machine, against the 4 minutes aimed at. At tt the
comparator decks took 410 s to 423 s of it (135 s at one unit, 276 s to 288 s at eight), the settle
deck 84 s to 86 s, the static currents 28 s to 30 s, the noise deck 14 s to 15 s and the 1000 trials
7 s. A decision of twenty comparators costs about 16 s at one unit and 28 s at eight, nearly all of
it at the edges of reset, CHOP and the latch clock, and the bound of 5 nA needs seven or eight
decisions. Twenty comparators at each size within 5 nA therefore cannot fit in 4 minutes beside the
settle deck. Ten at each size would still take about 340 s in all, and a bound of 10 nA would save
about two decisions at each size.

CI would run the bench twelve times, six for the rows and six for the comparator fault, which is
about two CPU hours and would take CI past 120 minutes on two cores. The bench and its fault
therefore live in signoff/sweep/model.toml, which `make model-sweep` runs and CI does not, and
inl and dnl stay in signoff/pending until the offset method gets cheaper.

Planted comparator fault
------------------------

tests/faults/comparator_chop.patch ties the CHOP input of the chopper's buffer and phase gates to
AVSS inside dac_comparator, so the mirror devices keep their roles through the integration. In both
tt samples of the model bench with the patch, the offsets of the twenty comparators spread by 174 nA
to 183 nA at one unit and 557 nA to 757 nA at eight, against 29 nA to 30 nA and 48 nA to 55 nA with
chopping, and the error model gave INL of 0.63 LSB and 0.73 LSB and DNL of 0.94 LSB and 1.13 LSB,
so the inl row fails.

Mid-scale glitch with mismatch
------------------------------

The model bench's settle deck runs in each sample's mismatch, where the settle bench runs without
it. At ss_cold the 511 to 512 step glitched by -1.08 pV s and -0.55 pV s in the two samples, and the
step back by -0.33 pV s and -0.22 pV s, against 0.34 pV s from the settle bench at -40 C. A first
step 40 ns later, well clear of the first latched code, gave the same -1.07 pV s, so the glitch is
the drivers' mismatch and not the start of the deck. The error model takes the skew of both steps,
and the SFDR at ss_cold fell to 72.7 dBc and 78.0 dBc against 81.3 dBc and 81.6 dBc at tt.

Power of the logic
------------------

The power bench simulated dac_core alone, with the logic's outputs as sources, so no row counted
dac_digital, and the README gave dac_core's 6.57 mW as the converter's power. The bench now adds
dac_digital in the same conversion, from its netlist synthesised onto sky130_fd_sc_hd and run
through reset, calibration and 200 cycles of codes alternating 0 and 1023, with OpenSTA's
report_power on the recorded activity and the kit's tt Liberty. At commit 5600148 `signoff sim` of
the power bench at tt gave 14.57 mW against the 10 mW row, 6.57 mW of dac_core and 8.00 mW of
dac_digital. Its report put the logic in its registers and their clock tree:

.. code-block:: text

   Sequential           4.545114e-03 1.470392e-05 1.238699e-08 4.559830e-03  57.0%
   Clock                1.954864e-03 1.006157e-03 1.381756e-09 2.961023e-03  37.0%

All 1086 flip-flops took the 100 MHz clock while codes were converted, although 999 of them belong
to cal_search and cal_sequencer, which hold still once READY is high. The kit's integrated clock
gate sky130_fd_sc_hd__dlclkp_1 now gives those two blocks a calibration clock that runs in START,
CALIBRATE and RELEASE and stops in CONVERT. RELEASE ends only once the sequencer reports idle, so
both blocks sit in their idle state, where no register takes a new value, before the gate closes,
and a calibration starts on the first edge that the gate passes. The logic bench ran its 344 cases
with no failure and the reset test found no unknown output. The gate-level bench of the power
measurement checks every code of its window. logic_power then gave 1.19 mW for dac_digital at tt,
and the planted fault, whose gate decodes START in place of CONVERT, gave 8.01 mW on a patched copy.

The first estimate put a single clkbuf_16 on the clock pin. The gated net was then driven by the
clock gate alone, and with the gate held open the thousand calibration flip-flops saw slews far
beyond the Liberty's tables. OpenSTA gave them 1.93 mW of internal power against 4.55 mW on the
ungated clock, so a gate that never closed read 2.73 mW against 5.75 mW with no gate. A tree of
clkbuf_4 leaves for every 16 sinks under a clkbuf_16 root removed that, and gave 6.17 mW without
the gate and 1.04 mW with it. The flow's clock tree synthesis in the run below builds clkbuf_16
leaves of about ten sinks, so the estimate now builds the same, which gives the 8.00 mW and
1.19 mW above.

The flow was run once on the gated logic, `make flow` at commit c39789f outside CI, in 25.6 minutes
wall and 46 CPU minutes. The clock gate came through synthesis, clock tree synthesis built a tree of
109 buffers under the gate for its 999 sinks, and OpenSTA timed the gate's enable as a clock gating
check with 4.480 ns of setup slack at the slow corner. Setup still fails only at CKEN (-1.611 ns)
and CHOP (-1.203 ns), against -1.57 ns and -1.18 ns in the path report of commit 67f9e2f, because
both now leave flip-flops behind the gate's delay. Every path between the gated registers and the
others met, the worst by 3.879 ns of setup, 0.142 ns of hold and 0.084 ns of reset removal, and the
worst hold of the block fell from +0.090 ns to +0.037 ns, the removal check of reset_sync[0] from
RST_N at the slow corner.

The routed netlist of that run was simulated through the same bench and given to OpenROAD's
report_power with its own SPEF. In zero-delay simulation its registers raced the clock tree's
buffers and the calibration never ended, so the kit's unit delay of the registers was set to
100 ps, which the power bench now uses as well. The routed logic drew 1.69 mW against the
estimate's 1.19 mW. Its clock cells took 0.53 mW, among them six clkbuf_16 delay buffers that the
tree synthesis put on the ungated registers to match the latency behind the gate (0.13 mW). Its 153
output buffers took 0.27 mW and the 263 buffers that repair added 0.13 mW, and the routed wires load
every net more than the Liberty's wire load model does. With the routed logic the converter draws
8.26 mW at tt, inside the power row, and dac_digital stays inside its 2 mW.
