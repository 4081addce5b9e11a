* kaofold core input-referred noise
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

* dc feedback holding the inputs at vicm, grounded above a few hertz
lfbp outp fbp 1e6
efbp fbp xdp vcm vicm 1
lfbn outn fbn 1e6
efbn fbn xdn vcm vicm 1
cfbp fbp 0 1
cfbn fbn 0 1

* common-mode servo on the tail gate, as in the gain testbench
ecm cms 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcm))'
lcm cms cmi 1e6
ccm cmi 0 1

* one differential source, split in antiphase and added to the dc path
vin in 0 dc 0 ac 1
einp xp xdn in 0 0.5
einn xn xdp in 0 -0.5

xdut vdd 0 ibias xp xn outp outn vcm vicm cmo cmi p1 p1b p2 p2b kaofold_core

* converter array
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
set num_threads=1
op
let vocm_error_mv = ((v(outp) + v(outn))/2 - v(vcm))*1000
let tail_headroom_mv = (v(vdd) - v(xdut.xota.tail))*1000
print vocm_error_mv tail_headroom_mv

* The tail is judged by the voltage across it, because the extracted core keeps no device
* names to read a current from. Its fingers saturate at 100 to 130 mV over the corners.
let bias_ok = (abs(vocm_error_mv) lt 30) and (tail_headroom_mv gt 150)

if bias_ok
  noise v(outp, outn) vin dec 10 1e4 1e8
  setplot noise1
  let vn = inoise_spectrum
  let vn_nv_rthz = vn[20]*1e9
  let f_hz = frequency[20]
  print f_hz vn_nv_rthz
  set wr_singlescale
  set wr_vecnames
  wrdata noise_density.txt inoise_spectrum

* the divider tap alone, to show that the poly resistors are noisy
  noise v(vicm) vin dec 10 1e5 1e7
  setplot noise3
  let vicm_noise_nv_rthz = onoise_spectrum[10]*1e9
  print vicm_noise_nv_rthz
else
  echo "operating point off, no noise reported"
end
.endc
.end
