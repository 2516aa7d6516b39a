* hc_aoi21_1 schematic
.SUBCKT hc_aoi21_1 A1 A2 B1 Y VDD VSS
MN1 Y A1 n1 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 A2 VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y B1 VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 p1 A1 VDD nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p1 A2 VDD nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y B1 p1 nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ring taps of a six-site cell
R1 VSS sub! ptap1 A=2.94p P=19.6u
R2 VDD nw ntap1 A=3.324p P=22.16u
.ENDS hc_aoi21_1
