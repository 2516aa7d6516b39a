* Ideal inverter with a gain of 2 about mid-rail
* Its output moves from 80 % to 20 % of VDD while its input moves 30 % of VDD, so at a ramp whose
* 20 to 80 % time is S the output's transition is S / 2 (631.5 ps at 1.263 ns), either way.
.subckt hc_inv_1 A Y VDD VSS
B1 Y VSS V = max(0, min(v(VDD, VSS), 1.5 * v(VDD, VSS) - 2 * v(A, VSS)))
.ends hc_inv_1
