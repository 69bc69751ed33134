* ku_decap_32: decoupling capacitor of 32 sites, the circuit of ku_decap_16
* with the PMOS capacitor 2.22 times and the NMOS capacitor 2.33 times as long
.SUBCKT ku_decap_32 VDD VSS
*.PININFO VDD:B VSS:B
MP1 Y X VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN1 X Y VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 X X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPC VDD X VDD VDD sg13_lv_pmos m=1 w=1.24u l=13.95u ng=1
MNC VSS Y VSS VSS sg13_lv_nmos m=1 w=0.42u l=13.44u ng=1
.ENDS
