* Cell without the output that the bench loads
.subckt hc_inv_1 A Z VDD VSS
B1 Z VSS V = max(0, min(v(VDD, VSS), 1.5 * v(VDD, VSS) - 2 * v(A, VSS)))
.ends hc_inv_1
