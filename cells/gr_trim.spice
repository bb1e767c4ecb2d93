.subckt gr_trim SH SL T4 T3 T2 T1 T0 NBIAS VDD VSS

* TAIL
* Two bias units in series make half the unit current, 5.0 uA against 5.12 uA for 32 units
* of 0.16 uA. Their two tops in series act as one top of half the width, placed above both
* feet. A top between the feet reads 1.7% low at slow.
xtail_top split NBIAS tail_mid VSS sg13_lv_nmos w=32u l=4u ng=1 ; two unit tops in series
xtail_a tail_mid NBIAS tail_foot VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot, series half
xtail_b tail_foot NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot, series half

* DIVIDER
* Every leg is one unit finger and one switch finger, all gates at VDD when on, so the
* tail current splits by finger count and the units need no cascode. A group is one
* device with one finger a unit. The kit scales mismatch with the total gate area,
* so a group varies as its units would.
xunit4 group4 VDD split VSS sg13_lv_nmos w=16u l=10u ng=16 ; 16 units, 10 um2 fingers, step matching
xunit3 group3 VDD split VSS sg13_lv_nmos w=8u l=10u ng=8 ; 8 units, 10 um2 fingers, step matching
xunit2 group2 VDD split VSS sg13_lv_nmos w=4u l=10u ng=4 ; 4 units, 10 um2 fingers, step matching
xunit1 group1 VDD split VSS sg13_lv_nmos w=2u l=10u ng=2 ; 2 units, 10 um2 fingers, step matching
xunit0 group0 VDD split VSS sg13_lv_nmos w=1u l=10u ng=1 ; 1 unit, 10 um2 fingers, step matching
xunit_fixed fixed VDD split VSS sg13_lv_nmos w=1u l=10u ng=1 ; 1 unit, always to SL

* STEERING
xsh4 SH gate_sh4 group4 VSS sg13_lv_nmos w=16u l=10u ng=16 ; one finger a unit
xsl4 SL gate_sl4 group4 VSS sg13_lv_nmos w=16u l=10u ng=16 ; one finger a unit
xsh3 SH gate_sh3 group3 VSS sg13_lv_nmos w=8u l=10u ng=8 ; one finger a unit
xsl3 SL gate_sl3 group3 VSS sg13_lv_nmos w=8u l=10u ng=8 ; one finger a unit
xsh2 SH gate_sh2 group2 VSS sg13_lv_nmos w=4u l=10u ng=4 ; one finger a unit
xsl2 SL gate_sl2 group2 VSS sg13_lv_nmos w=4u l=10u ng=4 ; one finger a unit
xsh1 SH gate_sh1 group1 VSS sg13_lv_nmos w=2u l=10u ng=2 ; one finger a unit
xsl1 SL gate_sl1 group1 VSS sg13_lv_nmos w=2u l=10u ng=2 ; one finger a unit
xsh0 SH gate_sh0 group0 VSS sg13_lv_nmos w=1u l=10u ng=1 ; one finger a unit
xsl0 SL gate_sl0 group0 VSS sg13_lv_nmos w=1u l=10u ng=1 ; one finger a unit
xsl_fixed SL VDD fixed VSS sg13_lv_nmos w=1u l=10u ng=1 ; always on, one finger

* SWITCH DRIVERS
xinvert4_p gate_sl4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert4_n gate_sl4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive4_p gate_sh4 gate_sl4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive4_n gate_sh4 gate_sl4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert3_p gate_sl3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert3_n gate_sl3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive3_p gate_sh3 gate_sl3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive3_n gate_sh3 gate_sl3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert2_p gate_sl2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert2_n gate_sl2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive2_p gate_sh2 gate_sl2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive2_n gate_sh2 gate_sl2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert1_p gate_sl1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert1_n gate_sl1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive1_p gate_sh1 gate_sl1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive1_n gate_sh1 gate_sl1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert0_p gate_sl0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert0_n gate_sl0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive0_p gate_sh0 gate_sl0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive0_n gate_sh0 gate_sl0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static

* WIRE LOADS
cw_sh SH VSS 50f ; wire load estimate
cw_sl SL VSS 50f ; wire load estimate
.ends gr_trim
