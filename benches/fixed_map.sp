.subckt dac_fixed_map IREF CLK CKEN G16 G8 G4 G2 G1 B4 B3 B2 B1 B0 CMPCLK CMPRST CHOP PD Q QB OUTP OUTN
+ AVDD AVSS DVDD DVSS

* core
Xcore IREF CLK CKEN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21
+ D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 D32 D33 D34 D35 EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10
+ EN11 EN12 EN13 EN14 EN15 EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30
+ EN31 EN32 EN33 EN34 EN35 L0 L1 L2 L3 L4 CA0 CA1 CA2 CA3 CA4 CA5 CA6 CA7 CA8 CA9 CA10 CA11 CA12 CA13
+ CA14 CA15 CA16 CA17 CA18 CA19 CA20 CA21 CA22 CA23 CA24 CA25 CA26 CA27 CA28 CA29 CA30 CA31 CA32 CA33
+ CA34 CA35 CB0 CB1 CB2 CB3 CB4 CB5 CB6 CB7 CB8 CB9 CB10 CB11 CB12 CB13 CB14 CB15 CB16 CB17 CB18 CB19
+ CB20 CB21 CB22 CB23 CB24 CB25 CB26 CB27 CB28 CB29 CB30 CB31 CB32 CB33 CB34 CB35 CMPCLK CMPRST CHOP
+ PD Q QB OUTP OUTN AVDD AVSS DVDD DVSS dac_core

* data lines of the drawn order
* The fixed map takes G16 from cells 0 to 15, G8 from 16 to 23, G4 from 24 to 27, G2 from 28 and 29,
* G1 from cell 30, and leaves the spares 31 to 35 disabled.
Rd0 G16 D0 500
Rd1 G16 D1 500
Rd2 G16 D2 500
Rd3 G16 D3 500
Rd4 G16 D4 500
Rd5 G16 D5 500
Rd6 G16 D6 500
Rd7 G16 D7 500
Rd8 G16 D8 500
Rd9 G16 D9 500
Rd10 G16 D10 500
Rd11 G16 D11 500
Rd12 G16 D12 500
Rd13 G16 D13 500
Rd14 G16 D14 500
Rd15 G16 D15 500
Rd16 G8 D16 500
Rd17 G8 D17 500
Rd18 G8 D18 500
Rd19 G8 D19 500
Rd20 G8 D20 500
Rd21 G8 D21 500
Rd22 G8 D22 500
Rd23 G8 D23 500
Rd24 G4 D24 500
Rd25 G4 D25 500
Rd26 G4 D26 500
Rd27 G4 D27 500
Rd28 G2 D28 500
Rd29 G2 D29 500
Rd30 G1 D30 500
Rd31 DVSS D31 500
Rd32 DVSS D32 500
Rd33 DVSS D33 500
Rd34 DVSS D34 500
Rd35 DVSS D35 500

* enables
Ren0 DVDD EN0 500
Ren1 DVDD EN1 500
Ren2 DVDD EN2 500
Ren3 DVDD EN3 500
Ren4 DVDD EN4 500
Ren5 DVDD EN5 500
Ren6 DVDD EN6 500
Ren7 DVDD EN7 500
Ren8 DVDD EN8 500
Ren9 DVDD EN9 500
Ren10 DVDD EN10 500
Ren11 DVDD EN11 500
Ren12 DVDD EN12 500
Ren13 DVDD EN13 500
Ren14 DVDD EN14 500
Ren15 DVDD EN15 500
Ren16 DVDD EN16 500
Ren17 DVDD EN17 500
Ren18 DVDD EN18 500
Ren19 DVDD EN19 500
Ren20 DVDD EN20 500
Ren21 DVDD EN21 500
Ren22 DVDD EN22 500
Ren23 DVDD EN23 500
Ren24 DVDD EN24 500
Ren25 DVDD EN25 500
Ren26 DVDD EN26 500
Ren27 DVDD EN27 500
Ren28 DVDD EN28 500
Ren29 DVDD EN29 500
Ren30 DVDD EN30 500
Ren31 DVSS EN31 500
Ren32 DVSS EN32 500
Ren33 DVSS EN33 500
Ren34 DVSS EN34 500
Ren35 DVSS EN35 500

* lsb data
Rl0 B0 L0 500
Rl1 B1 L1 500
Rl2 B2 L2 500
Rl3 B3 L3 500
Rl4 B4 L4 500

* calibration routing held off
Rca0 DVSS CA0 500
Rcb0 DVSS CB0 500
Rca1 DVSS CA1 500
Rcb1 DVSS CB1 500
Rca2 DVSS CA2 500
Rcb2 DVSS CB2 500
Rca3 DVSS CA3 500
Rcb3 DVSS CB3 500
Rca4 DVSS CA4 500
Rcb4 DVSS CB4 500
Rca5 DVSS CA5 500
Rcb5 DVSS CB5 500
Rca6 DVSS CA6 500
Rcb6 DVSS CB6 500
Rca7 DVSS CA7 500
Rcb7 DVSS CB7 500
Rca8 DVSS CA8 500
Rcb8 DVSS CB8 500
Rca9 DVSS CA9 500
Rcb9 DVSS CB9 500
Rca10 DVSS CA10 500
Rcb10 DVSS CB10 500
Rca11 DVSS CA11 500
Rcb11 DVSS CB11 500
Rca12 DVSS CA12 500
Rcb12 DVSS CB12 500
Rca13 DVSS CA13 500
Rcb13 DVSS CB13 500
Rca14 DVSS CA14 500
Rcb14 DVSS CB14 500
Rca15 DVSS CA15 500
Rcb15 DVSS CB15 500
Rca16 DVSS CA16 500
Rcb16 DVSS CB16 500
Rca17 DVSS CA17 500
Rcb17 DVSS CB17 500
Rca18 DVSS CA18 500
Rcb18 DVSS CB18 500
Rca19 DVSS CA19 500
Rcb19 DVSS CB19 500
Rca20 DVSS CA20 500
Rcb20 DVSS CB20 500
Rca21 DVSS CA21 500
Rcb21 DVSS CB21 500
Rca22 DVSS CA22 500
Rcb22 DVSS CB22 500
Rca23 DVSS CA23 500
Rcb23 DVSS CB23 500
Rca24 DVSS CA24 500
Rcb24 DVSS CB24 500
Rca25 DVSS CA25 500
Rcb25 DVSS CB25 500
Rca26 DVSS CA26 500
Rcb26 DVSS CB26 500
Rca27 DVSS CA27 500
Rcb27 DVSS CB27 500
Rca28 DVSS CA28 500
Rcb28 DVSS CB28 500
Rca29 DVSS CA29 500
Rcb29 DVSS CB29 500
Rca30 DVSS CA30 500
Rcb30 DVSS CB30 500
Rca31 DVSS CA31 500
Rcb31 DVSS CB31 500
Rca32 DVSS CA32 500
Rcb32 DVSS CB32 500
Rca33 DVSS CA33 500
Rcb33 DVSS CB33 500
Rca34 DVSS CA34 500
Rcb34 DVSS CB34 500
Rca35 DVSS CA35 500
Rcb35 DVSS CB35 500
.ends
