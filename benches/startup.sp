kaofold start-up from a supply ramp with the clock running
.include ../ip/kaofold_stage.spice
.include sar_load.spice

* supply ramped from 0 V in 1 us, bias and logic levels following it
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 10u)
vunit clk_unit 0 pulse(0 1 0 1n 1n 199n 400n)
bclk clk_source 0 v=v(vdd)*v(clk_unit)
rclk clk_source clk 50
brst rst_source 0 v=v(vdd)
rrst rst_source rst_n 50

* inputs of +-0.25 V differential about the moving mid-supply
vsign sign 0 pulse(-1 1 220n 5n 5n 395n 800n)
binp inp_source 0 v=v(vdd)/2+0.125*v(sign)
binn inn_source 0 v=v(vdd)/2-0.125*v(sign)
rinp inp_source inp 100
rinn inn_source inn 100

xdut vdd 0 ibias clk rst_n inp inn outp outn kaofold_stage

bsar sar_clk 0 v=v(vdd)*v(clk_unit)
bsarb sar_clkb 0 v=v(vdd)*(1-v(clk_unit))
bref sar_ref 0 v=v(vdd)/2
xloadp vdd 0 outp sar_clk sar_clkb sar_ref sar_load
xloadn vdd 0 outn sar_clk sar_clkb sar_ref sar_load

.save v(clk) v(vdd) i(vdd) v(inp) v(inn) v(outp) v(outn)
.tran 1n 6u 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(clk) v(vdd) i(vdd) v(inp) v(inn) v(outp) v(outn)
.endc
.end
