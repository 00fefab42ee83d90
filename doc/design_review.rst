Design review
=============

The plan was reviewed before any circuit was drawn, by reading, hand calculation and a behavioural
run of the search. A second reading of the plan added cases R9 to R12. Each finding below was taken
into the design. The last column names the test or run that covers it, or the part that will bring
that test where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - A comparator that only meets the 500 nA and 2 uA consistency floors leaves the later folds to
       chance, because they rank groups that differ by a fraction of an LSB. At a unit sigma of 1% the
       search then gives about 1.9 LSB of DNL at the 99th percentile.
     - blocks inl, dnl
     - The floors bind the consistency rows only. The comparator chops its mirror and targets 50 nA
       offset sigma at one unit and 200 nA at eight. The function bench gives the model these targets.
     - The model bench prints the offset at one and eight units over twenty comparators, and
       benches/comparator_offset.sp (make comparator-offset) bisects it for each sample.
       tests/test_search.py runs the search at the floors and at the targets and shows DNL above and
       below 0.5 LSB. The model bench brings inl and dnl, outside CI for now.
   * - R2
     - pfet_01v8 needs about 1.22 V as a diode at 64 uA at ss and -40 C, which would leave CALA near
       0.2 V with eight cells and push the cells under test into triode.
     - blocks cmp_unit, cmp_group, cmp_pairs, dnl
     - Every PMOS mirror that carries cell current is pfet_01v8_lvt in the wide-swing connection.
     - The comparator bench prints the CALA margin at one and eight units. The bias bench prints the
       replica's drain margin.
   * - R3
     - A model with a fixed tie band calls a 300 nA pair a tie while the transistor comparator decides
       it, so cmp_pairs would fail on pairs that prove nothing.
     - blocks cmp_pairs
     - One comparator model lives in model/search.py. Pass 3 takes its four pairs only from firm
       decisions closest above the floors.
     - Pass 3 of the function bench. tests/test_measure.py checks that the pair picker drops a
       +300 nA pair.
   * - R4
     - Cell currents read one at a time see a different AVSS drop from the 31 conducting cells of
       the staircase, which costs 0.26 LSB at code 1023 with 0.1 ohm of shared ground.
     - blocks function_tt, agreement
     - The staircase pass reads every kept cell and LSB bit with the final cells conducting before
       its staircase, and the model predicts the staircase from those readings.
     - The function bench, with the 0.1 ohm array ground of dac_core, prints the ratio of code 1023
       to the summed cell currents.
   * - R5
     - Reading "equal answers give the order" on the raw latch output inverts the rule.
     - blocks inl, dnl
     - The rule is stated on decoded decisions. A is greater on (1, 0), B on (0, 1), and any other
       pair is a tie.
     - The logic bench runs the hand cases for +1 uA, -1 uA and a tie. tests/test_measure.py checks
       the decoder.
   * - R6
     - An LSB gain error capped at 0.5% sigma alone gives 0.40 LSB of DNL, and a small first-cut
       source device makes the unit sigma larger than planned.
     - blocks dnl at ss_cold
     - The LSB bias follows 16 replica cells through an lvt mirror, the LSB units are about 11 um2
       and the MSB source device about 12 um2, sized at ss_cold.
     - The bias bench prints the unit sigma and the LSB gain error. The model bench, outside CI,
       gave dnl of 0.27 to 0.31 LSB at ss_cold.
   * - R7
     - Pass 3 with every driver latch clocked costs up to 170 CPU minutes for six runs.
     - CI time
     - CKEN gates the driver clock during calibration and pass 3 holds the clock pin.
     - The CPU time of each bench is recorded in the datasheet.
   * - R8
     - A dead cell on the diode side lets the mirror's gate drift, and a short reset releases the
       next pair with a few microamperes of error.
     - margin
     - The comparator holds reset for the slew plus seven time constants of the built mirror.
     - tests/cases/comparator_dead_cell.sp, run at every corner by the dead_cell row, decides a
       +-500 nA pair after a cell with its gate grounded.
   * - R9
     - A systematic LSB gain error of 2% at ss_cold steps every 32-code boundary by 0.62 LSB, while
       model trials centred on zero gain error still pass dnl.
     - blocks dnl
     - The model bench measures the mean and sigma of the LSB gain error against the MSB unit over
       twenty LSB bias paths with dac_core's ground network, and every trial draws from them.
     - tests/test_model.py shows that a 2% mean LSB gain error fails dnl. The model bench runs
       outside CI in signoff/sweep/model.toml.
   * - R10
     - All model trials sharing the offset of one comparator sample let luck decide dnl.
     - blocks inl, dnl
     - The model bench measures the offsets of twenty comparators at each size at the corner and
       sample, and each trial draws its own offset from their mean and sigma.
     - tests/test_model.py checks that every trial draws its own offset. The model bench runs
       outside CI in signoff/sweep/model.toml (signoff/pending, model_bench).
   * - R11
     - With data launched and captured on the same clock edge, a carry step can mix old and new codes
       across the drivers for a whole cycle.
     - blocks function at speed
     - code_map launches on the rising edge of CLK and every dac_driver captures on the falling edge
       of the buffered clock, which leaves half a period of setup and hold.
     - The settle and power decks clock the drivers at 100 MHz. The driver_timing bench measures
       the dac_clock delay and the driver window at each corner at -40 C and 85 C, and its rows
       driver_clock_delay, driver_setup and driver_hold hold them inside the values from which
       flow/common.sdc constrains D, EN and L on the falling edge of CLK in the OpenROAD flow.
   * - R12
     - The user cannot tell when calibration ends and cannot select the fixed map.
     - interface
     - dac_digital has a BYPASS input and a READY output. RST_N clears every register at once, so
       every cell is off, the comparator is powered down and held in reset and READY is low. Its
       release starts a calibration, or with BYPASS high loads the fixed map and raises READY on
       the third clock edge. During a calibration CKEN and PD are low, CODE is ignored and the
       outputs carry the code-0 current, every cell not under comparison enabled with D low and L
       at zero. READY rises once the calibrated map is loaded, the calibration lines are released
       and the driver clock runs again, and CODE is converted at every rising edge at which READY
       is high. A second reset discards the map and calibrates again. BYPASS passes two flip-flops
       and from the third edge after a change swaps the fixed and the calibrated map with READY
       held high. BYPASS set during a calibration lets it end and then selects the fixed map.
       BYPASS cleared with no calibrated map held drops READY and calibrates.
     - Logic bench cases digital_calibrate_00 to digital_calibrate_07, digital_reset_ranking,
       digital_reset_integration, digital_reset_trim, digital_reset_fold,
       digital_second_calibration_a and digital_second_calibration_b, digital_bypass_at_reset_a
       and digital_bypass_at_reset_b, digital_bypass_during_calibration_a and
       digital_bypass_during_calibration_b, and the reset test cases reset_power_up and
       reset_after_run.

Review of the first cut
-----------------------

The first cut was read at its landing with the records of a clean-clone CI run. The findings below
were taken into the design. The last column names the test or run that covers each one.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R13
     - Pass 3 wrote PWL times with four digits. Past 10 us each 100 ps edge fell onto its step,
       ngspice only warned, and the solver settled the eighth decision at ff_hot sample 1, which
       was the cmp_pairs miss.
     - blocks cmp_pairs
     - Times are written at twelve digits, the writer refuses times that do not strictly increase,
       and a pass fails on any ngspice warning, on a read outside the record and on a read within
       5 ns of a latch edge.
     - tests/test_function.py checks the writer past 10 us and a read past the record. cmp_pairs
       at every corner and sample.
   * - R14
     - The pair differences of pass 3 came from pass 1 readings taken 20 ns to 30 ns after a step,
       about 64 nA low a unit, while the firm pairs sat 5 nA to 114 nA above the floor.
     - margin
     - Pass 3 reads the currents of CALA and CALB at the end of each reset, judges each answer
       against the sign of that difference and prints it with pair_margin_na.
     - Pass 3 of the function bench. tests/test_function.py checks the judging for both signs and
       counts a tie as an error.
   * - R15
     - While the comparator decided, every EN was low, so 1 to 16 cells conducted against 31 in
       operation, and a row rail's drop moved a ranked cell by up to 0.7%.
     - blocks inl
     - Every cell not under comparison stays enabled with D low and conducts into OUTN. The drawn
       row rails keep any two sources within 28 uV at full current, and dac_core carries each row
       as one resistor.
     - Pass 3 and the comparator benches run in that state. The rail calculation is in
       doc/design_notes.rst. The row_ground_spread row of the bias bench.
   * - R16
     - The LSB diode and the unit replica sensed the bias ground, 0.21 mV away from the array
       grounds, about -0.15% of LSB gain error that a bias bench on node 0 could not see.
     - margin, dnl
     - dac_bias takes the array grounds on the sense pins AVSSM and AVSSL, and the bias bench uses
       dac_core's ground network.
     - The lsb_gain row, -0.1% to 0.1% at every corner.
   * - R17
     - At eight units the comparator's follower sink, cascodes and chopper switches ran out of
       headroom at ss_cold, and mirror M1 sat at the edge of saturation at ff_hot. The consistency
       rows stayed green because the integrator kept its sign.
     - margin
     - The mirror, cascodes, follower and chopper are resized, and the comparator bench prints
       each margin.
     - Rows of the project's own hold each margin at 50 mV or more at every corner and at the
       crossed corners of signoff/crossings.toml.
   * - R18
     - The dead-cell case and the bias bench ran under no row, and the margins were only printed.
     - coverage
     - Rows of the project's own in signoff/dac.toml run them at every corner.
     - The dead_cell, lsb_gain, row_ground_spread and margin rows.
   * - R19
     - No test imported the function bench or model/transfer.py, so group_bit off by one left every
       test green.
     - coverage
     - Known-answer tests of the bench's own code, importing the real functions.
     - tests/test_function.py, where code 512 must turn on exactly the G16 cells, an inverted Q
       threshold and swapped decoding must fail, and a tie counts as a pair error.
   * - R20
     - The driver moved an incoming cell onto OUTP about 40 ps before an outgoing one left it, and
       the mid-scale carry glitched by -124 to -331 LSB peak and 5.5 to 15.5 pV s.
     - blocks sfdr
     - Each driver's two switch paths leave a slave of two equal gates, each fed by its own
       inverter, so incoming and outgoing cells hand over their current together.
     - The settle bench prints glitch_pvs, and the glitch row holds it at 1.5 pV s or less at every
       corner at -40 C and 85 C.
   * - R21
     - cal_search read start as a level and cleared group_map at each start. With start held
       high the map was right at cycle 8401, all zero at 8402, and the search repeated forever.
     - blocks the converter
     - cal_search acts on the rising edge of start. It builds the map in a working copy and loads
       group_map in one step when the search ends, so group_map keeps its last value throughout
       a search.
     - Logic bench cases start_held_0000 to start_held_0004, which hold start high for 300 cycles
       past done, and restart_0000 to restart_0004, which search again without a reset while the
       first map must hold. Every search case checks that group_map holds still until done.
   * - R22
     - code_map had no reset, so D, EN and L stayed unknown until the first clock edge.
     - blocks reset
     - code_map clears D, EN and L on an asynchronous active-low reset. dac_digital asserts its
       internal reset at once and releases it through two flip-flops on CLK.
     - The reset test of the logic bench, reset_power_up and reset_after_run, which count unknown
       output bits with RST_N low and CLK stopped for the reset row. Logic bench case
       code_map_reset.
   * - R23
     - A valid held three cycles or more was taken as the second answer too. Every comparison
       tied and the search ended on the uncalibrated all-tie map with no flag.
     - blocks inl, dnl
     - cal_search takes only the rising edge of cmp_valid. cal_sequencer holds valid for six
       cycles of every decision, so each calibration of the logic bench depends on the fix.
     - Logic bench cases valid3_0000 to valid3_0004 and valid10_0000 to valid10_0004, and every
       dac_digital case.
   * - R24
     - The FOLD path, a 36-to-1 read of order into 36 tag comparators, gave -0.19 ns of slack on
       sky130hd ss_100C_1v60 with no derate and about -0.7 ns with 5%. The stock platform also
       has no slow or fast Liberty unless SLOW_LIB_FILES and FAST_LIB_FILES are given.
     - blocks setup_slack
     - The order read is addressed by registers alone, the registered binary-search step, trim_low
       or a fold address counter, and lands in a register one cycle before its use. A fold
       position takes two cycles. An item goes into order one cycle after its place is found,
       from position masks registered every cycle. A pre-layout estimate (Yosys mapping,
       OpenROAD global placement and repair_design, ss_100C_1v60, no derate, 2 ns of input and
       output delay) gives 1.7 ns of setup slack at 100 MHz for cal_search alone and 0.96 ns for
       dac_digital, where the first-cut cal_search gives -5.8 ns in the same estimate. The slow
       and fast Liberty belong to the flow script.
     - make flow of dac_digital for setup_slack, which still missed by 1.53 ns at the slow corner, so
       this finding is open (signoff/pending, flow). Every search and dac_digital case of the
       logic bench checks the search bit for bit against model/search.py.
   * - R25
     - The calibration hardware is larger than the MSB gate area it saves. The lvt replica mirror
       of dac_bias (about 30,000 um2), the comparator mirror (8,000 um2) and its MIM (2,700 um2)
       add up to four to seven times the gate area that an MSB array matched by area alone would
       need (about 6,500 um2 at a sigma_u of 0.74%, 12,000 um2 at 1%), and the 16 replica cells
       draw 1.84 mW of dac_core's 6.57 mW at tt.
     - area and power, no row
     - Kept for this revision, because the replica makes the LSB gain follow the MSB unit at every
       corner with no trim (R9, R16). An LSB gain trim on the same comparator, with the LSB array
       and one dummy LSB against a kept unit, would remove the replica mirror, its 1.8 mW and most
       of its area. The datasheet gives the gate area of every block and the power split.
     - layout/block_area.py sums the gate, capacitor and resistor area of each block's schematic,
       with tests/test_block_area.py. The power bench prints the split at tt as p_output_mw,
       p_replica_mw, p_drivers_mw and p_bias_mw.
   * - R32
     - The power bench counted dac_core alone, while all 1086 flip-flops of dac_digital stayed
       clocked in conversion, 14.6 mW at tt in all.
     - blocks power
     - cal_search and cal_sequencer on a clock gated off in CONVERT
     - power, dac_digital_power, fault clock_gate_enable
