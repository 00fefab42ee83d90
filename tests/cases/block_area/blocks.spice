.subckt leaf A B S
XN A B S S sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP A B S S sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

.subckt dac_msb_array A B S
X1 A B S leaf
X2 A B S leaf
XC A S sky130_fd_pr__cap_mim_m3_1 w=10 l=5
+ mf=1
XR A B S sky130_fd_pr__res_high_po_0p35 l=20
.ends
