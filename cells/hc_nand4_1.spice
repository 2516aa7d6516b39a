* hc_nand4_1 schematic
.SUBCKT hc_nand4_1 A B C D Y VDD VSS
MN1 Y A n1 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n1 B n2 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 n2 C n3 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n3 D VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 Y A VDD nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B VDD nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y C VDD nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y D VDD nw sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* ring taps of a seven-site cell
R1 VSS sub! ptap1 A=3.228p P=21.52u
R2 VDD nw ntap1 A=3.612p P=24.08u
.ENDS hc_nand4_1
