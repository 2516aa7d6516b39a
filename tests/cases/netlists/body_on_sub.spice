* inverter with its NMOS body on sub!, as an extraction that kept the tap would write
.subckt body_on_sub A Y VDD VSS
X0 Y A VSS sub! sg13_lv_nmos w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends body_on_sub
