.include dac_bias_comparator.spice
.subckt dac_bias IREF IREP VBN VBC VBNL VBCL VBPC VTAIL AVDD AVSSM AVSSL AVSS

* unit replica
* The reference drives a copy of the cell in the wide-swing connection, so every M1 of the
* arrays works at the drain voltage of this copy. Its source senses the MSB array ground on
* AVSSM, a pin that carries no other current, so the replica sees the cells' own ground.
XMR1 NR IREF AVSSM AVSS sky130_fd_pr__nfet_01v8 w=9 l=1.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMR2 IREF VBC NR AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vbn filter
* 21 kohm into 9 pF of gate capacitance
XRN IREF VBN AVSS sky130_fd_pr__res_high_po_0p35 l=20
XCN0 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN1 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN2 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN3 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN4 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCN5 AVSS VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode bias currents
* quarter units on VBN, about 15 uA each
XMB1 PB VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.25 l=1.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
XMB2 VCP VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=2.25 l=1.35 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
* W/L 2 keeps the mirror diode inside the supply at ss and -40 C
XMPB PB PB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC VBC PB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL VBCL PB AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gates
* W/L 0.35 sets M1 about 0.1 V above its saturation voltage at every corner
XMDC VBC VBC AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.7 l=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
* W/L 0.3 does the same for the LSB unit, whose overdrive is higher
XMDL VBCL VBCL AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78
XCC AVSS VBC AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCCL AVSS VBCL AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* W/L 0.9 holds the drains of the mirror units 0.4 to 0.5 V below AVDD
XMPV VCP VCP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1 ad=0.261 as=0.261 pd=2.38 ps=2.38

* replica mirror
* The 16 replica cells of the array sink about 1.02 mA from IREP. Sixteen diode units and one
* output unit divide it by 16. Each unit is 1760 um2, which holds the ratio sigma near 0.12%
* at ss and -40 C. The cascodes give both sides the same drain voltage, so the ratio keeps
* within 0.1% of 1/16 at every corner. The output unit sits in the middle of the diode units.
XMD0 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD1 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD2 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD3 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD4 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD5 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD6 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD7 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMO PO IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD8 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD9 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD10 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD11 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD12 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD13 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD14 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
XMD15 PD IREP AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=160 l=11 ad=46.4 as=46.4 pd=320.6 ps=320.6
* W/L 1000 keeps the 1 mA cascode saturated at ff and 85 C. The output cascode has the same density.
XMCD IREP VCP PD AVDD sky130_fd_pr__pfet_01v8_lvt w=1000 l=1 nf=4 ad=290 as=290 pd=2001 ps=2001
XMCO LTOP VCP PO AVDD sky130_fd_pr__pfet_01v8_lvt w=62.5 l=1 ad=18.12 as=18.12 pd=125.6 ps=125.6

* lsb diode
* 32 unit stacks of the LSB array in the wide-swing connection carry the 64 uA output. Their
* sources sit on the LSB array ground through AVSSL, a pin that carries no other current.
XLU0 LS0 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC0 LTOP VBCL LS0 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU1 LS1 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC1 LTOP VBCL LS1 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU2 LS2 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC2 LTOP VBCL LS2 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU3 LS3 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC3 LTOP VBCL LS3 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU4 LS4 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC4 LTOP VBCL LS4 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU5 LS5 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC5 LTOP VBCL LS5 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU6 LS6 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC6 LTOP VBCL LS6 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU7 LS7 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC7 LTOP VBCL LS7 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU8 LS8 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC8 LTOP VBCL LS8 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU9 LS9 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC9 LTOP VBCL LS9 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU10 LS10 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC10 LTOP VBCL LS10 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU11 LS11 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC11 LTOP VBCL LS11 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU12 LS12 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC12 LTOP VBCL LS12 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU13 LS13 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC13 LTOP VBCL LS13 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU14 LS14 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC14 LTOP VBCL LS14 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU15 LS15 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC15 LTOP VBCL LS15 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU16 LS16 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC16 LTOP VBCL LS16 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU17 LS17 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC17 LTOP VBCL LS17 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU18 LS18 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC18 LTOP VBCL LS18 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU19 LS19 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC19 LTOP VBCL LS19 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU20 LS20 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC20 LTOP VBCL LS20 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU21 LS21 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC21 LTOP VBCL LS21 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU22 LS22 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC22 LTOP VBCL LS22 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU23 LS23 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC23 LTOP VBCL LS23 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU24 LS24 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC24 LTOP VBCL LS24 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU25 LS25 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC25 LTOP VBCL LS25 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU26 LS26 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC26 LTOP VBCL LS26 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU27 LS27 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC27 LTOP VBCL LS27 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU28 LS28 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC28 LTOP VBCL LS28 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU29 LS29 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC29 LTOP VBCL LS29 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU30 LS30 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC30 LTOP VBCL LS30 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLU31 LS31 LTOP AVSSL AVSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLC31 LTOP VBCL LS31 AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* vbnl filter
* 21 kohm into 6 pF of gate capacitance
XRL LTOP VBNL AVSS sky130_fd_pr__res_high_po_0p35 l=20
XCL0 AVSS VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCL1 AVSS VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCL2 AVSS VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCL3 AVSS VBNL AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* comparator bias
Xcomparator_bias VBN VBPC VTAIL AVDD AVSS dac_bias_comparator

* Newton does not converge from a zero start at -40 C through the cascoded diode loops, and
* every operating point then falls back to gmin stepping. These starting guesses avoid that.
.nodeset v(IREF)=0.86 v(LTOP)=0.84 v(IREP)=0.8

.ends
