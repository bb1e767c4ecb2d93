.subckt gr_dac OUT DUMP D8 D7 D6 D5 D4 D3 D2 D1 D0 NBIAS VDD VSS

* TAIL
* Two bias units give 20 uA. A unit is a self-cascode, so the tail follows the NBIAS diode
* while the top stays saturated. The ladder input sits at 0.38 V or more at every corner and at
* 1.08 V, 125 C. The top then keeps 50 mV above saturation with wcs resistors and sits at its
* edge with ss devices and bcs resistors, where the full scale still holds within 0.5%.
xtail1 rung8 NBIAS tail1_foot VSS sg13_lv_nmos w=64u l=4u ng=1 ; bias unit top
xtail1_foot tail1_foot NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot
xtail2 rung8 NBIAS tail2_foot VSS sg13_lv_nmos w=64u l=4u ng=1 ; bias unit top
xtail2_foot tail2_foot NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=1 ; bias unit foot

* LEAKAGE REPLICA
* The ladder gates at VDD tunnel into the ladder when hot, and the tail sinks that current in
* place of output current. The replica gate at VDD leaks a matching current, and the mirror
* adds it to the tail.
xleak leak VDD leak VSS sg13_lv_nmos w=6u l=10u ng=1 ; full scale within 0.6% of typical at fast
xleak_diode leak leak VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 1:1 mirror
xleak_sink rung8 leak VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ; 1:1 mirror

* LADDER
* Every gate sits at VDD and every device is one finger size, 7.95 um / 9.45 um, drawn as
* square arrays of n fingers in series by n in parallel (W/L 0.84 for every element). Bits 6 to 0
* and the termination use 2 x 2, bit 7 3 x 3 and bit 8 4 x 4 for the first two splits. The switch
* that is on forms the upper half of its 2R leg.
* The ladder has three times the conductance of the former 100 um2 element at the same length,
* which lifts its input node by 0.2 to 0.3 V. The threshold term of an element's mismatch falls
* with the square root of its area as its overdrive does, so the three times larger area keeps
* the element matching of the former ladder.
* The higher channel also tunnels less. At fast the ladder gates leak 0.28 uA in place of 0.66 uA,
* two thirds of it at the bit 8 series and leg elements beside the input node, which load both
* halves of the first split alike. Bit 7 and below, whose leakage lands on one side of that split
* only, leak 0.06 uA in place of 0.15 uA, and bit 7 uses 3 x 3 arrays, not four-unit ones.
* The series elements are 0.4 to 2.5% wider than the legs. The saturated top device of a leg
* gains current from its drain voltage, which would otherwise favour each leg over the rest of
* the ladder. The widths were fitted to the bit transitions at tt and slow.

* bit 8
xseries8_a rung7 VDD series8_1 VSS sg13_lv_nmos w=31.93u l=9.45u ng=4 ; 4 x 4, split matching, 0.41% wide
xseries8_b series8_1 VDD series8_2 VSS sg13_lv_nmos w=31.93u l=9.45u ng=4 ; 4 x 4, split matching, 0.41% wide
xseries8_c series8_2 VDD series8_3 VSS sg13_lv_nmos w=31.93u l=9.45u ng=4 ; 4 x 4, split matching, 0.41% wide
xseries8_d series8_3 VDD rung8 VSS sg13_lv_nmos w=31.93u l=9.45u ng=4 ; 4 x 4, split matching, 0.41% wide
xlower8_a leg8 VDD lower8_1 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xlower8_b lower8_1 VDD lower8_2 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xlower8_c lower8_2 VDD lower8_3 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xlower8_d lower8_3 VDD rung8 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xout8_a OUT gate_out8 out8_1 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xout8_b out8_1 gate_out8 out8_2 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xout8_c out8_2 gate_out8 out8_3 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xout8_d out8_3 gate_out8 leg8 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xdump8_a DUMP gate_dump8 dump8_1 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xdump8_b dump8_1 gate_dump8 dump8_2 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xdump8_c dump8_2 gate_dump8 dump8_3 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching
xdump8_d dump8_3 gate_dump8 leg8 VSS sg13_lv_nmos w=31.8u l=9.45u ng=4 ; 4 x 4, split matching

* bit 7
xseries7_a rung6 VDD series7_1 VSS sg13_lv_nmos w=23.97u l=9.45u ng=3 ; 3 x 3, split matching, 0.48% wide
xseries7_b series7_1 VDD series7_2 VSS sg13_lv_nmos w=23.97u l=9.45u ng=3 ; 3 x 3, split matching, 0.48% wide
xseries7_c series7_2 VDD rung7 VSS sg13_lv_nmos w=23.97u l=9.45u ng=3 ; 3 x 3, split matching, 0.48% wide
xlower7_a leg7 VDD lower7_1 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xlower7_b lower7_1 VDD lower7_2 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xlower7_c lower7_2 VDD rung7 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xout7_a OUT gate_out7 out7_1 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xout7_b out7_1 gate_out7 out7_2 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xout7_c out7_2 gate_out7 leg7 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xdump7_a DUMP gate_dump7 dump7_1 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xdump7_b dump7_1 gate_dump7 dump7_2 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching
xdump7_c dump7_2 gate_dump7 leg7 VSS sg13_lv_nmos w=23.85u l=9.45u ng=3 ; 3 x 3, split matching

* bit 6
xseries6_a rung5 VDD series6_1 VSS sg13_lv_nmos w=16.17u l=9.45u ng=2 ; 2 x 2, 1.70% wide
xseries6_b series6_1 VDD rung6 VSS sg13_lv_nmos w=16.17u l=9.45u ng=2 ; 2 x 2, 1.70% wide
xlower6_a leg6 VDD lower6_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower6_b lower6_1 VDD rung6 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout6_a OUT gate_out6 out6_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout6_b out6_1 gate_out6 leg6 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump6_a DUMP gate_dump6 dump6_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump6_b dump6_1 gate_dump6 leg6 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* bit 5
xseries5_a rung4 VDD series5_1 VSS sg13_lv_nmos w=16.24u l=9.45u ng=2 ; 2 x 2, 2.14% wide
xseries5_b series5_1 VDD rung5 VSS sg13_lv_nmos w=16.24u l=9.45u ng=2 ; 2 x 2, 2.14% wide
xlower5_a leg5 VDD lower5_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower5_b lower5_1 VDD rung5 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout5_a OUT gate_out5 out5_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout5_b out5_1 gate_out5 leg5 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump5_a DUMP gate_dump5 dump5_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump5_b dump5_1 gate_dump5 leg5 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* bit 4
xseries4_a rung3 VDD series4_1 VSS sg13_lv_nmos w=16.28u l=9.45u ng=2 ; 2 x 2, 2.39% wide
xseries4_b series4_1 VDD rung4 VSS sg13_lv_nmos w=16.28u l=9.45u ng=2 ; 2 x 2, 2.39% wide
xlower4_a leg4 VDD lower4_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower4_b lower4_1 VDD rung4 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout4_a OUT gate_out4 out4_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout4_b out4_1 gate_out4 leg4 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump4_a DUMP gate_dump4 dump4_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump4_b dump4_1 gate_dump4 leg4 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* bit 3
xseries3_a rung2 VDD series3_1 VSS sg13_lv_nmos w=16.29u l=9.45u ng=2 ; 2 x 2, 2.45% wide
xseries3_b series3_1 VDD rung3 VSS sg13_lv_nmos w=16.29u l=9.45u ng=2 ; 2 x 2, 2.45% wide
xlower3_a leg3 VDD lower3_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower3_b lower3_1 VDD rung3 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout3_a OUT gate_out3 out3_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout3_b out3_1 gate_out3 leg3 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump3_a DUMP gate_dump3 dump3_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump3_b dump3_1 gate_dump3 leg3 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* bit 2
xseries2_a rung1 VDD series2_1 VSS sg13_lv_nmos w=16.27u l=9.45u ng=2 ; 2 x 2, 2.33% wide
xseries2_b series2_1 VDD rung2 VSS sg13_lv_nmos w=16.27u l=9.45u ng=2 ; 2 x 2, 2.33% wide
xlower2_a leg2 VDD lower2_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower2_b lower2_1 VDD rung2 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout2_a OUT gate_out2 out2_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout2_b out2_1 gate_out2 leg2 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump2_a DUMP gate_dump2 dump2_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump2_b dump2_1 gate_dump2 leg2 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* bit 1
xseries1_a rung0 VDD series1_1 VSS sg13_lv_nmos w=16.16u l=9.45u ng=2 ; 2 x 2, 1.64% wide
xseries1_b series1_1 VDD rung1 VSS sg13_lv_nmos w=16.16u l=9.45u ng=2 ; 2 x 2, 1.64% wide
xlower1_a leg1 VDD lower1_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower1_b lower1_1 VDD rung1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout1_a OUT gate_out1 out1_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout1_b out1_1 gate_out1 leg1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump1_a DUMP gate_dump1 dump1_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump1_b dump1_1 gate_dump1 leg1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* bit 0
xlower0_a leg0 VDD lower0_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlower0_b lower0_1 VDD rung0 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout0_a OUT gate_out0 out0_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xout0_b out0_1 gate_out0 leg0 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump0_a DUMP gate_dump0 dump0_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdump0_b dump0_1 gate_dump0 leg0 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* termination
xlowerend_a legend VDD lowerend_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xlowerend_b lowerend_1 VDD rung0 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdumpend_a DUMP VDD dumpend_1 VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2
xdumpend_b dumpend_1 VDD legend VSS sg13_lv_nmos w=15.9u l=9.45u ng=2 ; 2 x 2

* SWITCH DRIVERS
* Both final inverters switch together from Dk and its local complement, to avoid
* a break in the leg current while the large switch gates slew.
xinvert8_p dbar8 D8 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert8_n dbar8 D8 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out8_p gate_out8 dbar8 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out8_n gate_out8 dbar8 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump8_p gate_dump8 D8 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump8_n gate_dump8 D8 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert7_p dbar7 D7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert7_n dbar7 D7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out7_p gate_out7 dbar7 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out7_n gate_out7 dbar7 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump7_p gate_dump7 D7 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump7_n gate_dump7 D7 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert6_p dbar6 D6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert6_n dbar6 D6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out6_p gate_out6 dbar6 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out6_n gate_out6 dbar6 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump6_p gate_dump6 D6 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump6_n gate_dump6 D6 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert5_p dbar5 D5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert5_n dbar5 D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out5_p gate_out5 dbar5 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out5_n gate_out5 dbar5 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump5_p gate_dump5 D5 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump5_n gate_dump5 D5 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert4_p dbar4 D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert4_n dbar4 D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out4_p gate_out4 dbar4 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out4_n gate_out4 dbar4 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump4_p gate_dump4 D4 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump4_n gate_dump4 D4 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert3_p dbar3 D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert3_n dbar3 D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out3_p gate_out3 dbar3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out3_n gate_out3 dbar3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump3_p gate_dump3 D3 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump3_n gate_dump3 D3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert2_p dbar2 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert2_n dbar2 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out2_p gate_out2 dbar2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out2_n gate_out2 dbar2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump2_p gate_dump2 D2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump2_n gate_dump2 D2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert1_p dbar1 D1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert1_n dbar1 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out1_p gate_out1 dbar1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out1_n gate_out1 dbar1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump1_p gate_dump1 D1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump1_n gate_dump1 D1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xinvert0_p dbar0 D0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; minimum, feeds one gate
xinvert0_n dbar0 D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; minimum, feeds one gate
xdrive_out0_p gate_out0 dbar0 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_out0_n gate_out0 dbar0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump0_p gate_dump0 D0 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ; switch gate, 4 ns edges at slow
xdrive_dump0_n gate_dump0 D0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; switch gate, 4 ns edges at slow

* WIRE LOADS
cw_out OUT VSS 100f ; wire load estimate, full length of the unit row
cw_dump DUMP VSS 100f ; wire load estimate, full length of the unit row
cw_rung8 rung8 VSS 30f ; wire load estimate, tail to ladder
.ends gr_dac
