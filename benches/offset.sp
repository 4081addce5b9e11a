* kaofold core input-referred offset, one mismatch sample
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

* unity feedback at vicm
* The output settles at the offset, so the input difference is the offset to within 1/A.
rfbp outp fbp 10k
efbp fbp xn vcm vicm 1
rfbn outn fbn 10k
efbn fbn xp vcm vicm 1

* common-mode servo on the tail gate, as in the gain testbench
ecm cms 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcm))'
rcm cms cmi 1k

xdut vdd 0 ibias xp xn outp outn vcm vicm cmo cmi p1 p1b p2 p2b kaofold_core

* converter array
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
op
let vocm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
let tail_headroom_mv = (v(vdd) - v(xdut.xota.tail))*1000
let vod_mv = (v(outp) - v(outn))*1000
print vocm_error_mv tail_headroom_mv vod_mv

* The tail is judged by the voltage across it, because the extracted core keeps no device
* names to read a current from. Its fingers saturate at 100 to 130 mV over the corners.
let bias_ok = (abs(vocm_error_mv) lt 30) and (tail_headroom_mv gt 150)

if bias_ok
  let vos_mv = (v(xp) - v(xn))*1000
  print vos_mv
else
  echo "operating point off, no offset reported"
end
.endc
.end
