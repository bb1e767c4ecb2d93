* gr_cell, extracted by the project
.subckt gr_cell A B
R1 A B 1k
.ends
