.include kaofold_core.spice
.include kaofold_switches.spice
.include kaofold_clkgen.spice

.subckt kaofold_stage vdd vss ibias clk rst_n inp inn outp outn
xcore vdd vss ibias xp xn outp outn vcm vicm cmfb cmfb p1 p1b p2 p2b kaofold_core
xswitches vdd vss inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab
+ rb rbb kaofold_switches
xclkgen vdd vss clk rst_n p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab rb
+ rbb kaofold_clkgen

* wiring between blocks
cw_xp xp vss 20f
cw_xn xn vss 20f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_vcm vcm vss 20f
cw_vicm vicm vss 20f
cw_cmfb cmfb vss 20f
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
.ends
