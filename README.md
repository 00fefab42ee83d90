# agofolddac

agofolddac is a 10-bit, 100 MS/s current-steering transmit DAC on SKY130. It drives 2.046 mA full
scale into a differential pair of 50 ohm loads. The five upper bits come from 36 small cascoded MSB
cells of 64 uA. At every power-up a current comparator ranks the cells, keeps the 31 nearest the
median and folds them four times into binary groups of 16, 8, 4, 2 and 1 units, so the linearity
comes from calibration and not from cell area. A plain 5-bit binary array of 2 uA units completes
the converter. The logic stops the clock of its calibration registers while it converts. The MSB
array is drawn in Magic and every converter bench simulates its extracted netlist, while the other
blocks are still transistor schematics.

```
 CODE[9:0] CLK RST_N BYPASS READY                       AVDD    AVDD
     |      |    |     |      |                          50R     50R
 +---v------v----v-----v------^-+  D,EN[35:0] L[4:0]     |       |
 | dac_digital (SystemVerilog)  |-----------------+    OUTP    OUTN
 |  cal_search     rank, trim,  |                 |      ^       ^
 |                 fold x4, map |  CA,CB[35:0]    |      |       |
 |  cal_sequencer  decisions    |---------+  +----v------+-------+----+
 |  code_map       code, cells  |         |  | dac_driver x41, latched |<-- dac_clock <-- CLK, CKEN
 +-------------^----------------+         |  +-----------+-------------+
               | Q                        |
               |                          |              | SWP, SWN
 IREF --> dac_bias --VBN,VBC--------------+--> dac_msb_array (36 + 16 replica) + dac_lsb_array (5 bits)
            |    \--VBNL,VBCL <-- IREP -----------------^   CALA | CALB
            +------VBPC,VTAIL--> dac_comparator <-----------------+
                     RST, CHOP, CLK, PD   chopped lvt mirror, preamp, StrongARM, SR latch
```

## Results

The transistor and logic figures below come from one clean-clone CI run (`bash .ci/run`, which runs
`signoff run` on each configuration in signoff/) of commit 7bbd55e. In the converter benches the MSB
array is the netlist extracted from its layout by Magic, with wiring capacitance, and every other
block is its transistor schematic with junction areas and the estimated wires and ground network of
spice/dac_core.spice. The locked corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C) and ff_hot
(1.89 V, 85 C). Rows with samples use the mismatch models with fixed seeds. The error model and the
flow run outside CI, and their figures name their own runs.

| Row | Limit | Result | Where |
|---|---|---|---|
| full_scale | 1.8432 to 2.2528 mA | 2.045 to 2.052 mA | CI, three corners, extracted array |
| cmp_unit, cmp_group | consistent in both orders | 1 in all 30 runs | CI, three corners, 10 samples, extracted array |
| cmp_noise_unit | at most 166.6 nA | 19.6 to 22.5 nA | CI, three corners, estimate from .noise |
| cmp_noise_group | at most 666.6 nA | 54.1 to 62.2 nA | CI, three corners, estimate from .noise |
| settle | at most 8 ns | 0.92 to 1.43 ns | CI, three corners at -40 C and 85 C, extracted array |
| power | at most 10 mW | 7.76 mW, of which dac_digital 1.19 mW | CI, tt, extracted array, dac_digital by OpenSTA on its synthesised netlist |
| function_tt | at most 0.25 LSB | 0.029 and 0.030 LSB | CI, tt, 2 samples, extracted array against the model |
| agreement | at most 0.25 LSB | 0.028 to 0.033 LSB | CI, three corners, 2 samples, extracted array against the model |
| cmp_pairs | 0 errors | 0 in all 6 runs, margins 1.9 to 80.6 nA | CI, three corners, 2 samples, extracted array, pass 3 run by cal_sequencer in d_cosim |
| logic_bench, logic_cases | 0 failures, at least 200 cases | 0 failures in 344 cases | CI, RTL against the Python model |
| reset | 0 unknown outputs | 0 | CI, Icarus reset test of dac_digital |
| inl, dnl | at most 0.5 LSB | 0.18 to 0.25 LSB and 0.24 to 0.31 LSB | error model, 1000 trials, three corners, 2 samples, outside CI |
| inl_stretch, sfdr (stretch) | 0.3 LSB, 62 dBc | 0.25 LSB and 72.7 dBc at worst | error model, as above |
| route, setup_slack, hold_slack | 0, at least 0 ns, at least 0 ns | 0, -1.611 ns (missed), +0.037 ns | `make flow` of dac_digital at commit c39789f, slow and fast corners with a 5% derate, outside CI |

The power row takes dac_digital from OpenSTA on its synthesised netlist, with a clock tree of the
kind that the flow builds and the Liberty's wire load model. The routed netlist of the flow run of
commit c39789f draws 1.69 mW in the same conversion, which makes 8.26 mW in all.

Rows of the project's own hold the findings of the design review at the same corners.

| Row | Limit | Result | Where |
|---|---|---|---|
| glitch | at most 1.5 pV s | 0.10 to 0.38 pV s | CI, three corners at -40 C and 85 C, extracted array |
| dac_digital_power | at most 2 mW | 1.19 mW | CI, tt, OpenSTA on the synthesised netlist with the activity of its gate-level simulation |
| lsb_gain | -0.1% to 0.1% | -0.096% to 0.080% | CI, three corners, schematic |
| row_ground_spread | at most 500 uV | 36 uV | CI, three corners, schematic with dac_core's ground network |
| cmp_margin_mirror, cascode, follower, chopper | at least 50 mV each | 84, 54, 70 and 55 mV at their worst | CI, three corners, 10 samples, extracted array |
| dead_cell | 0 errors | 0 | CI, three corners, extracted array |
| driver_clock_delay, driver_setup, driver_hold | the window that the flow's SDC assumes | 0.189 to 0.297 ns, 0.133 ns and 0.047 ns at worst | CI, three corners at -40 C and 85 C, schematic |
| dac_msb_array DRC, LVS | 0 errors, match | 0 errors, match | CI, signoff/dac_msb_array.toml |
| dac_msb_array full_scale | 1.8432 to 2.2528 mA | 2.051 mA at worst | CI, three corners, extracted array alone |
| crossed corners | the rows above | every row met | CI, six crossings in signoff/crossings.toml, schematic |

![staircase](doc/staircase.png)

The plot shows the 32-code staircase of tt sample 1 from the CI run of commit 7bbd55e, measured on
the whole circuit by the function bench and predicted by the model from the single-cell currents of
the same run. `make run` writes the same plot.

![model](doc/model_histogram.png)

Worst INL and DNL after calibration of the 1000 model trials at tt and ss_cold, regenerated by
benches/plot_model.py from the figures that the model bench printed for sample 1 (see the
datasheet).

![layout](doc/msb_array.png)

The drawn MSB array, 157.2 um by 133.2 um, with its ring of dummy cells. Only this block is drawn.
The open rows and parts are listed in signoff/pending with their reasons.

## Use

Run the whole circuit at the typical corner, print the calibration map and the 32-code agreement,
and write doc/staircase.png. `signoff sim` takes no single mismatch sample, so the row's two samples
run and the first is printed and plotted:

    make run

Build everything from source and run the tests and the sign-off, as CI does:

    make test

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice,
Icarus Verilog 13, Yosys with read_slang, OpenSTA (sta), Magic, Netgen, OpenROAD-flow-scripts at
$FLOW_HOME, GNU make and Python 3 with numpy, pytest and matplotlib. CI gives each configuration in signoff/ one
`signoff run` and one verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in signoff/pending, which lists each unmet row and each part not yet built.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/dac.toml | models | every bench at the corners and mismatch samples of signoff/dac.limits.toml, the specification's limits, with the MSB array extracted, and the rows of the project's own |
| signoff/dac_msb_array.toml | analog | DRC, LVS and extraction of the drawn MSB array, and its full-scale current alone |
| signoff/crossings.toml | models | the short benches at six crossed corners of process, supply, temperature and passives |

The error model bench (benches/model.py) and the OpenROAD flow (`make flow`) are in no configuration
yet, because each is longer than CI can run, so rows inl, dnl, route, setup_slack and hold_slack stay
open in signoff/pending with that reason.

## Logic flow

`make flow` runs the stock OpenROAD-flow-scripts flow of $FLOW_HOME on platform sky130hd at 100 MHz
in build/flow/TOP, through flow/run.sh and flow/config.mk. FLOW_TOP and FLOW_RTL in the Makefile
name the top and its files, and flow/TOP.sdc is its SDC. Every SDC sources flow/common.sdc, which
holds the clock, the 5% derates, the driver window and the port budgets. The flow times the kit's
ss_100C_1v60 and ff_n40C_1v95 Liberty as its slow and fast corners, reads the SDC again after clock
tree synthesis so that the port budgets count from the built tree, and repairs timing there. After
extraction it writes the worst setup and hold slack of each corner to 6_corners.rpt, and
flow/figures.py prints the worst of the two corners and the violations left by the detailed router.
`make flow-image` draws doc/flow.png from the routed GDS. The flow is in no configuration yet
(signoff/pending, flow). flow/figures.py prints the figures of any other top as
trial_route_violations, trial_setup_slack_ns and trial_hold_slack_ns, so that a trial run of one
block is never judged as the whole logic.

cal_search and cal_sequencer run on calibration_clock, which the kit's integrated clock gate
sky130_fd_sc_hd__dlclkp_1 (instance calibration_gate) takes from CLK and stops while codes are
converted. Clock tree synthesis builds a tree of its own under the gate, and OpenSTA times the
gate's enable as a clock gating check from the cell's Liberty, so the SDC names no generated clock.

| Top | Commit | Die | Route violations | Setup slack | Hold slack | Run time on 2 threads |
|---|---|---|---|---|---|---|
| dac_digital | c39789f | 429.8 um by 429.8 um, 64,068 um2 of cells | 0 | -1.611 ns, slow corner | +0.037 ns, slow corner | 25.6 min, 46 CPU min |

Setup fails only at the output ports CKEN (-1.611 ns) and CHOP (-1.203 ns). Both leave falling-edge
flip-flops of cal_sequencer, and their 5 ns output delay counts from the next rising edge, which
leaves nothing for the flip-flop. The worst register path meets by 1.745 ns, and every path between
the gated registers and the others by at least 3.879 ns of setup, 0.142 ns of hold and 0.084 ns of
reset removal. Detailed routing takes 17 of the 25.6 minutes and the global router's pin access
another 4.

D, EN and L are timed against the falling edge of CLK, which dac_clock carries to the drivers'
latches. Their output delay is the setup minus the shortest clock delay at most (0.05 ns), and at
least minus the longest clock delay and the hold (-0.50 ns). The bench driver_timing measures the
clock delay from the CLK pin with the clock load of 41 drivers, and the setup and hold at which a
driver's switches still move within 10% of their delay, at every corner at -40 C and 85 C. Its rows
hold the measured values inside those that flow/common.sdc assumes:

| Row | Limit | Result |
|---|---|---|
| driver_clock_delay | 0.15 to 0.40 ns | 0.189 to 0.297 ns |
| driver_setup | at most 0.20 ns | 0.074 to 0.133 ns |
| driver_hold | at most 0.10 ns | 0.012 to 0.047 ns |

The other ports count from the mean clock arrival of the block's registers. CODE, BYPASS and RST_N
arrive between 0.5 ns and 4 ns after it, Q between 0.5 ns and 5 ns, and the comparator lines (CA,
CB, CKEN, CMPCLK, CMPRST, CHOP, PD) and READY are due within 5 ns. The driver lines carry 30 fF and
the other outputs 50 fF.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one SPICE subcircuit for each analog block, and dac_core, which joins them with the estimated wires and the ground network |
| layout/ | the Magic script that draws the MSB array, and the plot of its layout |
| rtl/ | the calibration search and the code map in SystemVerilog |
| flow/ | the OpenROAD flow script, its configuration, the SDC of each top and the reader of its reports |
| model/ | the Python reference of the search and the transfer curve, and the error model's trials with their INL, DNL and SFDR |
| benches/ | ngspice decks and the scripts that run or read them |
| tb/ | the Icarus benches of the logic, the wrapper that runs the sequencer in pass 3 of the function bench, and the same wrapper run alone to give the times of its edges |
| tests/ | pytest tests of the measurement code, the function bench and the model, with their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | datasheet, design review and design notes |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
