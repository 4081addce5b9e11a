kaofold cmfb pair and tail regions over the output swing, ss_cold
* The kit has no .lib section for ss devices with high resistors and capacitors, so the
* Makefile writes kit.spice, the kit's own ss files with the high parameter sets.
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include ../build/cmfb_range/kit.spice
.temp -40
.param vdd=1.62
.option seed=1

.include ../ip/kaofold_core.spice

* supply, bias and cmfb, wired as in the core
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vicm vcb vbp vbt vrn vrp kaofold_bias
xcmfb vdd 0 outp outn vcm vicm cmo vcb ibias p1 p1b p2 p2b sa kaofold_cmfb

* outputs through 100 ohm, bench fixtures
vswing swing 0 0
vcommon common 0 0
bop op 0 v = {vdd/2} + v(common) + v(swing)
bon on 0 v = {vdd/2} + v(common) - v(swing)
rop op outp 100
ron on outn 100

* static gates, phase 1
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp2 p2 0 0
vp2b p2b 0 {vdd}

* steady-state level shift
* Behavioural bench fixture for the sense gates, which only meet capacitors in DC. It holds them
* at vcb + (outp + outn)/2 - vcm, where the phase 2 refresh leaves them.
* The feed is 1 Mohm, not 1e12 ohm, because gmin and the switches' junctions draw some pA from
* these nodes, which at 1e12 ohm would pull the gates 0.1 to 0.3 V low.
bsense sense_level 0 v = v(vcb) + (v(outp) + v(outn))/2 - v(vcm)
rsensea sense_level sa 1meg

.save v(outp) v(outn) v(sa) v(sense_level) v(vcb) v(vcm) v(cmo)
+ @m.xcmfb.xmas.msky130_fd_pr__nfet_01v8[vgs] @m.xcmfb.xmas.msky130_fd_pr__nfet_01v8[vth] @m.xcmfb.xmas.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmas.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmas.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmfb.xmar.msky130_fd_pr__nfet_01v8[vgs] @m.xcmfb.xmar.msky130_fd_pr__nfet_01v8[vth] @m.xcmfb.xmar.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmar.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmar.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmfb.xmbs.msky130_fd_pr__nfet_01v8[vgs] @m.xcmfb.xmbs.msky130_fd_pr__nfet_01v8[vth] @m.xcmfb.xmbs.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmbs.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmbs.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmfb.xmbr.msky130_fd_pr__nfet_01v8[vgs] @m.xcmfb.xmbr.msky130_fd_pr__nfet_01v8[vth] @m.xcmfb.xmbr.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmbr.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmbr.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmfb.xmat.msky130_fd_pr__nfet_01v8[vgs] @m.xcmfb.xmat.msky130_fd_pr__nfet_01v8[vth] @m.xcmfb.xmat.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmat.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmat.msky130_fd_pr__nfet_01v8[id]
+ @m.xcmfb.xmbt.msky130_fd_pr__nfet_01v8[vgs] @m.xcmfb.xmbt.msky130_fd_pr__nfet_01v8[vth] @m.xcmfb.xmbt.msky130_fd_pr__nfet_01v8[vds]
+ @m.xcmfb.xmbt.msky130_fd_pr__nfet_01v8[vdsat] @m.xcmfb.xmbt.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential swing at vdd/2, then the common mode moved at rest
dc vswing 0 0.4 0.05
wrdata cmfb_range_swing.txt all
alter vswing dc = 0
dc vcommon -0.1 0.1 0.01
wrdata cmfb_range_common.txt all
.endc
.end
