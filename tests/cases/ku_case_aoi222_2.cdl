* Y = !((B & C) | (C & A) | (D & C)) at drive 2, two fingers for each FET,
* twelve fingers a row
.SUBCKT ku_case_aoi222_2 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP0 Y B n4 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP1 Y C n4 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP2 n4 C n5 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP3 n4 A n5 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP4 n5 C VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP5 n5 D VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MN0 Y B n1 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN1 n1 C VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN2 Y C n2 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN3 n2 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN4 Y D n3 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN5 n3 C VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
.ENDS
