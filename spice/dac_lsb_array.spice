.subckt dac_lsb_array VBNL VBCL SWP0 SWP1 SWP2 SWP3 SWP4 SWN0 SWN1 SWN2 SWN3 SWN4 OUTP OUTN AVSS

* Every bit is a set of 2 uA unit stacks identical to those of the bias diode. A source of
* 2/10 (20 um2) keeps the unit sigma below 0.8% at ss and -40 C. Each unit keeps its own
* cascode, because a wider cascode shared by a bit has another threshold and moves its drain.
* The switches scale with the bit current from the MSB cell switch, and bits 0 to 2 take the
* narrowest device with a longer channel.

* bit 0
XU0_0 S0_0 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC0_0 C0 VBCL S0_0 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP0 OUTP SWP0 C0 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0 OUTN SWN0 C0 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.68 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XU1_0 S1_0 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_0 C1 VBCL S1_0 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU1_1 S1_1 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1_1 C1 VBCL S1_1 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP1 OUTP SWP1 C1 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 OUTN SWN1 C1 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XU2_0 S2_0 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_0 C2 VBCL S2_0 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_1 S2_1 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_1 C2 VBCL S2_1 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_2 S2_2 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_2 C2 VBCL S2_2 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU2_3 S2_3 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2_3 C2 VBCL S2_3 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 OUTP SWP2 C2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 OUTN SWN2 C2 AVSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XU3_0 S3_0 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_0 C3 VBCL S3_0 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_1 S3_1 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_1 C3 VBCL S3_1 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_2 S3_2 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_2 C3 VBCL S3_2 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_3 S3_3 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_3 C3 VBCL S3_3 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_4 S3_4 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_4 C3 VBCL S3_4 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_5 S3_5 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_5 C3 VBCL S3_5 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_6 S3_6 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_6 C3 VBCL S3_6 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU3_7 S3_7 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3_7 C3 VBCL S3_7 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP3 OUTP SWP3 C3 AVSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XN3 OUTN SWN3 C3 AVSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* bit 4
XU4_0 S4_0 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_0 C4 VBCL S4_0 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_1 S4_1 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_1 C4 VBCL S4_1 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_2 S4_2 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_2 C4 VBCL S4_2 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_3 S4_3 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_3 C4 VBCL S4_3 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_4 S4_4 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_4 C4 VBCL S4_4 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_5 S4_5 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_5 C4 VBCL S4_5 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_6 S4_6 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_6 C4 VBCL S4_6 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_7 S4_7 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_7 C4 VBCL S4_7 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_8 S4_8 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_8 C4 VBCL S4_8 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_9 S4_9 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_9 C4 VBCL S4_9 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_10 S4_10 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_10 C4 VBCL S4_10 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_11 S4_11 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_11 C4 VBCL S4_11 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_12 S4_12 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_12 C4 VBCL S4_12 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_13 S4_13 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_13 C4 VBCL S4_13 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_14 S4_14 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_14 C4 VBCL S4_14 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XU4_15 S4_15 VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC4_15 C4 VBCL S4_15 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP4 OUTP SWP4 C4 AVSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN4 OUTN SWN4 C4 AVSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends
