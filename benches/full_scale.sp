full-scale output current at code 1023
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

* code 1023 on the fixed map, comparator powered down
VHIGH high 0 {vdd}
VLOW low 0 0
Xdac iref clk high high high high high high high high high high high low high low high q qb outp outn
+ avdd 0 dvdd 0 dac_fixed_map
CQ q 0 5f
CQB qb 0 5f

* output loads with ammeters
VMEASP avdd outp_load 0
VMEASN avdd outn_load 0
RLOADP outp_load outp 50
RLOADN outn_load outn 50
CPADP outp 0 2p
CPADN outn 0 2p

.options reltol=1e-5 abstol=1e-12 vntol=1e-6 chgtol=1e-12 klu bypass=1
.control
save i(vmeasp) i(vmeasn)
tran 1n 60n 0 2n
meas tran ioutp avg i(vmeasp) from=50n to=60n
meas tran ioutn avg i(vmeasn) from=50n to=60n
let ifs = ioutp * 1e3
echo "ifs_ma = $&ifs"
.endc
.end
