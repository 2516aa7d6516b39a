* hc_badnet_1 schematic
.SUBCKT hc_badnet_1 A Y VDD VSS
MN1 Y A VSS sub! sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS hc_badnet_1
