mid-scale carry step 511 to 512 and back
.include fixed_map.sp
.include ../spice/dac_core.spice

* supplies and reference
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {vdd}
IREF avdd iref 64u
RIREF iref avdd 10meg

* clock pin at 100 MHz
VCLK clk_source 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
RCLK clk_source clk 50

* 511 and 512 held four cycles each, launched just after the rising edge, one step each way
VUPPER upper 0 pulse(0 {vdd} 102.8n 100p 100p 39.9n 80n)
VLOWER lower 0 pulse({vdd} 0 102.8n 100p 100p 39.9n 80n)
VHIGH high 0 {vdd}
VLOW low 0 0
Xdac iref clk high upper lower lower lower lower lower lower lower lower lower low high low high q qb outp outn
+ avdd 0 dvdd 0 dac_fixed_map
CQ q 0 5f
CQB qb 0 5f

* output loads
RLOADP avdd outp 50
RLOADN avdd outn 50
CPADP outp 0 2p
CPADN outn 0 2p

.options reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-12 klu bypass=1
.control
save v(outp) v(outn) v(clk) v(upper)
tran 1n 190n 0 0.1n
let differential = v(outp) - v(outn)
wrdata settle.txt differential v(clk) v(upper)
.endc
.end
