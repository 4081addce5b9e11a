* kaofold booster loops, closed-loop response from each reference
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

* dc feedback holding the inputs at vicm and the outputs where vofp and vofn put them,
* open above a few hertz
lfbp outp fbp 1e6
vofp fbp fbp2 0
efbp fbp2 xn vcm vicm 1
lfbn outn fbn 1e6
vofn fbn fbn2 0
efbn fbn2 xp vcm vicm 1

* common-mode servo on the tail gate, open above a few hertz
ecm cms 0 vol='0.6 + 100*((v(outp) + v(outn))/2 - v(vcm))'
lcm cms cmi 1e6
ccm cmi 0 1

* inputs quiet
ccp xp 0 1
ccn xn 0 1

xdut vdd 0 ibias xp xn outp outn vcm vicm cmo cmi p1 p1b p2 p2b kaofold_core

* outputs at ac ground from 10 khz up
* The booster drives the cascode as a follower onto the sensed node only while the cascode's
* drain is held, so the loop is measured with the outputs held, where it is fastest.
cholp outp 0 1u
choln outn 0 1u

* A current into a reference moves it, and each booster takes its sensed node along. The
* sensed node over the reference is T/(1+T) of that booster's loop, since the booster
* compares the two directly. Both boosters of a stack share their reference, so they move
* together and the capacitor between the nmos boosters' outputs carries no current. This is
* the faster and less damped of their loops.
iinjn 0 xdut.vrn dc 0 ac 0
iinjp 0 xdut.vrp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* at rest
op
alter @iinjn[acmag] = 1u
ac dec 40 10k 2g
wrdata boost_nmos_rest.txt v(xdut.vrn) v(xdut.xota.fn)
alter @iinjn[acmag] = 0
alter @iinjp[acmag] = 1u
ac dec 40 10k 2g
wrdata boost_pmos_rest.txt v(xdut.vrp) v(xdut.xota.pn)
alter @iinjp[acmag] = 0

* outn at vdd/2 - 0.4 V, where xm5 is in triode, and outp at vdd/2 + 0.4 V, where xm8 is
alter vofp dc = 0.4
alter vofn dc = -0.4
op
let vod_end_v = v(outp) - v(outn)
print vod_end_v
alter @iinjn[acmag] = 1u
ac dec 40 10k 2g
wrdata boost_nmos_end.txt v(xdut.vrn) v(xdut.xota.fn)
alter @iinjn[acmag] = 0
alter @iinjp[acmag] = 1u
ac dec 40 10k 2g
wrdata boost_pmos_end.txt v(xdut.vrp) v(xdut.xota.pp)
.endc
.end
