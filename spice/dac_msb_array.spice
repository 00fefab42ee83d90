.include dac_cell_msb.spice
.subckt dac_msb_array VBN VBC SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12
+ SWP13 SWP14 SWP15 SWP16 SWP17 SWP18 SWP19 SWP20 SWP21 SWP22 SWP23 SWP24 SWP25 SWP26 SWP27 SWP28
+ SWP29 SWP30 SWP31 SWP32 SWP33 SWP34 SWP35 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10
+ SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 SWN19 SWN20 SWN21 SWN22 SWN23 SWN24 SWN25 SWN26
+ SWN27 SWN28 SWN29 SWN30 SWN31 SWN32 SWN33 SWN34 SWN35 CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9 CA10
+ CA11 CA12 CA13 CA14 CA15 CA16 CA17 CA18 CA19 CA20 CA21 CA22 CA23 CA24 CA25 CA26 CA27 CA28 CA29
+ CA30 CA31 CA32 CA33 CA34 CA35 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14
+ CB15 CB16 CB17 CB18 CB19 CB20 CB21 CB22 CB23 CB24 CB25 CB26 CB27 CB28 CB29 CB30 CB31 CB32 CB33
+ CB34 CB35 OUTP OUTN CALA CALB IREP AVDD AVSSR0 AVSSR1 AVSSR2 AVSSR3 AVSSR4 AVSSR5 AVSSR6 AVSS

* The instances follow the drawn grid of 8 columns by 7 rows without its corners, row by row,
* so the mismatch draw keeps the order of the layout. The fixed map takes cells 0 to 15 as G16,
* 16 to 23 as G8, 24 to 27 as G4, 28 and 29 as G2 and 30 as G1. Cells 31 to 35 are spares.
* Every group is placed in pairs that are symmetric about the centre of the grid.
* The XR cells are replicas, spread over the outer ring, that sink the LSB bias current on IREP.
* Each grid row has its own source rail AVSSR0 to AVSSR6, and AVSS is the substrate tie.

* row 0
XR0 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR0 AVSS dac_cell_msb
XR1 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR0 AVSS dac_cell_msb
X32 VBN VBC SWP32 SWN32 CA32 CB32 OUTP OUTN CALA CALB AVSSR0 AVSS dac_cell_msb
X14 VBN VBC SWP14 SWN14 CA14 CB14 OUTP OUTN CALA CALB AVSSR0 AVSS dac_cell_msb
XR2 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR0 AVSS dac_cell_msb
XR3 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR0 AVSS dac_cell_msb

* row 1
XR4 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR1 AVSS dac_cell_msb
X18 VBN VBC SWP18 SWN18 CA18 CB18 OUTP OUTN CALA CALB AVSSR1 AVSS dac_cell_msb
X0 VBN VBC SWP0 SWN0 CA0 CB0 OUTP OUTN CALA CALB AVSSR1 AVSS dac_cell_msb
X12 VBN VBC SWP12 SWN12 CA12 CB12 OUTP OUTN CALA CALB AVSSR1 AVSS dac_cell_msb
X24 VBN VBC SWP24 SWN24 CA24 CB24 OUTP OUTN CALA CALB AVSSR1 AVSS dac_cell_msb
X4 VBN VBC SWP4 SWN4 CA4 CB4 OUTP OUTN CALA CALB AVSSR1 AVSS dac_cell_msb
X22 VBN VBC SWP22 SWN22 CA22 CB22 OUTP OUTN CALA CALB AVSSR1 AVSS dac_cell_msb
XR5 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR1 AVSS dac_cell_msb

* row 2
XR6 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR2 AVSS dac_cell_msb
X26 VBN VBC SWP26 SWN26 CA26 CB26 OUTP OUTN CALA CALB AVSSR2 AVSS dac_cell_msb
X30 VBN VBC SWP30 SWN30 CA30 CB30 OUTP OUTN CALA CALB AVSSR2 AVSS dac_cell_msb
X16 VBN VBC SWP16 SWN16 CA16 CB16 OUTP OUTN CALA CALB AVSSR2 AVSS dac_cell_msb
X20 VBN VBC SWP20 SWN20 CA20 CB20 OUTP OUTN CALA CALB AVSSR2 AVSS dac_cell_msb
X28 VBN VBC SWP28 SWN28 CA28 CB28 OUTP OUTN CALA CALB AVSSR2 AVSS dac_cell_msb
X34 VBN VBC SWP34 SWN34 CA34 CB34 OUTP OUTN CALA CALB AVSSR2 AVSS dac_cell_msb
XR7 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR2 AVSS dac_cell_msb

* row 3
X2 VBN VBC SWP2 SWN2 CA2 CB2 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb
X8 VBN VBC SWP8 SWN8 CA8 CB8 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb
X6 VBN VBC SWP6 SWN6 CA6 CB6 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb
X10 VBN VBC SWP10 SWN10 CA10 CB10 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb
X11 VBN VBC SWP11 SWN11 CA11 CB11 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb
X7 VBN VBC SWP7 SWN7 CA7 CB7 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb
X9 VBN VBC SWP9 SWN9 CA9 CB9 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb
X3 VBN VBC SWP3 SWN3 CA3 CB3 OUTP OUTN CALA CALB AVSSR3 AVSS dac_cell_msb

* row 4
XR8 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR4 AVSS dac_cell_msb
X35 VBN VBC SWP35 SWN35 CA35 CB35 OUTP OUTN CALA CALB AVSSR4 AVSS dac_cell_msb
X29 VBN VBC SWP29 SWN29 CA29 CB29 OUTP OUTN CALA CALB AVSSR4 AVSS dac_cell_msb
X21 VBN VBC SWP21 SWN21 CA21 CB21 OUTP OUTN CALA CALB AVSSR4 AVSS dac_cell_msb
X17 VBN VBC SWP17 SWN17 CA17 CB17 OUTP OUTN CALA CALB AVSSR4 AVSS dac_cell_msb
X31 VBN VBC SWP31 SWN31 CA31 CB31 OUTP OUTN CALA CALB AVSSR4 AVSS dac_cell_msb
X27 VBN VBC SWP27 SWN27 CA27 CB27 OUTP OUTN CALA CALB AVSSR4 AVSS dac_cell_msb
XR9 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR4 AVSS dac_cell_msb

* row 5
XR10 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR5 AVSS dac_cell_msb
X23 VBN VBC SWP23 SWN23 CA23 CB23 OUTP OUTN CALA CALB AVSSR5 AVSS dac_cell_msb
X5 VBN VBC SWP5 SWN5 CA5 CB5 OUTP OUTN CALA CALB AVSSR5 AVSS dac_cell_msb
X25 VBN VBC SWP25 SWN25 CA25 CB25 OUTP OUTN CALA CALB AVSSR5 AVSS dac_cell_msb
X13 VBN VBC SWP13 SWN13 CA13 CB13 OUTP OUTN CALA CALB AVSSR5 AVSS dac_cell_msb
X1 VBN VBC SWP1 SWN1 CA1 CB1 OUTP OUTN CALA CALB AVSSR5 AVSS dac_cell_msb
X19 VBN VBC SWP19 SWN19 CA19 CB19 OUTP OUTN CALA CALB AVSSR5 AVSS dac_cell_msb
XR11 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR5 AVSS dac_cell_msb

* row 6
XR12 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR6 AVSS dac_cell_msb
XR13 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR6 AVSS dac_cell_msb
X15 VBN VBC SWP15 SWN15 CA15 CB15 OUTP OUTN CALA CALB AVSSR6 AVSS dac_cell_msb
X33 VBN VBC SWP33 SWN33 CA33 CB33 OUTP OUTN CALA CALB AVSSR6 AVSS dac_cell_msb
XR14 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR6 AVSS dac_cell_msb
XR15 VBN VBC AVDD AVSS AVSS AVSS IREP IREP IREP IREP AVSSR6 AVSS dac_cell_msb

.ends
