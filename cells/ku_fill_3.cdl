* ku_fill_3: filler of 3 sites with the row's well and substrate ties
.SUBCKT ku_fill_3 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
