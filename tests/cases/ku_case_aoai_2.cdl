* Y = !((A | (D & B)) & (C | (B & A))) at drive 2, two fingers for each FET,
* twelve fingers a row
.SUBCKT ku_case_aoai_2 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP0 Y A n4 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP1 n4 D VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP2 n4 B VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP3 Y C n5 VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP4 n5 B VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MP5 n5 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=0.13u ng=2
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN1 Y D n2 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN2 n2 B n1 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN3 n1 C VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN4 n1 B n3 VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
MN5 n3 A VSS VSS sg13_lv_nmos m=1 w=1.48u l=0.13u ng=2
.ENDS
