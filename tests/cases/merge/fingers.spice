* two fingers of one device, the second drawn the other way round, and a gate of its own
.subckt cell A B G H VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=2u
X1 B G A VSS sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=1u l=2u
X2 A H B VSS sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=2u
C0 A VSS 1f
.ends cell
