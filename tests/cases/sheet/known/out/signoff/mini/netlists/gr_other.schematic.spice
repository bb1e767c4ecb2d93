* gr_other, schematic
.subckt gr_other A B
R1 A B 1k
.ends
