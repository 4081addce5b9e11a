* kaofold core open-loop differential gain
.include ../ip/kaofold_core.spice

vdd vdd 0 {vdd}
iref vdd ibias 10u

* amplify phase, static
vp1 p1s 0 0
vp1b p1bs 0 {vdd}
vp2 p2s 0 {vdd}
vp2b p2bs 0 0
rp1 p1s p1 50
rp1b p1bs p1b 50
rp2 p2s p2 50
rp2b p2bs p2b 50

* dc feedback holding the inputs at vicm, open above a few hertz
lfbp outp fbp 1e6
efbp fbp xn vcm vicm 1
lfbn outn fbn 1e6
efbn fbn xp vcm vicm 1

* common-mode servo on the tail gate, open above a few hertz
* The CMFB senses through capacitors, which hold no charge in an operating point, so the
* loop is broken at cmi and this servo stands in for the refreshed level shift.
ecm cms 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcm))'
lcm cms cmi 1e6
ccm cmi 0 1

* differential drive through 100 ohm
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
rsp inp inpr 100
rsn inn innr 100
ccp inpr xp 1
ccn innr xn 1

xdut vdd 0 ibias xp xn outp outn vcm vicm cmo cmi p1 p1b p2 p2b kaofold_core

* converter array
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
op
let vocm_v = (v(outp) + v(outn))/2
let vocm_error_mv = (vocm_v - v(vcm))*1000
let vicm_v = v(vicm)
let tail_headroom_mv = (v(vdd) - v(xdut.xota.tail))*1000
let idd_ua = -i(vdd)*1e6
print vocm_v vocm_error_mv vicm_v tail_headroom_mv idd_ua

* The tail is judged by the voltage across it, because the extracted core keeps no device
* names to read a current from. Its fingers saturate at 100 to 130 mV over the corners.
let bias_ok = (abs(vocm_error_mv) lt 30) and (tail_headroom_mv gt 150)

if bias_ok
  ac dec 20 1 1e9
  let gain = db(v(outp) - v(outn))
  meas ac gain_db find gain at=10
  print gain_db
else
  echo "operating point off, no gain reported"
end
.endc
.end
