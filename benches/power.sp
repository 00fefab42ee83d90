power at 100 MS/s with codes alternating 0 and 1023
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

* every data line toggles each cycle, launched just after the rising edge
VCODE code 0 pulse(0 {vdd} 2.8n 100p 100p 9.9n 20n)
VHIGH high 0 {vdd}
VLOW low 0 0
Xdac iref clk high code code code code code code code code code code low high low high q qb outp outn
+ avdd 0 dvdd 0 dac_fixed_map
CQ q 0 5f
CQB qb 0 5f

* output loads
RLOADP avdd outp 50
RLOADN avdd outn 50
CPADP outp 0 2p
CPADN outn 0 2p

* The loads draw from AVDD, so the output current is counted in the AVDD supply.
.options reltol=1e-4 klu bypass=1
.control
save i(vavdd) i(vdvdd) v(avdd) @rloadp[i] @rloadn[i]

* replica current
* The 16 diode units of the replica mirror carry the current of the replica cells on IREP, which
* no code moves, so an operating point gives it. Device currents are not saved in a transient.
op
let replica = 0
let replica = replica + abs(@m.xdac.xcore.xbias.xmd0.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd1.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd2.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd3.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd4.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd5.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd6.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd7.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd8.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd9.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd10.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd11.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd12.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd13.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd14.msky130_fd_pr__pfet_01v8_lvt[id])
let replica = replica + abs(@m.xdac.xcore.xbias.xmd15.msky130_fd_pr__pfet_01v8_lvt[id])
set replica = "$&replica"

* dac_core from its supplies over 20 cycles
* benches/power_post.py adds the power of dac_digital in the same conversion.
tran 1n 250n 0 1n
meas tran iavdd avg i(vavdd) from=50n to=250n
meas tran idvdd avg i(vdvdd) from=50n to=250n
meas tran supply avg v(avdd) from=50n to=250n
let power = -(iavdd + idvdd) * supply * 1e3
echo "p_core_mw = $&power"

* power split
let loads = @rloadp[i] + @rloadn[i]
meas tran iloads avg loads from=50n to=250n
let output_mw = abs(iloads) * supply * 1e3
let replica_mw = $replica * supply * 1e3
let drivers_mw = -idvdd * supply * 1e3
let bias_mw = power - output_mw - replica_mw - drivers_mw
echo "p_output_mw = $&output_mw"
echo "p_replica_mw = $&replica_mw"
echo "p_drivers_mw = $&drivers_mw"
echo "p_bias_mw = $&bias_mw"
.endc
.end
