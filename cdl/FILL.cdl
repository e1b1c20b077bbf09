* FILL rails, NWell and pSD bands
.SUBCKT FILL VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
