bias and current arrays, static currents and headroom
.include ../spice/dac_core.spice
.option reltol=1e-6 abstol=1e-14

* supplies and loads
VDD avdd 0 {vdd}
VMP avdd loadp 0
RLP loadp outp 50
CLP outp 0 2p
VMN avdd loadn 0
RLN loadn outn 50
CLN outn 0 2p

* calibration lines held near the comparator's diode voltage
VCALA cala_src 0 0.73
RCALA cala_src cala 1k
VCALB calb_src 0 0.73
RCALB calb_src calb 1k

* reference current
IREF avdd iref 64u
RREF avdd iref 10Meg

* The series source reads the replica current and lowers the replica drains for the margin sweep.
VREP irep_bias irep 0

* blocks
Xbias iref irep_bias vbn vbc vbnl vbcl vbpc vtail avdd avssm avssl avssb dac_bias
Xmsb vbn vbc swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15
+ swp16 swp17 swp18 swp19 swp20 swp21 swp22 swp23 swp24 swp25 swp26 swp27 swp28 swp29 swp30 swp31
+ swp32 swp33 swp34 swp35 swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13
+ swn14 swn15 swn16 swn17 swn18 swn19 swn20 swn21 swn22 swn23 swn24 swn25 swn26 swn27 swn28 swn29
+ swn30 swn31 swn32 swn33 swn34 swn35 ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ca8 ca9 ca10 ca11 ca12 ca13
+ ca14 ca15 ca16 ca17 ca18 ca19 ca20 ca21 ca22 ca23 ca24 ca25 ca26 ca27 ca28 ca29 ca30 ca31 ca32
+ ca33 ca34 ca35 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 cb8 cb9 cb10 cb11 cb12 cb13 cb14 cb15 cb16 cb17
+ cb18 cb19 cb20 cb21 cb22 cb23 cb24 cb25 cb26 cb27 cb28 cb29 cb30 cb31 cb32 cb33 cb34 cb35 outp
+ outn cala calb irep avdd avssr0 avssr1 avssr2 avssr3 avssr4 avssr5 avssr6 avssm dac_msb_array
Xground avssr0 avssr1 avssr2 avssr3 avssr4 avssr5 avssr6 avssm avssl avssb 0 dac_ground
Xlsb vbnl vbcl swpl0 swpl1 swpl2 swpl3 swpl4 swnl0 swnl1 swnl2 swnl3 swnl4 outp outn avssl dac_lsb_array

* switch gates at the fixed-map full scale, with cells 0 to 30 and every LSB bit on OUTP and the spares off
VSP0 gsp0 0 {vdd}
RSP0 gsp0 swp0 1k
VSN0 gsn0 0 0
RSN0 gsn0 swn0 1k
VSP1 gsp1 0 {vdd}
RSP1 gsp1 swp1 1k
VSN1 gsn1 0 0
RSN1 gsn1 swn1 1k
VSP2 gsp2 0 {vdd}
RSP2 gsp2 swp2 1k
VSN2 gsn2 0 0
RSN2 gsn2 swn2 1k
VSP3 gsp3 0 {vdd}
RSP3 gsp3 swp3 1k
VSN3 gsn3 0 0
RSN3 gsn3 swn3 1k
VSP4 gsp4 0 {vdd}
RSP4 gsp4 swp4 1k
VSN4 gsn4 0 0
RSN4 gsn4 swn4 1k
VSP5 gsp5 0 {vdd}
RSP5 gsp5 swp5 1k
VSN5 gsn5 0 0
RSN5 gsn5 swn5 1k
VSP6 gsp6 0 {vdd}
RSP6 gsp6 swp6 1k
VSN6 gsn6 0 0
RSN6 gsn6 swn6 1k
VSP7 gsp7 0 {vdd}
RSP7 gsp7 swp7 1k
VSN7 gsn7 0 0
RSN7 gsn7 swn7 1k
VSP8 gsp8 0 {vdd}
RSP8 gsp8 swp8 1k
VSN8 gsn8 0 0
RSN8 gsn8 swn8 1k
VSP9 gsp9 0 {vdd}
RSP9 gsp9 swp9 1k
VSN9 gsn9 0 0
RSN9 gsn9 swn9 1k
VSP10 gsp10 0 {vdd}
RSP10 gsp10 swp10 1k
VSN10 gsn10 0 0
RSN10 gsn10 swn10 1k
VSP11 gsp11 0 {vdd}
RSP11 gsp11 swp11 1k
VSN11 gsn11 0 0
RSN11 gsn11 swn11 1k
VSP12 gsp12 0 {vdd}
RSP12 gsp12 swp12 1k
VSN12 gsn12 0 0
RSN12 gsn12 swn12 1k
VSP13 gsp13 0 {vdd}
RSP13 gsp13 swp13 1k
VSN13 gsn13 0 0
RSN13 gsn13 swn13 1k
VSP14 gsp14 0 {vdd}
RSP14 gsp14 swp14 1k
VSN14 gsn14 0 0
RSN14 gsn14 swn14 1k
VSP15 gsp15 0 {vdd}
RSP15 gsp15 swp15 1k
VSN15 gsn15 0 0
RSN15 gsn15 swn15 1k
VSP16 gsp16 0 {vdd}
RSP16 gsp16 swp16 1k
VSN16 gsn16 0 0
RSN16 gsn16 swn16 1k
VSP17 gsp17 0 {vdd}
RSP17 gsp17 swp17 1k
VSN17 gsn17 0 0
RSN17 gsn17 swn17 1k
VSP18 gsp18 0 {vdd}
RSP18 gsp18 swp18 1k
VSN18 gsn18 0 0
RSN18 gsn18 swn18 1k
VSP19 gsp19 0 {vdd}
RSP19 gsp19 swp19 1k
VSN19 gsn19 0 0
RSN19 gsn19 swn19 1k
VSP20 gsp20 0 {vdd}
RSP20 gsp20 swp20 1k
VSN20 gsn20 0 0
RSN20 gsn20 swn20 1k
VSP21 gsp21 0 {vdd}
RSP21 gsp21 swp21 1k
VSN21 gsn21 0 0
RSN21 gsn21 swn21 1k
VSP22 gsp22 0 {vdd}
RSP22 gsp22 swp22 1k
VSN22 gsn22 0 0
RSN22 gsn22 swn22 1k
VSP23 gsp23 0 {vdd}
RSP23 gsp23 swp23 1k
VSN23 gsn23 0 0
RSN23 gsn23 swn23 1k
VSP24 gsp24 0 {vdd}
RSP24 gsp24 swp24 1k
VSN24 gsn24 0 0
RSN24 gsn24 swn24 1k
VSP25 gsp25 0 {vdd}
RSP25 gsp25 swp25 1k
VSN25 gsn25 0 0
RSN25 gsn25 swn25 1k
VSP26 gsp26 0 {vdd}
RSP26 gsp26 swp26 1k
VSN26 gsn26 0 0
RSN26 gsn26 swn26 1k
VSP27 gsp27 0 {vdd}
RSP27 gsp27 swp27 1k
VSN27 gsn27 0 0
RSN27 gsn27 swn27 1k
VSP28 gsp28 0 {vdd}
RSP28 gsp28 swp28 1k
VSN28 gsn28 0 0
RSN28 gsn28 swn28 1k
VSP29 gsp29 0 {vdd}
RSP29 gsp29 swp29 1k
VSN29 gsn29 0 0
RSN29 gsn29 swn29 1k
VSP30 gsp30 0 {vdd}
RSP30 gsp30 swp30 1k
VSN30 gsn30 0 0
RSN30 gsn30 swn30 1k
VSP31 gsp31 0 0
RSP31 gsp31 swp31 1k
VSN31 gsn31 0 0
RSN31 gsn31 swn31 1k
VSP32 gsp32 0 0
RSP32 gsp32 swp32 1k
VSN32 gsn32 0 0
RSN32 gsn32 swn32 1k
VSP33 gsp33 0 0
RSP33 gsp33 swp33 1k
VSN33 gsn33 0 0
RSN33 gsn33 swn33 1k
VSP34 gsp34 0 0
RSP34 gsp34 swp34 1k
VSN34 gsn34 0 0
RSN34 gsn34 swn34 1k
VSP35 gsp35 0 0
RSP35 gsp35 swp35 1k
VSN35 gsn35 0 0
RSN35 gsn35 swn35 1k
VCA8 gca8 0 0
VCAL gcal 0 0
RCA0 gca8 ca0 1k
RCB0 gcal cb0 1k
RCA1 gca8 ca1 1k
RCB1 gcal cb1 1k
RCA2 gca8 ca2 1k
RCB2 gcal cb2 1k
RCA3 gca8 ca3 1k
RCB3 gcal cb3 1k
RCA4 gca8 ca4 1k
RCB4 gcal cb4 1k
RCA5 gca8 ca5 1k
RCB5 gcal cb5 1k
RCA6 gca8 ca6 1k
RCB6 gcal cb6 1k
RCA7 gca8 ca7 1k
RCB7 gcal cb7 1k
RCA8 gcal ca8 1k
RCB8 gcal cb8 1k
RCA9 gcal ca9 1k
RCB9 gcal cb9 1k
RCA10 gcal ca10 1k
RCB10 gcal cb10 1k
RCA11 gcal ca11 1k
RCB11 gcal cb11 1k
RCA12 gcal ca12 1k
RCB12 gcal cb12 1k
RCA13 gcal ca13 1k
RCB13 gcal cb13 1k
RCA14 gcal ca14 1k
RCB14 gcal cb14 1k
RCA15 gcal ca15 1k
RCB15 gcal cb15 1k
RCA16 gcal ca16 1k
RCB16 gcal cb16 1k
RCA17 gcal ca17 1k
RCB17 gcal cb17 1k
RCA18 gcal ca18 1k
RCB18 gcal cb18 1k
RCA19 gcal ca19 1k
RCB19 gcal cb19 1k
RCA20 gcal ca20 1k
RCB20 gcal cb20 1k
RCA21 gcal ca21 1k
RCB21 gcal cb21 1k
RCA22 gcal ca22 1k
RCB22 gcal cb22 1k
RCA23 gcal ca23 1k
RCB23 gcal cb23 1k
RCA24 gcal ca24 1k
RCB24 gcal cb24 1k
RCA25 gcal ca25 1k
RCB25 gcal cb25 1k
RCA26 gcal ca26 1k
RCB26 gcal cb26 1k
RCA27 gcal ca27 1k
RCB27 gcal cb27 1k
RCA28 gcal ca28 1k
RCB28 gcal cb28 1k
RCA29 gcal ca29 1k
RCB29 gcal cb29 1k
RCA30 gcal ca30 1k
RCB30 gcal cb30 1k
RCA31 gcal ca31 1k
RCB31 gcal cb31 1k
RCA32 gcal ca32 1k
RCB32 gcal cb32 1k
RCA33 gcal ca33 1k
RCB33 gcal cb33 1k
RCA34 gcal ca34 1k
RCB34 gcal cb34 1k
RCA35 gcal ca35 1k
RCB35 gcal cb35 1k
VSPL0 gspl0 0 {vdd}
RSPL0 gspl0 swpl0 1k
VSNL0 gsnl0 0 0
RSNL0 gsnl0 swnl0 1k
VSPL1 gspl1 0 {vdd}
RSPL1 gspl1 swpl1 1k
VSNL1 gsnl1 0 0
RSNL1 gsnl1 swnl1 1k
VSPL2 gspl2 0 {vdd}
RSPL2 gspl2 swpl2 1k
VSNL2 gsnl2 0 0
RSNL2 gsnl2 swnl2 1k
VSPL3 gspl3 0 {vdd}
RSPL3 gspl3 swpl3 1k
VSNL3 gsnl3 0 0
RSNL3 gsnl3 swnl3 1k
VSPL4 gspl4 0 {vdd}
RSPL4 gspl4 swpl4 1k
VSNL4 gsnl4 0 0
RSNL4 gsnl4 swnl4 1k

.control
let sum_msb = 0
let sum2_msb = 0

* full scale
op
set run = $curplot
setplot const
let vdd_value = {$run}.v(avdd)
let ifs = 1e3*{$run}.i(vmp)
let vbn_op = {$run}.v(vbn)
let vbnl_op = {$run}.v(vbnl)
let irep_limit = 0.999*{$run}.i(vrep)
let low = 0
let high = {$run}.v(irep_bias)
let rail_top = {$run}.v(avssr0)
let rail_bottom = rail_top
foreach r 1 2 3 4 5 6
  let rail = {$run}.v(avssr$r)
  if rail > rail_top
    let rail_top = rail
  end
  if rail < rail_bottom
    let rail_bottom = rail
  end
end
let rail_spread = 1e6*(rail_top - rail_bottom)
destroy $run
echo "ifs_static_ma = $&ifs"
echo "vbn_v = $&vbn_op"
echo "vbnl_v = $&vbnl_op"

* spread of the row grounds at full scale
echo "row_ground_spread_uv = $&rail_spread"

* replica margin
* The series source lowers the replica drains, and a bisection finds the step that costs 0.1% of their current.
repeat 12
  let middle = (low + high)/2
  alter vrep dc = $&middle
  op
  set run = $curplot
  setplot const
  let now = {$run}.i(vrep)
  destroy $run
  if now < irep_limit
    let high = middle
  else
    let low = middle
  end
end
alter vrep dc = 0
echo "replica_margin_v = $&low"

* leakage into the calibration line with every cell off
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  alter vsp$i dc = 0
end
op
set run = $curplot
setplot const
let leak = -1e9*{$run}.i(vcala)
destroy $run
echo "cal_leak_na = $&leak"

* unit currents, each cell alone on OUTP
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  alter vsn$i dc = $&vdd_value
end
foreach k 0 1 2 3 4
  alter vspl$k dc = 0
  alter vsnl$k dc = $&vdd_value
end
foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35
  alter vsp$i dc = $&vdd_value
  alter vsn$i dc = 0
  op
  set run = $curplot
  setplot const
  let sum_msb = sum_msb + {$run}.i(vmp)
  let sum2_msb = sum2_msb + {$run}.i(vmp)^2
  destroy $run
  alter vsp$i dc = 0
  alter vsn$i dc = $&vdd_value
end
let mean_msb = sum_msb/36
let sigma_msb = 100*sqrt(abs(sum2_msb/36 - mean_msb^2))/mean_msb
echo "msb_sigma_pct = $&sigma_msb"

* lsb array alone on OUTP
foreach k 0 1 2 3 4
  alter vspl$k dc = $&vdd_value
  alter vsnl$k dc = 0
end
op
set run = $curplot
setplot const
let lsb_unit = {$run}.i(vmp)/31
let gain_error = 100*(lsb_unit/(mean_msb/32) - 1)
echo "lsb_gain_error_pct = $&gain_error"
let sum_lsb = 0
let sum2_lsb = 0
foreach u 0_0 1_0 1_1 2_0 2_1 2_2 2_3 3_0 3_1 3_2 3_3 3_4 3_5 3_6 3_7 4_0 4_1 4_2 4_3 4_4 4_5 4_6 4_7 4_8 4_9 4_10 4_11 4_12 4_13 4_14 4_15
  let unit = {$run}.@m.xlsb.xu{$u}.msky130_fd_pr__nfet_01v8[id]
  let sum_lsb = sum_lsb + unit
  let sum2_lsb = sum2_lsb + unit^2
end
destroy $run
let mean_lsb = sum_lsb/31
let sigma_lsb = 100*sqrt(abs(sum2_lsb/31 - mean_lsb^2))/mean_lsb
echo "lsb_unit_sigma_pct = $&sigma_lsb"

* eight cells on CALA held at 0.73 V
foreach i 0 1 2 3 4 5 6 7
  alter vsn$i dc = 0
end
alter vca8 dc = $&vdd_value
let cala_source = 0.73
repeat 3
  alter vcala dc = $&cala_source
  op
  set run = $curplot
  setplot const
  let cala_source = cala_source + 0.73 - {$run}.v(cala)
  let ical_limit = -0.999*{$run}.i(vcala)
  destroy $run
end
alter vcala dc = $&cala_source
let high = cala_source
let low = cala_source - 0.8
let cala_knee = 0
repeat 12
  let middle = (low + high)/2
  alter vcala dc = $&middle
  op
  set run = $curplot
  setplot const
  let now = -{$run}.i(vcala)
  let cala_now = {$run}.v(cala)
  destroy $run
  if now < ical_limit
    let low = middle
  else
    let high = middle
    let cala_knee = cala_now
  end
end
let cal_margin = 0.73 - cala_knee
echo "cal_margin_v = $&cal_margin"
.endc
.end
