.subckt gr_dac OUT DUMP D8 D7 D6 D5 D4 D3 D2 D1 D0 NBIAS VDD VSS

* TAIL
* Two bias units give 20 uA. A unit is a self-cascode, so the tail follows the NBIAS diode
* while the top stays saturated. The ladder input sits at 0.38 V or more at every corner and at
* 1.08 V, 125 C. The top keeps 50 mV above saturation with wcs resistors there and sits at its
* edge with ss devices and bcs resistors, where the full scale still holds within 0.8%.
xtail1 rung8 NBIAS tail1_foot VSS sg13_lv_nmos w=64u l=4u ng=1 ; bias unit top
xtail1_foot tail1_foot NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot
xtail2 rung8 NBIAS tail2_foot VSS sg13_lv_nmos w=64u l=4u ng=1 ; bias unit top
xtail2_foot tail2_foot NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot

* LEAKAGE REPLICA
* The ladder gates at VDD tunnel into the ladder when hot, and the tail sinks that current in
* place of output current. The replica gate at VDD leaks a matching current, and the mirror
* adds it to the tail.
xleak leak VDD leak VSS sg13_lv_nmos w=3u l=10u ng=1 ; balances ff hot at 1.08 V and 1.32 V, full scale within 0.8%
xleak_diode leak leak VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 1:1 mirror
xleak_sink rung8 leak VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 1:1 mirror

* LADDER
* Every ladder device has its gate at VDD and is one finger size, 7.95 um / 9.45 um, drawn as
* square arrays of n fingers in series by n in parallel (W/L 0.84 for every element). Bits 6 to 0
* and the termination use 2 x 2, bit 7 3 x 3 and bit 8 4 x 4. A 2R leg is a lower and an upper
* element, and none of them is switched, so a code change moves no ladder channel charge.
* The ladder has three times the conductance of a 100 um2 element at the same length, which
* lifts its input node by 0.2 to 0.3 V. For bits 8 and 7, which set the mid-code DNL, the
* threshold term falls with the area faster than the overdrive does. The lower bits run near weak
* inversion (gm/Id 8 to 36 /V at slow) and match worse than 100 um2 units would, where their
* weight is small. The 40-sample run at slow is the evidence for the whole ladder.
* The higher channel also tunnels less. At fast the ladder gates leak 0.28 uA, two thirds of it
* at the bit 8 series and leg elements beside the input node, which load both halves of the first
* split alike.
* The series elements are slightly wider than the legs. The saturated top device of a leg gains
* current from its drain voltage, which would otherwise favour each leg over the rest of the
* ladder. The widths are fitted to the bit transitions.

* STEERING SWITCHES
* A PMOS pair above each leg top steers the leg to OUT or DUMP. The on switch is in deep triode
* with its source at OUT or DUMP and its well at VDD. It drops 14 mV at slow and up to 26 mV at
* 125 C and 1.08 V. A switch finger is 0.5 um / 1 um. Bits 8 to 4 use 16 to 1 fingers in
* parallel, and bits 3 to 0 and the termination one finger of 2 to 16 lengths, so every switch
* carries the same current density and the tops sit close together. The top devices of bits 8
* and 7 stay saturated everywhere, but hot at 1.08 V those of bit 4 and below fall up to 0.1 V
* into triode, where a 1 mV move of OUT changes the sink by about 0.01 LSB. The 1 um length holds
* the off leakage to 1 nA or less a finger at 125 C.

* bit 8
xseries8_a rung7 VDD series8_1 VSS sg13_lv_nmos w=31.92u l=9.45u ng=4 ; 4 x 4, 0.38% wide
xseries8_b series8_1 VDD series8_2 VSS sg13_lv_nmos w=31.92u l=9.45u ng=4 ; 4 x 4, 0.38% wide
xseries8_c series8_2 VDD series8_3 VSS sg13_lv_nmos w=31.92u l=9.45u ng=4 ; 4 x 4, 0.38% wide
xseries8_d series8_3 VDD rung8 VSS sg13_lv_nmos w=31.92u l=9.45u ng=4 ; 4 x 4, 0.38% wide
xlower8_a mid8 VDD lower8_1 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xlower8_b lower8_1 VDD lower8_2 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xlower8_c lower8_2 VDD lower8_3 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xlower8_d lower8_3 VDD rung8 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xupper8_a top8 VDD upper8_1 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xupper8_b upper8_1 VDD upper8_2 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xupper8_c upper8_2 VDD upper8_3 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xupper8_d upper8_3 VDD mid8 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4
xswitch_out8 top8 gate_out8 OUT VDD sg13_lv_pmos w=8.0u l=1.0u ng=16 ; 16 fingers
xswitch_dump8 top8 gate_dump8 DUMP VDD sg13_lv_pmos w=8.0u l=1.0u ng=16 ; 16 fingers

* bit 7
xseries7_a rung6 VDD series7_1 VSS sg13_lv_nmos w=23.93u l=9.45u ng=3 ; 3 x 3, 0.34% wide
xseries7_b series7_1 VDD series7_2 VSS sg13_lv_nmos w=23.93u l=9.45u ng=3 ; 3 x 3, 0.34% wide
xseries7_c series7_2 VDD rung7 VSS sg13_lv_nmos w=23.93u l=9.45u ng=3 ; 3 x 3, 0.34% wide
xlower7_a mid7 VDD lower7_1 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3
xlower7_b lower7_1 VDD lower7_2 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3
xlower7_c lower7_2 VDD rung7 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3
xupper7_a top7 VDD upper7_1 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3
xupper7_b upper7_1 VDD upper7_2 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3
xupper7_c upper7_2 VDD mid7 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3
xswitch_out7 top7 gate_out7 OUT VDD sg13_lv_pmos w=4.0u l=1.0u ng=8 ; 8 fingers
xswitch_dump7 top7 gate_dump7 DUMP VDD sg13_lv_pmos w=4.0u l=1.0u ng=8 ; 8 fingers

* bit 6
xseries6_a rung5 VDD series6_1 VSS sg13_lv_nmos w=16.11u l=9.45u ng=2 ; 2 x 2, 1.32% wide
xseries6_b series6_1 VDD rung6 VSS sg13_lv_nmos w=16.11u l=9.45u ng=2 ; 2 x 2, 1.32% wide
xlower6_a mid6 VDD lower6_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower6_b lower6_1 VDD rung6 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper6_a top6 VDD upper6_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper6_b upper6_1 VDD mid6 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_out6 top6 gate_out6 OUT VDD sg13_lv_pmos w=2.0u l=1.0u ng=4 ; 4 fingers
xswitch_dump6 top6 gate_dump6 DUMP VDD sg13_lv_pmos w=2.0u l=1.0u ng=4 ; 4 fingers

* bit 5
xseries5_a rung4 VDD series5_1 VSS sg13_lv_nmos w=16.16u l=9.45u ng=2 ; 2 x 2, 1.64% wide
xseries5_b series5_1 VDD rung5 VSS sg13_lv_nmos w=16.16u l=9.45u ng=2 ; 2 x 2, 1.64% wide
xlower5_a mid5 VDD lower5_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower5_b lower5_1 VDD rung5 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper5_a top5 VDD upper5_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper5_b upper5_1 VDD mid5 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_out5 top5 gate_out5 OUT VDD sg13_lv_pmos w=1.0u l=1.0u ng=2 ; 2 fingers
xswitch_dump5 top5 gate_dump5 DUMP VDD sg13_lv_pmos w=1.0u l=1.0u ng=2 ; 2 fingers

* bit 4
xseries4_a rung3 VDD series4_1 VSS sg13_lv_nmos w=16.17u l=9.45u ng=2 ; 2 x 2, 1.70% wide
xseries4_b series4_1 VDD rung4 VSS sg13_lv_nmos w=16.17u l=9.45u ng=2 ; 2 x 2, 1.70% wide
xlower4_a mid4 VDD lower4_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower4_b lower4_1 VDD rung4 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper4_a top4 VDD upper4_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper4_b upper4_1 VDD mid4 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_out4 top4 gate_out4 OUT VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 ; 1 finger
xswitch_dump4 top4 gate_dump4 DUMP VDD sg13_lv_pmos w=0.5u l=1.0u ng=1 ; 1 finger

* bit 3
xseries3_a rung2 VDD series3_1 VSS sg13_lv_nmos w=16.22u l=9.45u ng=2 ; 2 x 2, 2.01% wide
xseries3_b series3_1 VDD rung3 VSS sg13_lv_nmos w=16.22u l=9.45u ng=2 ; 2 x 2, 2.01% wide
xlower3_a mid3 VDD lower3_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower3_b lower3_1 VDD rung3 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper3_a top3 VDD upper3_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper3_b upper3_1 VDD mid3 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_out3 top3 gate_out3 OUT VDD sg13_lv_pmos w=0.5u l=2.0u ng=1 ; one finger, 2 lengths
xswitch_dump3 top3 gate_dump3 DUMP VDD sg13_lv_pmos w=0.5u l=2.0u ng=1 ; one finger, 2 lengths

* bit 2
xseries2_a rung1 VDD series2_1 VSS sg13_lv_nmos w=16.19u l=9.45u ng=2 ; 2 x 2, 1.82% wide
xseries2_b series2_1 VDD rung2 VSS sg13_lv_nmos w=16.19u l=9.45u ng=2 ; 2 x 2, 1.82% wide
xlower2_a mid2 VDD lower2_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower2_b lower2_1 VDD rung2 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper2_a top2 VDD upper2_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper2_b upper2_1 VDD mid2 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_out2 top2 gate_out2 OUT VDD sg13_lv_pmos w=0.5u l=4.0u ng=1 ; one finger, 4 lengths
xswitch_dump2 top2 gate_dump2 DUMP VDD sg13_lv_pmos w=0.5u l=4.0u ng=1 ; one finger, 4 lengths

* bit 1
xseries1_a rung0 VDD series1_1 VSS sg13_lv_nmos w=16.13u l=9.45u ng=2 ; 2 x 2, 1.45% wide
xseries1_b series1_1 VDD rung1 VSS sg13_lv_nmos w=16.13u l=9.45u ng=2 ; 2 x 2, 1.45% wide
xlower1_a mid1 VDD lower1_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower1_b lower1_1 VDD rung1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper1_a top1 VDD upper1_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper1_b upper1_1 VDD mid1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_out1 top1 gate_out1 OUT VDD sg13_lv_pmos w=0.5u l=8.0u ng=1 ; one finger, 8 lengths
xswitch_dump1 top1 gate_dump1 DUMP VDD sg13_lv_pmos w=0.5u l=8.0u ng=1 ; one finger, 8 lengths

* bit 0
xlower0_a mid0 VDD lower0_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower0_b lower0_1 VDD rung0 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper0_a top0 VDD upper0_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupper0_b upper0_1 VDD mid0 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_out0 top0 gate_out0 OUT VDD sg13_lv_pmos w=0.5u l=16.0u ng=1 ; one finger, 16 lengths
xswitch_dump0 top0 gate_dump0 DUMP VDD sg13_lv_pmos w=0.5u l=16.0u ng=1 ; one finger, 16 lengths

* termination
xlowerend_a midend VDD lowerend_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlowerend_b lowerend_1 VDD rung0 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupperend_a topend VDD upperend_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xupperend_b upperend_1 VDD midend VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xswitch_end topend VSS DUMP VDD sg13_lv_pmos w=0.5u l=16.0u ng=1 ; always on, as the bit 0 switches
* SWITCH DRIVERS
* Both final inverters switch together from Dk and its local complement. A switch gate falls
* through a strong NMOS and rises through a weak PMOS, so the switch that turns on conducts
* before the other one turns off, to avoid a break in the leg current.
xinvert8_p dbar8 D8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert8_n dbar8 D8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out8_p gate_out8 D8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out8_n gate_out8 D8 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump8_p gate_dump8 dbar8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump8_n gate_dump8 dbar8 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert7_p dbar7 D7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert7_n dbar7 D7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out7_p gate_out7 D7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out7_n gate_out7 D7 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump7_p gate_dump7 dbar7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump7_n gate_dump7 dbar7 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert6_p dbar6 D6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert6_n dbar6 D6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out6_p gate_out6 D6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out6_n gate_out6 D6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump6_p gate_dump6 dbar6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump6_n gate_dump6 dbar6 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert5_p dbar5 D5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert5_n dbar5 D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out5_p gate_out5 D5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out5_n gate_out5 D5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump5_p gate_dump5 dbar5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump5_n gate_dump5 dbar5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert4_p dbar4 D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert4_n dbar4 D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out4_p gate_out4 D4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out4_n gate_out4 D4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump4_p gate_dump4 dbar4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump4_n gate_dump4 dbar4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert3_p dbar3 D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert3_n dbar3 D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out3_p gate_out3 D3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out3_n gate_out3 D3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump3_p gate_dump3 dbar3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump3_n gate_dump3 dbar3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert2_p dbar2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert2_n dbar2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out2_p gate_out2 D2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out2_n gate_out2 D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump2_p gate_dump2 dbar2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump2_n gate_dump2 dbar2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert1_p dbar1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert1_n dbar1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out1_p gate_out1 D1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out1_n gate_out1 D1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump1_p gate_dump1 dbar1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump1_n gate_dump1 dbar1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xinvert0_p dbar0 D0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert0_n dbar0 D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out0_p gate_out0 D0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_out0_n gate_out0 D0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on
xdrive_dump0_p gate_dump0 dbar0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; weak pull-up, slow turn-off
xdrive_dump0_n gate_dump0 dbar0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; strong pull-down, fast turn-on

.ends gr_dac
