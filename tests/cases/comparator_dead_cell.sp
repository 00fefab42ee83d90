comparator after a dead cell
.include ../../spice/dac_core.spice

* The dead cell is a cell of its own beside the array, whose extracted netlist holds no cell
* subcircuit, so the cell's schematic is read here.
.include ../../spice/dac_cell_msb.spice

* A cell with its gate grounded is decided just before each +-500 nA pair, once on the
* diode side and once on the integrating side, in one transient with the full decision
* timing. Pairs are cells 0 and 1 of the array, and the trim is set from their measured
* difference as in the comparator bench.

* supplies
VDD AVDD 0 {vdd}
VSS AVSS 0 0

* reference current
IREF AVDD IREF 64u
RREF AVDD IREF 10meg

* blocks
XBIAS IREF IREP VBN VBC VBNL VBCL VBPC VTAIL AVDD AVSSM AVSSL AVSSB dac_bias
XARRAY VBN VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWP19 SWP20 SWP21 SWP22 SWP23 SWP24 SWP25 SWP26 SWP27 SWP28 SWP29 SWP30 SWP31 SWP32 SWP33 SWP34 SWP35 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 SWN19 SWN20 SWN21 SWN22 SWN23 SWN24 SWN25 SWN26 SWN27 SWN28 SWN29 SWN30 SWN31 SWN32 SWN33 SWN34 SWN35 CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9 CA10 CA11 CA12 CA13 CA14 CA15 CA16 CA17 CA18 CA19 CA20 CA21 CA22 CA23 CA24 CA25 CA26 CA27 CA28 CA29 CA30 CA31 CA32 CA33 CA34 CA35 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15 CB16 CB17 CB18 CB19 CB20 CB21 CB22 CB23 CB24 CB25 CB26 CB27 CB28 CB29 CB30 CB31 CB32 CB33 CB34 CB35 OUTP OUTN CALAA CALBA IREP AVDD AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSSM dac_msb_array
XGROUND AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSSM AVSSL AVSSB AVSS dac_ground
XCMP CALA CALB CLK RST CHOP PD Q QB VBPC VTAIL AVDD AVSS dac_comparator

* dead cell
XDEAD AVSS VBC OFF OFF DCA DCB OUTP OUTN CALAA CALBA AVSSM AVSSM dac_cell_msb

* line ammeters
VAMA CALA CALAA 0
VAMB CALB CALBA 0

* difference trim
IINJA CALA AVSS PWL(0 0 1n 0)
IINJB CALB AVSS PWL(0 0 1n 0)

* output and decision loads
RLP AVDD OUTP 50
CLP OUTP AVSS 2p
RLN AVDD OUTN 50
CLN OUTN AVSS 2p
CQ Q AVSS 5f
CQB QB AVSS 5f

* comparator controls, one decision every 750 ns
VRST RSTS AVSS PWL(0n {vdd} 200n {vdd} 200.1n 0 750n 0 750.1n {vdd} 950n {vdd} 950.1n 0 1500n 0 1500.1n {vdd} 1700n {vdd} 1700.1n 0 2250n 0 2250.1n {vdd} 2450n {vdd} 2450.1n 0 3000n 0 3000.1n {vdd} 3200n {vdd} 3200.1n 0 3750n 0 3750.1n {vdd} 3950n {vdd} 3950.1n 0 4500n 0 4500.1n {vdd} 4700n {vdd} 4700.1n 0 5250n 0 5250.1n {vdd} 5450n {vdd} 5450.1n 0 6000n 0 6000.1n {vdd} 6200n {vdd} 6200.1n 0 6750n 0 6750.1n {vdd} 6950n {vdd} 6950.1n 0)
RRST RSTS RST 500
VCHOP CHOPS AVSS PWL(0n 0 325n 0 325.1n {vdd} 575n {vdd} 575.1n 0 1075n 0 1075.1n {vdd} 1325n {vdd} 1325.1n 0 1825n 0 1825.1n {vdd} 2075n {vdd} 2075.1n 0 2575n 0 2575.1n {vdd} 2825n {vdd} 2825.1n 0 3325n 0 3325.1n {vdd} 3575n {vdd} 3575.1n 0 4075n 0 4075.1n {vdd} 4325n {vdd} 4325.1n 0 4825n 0 4825.1n {vdd} 5075n {vdd} 5075.1n 0 5575n 0 5575.1n {vdd} 5825n {vdd} 5825.1n 0 6325n 0 6325.1n {vdd} 6575n {vdd} 6575.1n 0 7075n 0 7075.1n {vdd} 7325n {vdd} 7325.1n 0)
RCHOP CHOPS CHOP 500
VCLK CLKS AVSS PWL(0n 0 700n 0 700.1n {vdd} 740n {vdd} 740.1n 0 1450n 0 1450.1n {vdd} 1490n {vdd} 1490.1n 0 2200n 0 2200.1n {vdd} 2240n {vdd} 2240.1n 0 2950n 0 2950.1n {vdd} 2990n {vdd} 2990.1n 0 3700n 0 3700.1n {vdd} 3740n {vdd} 3740.1n 0 4450n 0 4450.1n {vdd} 4490n {vdd} 4490.1n 0 5200n 0 5200.1n {vdd} 5240n {vdd} 5240.1n 0 5950n 0 5950.1n {vdd} 5990n {vdd} 5990.1n 0 6700n 0 6700.1n {vdd} 6740n {vdd} 6740.1n 0 7450n 0 7450.1n {vdd} 7490n {vdd} 7490.1n 0)
RCLK CLKS CLK 500
VPD PDS AVSS 0
RPD PDS PD 500

* output switches in the ranking state
* Every cell not under comparison is enabled with D low, so it conducts into OUTN through
* its load as it does while the search ranks. Cell 0 joins OUTN while the dead cell is decided.
VOFF OFF AVSS 0
VON ON AVSS {vdd}
VSWN0 SWN0S AVSS PWL(0 0 1n 0)
RSWP0 OFF SWP0 500
RSWN0 SWN0S SWN0 500
RSWP1 OFF SWP1 500
RSWN1 OFF SWN1 500
RSWP2 OFF SWP2 500
RSWN2 ON SWN2 500
RSWP3 OFF SWP3 500
RSWN3 ON SWN3 500
RSWP4 OFF SWP4 500
RSWN4 ON SWN4 500
RSWP5 OFF SWP5 500
RSWN5 ON SWN5 500
RSWP6 OFF SWP6 500
RSWN6 ON SWN6 500
RSWP7 OFF SWP7 500
RSWN7 ON SWN7 500
RSWP8 OFF SWP8 500
RSWN8 ON SWN8 500
RSWP9 OFF SWP9 500
RSWN9 ON SWN9 500
RSWP10 OFF SWP10 500
RSWN10 ON SWN10 500
RSWP11 OFF SWP11 500
RSWN11 ON SWN11 500
RSWP12 OFF SWP12 500
RSWN12 ON SWN12 500
RSWP13 OFF SWP13 500
RSWN13 ON SWN13 500
RSWP14 OFF SWP14 500
RSWN14 ON SWN14 500
RSWP15 OFF SWP15 500
RSWN15 ON SWN15 500
RSWP16 OFF SWP16 500
RSWN16 ON SWN16 500
RSWP17 OFF SWP17 500
RSWN17 ON SWN17 500
RSWP18 OFF SWP18 500
RSWN18 ON SWN18 500
RSWP19 OFF SWP19 500
RSWN19 ON SWN19 500
RSWP20 OFF SWP20 500
RSWN20 ON SWN20 500
RSWP21 OFF SWP21 500
RSWN21 ON SWN21 500
RSWP22 OFF SWP22 500
RSWN22 ON SWN22 500
RSWP23 OFF SWP23 500
RSWN23 ON SWN23 500
RSWP24 OFF SWP24 500
RSWN24 ON SWN24 500
RSWP25 OFF SWP25 500
RSWN25 ON SWN25 500
RSWP26 OFF SWP26 500
RSWN26 ON SWN26 500
RSWP27 OFF SWP27 500
RSWN27 ON SWN27 500
RSWP28 OFF SWP28 500
RSWN28 ON SWN28 500
RSWP29 OFF SWP29 500
RSWN29 ON SWN29 500
RSWP30 OFF SWP30 500
RSWN30 ON SWN30 500
RSWP31 OFF SWP31 500
RSWN31 ON SWN31 500
RSWP32 OFF SWP32 500
RSWN32 ON SWN32 500
RSWP33 OFF SWP33 500
RSWN33 ON SWN33 500
RSWP34 OFF SWP34 500
RSWN34 ON SWN34 500
RSWP35 OFF SWP35 500
RSWN35 ON SWN35 500

* routing switches
VDCA DCAS AVSS PWL(0 0 1n 0)
RDCA DCAS DCA 500
VDCB DCBS AVSS PWL(0 0 1n 0)
RDCB DCBS DCB 500
VACA ACAS AVSS PWL(0 0 1n 0)
RCA0 ACAS CA0 500
VACB ACBS AVSS PWL(0 0 1n 0)
RCB0 ACBS CB0 500
VBCA BCAS AVSS PWL(0 0 1n 0)
RCA1 BCAS CA1 500
VBCB BCBS AVSS PWL(0 0 1n 0)
RCB1 BCBS CB1 500
RCA2 OFF CA2 500
RCB2 OFF CB2 500
RCA3 OFF CA3 500
RCB3 OFF CB3 500
RCA4 OFF CA4 500
RCB4 OFF CB4 500
RCA5 OFF CA5 500
RCB5 OFF CB5 500
RCA6 OFF CA6 500
RCB6 OFF CB6 500
RCA7 OFF CA7 500
RCB7 OFF CB7 500
RCA8 OFF CA8 500
RCB8 OFF CB8 500
RCA9 OFF CA9 500
RCB9 OFF CB9 500
RCA10 OFF CA10 500
RCB10 OFF CB10 500
RCA11 OFF CA11 500
RCB11 OFF CB11 500
RCA12 OFF CA12 500
RCB12 OFF CB12 500
RCA13 OFF CA13 500
RCB13 OFF CB13 500
RCA14 OFF CA14 500
RCB14 OFF CB14 500
RCA15 OFF CA15 500
RCB15 OFF CB15 500
RCA16 OFF CA16 500
RCB16 OFF CB16 500
RCA17 OFF CA17 500
RCB17 OFF CB17 500
RCA18 OFF CA18 500
RCB18 OFF CB18 500
RCA19 OFF CA19 500
RCB19 OFF CB19 500
RCA20 OFF CA20 500
RCB20 OFF CB20 500
RCA21 OFF CA21 500
RCB21 OFF CB21 500
RCA22 OFF CA22 500
RCB22 OFF CB22 500
RCA23 OFF CA23 500
RCB23 OFF CB23 500
RCA24 OFF CA24 500
RCB24 OFF CB24 500
RCA25 OFF CA25 500
RCB25 OFF CB25 500
RCA26 OFF CA26 500
RCB26 OFF CB26 500
RCA27 OFF CA27 500
RCB27 OFF CB27 500
RCA28 OFF CA28 500
RCB28 OFF CB28 500
RCA29 OFF CA29 500
RCB29 OFF CB29 500
RCA30 OFF CA30 500
RCB30 OFF CB30 500
RCA31 OFF CA31 500
RCB31 OFF CB31 500
RCA32 OFF CA32 500
RCB32 OFF CB32 500
RCA33 OFF CA33 500
RCB33 OFF CB33 500
RCA34 OFF CA34 500
RCB34 OFF CB34 500
RCA35 OFF CA35 500
RCB35 OFF CB35 500

* convergence aids, as in the comparator bench
.option rshunt=1e12
.nodeset v(cala)={3*vdd-4.3} v(calb)={3*vdd-4.3} v(calaa)={3*vdd-4.3} v(calba)={3*vdd-4.3}
+ v(xcmp.d1)={vdd-0.25} v(xcmp.d2)={vdd-0.25} v(xcmp.e1)={3*vdd-4.3} v(xcmp.e2)={3*vdd-4.3}
+ v(xcmp.vc)={3*vdd-5.1} v(xcmp.tail)={3*vdd-4.9} v(xcmp.pan)={vdd-0.5} v(xcmp.pap)={vdd-0.5}

* the corner's supply, which the control script takes as its logic high level
.csparam supply={vdd}

.control
set num_threads=1
save v(q) v(cala) v(calb) vama#branch vamb#branch

* logic high level, the supply of the corner
set vhi = "$&supply"

* the pair's difference in both orders, measured in reset
alter @vaca[pwl] = [ 0 $vhi 1e-9 $vhi ]
alter @vbcb[pwl] = [ 0 $vhi 1e-9 $vhi ]
alter @vacb[pwl] = [ 0 0 1e-9 0 ]
alter @vbca[pwl] = [ 0 0 1e-9 0 ]
op
let diff = vama#branch - vamb#branch
set diff1 = "$&diff"
alter @vbca[pwl] = [ 0 $vhi 1e-9 $vhi ]
alter @vacb[pwl] = [ 0 $vhi 1e-9 $vhi ]
alter @vbcb[pwl] = [ 0 0 1e-9 0 ]
alter @vaca[pwl] = [ 0 0 1e-9 0 ]
op
let diff = vamb#branch - vama#branch
set diff2 = "$&diff"

* routing sequence with 100 ps edges
alter @vswn0[pwl] = [ 0e-9 $vhi 750e-9 $vhi 750.1e-9 0 2250e-9 0 2250.1e-9 $vhi 3000e-9 $vhi 3000.1e-9 0 4500e-9 0 4500.1e-9 $vhi 5250e-9 $vhi 5250.1e-9 0 6000e-9 0 6000.1e-9 $vhi 6750e-9 $vhi 6750.1e-9 0 ]
alter @vdca[pwl] = [ 0e-9 $vhi 750e-9 $vhi 750.1e-9 0 2250e-9 0 2250.1e-9 $vhi 3000e-9 $vhi 3000.1e-9 0 ]
alter @vdcb[pwl] = [ 0e-9 0 4500e-9 0 4500.1e-9 $vhi 5250e-9 $vhi 5250.1e-9 0 6000e-9 0 6000.1e-9 $vhi 6750e-9 $vhi 6750.1e-9 0 ]
alter @vaca[pwl] = [ 0e-9 0 750e-9 0 750.1e-9 $vhi 1500e-9 $vhi 1500.1e-9 0 3000e-9 0 3000.1e-9 $vhi 3750e-9 $vhi 3750.1e-9 0 5250e-9 0 5250.1e-9 $vhi 6000e-9 $vhi 6000.1e-9 0 6750e-9 0 6750.1e-9 $vhi ]
alter @vacb[pwl] = [ 0e-9 0 1500e-9 0 1500.1e-9 $vhi 2250e-9 $vhi 2250.1e-9 0 3750e-9 0 3750.1e-9 $vhi 4500e-9 $vhi 4500.1e-9 0 ]
alter @vbca[pwl] = [ 0e-9 0 1500e-9 0 1500.1e-9 $vhi 2250e-9 $vhi 2250.1e-9 0 3750e-9 0 3750.1e-9 $vhi 5250e-9 $vhi 5250.1e-9 0 6000e-9 0 6000.1e-9 $vhi 6750e-9 $vhi 6750.1e-9 0 ]
alter @vbcb[pwl] = [ 0e-9 $vhi 1500e-9 $vhi 1500.1e-9 0 2250e-9 0 2250.1e-9 $vhi 3750e-9 $vhi 3750.1e-9 0 5250e-9 0 5250.1e-9 $vhi 6000e-9 $vhi 6000.1e-9 0 6750e-9 0 6750.1e-9 $vhi ]

* trim steps at each decision start
let trima = vector(40)
let trimb = vector(40)
let trima[0] = 0e-9
let trima[1] = 0
let trimb[0] = 0e-9
let trimb[1] = 0
let trima[2] = 749.9e-9
let trima[3] = 0
let trimb[2] = 749.9e-9
let trimb[3] = 0
let gap = 500e-9 - $diff1
let trima[4] = 750e-9
let trima[5] = (gap gt 0) * gap
let trimb[4] = 750e-9
let trimb[5] = (gap lt 0) * -gap
let trima[6] = 1499.9e-9
let trima[7] = (gap gt 0) * gap
let trimb[6] = 1499.9e-9
let trimb[7] = (gap lt 0) * -gap
let gap = 500e-9 - $diff2
let trima[8] = 1500e-9
let trima[9] = (gap lt 0) * -gap
let trimb[8] = 1500e-9
let trimb[9] = (gap gt 0) * gap
let trima[10] = 2249.9e-9
let trima[11] = (gap lt 0) * -gap
let trimb[10] = 2249.9e-9
let trimb[11] = (gap gt 0) * gap
let trima[12] = 2250e-9
let trima[13] = 0
let trimb[12] = 2250e-9
let trimb[13] = 0
let trima[14] = 2999.9e-9
let trima[15] = 0
let trimb[14] = 2999.9e-9
let trimb[15] = 0
let gap = -500e-9 - $diff1
let trima[16] = 3000e-9
let trima[17] = (gap gt 0) * gap
let trimb[16] = 3000e-9
let trimb[17] = (gap lt 0) * -gap
let trima[18] = 3749.9e-9
let trima[19] = (gap gt 0) * gap
let trimb[18] = 3749.9e-9
let trimb[19] = (gap lt 0) * -gap
let gap = -500e-9 - $diff2
let trima[20] = 3750e-9
let trima[21] = (gap lt 0) * -gap
let trimb[20] = 3750e-9
let trimb[21] = (gap gt 0) * gap
let trima[22] = 4499.9e-9
let trima[23] = (gap lt 0) * -gap
let trimb[22] = 4499.9e-9
let trimb[23] = (gap gt 0) * gap
let trima[24] = 4500e-9
let trima[25] = 0
let trimb[24] = 4500e-9
let trimb[25] = 0
let trima[26] = 5249.9e-9
let trima[27] = 0
let trimb[26] = 5249.9e-9
let trimb[27] = 0
let gap = 500e-9 - $diff1
let trima[28] = 5250e-9
let trima[29] = (gap gt 0) * gap
let trimb[28] = 5250e-9
let trimb[29] = (gap lt 0) * -gap
let trima[30] = 5999.9e-9
let trima[31] = (gap gt 0) * gap
let trimb[30] = 5999.9e-9
let trimb[31] = (gap lt 0) * -gap
let trima[32] = 6000e-9
let trima[33] = 0
let trimb[32] = 6000e-9
let trimb[33] = 0
let trima[34] = 6749.9e-9
let trima[35] = 0
let trimb[34] = 6749.9e-9
let trimb[35] = 0
let gap = -500e-9 - $diff1
let trima[36] = 6750e-9
let trima[37] = (gap gt 0) * gap
let trimb[36] = 6750e-9
let trimb[37] = (gap lt 0) * -gap
let trima[38] = 7499.9e-9
let trima[39] = (gap gt 0) * gap
let trimb[38] = 7499.9e-9
let trimb[39] = (gap lt 0) * -gap
alter @iinja[pwl] = trima
alter @iinjb[pwl] = trimb

tran 10n 7500n 0 20n

* answers read 30 ns after each clock, the lines just before it
let errors = 0
let at = length(time) - length(time) * mean(time ge 730e-9)
let q0 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 699.5e-9)
let x0 = v(calb)[at]
let g0 = v(cala)[at]
let larger = q0 gt $vhi / 2
echo "decision 1: dead cell, Q $&q0 V"
let at = length(time) - length(time) * mean(time ge 1480e-9)
let q1 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 1449.5e-9)
let x1 = v(calb)[at]
let g1 = v(cala)[at]
let larger = q1 gt $vhi / 2
let swing = (x1 - g1) * 1e3
let errors = errors + (larger ne 1)
echo "decision 2: A on CALA, B on CALB, A - B 500 nA, expected 1, Q $&q1 V, X - G $&swing mV"
let at = length(time) - length(time) * mean(time ge 2230e-9)
let q2 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 2199.5e-9)
let x2 = v(calb)[at]
let g2 = v(cala)[at]
let larger = q2 gt $vhi / 2
let swing = (x2 - g2) * 1e3
let errors = errors + (larger ne 0)
echo "decision 3: B on CALA, A on CALB, A - B 500 nA, expected 0, Q $&q2 V, X - G $&swing mV"
let at = length(time) - length(time) * mean(time ge 2980e-9)
let q3 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 2949.5e-9)
let x3 = v(calb)[at]
let g3 = v(cala)[at]
let larger = q3 gt $vhi / 2
echo "decision 4: dead cell, Q $&q3 V"
let at = length(time) - length(time) * mean(time ge 3730e-9)
let q4 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 3699.5e-9)
let x4 = v(calb)[at]
let g4 = v(cala)[at]
let larger = q4 gt $vhi / 2
let swing = (x4 - g4) * 1e3
let errors = errors + (larger ne 0)
echo "decision 5: A on CALA, B on CALB, A - B -500 nA, expected 0, Q $&q4 V, X - G $&swing mV"
let at = length(time) - length(time) * mean(time ge 4480e-9)
let q5 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 4449.5e-9)
let x5 = v(calb)[at]
let g5 = v(cala)[at]
let larger = q5 gt $vhi / 2
let swing = (x5 - g5) * 1e3
let errors = errors + (larger ne 1)
echo "decision 6: B on CALA, A on CALB, A - B -500 nA, expected 1, Q $&q5 V, X - G $&swing mV"
let at = length(time) - length(time) * mean(time ge 5230e-9)
let q6 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 5199.5e-9)
let x6 = v(calb)[at]
let g6 = v(cala)[at]
let larger = q6 gt $vhi / 2
echo "decision 7: dead cell, Q $&q6 V"
let at = length(time) - length(time) * mean(time ge 5980e-9)
let q7 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 5949.5e-9)
let x7 = v(calb)[at]
let g7 = v(cala)[at]
let larger = q7 gt $vhi / 2
let swing = (x7 - g7) * 1e3
let errors = errors + (larger ne 1)
echo "decision 8: A on CALA, B on CALB, A - B 500 nA, expected 1, Q $&q7 V, X - G $&swing mV"
let at = length(time) - length(time) * mean(time ge 6730e-9)
let q8 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 6699.5e-9)
let x8 = v(calb)[at]
let g8 = v(cala)[at]
let larger = q8 gt $vhi / 2
echo "decision 9: dead cell, Q $&q8 V"
let at = length(time) - length(time) * mean(time ge 7480e-9)
let q9 = v(q)[at]
let at = length(time) - length(time) * mean(time ge 7449.5e-9)
let x9 = v(calb)[at]
let g9 = v(cala)[at]
let larger = q9 gt $vhi / 2
let swing = (x9 - g9) * 1e3
let errors = errors + (larger ne 0)
echo "decision 10: A on CALA, B on CALB, A - B -500 nA, expected 0, Q $&q9 V, X - G $&swing mV"
echo "dead_cell_errors = $&errors"
.endc
.end
