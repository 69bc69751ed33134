.SUBCKT ku_tiny VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
