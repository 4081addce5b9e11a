* The cells of bench noise
* kaofold_core
.subckt kaofold_bias vdd vss
.ends
