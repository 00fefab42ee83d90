MSB array full scale with 32 cells on OUTP
.include ../spice/dac_bias.spice
.include ../spice/dac_core.spice
.options reltol=1e-5 abstol=1e-12

* supply and reference
VAVDD avdd 0 {vdd}
IREF avdd iref 64u
RIREF iref avdd 10meg

* switch gate levels
VHIGH high 0 {vdd}
VLOW low 0 0

* output and calibration lines held at their working voltages
VOUTP outp 0 {vdd - 0.1}
VOUTN outn 0 {vdd - 0.1}
VCALA cala 0 0.73
VCALB calb 0 0.73

* blocks
Xbias iref irep vbn vbc vbnl vbcl vbpc vtail avdd avssm avssl avssb dac_bias
Xground avssr0 avssr1 avssr2 avssr3 avssr4 avssr5 avssr6 avssm avssl avssb 0 dac_ground

* cells 0 to 31 on OUTP, the others on OUTN, the routing switches off
Xmsb vbn vbc high high high high high high high high high high high high high high high high high high
+ high high high high high high high high high high high high high high low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low high high high high low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low low low low low low low
+ low low low low low low outp outn cala calb irep avdd avssr0 avssr1 avssr2 avssr3 avssr4 avssr5
+ avssr6 avssm dac_msb_array

.control
op
let ifs = -1e3*i(voutp)
let ioutn = -1e3*i(voutn)
echo "ifs_ma = $&ifs"
echo "outn_ma = $&ioutn"
.endc
.end
