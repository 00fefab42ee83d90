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
     - The comparator bench prints the offset at one and eight units for each sample.
       tests/test_search.py runs the search at the floors and at the targets and shows DNL above and
       below 0.5 LSB. The model bench, not built yet, brings inl and dnl.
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
       pass 2, which costs 0.26 LSB at code 1023 with 0.1 ohm of shared ground.
     - blocks function_tt, agreement
     - Pass 1b reads every kept cell and LSB bit with the final cells conducting, and the model
       predicts pass 2 from those readings.
     - The function bench, with the 0.1 ohm array ground of dac_core, prints the ratio of code 1023
       to the summed pass 1b currents.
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
     - The bias bench prints the unit sigma and the LSB gain error. The model bench, not built yet,
       brings dnl at ss_cold.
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
     - A comparator case deck with one cell's gate grounded, listed in signoff/pending until it is
       built.
   * - R9
     - A systematic LSB gain error of 2% at ss_cold steps every 32-code boundary by 0.62 LSB, while
       model trials centred on zero gain error still pass dnl.
     - blocks dnl
     - The bias bench measures the mean LSB gain error against the MSB unit under normal output
       conditions. The model bench must apply that mean with its sigma in every trial.
     - The model bench, not built yet.
   * - R10
     - All model trials sharing the offset of one comparator sample let luck decide dnl.
     - blocks inl, dnl
     - The comparator bench measures the offset of every mismatch sample. The model bench must take
       the mean and sigma of those offsets and draw a new offset for each trial.
     - The model bench, not built yet.
   * - R11
     - With data launched and captured on the same clock edge, a carry step can mix old and new codes
       across the drivers for a whole cycle.
     - blocks function at speed
     - code_map launches on the rising edge of CLK and every dac_driver captures on the falling edge
       of the buffered clock, which leaves half a period of setup and hold.
     - The settle and power decks clock the drivers at 100 MHz. The OpenROAD flow, not built yet,
       must constrain the outputs with the dac_clock delay and the driver window.
   * - R12
     - The user cannot tell when calibration ends and cannot select the fixed map.
     - interface
     - dac_digital will have a BYPASS input and a READY output. Calibration starts when RST_N is
       released, the driver clock is gated and the outputs carry no code until READY rises.
     - The sequencer and its reset test, not built yet.
