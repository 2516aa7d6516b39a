* hc_fill_2 schematic
.SUBCKT hc_fill_2 VDD VSS
* ring taps of a two-site cell
R1 VSS sub! ptap1 A=1.788p P=11.92u
R2 VDD nw ntap1 A=2.172p P=14.48u
.ENDS hc_fill_2
