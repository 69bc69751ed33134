* ku_decap_16: decoupling capacitor of 16 sites
* MN2 clamps X near VSS from any start state, MP1 then pulls Y high and MN1
* holds X low. X is the gate of the PMOS capacitor and Y that of the NMOS one,
* so both capacitors come up in inversion.
.SUBCKT ku_decap_16 VDD VSS
*.PININFO VDD:B VSS:B
MP1 Y X VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u ng=1
MN1 X Y VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 X X VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MPC VDD X VDD VDD sg13_lv_pmos m=1 w=1.24u l=6.27u ng=1
MNC VSS Y VSS VSS sg13_lv_nmos m=1 w=0.42u l=5.76u ng=1
.ENDS
