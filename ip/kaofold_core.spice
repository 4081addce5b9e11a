.include kaofold_bias.spice
.include kaofold_boost.spice
.include kaofold_ota.spice
.include kaofold_cmfb.spice

.subckt kaofold_core vdd vss ibias xp xn outp outn vcm vicm cmo cmi p1 p1b p2 p2b
xbias vdd vss ibias vicm vcb vbp vbt vrn vrp kaofold_bias
xota vdd vss xp xn outp outn ibias vrn vrp vbp vbt cmi p1 p2 kaofold_ota
xcmfb vdd vss outp outn vcm vicm cmo vcb ibias p1 p1b p2 p2b sa kaofold_cmfb
.ends kaofold_core
