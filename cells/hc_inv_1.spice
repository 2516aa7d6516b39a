* hc_inv_1 schematic
.SUBCKT hc_inv_1 A Y VDD VSS
MN1 Y A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y A VDD nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ring taps of a four-site cell
R1 VSS sub! ptap1 A=2.364p P=15.76u
R2 VDD nw ntap1 A=2.748p P=18.32u
.ENDS hc_inv_1
