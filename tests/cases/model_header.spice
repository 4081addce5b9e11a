* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.option seed=1 
.temp 27
.param vdd=1.8
