* hc_tap_1 schematic
.SUBCKT hc_tap_1 VDD VSS
* solid taps of a two-site cell
R1 VSS sub! ptap1 A=2.9232p P=7.16u
R2 VDD nw ntap1 A=3.7296p P=8.44u
.ENDS hc_tap_1
