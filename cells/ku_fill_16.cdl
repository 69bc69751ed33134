* ku_fill_16: filler of 16 sites with the row's well and substrate ties
.SUBCKT ku_fill_16 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
