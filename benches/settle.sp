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
* The first step is latched at 17.55 ns, one clock period after the first code, as in the model
* bench's settle deck.
VUPPER upper 0 pulse(0 {vdd} 12.8n 100p 100p 39.9n 80n)
VLOWER lower 0 pulse({vdd} 0 12.8n 100p 100p 39.9n 80n)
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

* driver latches at code 511
* The operating point leaves each master latch wherever Newton lands, and the first clock edge
* then swings the array and kicks the bias lines for some 300 ns. Starting every latch at its
* code-511 level lets the first step come after one clock period. At -40 C the operating point
* falls back to gmin stepping, which drops the nodesets, so every master starts low (code 0) and
* the first falling edge latches 511 at 7.55 ns, 10 ns before the first step.
.nodeset v(xdac.xcore.xdrv0.m1)=0 v(xdac.xcore.xdrv0.m2)={vdd}
+ v(xdac.xcore.xdrv1.m1)=0 v(xdac.xcore.xdrv1.m2)={vdd}
+ v(xdac.xcore.xdrv2.m1)=0 v(xdac.xcore.xdrv2.m2)={vdd}
+ v(xdac.xcore.xdrv3.m1)=0 v(xdac.xcore.xdrv3.m2)={vdd}
+ v(xdac.xcore.xdrv4.m1)=0 v(xdac.xcore.xdrv4.m2)={vdd}
+ v(xdac.xcore.xdrv5.m1)=0 v(xdac.xcore.xdrv5.m2)={vdd}
+ v(xdac.xcore.xdrv6.m1)=0 v(xdac.xcore.xdrv6.m2)={vdd}
+ v(xdac.xcore.xdrv7.m1)=0 v(xdac.xcore.xdrv7.m2)={vdd}
+ v(xdac.xcore.xdrv8.m1)=0 v(xdac.xcore.xdrv8.m2)={vdd}
+ v(xdac.xcore.xdrv9.m1)=0 v(xdac.xcore.xdrv9.m2)={vdd}
+ v(xdac.xcore.xdrv10.m1)=0 v(xdac.xcore.xdrv10.m2)={vdd}
+ v(xdac.xcore.xdrv11.m1)=0 v(xdac.xcore.xdrv11.m2)={vdd}
+ v(xdac.xcore.xdrv12.m1)=0 v(xdac.xcore.xdrv12.m2)={vdd}
+ v(xdac.xcore.xdrv13.m1)=0 v(xdac.xcore.xdrv13.m2)={vdd}
+ v(xdac.xcore.xdrv14.m1)=0 v(xdac.xcore.xdrv14.m2)={vdd}
+ v(xdac.xcore.xdrv15.m1)=0 v(xdac.xcore.xdrv15.m2)={vdd}
+ v(xdac.xcore.xdrv16.m1)={vdd} v(xdac.xcore.xdrv16.m2)=0
+ v(xdac.xcore.xdrv17.m1)={vdd} v(xdac.xcore.xdrv17.m2)=0
+ v(xdac.xcore.xdrv18.m1)={vdd} v(xdac.xcore.xdrv18.m2)=0
+ v(xdac.xcore.xdrv19.m1)={vdd} v(xdac.xcore.xdrv19.m2)=0
+ v(xdac.xcore.xdrv20.m1)={vdd} v(xdac.xcore.xdrv20.m2)=0
+ v(xdac.xcore.xdrv21.m1)={vdd} v(xdac.xcore.xdrv21.m2)=0
+ v(xdac.xcore.xdrv22.m1)={vdd} v(xdac.xcore.xdrv22.m2)=0
+ v(xdac.xcore.xdrv23.m1)={vdd} v(xdac.xcore.xdrv23.m2)=0
+ v(xdac.xcore.xdrv24.m1)={vdd} v(xdac.xcore.xdrv24.m2)=0
+ v(xdac.xcore.xdrv25.m1)={vdd} v(xdac.xcore.xdrv25.m2)=0
+ v(xdac.xcore.xdrv26.m1)={vdd} v(xdac.xcore.xdrv26.m2)=0
+ v(xdac.xcore.xdrv27.m1)={vdd} v(xdac.xcore.xdrv27.m2)=0
+ v(xdac.xcore.xdrv28.m1)={vdd} v(xdac.xcore.xdrv28.m2)=0
+ v(xdac.xcore.xdrv29.m1)={vdd} v(xdac.xcore.xdrv29.m2)=0
+ v(xdac.xcore.xdrv30.m1)={vdd} v(xdac.xcore.xdrv30.m2)=0
+ v(xdac.xcore.xdrv31.m1)=0 v(xdac.xcore.xdrv31.m2)={vdd}
+ v(xdac.xcore.xdrv32.m1)=0 v(xdac.xcore.xdrv32.m2)={vdd}
+ v(xdac.xcore.xdrv33.m1)=0 v(xdac.xcore.xdrv33.m2)={vdd}
+ v(xdac.xcore.xdrv34.m1)=0 v(xdac.xcore.xdrv34.m2)={vdd}
+ v(xdac.xcore.xdrv35.m1)=0 v(xdac.xcore.xdrv35.m2)={vdd}
+ v(xdac.xcore.xldrv0.m1)={vdd} v(xdac.xcore.xldrv0.m2)=0
+ v(xdac.xcore.xldrv1.m1)={vdd} v(xdac.xcore.xldrv1.m2)=0
+ v(xdac.xcore.xldrv2.m1)={vdd} v(xdac.xcore.xldrv2.m2)=0
+ v(xdac.xcore.xldrv3.m1)={vdd} v(xdac.xcore.xldrv3.m2)=0
+ v(xdac.xcore.xldrv4.m1)={vdd} v(xdac.xcore.xldrv4.m2)=0

.options reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-12 klu bypass=1
.control
save v(outp) v(outn) v(clk) v(upper)
tran 1n 96.5n 0 0.1n
let differential = v(outp) - v(outn)
wrdata settle.txt differential v(clk) v(upper)
.endc
.end
