kaofold stage, a 1 V result from the shorted output
.include ../ip/kaofold_stage.spice
.include sar_load.spice

* supply and bias, the bias drawn from the same supply
vdd vdd 0 {vdd}
ibias vdd ibias 10u

* clock at the pin through 50 ohm, sample phase first
* Reset is released before the first rising edge, so the synchroniser lets the phases run
* from the second edge on and the first amplify phase starts at 610 ns.
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 199n 400n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 5n 0 6n {vdd})
rrst rst_source rst_n 50

* inputs, each changed 20 ns into the amplify phase before the one that takes it
* A run-in of -, +, - at +-0.25 V is amplified from 610 ns, then an input of +0.5 V twice
* from 1810 ns. Each amplify phase starts from the shorted output, so the last result moves
* the output by 1 V from zero.
vinp inp_source 0 pwl(0 {vdd/2-0.125} 630n {vdd/2-0.125} 635n {vdd/2+0.125}
+ 1030n {vdd/2+0.125} 1035n {vdd/2-0.125} 1430n {vdd/2-0.125} 1435n {vdd/2+0.25})
vinn inn_source 0 pwl(0 {vdd/2+0.125} 630n {vdd/2+0.125} 635n {vdd/2-0.125}
+ 1030n {vdd/2-0.125} 1035n {vdd/2+0.125} 1430n {vdd/2+0.125} 1435n {vdd/2-0.25})
rinp inp_source inp 100
rinn inn_source inn 100

xdut vdd 0 ibias clk rst_n inp inn outp outn kaofold_stage

* cmfb sense gates start where the refresh leaves them in steady state
* Capacitor-only nodes have no operating point of their own, and a wrong start takes
* several periods to refresh away. Through 1 Gohm the fixture moves less than 0.1 fC in
* the run; start-up from a dead supply is the startup bench's job.
bsense sense_level 0 v=v(xdut.xcore.vcb)+(v(outp)+v(outn))/2-v(xdut.vcm)
rsensea sense_level xdut.xcore.sa 1e9

* converter array on each output, tracking while clk is low
vsar sar_clk 0 pulse(0 {vdd} 10n 1n 1n 199n 400n)
vsarb sar_clkb 0 pulse({vdd} 0 10n 1n 1n 199n 400n)
vref sar_ref 0 {vdd/2}
xloadp vdd 0 outp sar_clk sar_clkb sar_ref sar_load
xloadn vdd 0 outn sar_clk sar_clkb sar_ref sar_load

.options reltol=1e-4 vntol=1e-7 abstol=1e-13
.save v(clk) v(vdd) i(vdd) v(inp) v(inn) v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(xdut.p1e)
* the run-in and two results, the last ending at the rising edge at 2410 ns
.tran 0.1n 2.42u 0 0.1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata shorted_step.txt v(clk) v(vdd) i(vdd) v(inp) v(inn) v(outp) v(outn) v(xdut.p1) v(xdut.p2) v(xdut.p1e)
.endc
.end
