* The cells of bench offset
* kaofold_core, extracted by Magic
.subckt kaofold_core vdd vss
.ends
