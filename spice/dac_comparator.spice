.subckt dac_comparator CALA CALB CLK RST CHOP PD Q QB VBPC VTAIL AVDD AVSS

* input buffers
* Minimum inverters keep the load on each control pin near 5 fF.
XRSTN RSTB RST AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSTP RSTB RST AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the first stage to drive the reset switch
XRSTIN RSTI RSTB AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSTIP RSTI RSTB AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCHN CHOPB CHOP AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCHP CHOPB CHOP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDN PDB PD AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDP PDB PD AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPDIN PDI PDB AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDIP PDI PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock gated by power-down
* The 2 um stack of the gate matches the 2 um single devices of the buffers.
XCKN1 CLKN CLK CKS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKN2 CKS PDB AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKP1 CLKN CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKP2 CLKN PDB AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sized for the strongarm tail and its four precharge gates
XCKIN CLKI CLKN AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCKIP CLKI CLKN AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror devices, chopped
* W/L 250 leaves CALA near 0.79 V with 512 uA at ss and -40 C. The 4000 um2 keep the
* mismatch that chopping must carry below 1 uA at eight units, inside the linear swing of CALB.
XM1 D1 CALA AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1000 l=4 ad=145 as=145 pd=1020 ps=1020
XM2 D2 CALA AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=1000 l=4 ad=145 as=145 pd=1020 ps=1020

* cascodes
* Standard-threshold devices at W/L 6700 stay in weak inversion, so their gate moves only
* about 0.15 V between 64 uA and 512 uA. L of 0.3 puts their gate voltage where the follower
* holds them and the mirror devices saturated at every corner. Two folded instances each, as a
* kit device is at most 1000 um wide; four at L of 0.35 added enough drain capacitance to E1
* and E2 that each CHOP swap lost 40% of the charge on CALB and the offset sigma tripled.
XC1A E1 VC D1 AVDD sky130_fd_pr__pfet_01v8 w=1000 l=0.3 ad=145 as=145 pd=1020 ps=1020
XC1B E1 VC D1 AVDD sky130_fd_pr__pfet_01v8 w=1000 l=0.3 ad=145 as=145 pd=1020 ps=1020
XC2A E2 VC D2 AVDD sky130_fd_pr__pfet_01v8 w=1000 l=0.3 ad=145 as=145 pd=1020 ps=1020
XC2B E2 VC D2 AVDD sky130_fd_pr__pfet_01v8 w=1000 l=0.3 ad=145 as=145 pd=1020 ps=1020

* cascode gates follow the mirror gate
* A fixed cascode bias cannot hold both the 64 uA and the 512 uA case in saturation at ff and
* 85 C, where the lvt gate drive falls to 0.36 V. The follower sets VC about 0.6 V below CALA,
* and its current grows with the mirror current, so its gate voltage rises with the cascodes'
* and the main devices keep their saturation margin from one unit to eight.
* lvt, W/L 16, so that VC stays above 0.14 V at ss and -40 C with 512 uA
XFOL AVDD CALA VC AVSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2 uA from the bias, a quarter of its diode, so the follower conducts with no cell current
XFSK VC VBPC FS AVSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* a sixteenth of a mirror device, 4 uA at one unit and 32 uA at eight
XM3 NP CALA AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
* W/L 64 keeps the sink in weak inversion, saturated from 0.1 V at ss and -40 C
XMNP NP NP NPS AVSS sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58
XNPS NPS PDB AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFSP VC NP FS AVSS sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58
* W/L 107 drops under 5 mV with 34 uA
XFPS FS PDB AVSS AVSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* non-overlapping chopper phases
* Each phase waits for the other to reach the switch gates, so the two branches never
* connect CALA to CALB while they swap.
XN1A A1 CHOP AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1B A1 P2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1A N1 CHOP AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP1B A1 P2 N1 AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN2A A2 CHOPB AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2B A2 P1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2A N2 CHOPB AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2B A2 P1 N2 AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the first stage for the second's gates, the second for about 1 pF of switch gates
XD1N P1B A1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1P P1B A1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE1N P1 P1B AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE1P P1 P1B AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XD2N P2B A2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2P P2B A2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE2N P2 P2B AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XE2P P2 P2B AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* chopper, CHOP low puts branch 1 on the diode side
* The lvt nfet side conducts at the low line voltages of ss and -40 C, the lvt pfet side at
* the high ones of ff and 85 C, and together they drop under 45 mV at 512 uA. Only the nfet is
* wide, because the pfet's channel charge lands on CALB at each CHOP edge: a pfet of W/L 214
* moved the offset at ff and 85 C from 40 nA to 200 nA.
XS1AN E1 P1 CALA AVSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XS1AP E1 P1B CALA AVDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XS1BN E1 P2 CALB AVSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XS1BP E1 P2B CALB AVDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XS2BN E2 P1 CALB AVSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XS2BP E2 P1B CALB AVDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XS2AN E2 P2 CALA AVSS sky130_fd_pr__nfet_01v8_lvt w=300 l=0.15 ad=87 as=87 pd=600.58 ps=600.58
XS2AP E2 P2B CALA AVDD sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

* reset of the integrating node
* CALB can start anywhere between the rails after a dead cell, so the switch is a full
* transmission gate, small because it carries only the difference current.
XRN CALB RSTI CALA AVSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRP CALB RSTB CALA AVDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* integration capacitor
* 5 pF keep CALB within about 0.15 V of CALA with 2 uA and four sigma of mirror mismatch.
* With the cascode drains and the chopper on CALB, 500 nA move it 19 to 24 mV over the 500 ns
* integration, so 1 mV of preamp offset is 21 to 26 nA.
XCX CALB AVSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preamp
* 80 um2 per input at W/L 20 for about 0.75 mV of offset, which the integrator's gain puts near
* 20 nA; over 20 um2 they took the eight-unit offset sigma at ff and 85 C from 135 nA to 63 nA.
* lvt so that CALA down to 0.75 V leaves the tail in saturation.
XPA1 PAN CALB TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPA2 PAP CALA TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
* about 28 kohm, 0.55 V at 20 uA, for a gain of 7 to 10
XRL1 AVDD PAN AVSS sky130_fd_pr__res_high_po_1p41 l=120
XRL2 AVDD PAP AVSS sky130_fd_pr__res_high_po_1p41 l=120
* 0.2 pF on each output absorb the strongarm kickback, which otherwise flips decisions near
* the threshold
XCPN PAN AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCPP PAP AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 40 uA, five times the bias diode
XPT TAIL VTAIL TS AVSS sky130_fd_pr__nfet_01v8 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
XPS TS PDB AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* strongarm latch
XST SS CLKI AVSS AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um2 inputs, whose offset the preamp gain divides down to about 1 mV at CALB
XSI1 DN PAP SS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSI2 DP PAN SS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSN1 LN LP DN AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 LP LN DP AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP1 LN LP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 LP LN AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSR1 LN CLKI AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR2 LP CLKI AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR3 DN CLKI AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSR4 DP CLKI AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch output buffers
* Equal inverters on LN and LP keep the strongarm loads the same whatever the latch holds.
XSBN SET LN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP SET LN AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBN RES LP AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBP RES LP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set-reset latch, cleared by power-down
* Both gates are three-input NORs with 3 um series pfets, so the latch is symmetric.
XQN1 QI RES AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 QI QBI AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN3 QI PDI AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQP1 QP1 RES AVDD AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP2 QP2 QBI QP1 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XQP3 QI PDI QP2 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBN1 QBI SET AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 QBI QI AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN3 QBI AVSS AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP1 BP1 SET AVDD AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP2 BP2 QI BP1 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBP3 QBI AVSS BP2 AVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output drivers
* sized for a few gates of logic and their wiring
XON1 Q QBI AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP1 Q QBI AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XON2 QB QI AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOP2 QB QI AVDD AVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
