yosys -import

# cells of the kit, the lpflow power-domain cells left out as in the stock flow
set liberty $::env(POWER_LIBERTY)
read_liberty -lib $liberty
read_slang {*}$::env(POWER_RTL) --top dac_digital

# map onto sky130_fd_sc_hd at 100 MHz
synth -top dac_digital -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -D 10000 -liberty $liberty -dont_use *lpflow* -dont_use *probe*

# ties, single bits and buffered ports
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert
tee -o $::env(POWER_NETLIST).stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(POWER_NETLIST)
