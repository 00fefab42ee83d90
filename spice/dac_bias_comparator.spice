.subckt dac_bias_comparator VBN VBPC VTAIL AVDD AVSS

* reference leg from the unit bias
* an eighth of the unit cell's width for 8 uA at the unit's overdrive
XMREF NREF VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.12 l=1.35 ad=0.32 as=0.32 pd=2.82 ps=2.82
* lvt so that NREF stays above 1 V and XMREF saturated at ss and -40 C
XMPD NREF NREF AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail bias
* 8 uA copies of the reference leg
XMPT VTAIL NREF AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a fifth of the preamp tail, L of 2 as in the tail
XMTD VTAIL VTAIL AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* follower bias for the cascode gates
XMPB VBPC NREF AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four times the follower's fixed sink, W/L 32 for a low gate voltage
XMBD VBPC VBPC AVSS AVSS sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
.ends
