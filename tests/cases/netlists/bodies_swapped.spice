* inverter with the bodies on the other supply
.subckt bodies_swapped A Y VDD VSS
X0 Y A VSS VDD sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VSS sg13_lv_pmos w=1.12u l=0.13u
.ends bodies_swapped
