* Inverter whose output falls but stops at 0.13 V, above 10 % of a 1.2 V supply
.subckt hc_inv_1 A Y VDD VSS
B1 Y VSS V = max(0.13, min(v(VDD, VSS), 1.5 * v(VDD, VSS) - 2 * v(A, VSS)))
.ends hc_inv_1
