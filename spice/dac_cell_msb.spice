.subckt dac_cell_msb VBN VBC SWP SWN CA CB OUTP OUTN CALA CALB AVSSR AVSS

* unit source
* The source sits on its row's ground rail and the body on the substrate tie, so the drawn
* rows keep apart until the level above joins them.
* 12 um2 at 0.25 V overdrive keeps the unit sigma below 1% at ss and -40 C
XM1 S VBN AVSSR AVSS sky130_fd_pr__nfet_01v8 w=9 l=1.35 ad=2.61 as=2.61 pd=18.58 ps=18.58

* cascode
* W/L 16 holds its saturation voltage near 0.15 V
XM2 C VBC S AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output switches
* W/L 20 leaves the common node near 0.7 V at ss and -40 C
XSP OUTP SWP C AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSN OUTN SWN C AVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* calibration routing
* W/L 26 drops 44 mV at 64 uA into a 0.73 V line at ss and -40 C. L of 0.35 holds the
* leakage of 36 off switches to 1.5 nA at ff and 85 C.
XCA CALA CA C AVSS sky130_fd_pr__nfet_01v8 w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
XCB CALB CB C AVSS sky130_fd_pr__nfet_01v8 w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends
