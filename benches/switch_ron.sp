Kaofold switch on-resistance
.include ../ip/kaofold_switches.spice

vdd vdd 0 {vdd}
vss vss 0 0

* signal levels over each range, swept by u from 0 to 1
vu u 0 0
bin level_in 0 v={vdd/2 - 0.2} + 0.4*v(u)
bout level_out 0 v={vdd/2 - 0.4} + 0.8*v(u)
bx level_x 0 v={vdd/8 - 0.2} + 0.4*v(u)

* 10 mV across each path of two or three switches
vinp inp level_in 5m
vinn inn level_in -5m
voutp outp level_out 10m
voutn outn level_out 10m
vcm vcm level_out 0
vxp xp level_x 10m
vxn xn level_x 10m
vicm vicm level_x 0

* static gates, each pair set by a 0 or 1 select
vsel1 sel1 0 1
vsel1e sel1e 0 1
vsel2 sel2 0 1
vselfa selfa 0 0
vselfb selfb 0 0
vselra selra 0 0
vselrb selrb 0 0
ep1 p1 0 sel1 0 {vdd}
ep1b p1b 0 vdd p1 1
ep1e p1e 0 sel1e 0 {vdd}
ep1eb p1eb 0 vdd p1e 1
ep2 p2 0 sel2 0 {vdd}
ep2b p2b 0 vdd p2 1
efa fa 0 selfa 0 {vdd}
efab fab 0 vdd fa 1
efb fb 0 selfb 0 {vdd}
efbb fbb 0 vdd fb 1
era ra 0 selra 0 {vdd}
erab rab 0 vdd ra 1
erb rb 0 selrb 0 {vdd}
erbb rbb 0 vdd rb 1

* x-side feedback gates follow fa and fb when static
xsw vdd vss inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fa fb 0 ra rab rb rbb
+ kaofold_switches

.options reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
set num_threads=1
dc vu 0 1 0.01

* input, bottom short, top plate and amplifier switches
let iin = abs(i(vinp))
let ixn = abs(i(vxn))
let ixp = abs(i(vxp))
let r_in = vecmax(abs(v(inp) - v(xsw.bottom_p))/iin)
let r_in = max(r_in, vecmax(abs(v(xsw.bottom_n) - v(inn))/iin))
let r_short = vecmax(abs(v(xsw.bottom_p) - v(xsw.bottom_n))/iin)
let r_amp = vecmax(abs(v(xn) - v(xsw.top_p))/ixn)
let r_amp = max(r_amp, vecmax(abs(v(xp) - v(xsw.top_n))/ixp))
let r_top = vecmax(abs(v(xsw.top_p) - v(vicm))/ixn)
let r_top = max(r_top, vecmax(abs(v(xsw.top_n) - v(vicm))/ixp))
set ron_input = "$&r_in"
set ron_short = "$&r_short"
set ron_amp = "$&r_amp"
set ron_top = "$&r_top"

* feedback a connected and reset at once
alter vsel1 dc = 0
alter vsel1e dc = 0
alter vsel2 dc = 0
alter vselfa dc = 1
alter vselra dc = 1
dc vu 0 1 0.01
let iop = abs(i(voutp))
let ion = abs(i(voutn))
let ixn = abs(i(vxn))
let ixp = abs(i(vxp))
let r_out = max(vecmax(abs(v(outp) - v(xsw.cfa_out_p))/iop), vecmax(abs(v(outn) - v(xsw.cfa_out_n))/ion))
let r_rout = max(vecmax(abs(v(xsw.cfa_out_p) - v(vcm))/iop), vecmax(abs(v(xsw.cfa_out_n) - v(vcm))/ion))
let r_x = max(vecmax(abs(v(xn) - v(xsw.cfa_x_p))/ixn), vecmax(abs(v(xp) - v(xsw.cfa_x_n))/ixp))
let r_rx = max(vecmax(abs(v(xsw.cfa_x_p) - v(vicm))/ixn), vecmax(abs(v(xsw.cfa_x_n) - v(vicm))/ixp))
set ron_out_a = "$&r_out"
set ron_reset_out_a = "$&r_rout"
set ron_x_a = "$&r_x"
set ron_reset_x_a = "$&r_rx"

* feedback b connected and reset at once
alter vselfa dc = 0
alter vselra dc = 0
alter vselfb dc = 1
alter vselrb dc = 1
dc vu 0 1 0.01
let iop = abs(i(voutp))
let ion = abs(i(voutn))
let ixn = abs(i(vxn))
let ixp = abs(i(vxp))
let r_out = max(vecmax(abs(v(outp) - v(xsw.cfb_out_p))/iop), vecmax(abs(v(outn) - v(xsw.cfb_out_n))/ion))
let r_rout = max(vecmax(abs(v(xsw.cfb_out_p) - v(vcm))/iop), vecmax(abs(v(xsw.cfb_out_n) - v(vcm))/ion))
let r_x = max(vecmax(abs(v(xn) - v(xsw.cfb_x_p))/ixn), vecmax(abs(v(xp) - v(xsw.cfb_x_n))/ixp))
let r_rx = max(vecmax(abs(v(xsw.cfb_x_p) - v(vicm))/ixn), vecmax(abs(v(xsw.cfb_x_n) - v(vicm))/ixp))

let ron_input_ohm = $ron_input
let ron_short_ohm = $ron_short
let ron_amp_ohm = $ron_amp
let ron_top_ohm = $ron_top
let ron_out_ohm = max(r_out, $ron_out_a)
let ron_reset_out_ohm = max(r_rout, $ron_reset_out_a)
let ron_x_ohm = max(r_x, $ron_x_a)
let ron_reset_x_ohm = max(r_rx, $ron_reset_x_a)
let ron_max_ohm = max(max(max(ron_input_ohm, ron_short_ohm), max(ron_amp_ohm, ron_top_ohm)), max(max(ron_out_ohm, ron_reset_out_ohm), max(ron_x_ohm, ron_reset_x_ohm)))
print ron_input_ohm ron_short_ohm ron_top_ohm ron_amp_ohm ron_out_ohm ron_reset_out_ohm ron_x_ohm ron_reset_x_ohm ron_max_ohm
.endc
.end
