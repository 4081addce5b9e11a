* kaofold core currents on the schematic, sinks against the whole tail
.include ../ip/kaofold_core.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u

* amplify phase, static
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* The core's blocks are placed one by one, as kaofold_core places them, because the
* extracted core keeps no device names to read currents from.
xbias vdd 0 ibias vicm vcb vbp vbt vrn vrp kaofold_bias
xota vdd 0 xp xn outp outn ibias vrn vrp vbp vbt cmi p1 p2 kaofold_ota
xcmfb vdd 0 outp outn vcm vicm cmo vcb ibias p1 p1b p2 p2b sa kaofold_cmfb

* dc feedback holding the inputs at vicm and the outputs at vcm, and a servo on the tail gate
lfbp outp fbp 1e6
efbp fbp xn vcm vicm 1
lfbn outn fbn 1e6
efbn fbn xp vcm vicm 1
ecm cms 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcm))'
lcm cms cmi 1e6
ccm cmi 0 1

.control
set num_threads=1
op

* A full-scale step steers nearly the whole tail into one side, and that side's cascode
* carries what its sinks take beyond it. Parallel fingers carry equal currents here.
let sinks_ua = 35*@m.xota.xm3_1.msky130_fd_pr__nfet_01v8[id]*1e6
let tail_ua = 8*(@m.xota.xm1_1.msky130_fd_pr__pfet_01v8[id] + @m.xota.xm2_1.msky130_fd_pr__pfet_01v8[id])*1e6
let loads_ua = 18*@m.xota.xm9_1.msky130_fd_pr__pfet_01v8[id]*1e6
let sink_margin_ua = sinks_ua - tail_ua
let vocm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
print sinks_ua tail_ua loads_ua sink_margin_ua vocm_error_mv
.endc
.end
