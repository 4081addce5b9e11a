.subckt kaofold_switches vdd vss inp inn xp xn outp outn vcm vicm p1 p1b p1e p1eb p2 p2b fa fab fb fbb fax fbx xr ra rab rb rbb

* sampling capacitors
xcs_p1 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xcs_p2 top_p bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xcs_n1 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xcs_n2 top_n bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit

* feedback capacitors
xcfa_p cfa_x_p cfa_out_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xcfb_p cfb_x_p cfb_out_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xcfa_n cfa_x_n cfa_out_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xcfb_n cfb_x_n cfb_out_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit

* reference decoupling
xdcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xdcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xdcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xdcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xdicm1 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xdicm2 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xdicm3 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit
xdicm4 vicm vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pf unit

* input sampling
xmn_in_p inp p1 bottom_p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 320 ohm at worst, ss_cold, for tracking at full scale
xmp_in_p inp p1b bottom_p vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 320 ohm at worst, ss_cold, for tracking at full scale
xmn_in_n inn p1 bottom_n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ 320 ohm at worst, ss_cold, for tracking at full scale
xmp_in_n inn p1b bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 ad=20.88 as=20.88 pd=144.58 ps=144.58 $ 320 ohm at worst, ss_cold, for tracking at full scale

* top plates to vicm, opened early
xmn_top_p top_p p1e vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot
xmn_top_n top_n p1e vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot
xmn_dummy_p top_p p1eb top_p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the top switch
xmn_dummy_n top_n p1eb top_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the top switch

* top plates to the amplifier
xmn_amp_p top_p p2 xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot
xmn_amp_n top_n p2 xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot

* amplifier inputs cleared before phase 2
* Six time constants left 0.2% of the converter's kick on the inputs, 0.03% of the last
* result in the next one, so the clear is four times wider.
xmn_clear_p xp xr vicm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.13 kohm into 0.45 pf
xmn_clear_n xn xr vicm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.13 kohm into 0.45 pf

* outputs shorted in the gap before phase 2, while xr is high and p1b is high
* The OTA's input pair sees its folding nodes through about 22 fF a side, and these follow
* the output, so the inputs are released with the outputs at zero. The short stays off the
* outputs in phase 1, where the CMFB's refresh capacitors would turn it into an offset of
* the common mode, and its ends are both gated by xr so that each output sees one off
* device in both phases.
xmn_short_out_p outp xr short_out_p vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn_short_out short_out_p p1b short_out_n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmn_short_out_n short_out_n xr outn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* bottom plate short
xmn_short bottom_p p2 bottom_n vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mid-rail gate at ss_cold
xmp_short bottom_p p2b bottom_n vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ mid-rail gate at ss_cold

* feedback a, p half
* The output-side pfets are half as wide as the nfets. At mid-rail the nfets carry most of
* the conductance, and at 27 um the pfets put most of these gates' capacitance on the outputs.
xmn_fa_out_p cfa_out_p fa outp vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ mid-rail gate at ss_cold
xmp_fa_out_p cfa_out_p fab outp vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mid-rail gate at ss_cold
xmn_fa_x_p cfa_x_p fax xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot
xmn_ra_out_p cfa_out_p ra vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold
xmp_ra_out_p cfa_out_p rab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mid-rail gate at ss_cold
xmn_ra_x_p cfa_x_p ra vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot

* feedback b, p half
xmn_fb_out_p cfb_out_p fb outp vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ mid-rail gate at ss_cold
xmp_fb_out_p cfb_out_p fbb outp vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mid-rail gate at ss_cold
xmn_fb_x_p cfb_x_p fbx xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot
xmn_rb_out_p cfb_out_p rb vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold
xmp_rb_out_p cfb_out_p rbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mid-rail gate at ss_cold
xmn_rb_x_p cfb_x_p rb vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot

* feedback a, n half
xmn_fa_out_n cfa_out_n fa outn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ mid-rail gate at ss_cold
xmp_fa_out_n cfa_out_n fab outn vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mid-rail gate at ss_cold
xmn_fa_x_n cfa_x_n fax xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot
xmn_ra_out_n cfa_out_n ra vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold
xmp_ra_out_n cfa_out_n rab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mid-rail gate at ss_cold
xmn_ra_x_n cfa_x_n ra vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot

* feedback b, n half
xmn_fb_out_n cfb_out_n fb outn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ mid-rail gate at ss_cold
xmp_fb_out_n cfb_out_n fbb outn vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ mid-rail gate at ss_cold
xmn_fb_x_n cfb_x_n fbx xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot
xmn_rb_out_n cfb_out_n rb vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold
xmp_rb_out_n cfb_out_n rbb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mid-rail gate at ss_cold
xmn_rb_x_n cfb_x_n rb vicm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 480 ohm at worst, ss_hot

* hold-phase load
* The converter's array leaves the outputs in phase 1, so 1.68 pF a side is switched on in its
* place to keep the hold loops' crossovers below the folding pole and the boosters' own
* loops. It is returned to vcm in phase 2, where its kick on vcm cancels between the two
* sides. With 0.75 pF the common-mode loop kept 49 degrees at tt in the hold phase once the
* cascodes were boosted, and 54 at ff_cold with 1.25 pF.
xcd_p hold_p vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pf
xcd_n hold_n vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pf
xmn_hold_p hold_p p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold
xmp_hold_p hold_p p1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mid-rail gate at ss_cold
xmn_hold_n hold_n p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold
xmp_hold_n hold_n p1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mid-rail gate at ss_cold
xmn_park_p hold_p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mid-rail gate at ss_cold
xmp_park_p hold_p p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold
xmn_park_n hold_n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mid-rail gate at ss_cold
xmp_park_n hold_n p2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mid-rail gate at ss_cold

* wire loads
cw_bottom_p bottom_p vss 5f
cw_bottom_n bottom_n vss 5f
cw_top_p top_p vss 5f
cw_top_n top_n vss 5f
cw_cfa_x_p cfa_x_p vss 5f
cw_cfa_out_p cfa_out_p vss 5f
cw_cfb_x_p cfb_x_p vss 5f
cw_cfb_out_p cfb_out_p vss 5f
cw_cfa_x_n cfa_x_n vss 5f
cw_cfa_out_n cfa_out_n vss 5f
cw_cfb_x_n cfb_x_n vss 5f
cw_cfb_out_n cfb_out_n vss 5f
cw_hold_p hold_p vss 5f
cw_hold_n hold_n vss 5f
cw_short_out_p short_out_p vss 5f
cw_short_out_n short_out_n vss 5f

.ends kaofold_switches
