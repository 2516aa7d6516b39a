* hc_slao22_1 schematic
.SUBCKT hc_slao22_1 REQ A1 A1_N A2 A2_N B1 B1_N B2 B2_N Q Q_N DONE VDD VSS
MNF f REQ VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA1 n2 A1 t1 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA2 t1 A2 f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB1 n2 B1 t2 sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB2 t2 B2 f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA1N n1 A1_N m sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNA2N n1 A2_N m sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB1N m B1_N f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNB2N m B2_N f sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MNX x y VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNY y x VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNQ Q y VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNQN Q_N x VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND1 DONE n2 d sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND2 DONE Q_N d sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND3 d n1 VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND4 d Q VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND5 DONE QB d sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MND6 d QNB VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNQB QB Q VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MNQNB QNB Q_N VSS sub! sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP1 n1 REQ VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MP2 n2 REQ VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPK1 n1 n2 VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPK2 n2 n1 VDD nw sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MPT1 y n1 VDD nw sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
MPT2 x n2 VDD nw sg13_lv_pmos w=1.45u l=0.13u ng=1 m=1
MPX x y VDD nw sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MPY y x VDD nw sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
MPQ Q y VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPQN Q_N x VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPD1 e1 n2 VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPD2 e3 Q_N e1 nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPD5 DONE QB e3 nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPD3 e2 n1 VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPD4 e4 Q e2 nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPD6 DONE QNB e4 nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPQB QB Q VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
MPQNB QNB Q_N VDD nw sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
* ring taps of a 31-site cell
R1 VSS sub! ptap1 A=10.14p P=67.6u
R2 VDD nw ntap1 A=10.524p P=70.16u
.ENDS hc_slao22_1
