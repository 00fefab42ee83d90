# agofolddac

agofolddac is a 10-bit, 100 MS/s current-steering transmit DAC on SKY130. It drives 2.046 mA full
scale into a differential pair of 50 ohm loads. The five upper bits come from 36 small cascoded MSB
cells of 64 uA. At every power-up a current comparator ranks the cells, keeps the 31 nearest the
median and folds them four times into binary groups of 16, 8, 4, 2 and 1 units, so the linearity
comes from calibration and not from cell area. A plain 5-bit binary array of 2 uA units completes
the converter.

```
 CODE[9:0]  CLK                                        AVDD    AVDD
     |       |                                          50R     50R
 +---v-------v------------------+  D,EN[35:0] L[4:0]     |       |
 | logic (SystemVerilog)        |-----------------+    OUTP    OUTN
 |  cal_search  rank, trim,     |                 |      ^       ^
 |              fold x4, map    |  CA,CB[35:0]    |      |       |
 |  code_map    code -> cells   |---------+  +----v------+-------+----+
 +-------------^----------------+         |  | dac_driver x41, latched |<-- dac_clock <-- CLK, CKEN
               | Q                        |  +-----------+-------------+
               |                          |              | SWP, SWN
 IREF --> dac_bias --VBN,VBC--------------+--> dac_msb_array (36 + 16 replica) + dac_lsb_array (5 bits)
            |    \--VBNL,VBCL <-- IREP -----------------^   CALA | CALB
            +------VBPC,VTAIL--> dac_comparator <-----------------+
                     RST, CHOP, CLK, PD   chopped lvt mirror, preamp, StrongARM, SR latch
```

## Results

RESULTS_TABLE

Figures marked schematic come from the transistor netlists with junction areas and the estimated
wire loads of spice/dac_core.spice. No block is drawn yet, so no figure comes from an extracted
layout, and the error model that gives INL, DNL and SFDR is not built yet. The open rows and parts
are listed in signoff/pending with their reasons.

## Use

Run the whole circuit at the typical corner on one mismatch sample, print the calibration map and
the 32-code agreement, and write doc/staircase.png:

    make run

Build everything from source and run the tests and the sign-off, as CI does:

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
Icarus Verilog 13, Yosys with read_slang, GNU make and Python 3 with numpy, pytest and matplotlib.
`signoff run signoff/dac.toml` simulates every bench at the corners and mismatch samples of
signoff/dac.limits.toml, the specification's limits, and prints one verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, which lists each unmet
row and each part not yet built.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit for each analog block, and dac_core, which joins them |
| rtl/ | the calibration search and the code map in SystemVerilog |
| model/ | the Python reference of the search and the transfer curve |
| benches/ | ngspice decks and the scripts that run or read them |
| tb/ | the Icarus benches of the logic |
| tests/ | pytest tests of the measurement code and the model, with their inputs in tests/cases |
| doc/ | datasheet, design review and design notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
