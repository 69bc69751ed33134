* two-input NAND Y = !(A & B) at drive 2, two fingers for each FET, with the
* names of its two PMOS swapped against ku_case_nand2_2
.SUBCKT ku_case_nand2_2_swapped Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A net1 VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN1 net1 B VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 Y B VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
