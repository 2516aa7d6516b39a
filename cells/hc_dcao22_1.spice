* hc_dcao22_1 schematic
.SUBCKT hc_dcao22_1 REQ A1 A1_N A2 A2_N B1 B1_N B2 B2_N Q Q_N DONE VDD VSS
MNF f REQ VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA1 n2 A1 t1 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA2 t1 A2 f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB1 n2 B1 t2 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB2 t2 B2 f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA1N n1 A1_N m sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA2N n1 A2_N m sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB1N m B1_N f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB2N m B2_N f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNQ Q n2 VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNQN Q_N n1 VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNO1 o Q VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNO2 o Q_N VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND DONE o VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 n1 REQ VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP2 n2 REQ VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPK1 n1 n2 VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPK2 n2 n1 VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPQ Q n2 VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPQN Q_N n1 VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPO1 e Q VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPO2 o Q_N e nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPD DONE o VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* ring taps of a twenty-one-site cell
R1 VSS sub! ptap1 A=7.26p P=48.4u
R2 VDD nw ntap1 A=7.644p P=50.96u
.ENDS hc_dcao22_1
