kaofold differential loop gain, amplify and hold phases
.include ../ip/kaofold_core.spice
.include ../ip/kaofold_switches.spice
.include sar_load.spice

.param amplify=1
.param on={vdd*amplify} off={vdd*(1-amplify)}

vdd vdd 0 {vdd}
ibias vdd ibias 10u

* static gates, feedback capacitor a connected and b reset
vp1 p1 0 {off}
vp1b p1b 0 {on}
vp1e p1e 0 {off}
vp1eb p1eb 0 {on}
vp2 p2 0 {on}
vp2b p2b 0 {off}
vfa fa 0 {vdd}
vfab fab 0 0
vfb fb 0 0
vfbb fbb 0 {vdd}
vra ra 0 0
vrab rab 0 {vdd}
vrb rb 0 {off}
vrbb rbb 0 {on}

vinp inp_source 0 {vdd/2}
vinn inn_source 0 {vdd/2}
rinp inp_source inp 100
rinn inn_source inn 100

xcore vdd 0 ibias xp xn ap an vcm vicm cmfb cmfb p1 p1b p2 p2b kaofold_core
xswitches vdd 0 inp inn xp xn bp bn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fa fb 0 ra rab rb
+ rbb kaofold_switches

* floating inputs and cmfb sense gates get their operating point through 1 Gohm, far above the capacitive
* impedance in band and low enough that junction leakage cannot move them
* The sense gates sit where the refresh leaves them in steady state, the reference gate
* level plus the output common-mode error.
bsense sense_level 0 v=v(xcore.vcb)+(v(ap)+v(an))/2-v(vcm)
rsensea sense_level xcore.sa 1e9
rdcp xp vicm 1e9
rdcn xn vicm 1e9

* converter array, tracking in the amplify phase only
vsar sar_clk 0 {off}
vsarb sar_clkb 0 {on}
vref sar_ref 0 {vdd/2}
xloadp vdd 0 bp sar_clk sar_clkb sar_ref sar_load
xloadn vdd 0 bn sar_clk sar_clkb sar_ref sar_load

* tian probes in anti-phase, driver side a, load side b
vprobep bp ap dc 0 ac 1
vproben bn an dc 0 ac 1 180
iprobep 0 bp dc 0 ac 0
iproben 0 bn dc 0 ac 0 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* amplify phase
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
ac dec 40 1k 10g
wrdata loop_amplify_v.txt v(bp) v(bn) i(vprobep) i(vproben)
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 40 1k 10g
wrdata loop_amplify_i.txt v(bp) v(bn) i(vprobep) i(vproben)

* hold phase
alterparam amplify=0
reset
alter @vprobep[acmag]=1
alter @vproben[acmag]=1
alter @iprobep[acmag]=0
alter @iproben[acmag]=0
ac dec 40 1k 10g
wrdata loop_hold_v.txt v(bp) v(bn) i(vprobep) i(vproben)
alter @vprobep[acmag]=0
alter @vproben[acmag]=0
alter @iprobep[acmag]=1
alter @iproben[acmag]=1
ac dec 40 1k 10g
wrdata loop_hold_i.txt v(bp) v(bn) i(vprobep) i(vproben)
.endc
.end
