.subckt dac_core IREF CLK CKEN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19
+ D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8
+ EN9 EN10 EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28
+ EN29 EN30 EN31 EN32 EN33 EN34 EN35 L0 L1 L2 L3 L4 CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9 CA10 CA11
+ CA12 CA13 CA14 CA15 CA16 CA17 CA18 CA19 CA20 CA21 CA22 CA23 CA24 CA25 CA26 CA27 CA28 CA29 CA30 CA31
+ CA32 CA33 CA34 CA35 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15 CB16 CB17
+ CB18 CB19 CB20 CB21 CB22 CB23 CB24 CB25 CB26 CB27 CB28 CB29 CB30 CB31 CB32 CB33 CB34 CB35 CMPCLK
+ CMPRST CHOP PD Q QB OUTP OUTN AVDD AVSS DVDD DVSS

* bias
Xbias IREF IREP VBN_B VBC_B VBNL_B VBCL_B VBPC VTAIL AVDD AVSS_M AVSS_L AVSS_B dac_bias

* bias lines to the arrays
* The drawn MSB array's extraction carries the capacitance of VBN and VBC inside it.
Rvbn_wire VBN_B VBN 50
Rvbc_wire VBC_B VBC 50
Rvbnl_wire VBNL_B VBNL 50
Cvbnl_wire VBNL AVSS 200f
Rvbcl_wire VBCL_B VBCL 50
Cvbcl_wire VBCL AVSS 200f

* current cells
Xmsb VBN VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15
+ SWP16 SWP17 SWP18 SWP19 SWP20 SWP21 SWP22 SWP23 SWP24 SWP25 SWP26 SWP27 SWP28 SWP29 SWP30 SWP31
+ SWP32 SWP33 SWP34 SWP35 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13
+ SWN14 SWN15 SWN16 SWN17 SWN18 SWN19 SWN20 SWN21 SWN22 SWN23 SWN24 SWN25 SWN26 SWN27 SWN28 SWN29
+ SWN30 SWN31 SWN32 SWN33 SWN34 SWN35 CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9 CA10 CA11 CA12 CA13 CA14
+ CA15 CA16 CA17 CA18 CA19 CA20 CA21 CA22 CA23 CA24 CA25 CA26 CA27 CA28 CA29 CA30 CA31 CA32 CA33 CA34
+ CA35 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15 CB16 CB17 CB18 CB19 CB20
+ CB21 CB22 CB23 CB24 CB25 CB26 CB27 CB28 CB29 CB30 CB31 CB32 CB33 CB34 CB35 OUTP_A OUTN_A CALA_A
+ CALB_A IREP AVDD AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSS_M dac_msb_array
Xlsb VBNL VBCL LSWP0 LSWP1 LSWP2 LSWP3 LSWP4 LSWN0 LSWN1 LSWN2 LSWN3 LSWN4 OUTP_A OUTN_A AVSS_L
+ dac_lsb_array

* ground buses
Xground AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSS_M AVSS_L AVSS_B AVSS dac_ground

* output and calibration lines
* The 2.5 ohm hold the 1.3 ohm that the array's drawn output tracks present at full scale, which
* its capacitance-only extraction leaves out, and the route to the pads.
Routp_wire OUTP_A OUTP 2.5
Routn_wire OUTN_A OUTN 2.5
Coutp_wire OUTP_A AVSS 300f
Coutn_wire OUTN_A AVSS 300f
Rcala_wire CALA_A CALA 5
Rcalb_wire CALB_A CALB 5
Ccala_wire CALA_A AVSS 300f
Ccalb_wire CALB_A AVSS 300f

* clock tree
Xclock CLK CKEN CKO_A DVDD DVSS dac_clock
Rcko_wire CKO_A CKO 20
Ccko_wire CKO DVSS 150f

* msb drivers
Xdrv0 D0 EN0 CKO SWP0 SWN0 DVDD DVSS dac_driver
Xdrv1 D1 EN1 CKO SWP1 SWN1 DVDD DVSS dac_driver
Xdrv2 D2 EN2 CKO SWP2 SWN2 DVDD DVSS dac_driver
Xdrv3 D3 EN3 CKO SWP3 SWN3 DVDD DVSS dac_driver
Xdrv4 D4 EN4 CKO SWP4 SWN4 DVDD DVSS dac_driver
Xdrv5 D5 EN5 CKO SWP5 SWN5 DVDD DVSS dac_driver
Xdrv6 D6 EN6 CKO SWP6 SWN6 DVDD DVSS dac_driver
Xdrv7 D7 EN7 CKO SWP7 SWN7 DVDD DVSS dac_driver
Xdrv8 D8 EN8 CKO SWP8 SWN8 DVDD DVSS dac_driver
Xdrv9 D9 EN9 CKO SWP9 SWN9 DVDD DVSS dac_driver
Xdrv10 D10 EN10 CKO SWP10 SWN10 DVDD DVSS dac_driver
Xdrv11 D11 EN11 CKO SWP11 SWN11 DVDD DVSS dac_driver
Xdrv12 D12 EN12 CKO SWP12 SWN12 DVDD DVSS dac_driver
Xdrv13 D13 EN13 CKO SWP13 SWN13 DVDD DVSS dac_driver
Xdrv14 D14 EN14 CKO SWP14 SWN14 DVDD DVSS dac_driver
Xdrv15 D15 EN15 CKO SWP15 SWN15 DVDD DVSS dac_driver
Xdrv16 D16 EN16 CKO SWP16 SWN16 DVDD DVSS dac_driver
Xdrv17 D17 EN17 CKO SWP17 SWN17 DVDD DVSS dac_driver
Xdrv18 D18 EN18 CKO SWP18 SWN18 DVDD DVSS dac_driver
Xdrv19 D19 EN19 CKO SWP19 SWN19 DVDD DVSS dac_driver
Xdrv20 D20 EN20 CKO SWP20 SWN20 DVDD DVSS dac_driver
Xdrv21 D21 EN21 CKO SWP21 SWN21 DVDD DVSS dac_driver
Xdrv22 D22 EN22 CKO SWP22 SWN22 DVDD DVSS dac_driver
Xdrv23 D23 EN23 CKO SWP23 SWN23 DVDD DVSS dac_driver
Xdrv24 D24 EN24 CKO SWP24 SWN24 DVDD DVSS dac_driver
Xdrv25 D25 EN25 CKO SWP25 SWN25 DVDD DVSS dac_driver
Xdrv26 D26 EN26 CKO SWP26 SWN26 DVDD DVSS dac_driver
Xdrv27 D27 EN27 CKO SWP27 SWN27 DVDD DVSS dac_driver
Xdrv28 D28 EN28 CKO SWP28 SWN28 DVDD DVSS dac_driver
Xdrv29 D29 EN29 CKO SWP29 SWN29 DVDD DVSS dac_driver
Xdrv30 D30 EN30 CKO SWP30 SWN30 DVDD DVSS dac_driver
Xdrv31 D31 EN31 CKO SWP31 SWN31 DVDD DVSS dac_driver
Xdrv32 D32 EN32 CKO SWP32 SWN32 DVDD DVSS dac_driver
Xdrv33 D33 EN33 CKO SWP33 SWN33 DVDD DVSS dac_driver
Xdrv34 D34 EN34 CKO SWP34 SWN34 DVDD DVSS dac_driver
Xdrv35 D35 EN35 CKO SWP35 SWN35 DVDD DVSS dac_driver

* lsb drivers, always enabled
Xldrv0 L0 DVDD CKO LSWP0 LSWN0 DVDD DVSS dac_driver
Xldrv1 L1 DVDD CKO LSWP1 LSWN1 DVDD DVSS dac_driver
Xldrv2 L2 DVDD CKO LSWP2 LSWN2 DVDD DVSS dac_driver
Xldrv3 L3 DVDD CKO LSWP3 LSWN3 DVDD DVSS dac_driver
Xldrv4 L4 DVDD CKO LSWP4 LSWN4 DVDD DVSS dac_driver

* switch gate wires
Cswp0 SWP0 DVSS 10f
Cswn0 SWN0 DVSS 10f
Cswp1 SWP1 DVSS 10f
Cswn1 SWN1 DVSS 10f
Cswp2 SWP2 DVSS 10f
Cswn2 SWN2 DVSS 10f
Cswp3 SWP3 DVSS 10f
Cswn3 SWN3 DVSS 10f
Cswp4 SWP4 DVSS 10f
Cswn4 SWN4 DVSS 10f
Cswp5 SWP5 DVSS 10f
Cswn5 SWN5 DVSS 10f
Cswp6 SWP6 DVSS 10f
Cswn6 SWN6 DVSS 10f
Cswp7 SWP7 DVSS 10f
Cswn7 SWN7 DVSS 10f
Cswp8 SWP8 DVSS 10f
Cswn8 SWN8 DVSS 10f
Cswp9 SWP9 DVSS 10f
Cswn9 SWN9 DVSS 10f
Cswp10 SWP10 DVSS 10f
Cswn10 SWN10 DVSS 10f
Cswp11 SWP11 DVSS 10f
Cswn11 SWN11 DVSS 10f
Cswp12 SWP12 DVSS 10f
Cswn12 SWN12 DVSS 10f
Cswp13 SWP13 DVSS 10f
Cswn13 SWN13 DVSS 10f
Cswp14 SWP14 DVSS 10f
Cswn14 SWN14 DVSS 10f
Cswp15 SWP15 DVSS 10f
Cswn15 SWN15 DVSS 10f
Cswp16 SWP16 DVSS 10f
Cswn16 SWN16 DVSS 10f
Cswp17 SWP17 DVSS 10f
Cswn17 SWN17 DVSS 10f
Cswp18 SWP18 DVSS 10f
Cswn18 SWN18 DVSS 10f
Cswp19 SWP19 DVSS 10f
Cswn19 SWN19 DVSS 10f
Cswp20 SWP20 DVSS 10f
Cswn20 SWN20 DVSS 10f
Cswp21 SWP21 DVSS 10f
Cswn21 SWN21 DVSS 10f
Cswp22 SWP22 DVSS 10f
Cswn22 SWN22 DVSS 10f
Cswp23 SWP23 DVSS 10f
Cswn23 SWN23 DVSS 10f
Cswp24 SWP24 DVSS 10f
Cswn24 SWN24 DVSS 10f
Cswp25 SWP25 DVSS 10f
Cswn25 SWN25 DVSS 10f
Cswp26 SWP26 DVSS 10f
Cswn26 SWN26 DVSS 10f
Cswp27 SWP27 DVSS 10f
Cswn27 SWN27 DVSS 10f
Cswp28 SWP28 DVSS 10f
Cswn28 SWN28 DVSS 10f
Cswp29 SWP29 DVSS 10f
Cswn29 SWN29 DVSS 10f
Cswp30 SWP30 DVSS 10f
Cswn30 SWN30 DVSS 10f
Cswp31 SWP31 DVSS 10f
Cswn31 SWN31 DVSS 10f
Cswp32 SWP32 DVSS 10f
Cswn32 SWN32 DVSS 10f
Cswp33 SWP33 DVSS 10f
Cswn33 SWN33 DVSS 10f
Cswp34 SWP34 DVSS 10f
Cswn34 SWN34 DVSS 10f
Cswp35 SWP35 DVSS 10f
Cswn35 SWN35 DVSS 10f
Clswp0 LSWP0 DVSS 10f
Clswn0 LSWN0 DVSS 10f
Clswp1 LSWP1 DVSS 10f
Clswn1 LSWN1 DVSS 10f
Clswp2 LSWP2 DVSS 10f
Clswn2 LSWN2 DVSS 10f
Clswp3 LSWP3 DVSS 10f
Clswn3 LSWN3 DVSS 10f
Clswp4 LSWP4 DVSS 10f
Clswn4 LSWN4 DVSS 10f

* comparator
Xcomparator CALA CALB CMPCLK CMPRST CHOP PD Q QB VBPC VTAIL AVDD AVSS dac_comparator
.ends

.subckt dac_ground AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSSM AVSSL AVSSB AVSS

* row rails to the array ground
* Extraction gives capacitance only, so each drawn row rail stays here as one resistor a grid row,
* its mean source resistance seen from the row's cells with both ends fed. Rows 0 and 6 hold six
* cells on the same rail, which raises the share of their via stacks.
Rrow0 AVSSR0 AVSSM 0.356
Rrow1 AVSSR1 AVSSM 0.282
Rrow2 AVSSR2 AVSSM 0.282
Rrow3 AVSSR3 AVSSM 0.282
Rrow4 AVSSR4 AVSSM 0.282
Rrow5 AVSSR5 AVSSM 0.282
Rrow6 AVSSR6 AVSSM 0.356

* block grounds to the pad
* The array's ground carries up to 2 mA, so its share of the bus is kept apart from the bias ground.
Rmsb AVSSM AVSS 0.1
Rlsb AVSSL AVSS 0.5
Rbias AVSSB AVSS 1
.ends
