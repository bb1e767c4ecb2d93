.subckt gr_trim VB GH GL T4 T3 T2 T1 T0 NBIAS VDD VSS

* TAIL
* Two bias units in series make half the unit current, 5.0 uA against 5.12 uA for 32 units
* of 0.16 uA. Their two tops in series act as one top of half the width, placed above both
* feet. A top between the feet reads 1.7% low at slow.
xtail_top split NBIAS tail_mid VSS sg13_lv_nmos w=32u l=4u ng=1 ; two unit tops in series
xtail_a tail_mid NBIAS tail_foot VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot, series half
xtail_b tail_foot NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot, series half

* DIVIDER
* Every unit has its gate on VB, so the units saturate and cascode the tail, and the tail current
* splits by finger count whatever the two gate lines sit at. With the gates at VDD the units ran
* in triode with about 20 mV across them, and the step varied by up to 9% with the drop between
* GH and GL. A group is one device with one finger a unit. The kit scales mismatch with the
* total gate area, so a group varies as its units would.
xunit4 group4 VB split VSS sg13_lv_nmos w=16u l=10u ng=16 ; 16 units, 10 um2 fingers, step matching
xunit3 group3 VB split VSS sg13_lv_nmos w=8u l=10u ng=8 ; 8 units, 10 um2 fingers, step matching
xunit2 group2 VB split VSS sg13_lv_nmos w=4u l=10u ng=4 ; 4 units, 10 um2 fingers, step matching
xunit1 group1 VB split VSS sg13_lv_nmos w=2u l=10u ng=2 ; 2 units, 10 um2 fingers, step matching
xunit0 group0 VB split VSS sg13_lv_nmos w=1u l=10u ng=1 ; 1 unit, 10 um2 fingers, step matching
xunit_fixed fixed VB split VSS sg13_lv_nmos w=1u l=10u ng=1 ; 1 unit, always to GH

* STEERING
xgl4 GL gate_gl4 group4 VSS sg13_lv_nmos w=16u l=10u ng=16 ; one finger a unit
xgh4 GH gate_gh4 group4 VSS sg13_lv_nmos w=16u l=10u ng=16 ; one finger a unit
xgl3 GL gate_gl3 group3 VSS sg13_lv_nmos w=8u l=10u ng=8 ; one finger a unit
xgh3 GH gate_gh3 group3 VSS sg13_lv_nmos w=8u l=10u ng=8 ; one finger a unit
xgl2 GL gate_gl2 group2 VSS sg13_lv_nmos w=4u l=10u ng=4 ; one finger a unit
xgh2 GH gate_gh2 group2 VSS sg13_lv_nmos w=4u l=10u ng=4 ; one finger a unit
xgl1 GL gate_gl1 group1 VSS sg13_lv_nmos w=2u l=10u ng=2 ; one finger a unit
xgh1 GH gate_gh1 group1 VSS sg13_lv_nmos w=2u l=10u ng=2 ; one finger a unit
xgl0 GL gate_gl0 group0 VSS sg13_lv_nmos w=1u l=10u ng=1 ; one finger a unit
xgh0 GH gate_gh0 group0 VSS sg13_lv_nmos w=1u l=10u ng=1 ; one finger a unit
xgh_fixed GH VDD fixed VSS sg13_lv_nmos w=1u l=10u ng=1 ; always on, one finger

* SWITCH DRIVERS
xinvert4_p gate_gh4 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert4_n gate_gh4 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive4_p gate_gl4 gate_gh4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive4_n gate_gl4 gate_gh4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert3_p gate_gh3 T3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert3_n gate_gh3 T3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive3_p gate_gl3 gate_gh3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive3_n gate_gl3 gate_gh3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert2_p gate_gh2 T2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert2_n gate_gh2 T2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive2_p gate_gl2 gate_gh2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive2_n gate_gl2 gate_gh2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert1_p gate_gh1 T1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert1_n gate_gh1 T1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive1_p gate_gl1 gate_gh1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive1_n gate_gl1 gate_gh1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xinvert0_p gate_gh0 T0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xinvert0_n gate_gh0 T0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static
xdrive0_p gate_gl0 gate_gh0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, static
xdrive0_n gate_gl0 gate_gh0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, static

* GATE RESISTORS
* The trim current reaches VB through the gate line of either pair device, so it offsets the
* gates and is never drawn from TAPH. At VB it takes the place of half the replica sink. A drop
* of one Rs unit times the current matches a source current of the same size, so the steps stay
* a resistor ratio. The sides are crossed: current on GL lowers the code as current on SH would.
xrgh VB GH VSS rppd w=2u l=7.47u   ; Rs unit
xrgl VB GL VSS rppd w=2u l=7.47u   ; Rs unit
.ends gr_trim
