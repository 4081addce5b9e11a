Kaofold clock generator phases
.include ../ip/kaofold_clkgen.spice
.include ../ip/kaofold_switches.spice

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vss vss 0 0

* clock and reset through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 199n 400n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 250n 0 251n {vdd} 2800n {vdd} 2801n 0 2950n 0 2951n {vdd})
rrst rst_source rst_n 50

* signal pins at their operating levels
vin inp 0 {vdd/2}
vinn inn inp 0
vout outp 0 {vdd/2}
voutn outn outp 0
vcm vcm 0 {vdd/2}
vicm vicm 0 {vdd/8}
vx xp vicm 0
vxn xn vicm 0

xclkgen vddc vss clk rst_n p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab rb rbb
+ kaofold_clkgen
xswitches vdd vss inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab
+ rb rbb kaofold_switches

* wires between blocks
cw_p1 p1 vss 20f
cw_p1b p1b vss 20f
cw_p1e p1e vss 20f
cw_p1eb p1eb vss 20f
cw_p2 p2 vss 20f
cw_p2b p2b vss 20f
cw_fa fa vss 20f
cw_fab fab vss 20f
cw_fb fb vss 20f
cw_fbb fbb vss 20f
cw_fax fax vss 20f
cw_fbx fbx vss 20f
cw_xr xr vss 20f
cw_ra ra vss 20f
cw_rab rab vss 20f
cw_rb rb vss 20f
cw_rbb rbb vss 20f

.save v(vddc) v(clk) v(rst_n) v(p1) v(p1e) v(p2) v(fa) v(fb) v(fax) v(fbx) v(ra) v(rb) i(vddc)
.tran 0.05n 4200n 0 1n

.control
set num_threads=1
run
let half = v(vddc)[0]/2

* first steady period after release, clk rising at 1300 ns and falling at 1500 ns
meas tran gap21 trig v(p2) val=$&half fall=1 td=1290n targ v(p1) val=$&half rise=1 td=1290n
meas tran gap12 trig v(p1) val=$&half fall=1 td=1490n targ v(p2) val=$&half rise=1 td=1490n
meas tran lead trig v(p1e) val=$&half fall=1 td=1490n targ v(p1) val=$&half fall=1 td=1490n
meas tran lag trig v(p2) val=$&half fall=1 td=1290n targ v(p1e) val=$&half rise=1 td=1290n
meas tran delay trig v(clk) val=$&half fall=1 td=1490n targ v(p2) val=$&half rise=1 td=1490n
meas tran idd avg i(vddc) from=1300n to=2100n

* x side of the released capacitor, b at 1500 ns and a at 1900 ns
* The last fall of fax and fbx is taken, and the x side must open after the output side, so a
* gate that opens ahead of fa or fb gives a negative lag.
meas tran fb_open when v(fb)=$&half fall=1 td=1490n
meas tran fbx_open when v(fbx)=$&half fall=last from=1490n to=1530n
meas tran fa_open when v(fa)=$&half fall=1 td=1890n
meas tran fax_open when v(fax)=$&half fall=last from=1890n to=1930n

let both = (v(fa) gt half) and (v(fb) gt half)
let gap12_ns = gap12*1e9
let gap21_ns = gap21*1e9
let p1e_lead_ns = lead*1e9
let p1e_lag_ns = lag*1e9
let fx_lag_ns = min(fax_open - fa_open, fbx_open - fb_open)*1e9
let clk_delay_ns = delay*1e9
let overlap_fafb = vecmax(both)
let idd_clk_ua = -idd*1e6
print gap12_ns gap21_ns p1e_lead_ns p1e_lag_ns fx_lag_ns clk_delay_ns overlap_fafb idd_clk_ua
.endc
.end
