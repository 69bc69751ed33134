* Y = !(C & (D | B) & (B | A)) at drive 1; its best placement on geometry
* alone puts two gate nets in one column beside no empty slot
.SUBCKT ku_case_aoi_split Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP0 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y A net3 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 net3 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 Y D net4 VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 net4 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 Y C net1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 net1 D net2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 net1 B net2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 net2 B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 net2 A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
