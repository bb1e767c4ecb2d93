.subckt cell A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1x l=2u
.ends cell
