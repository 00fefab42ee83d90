.subckt dac_bias_comparator VBN VBPC VTAIL AVDD AVSS

* reference leg from the unit bias
XMREF NREF VBN AVSS AVSS sky130_fd_pr__nfet_01v8 w=1.12 l=1.35 ad=0.32 as=0.32 pd=2.82 ps=2.82
XMPD NREF NREF AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail bias
XMPT VTAIL NREF AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD VTAIL VTAIL AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode bias
XMSK VBPC VTAIL AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRC AVDD NC AVSS sky130_fd_pr__res_high_po_0p69 l=50
XMPC VBPC VBPC NC AVDD sky130_fd_pr__pfet_01v8 w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
.ends
