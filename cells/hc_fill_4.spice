* hc_fill_4 schematic
.SUBCKT hc_fill_4 VDD VSS
* ring taps of a four-site cell
R1 VSS sub! ptap1 A=2.364p P=15.76u
R2 VDD nw ntap1 A=2.748p P=18.32u
.ENDS hc_fill_4
