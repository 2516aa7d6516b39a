* hc_sourcepair_1 schematic
.SUBCKT hc_sourcepair_1 G1 G2 VDD VSS
MP1 VDD G1 x nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 VDD G2 y nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS hc_sourcepair_1
