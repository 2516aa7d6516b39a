* Cell with a second input, which the bench does not drive
.subckt hc_inv_1 A B Y VDD VSS
B1 Y VSS V = max(0, min(v(VDD, VSS), 1.5 * v(VDD, VSS) - 2 * v(A, VSS)))
.ends hc_inv_1
