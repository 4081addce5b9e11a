* generated from tests/cases/spice/small.sv by rtl/spice.py, do not edit
.subckt small vdd vss a clk y

* input
xin a vss vss vdd vdd a_b sky130_fd_sc_hd__inv_1

* register
xreg clk a_b a vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1
xout a_b q vss vss vdd vdd y sky130_fd_sc_hd__nand2_1

* wire loads
cw_a_b a_b vss 5f
cw_q q vss 5f

.ends small
