* hc_fill_1 schematic
.SUBCKT hc_fill_1 VDD VSS
* one site is too narrow for a ring hole, so both taps are solid
R1 VSS sub! ptap1 A=1.8096p P=6.2u
R2 VDD nw ntap1 A=2.3088p P=7.48u
.ENDS hc_fill_1
