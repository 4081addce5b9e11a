# the worked example with a gain target no single stage can reach

[amplifier]
slew_rate_v_per_us = 100.0
slew_load_pf = 0.1
gain_db = 400.0
fold_ratio = 1.2

[[amplifier.bandwidth]]
unity_gain_mhz = 60.0
load_pf = 0.1
feedback_factor = 1.0
gm_factor = 1.0

[inversion]
sinks = 10.0
nmos_cascodes = 1.0
pmos_cascodes = 1.0
loads = 1.0

[lengths]
sink_to_cascode = 2.0
load_to_cascode = 1.0
up_to_down_resistance = 1.0
pair_length = "conductance"
pair_to_sink_conductance = 0.5
minimum_um = 0.18

[process]
ut_mv = 26.0

[process.pmos]
kp_ua_per_v2 = 40.0
n = 1.3
ua_v_per_um = 16.0
cox_ff_per_um2 = 8.3

[process.nmos]
kp_ua_per_v2 = 208.0
n = 1.2
ua_v_per_um = 5.0
cox_ff_per_um2 = 8.3
