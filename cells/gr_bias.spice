.subckt gr_bias VREF TAPL VB NBIAS PBIAS VDD VSS

* REFERENCE OTA
* A symmetrical OTA is used because a plain mirror load cannot lift PBIAS to VDD - 0.36 V at fast
* while the inputs sit at 0.4 V. SENSE drives the side that sinks at PBIAS, so the loop is negative.
xmot TAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=1u         ; 1.4 uA, slice of the PBIAS unit, OTA 2.8 uA in all
* The pair is drawn in four fingers a device and the PMOS mirror in two, for the common centroid.
xmia LEFT VREF TAIL TAIL sg13_lv_pmos w=10u l=2u ng=4  ; weak inversion, leaves the tail 0.23 V at slow
xmib RIGHT SENSE TAIL TAIL sg13_lv_pmos w=10u l=2u ng=4 ; weak inversion, leaves the tail 0.23 V at slow
xmla LEFT LEFT VSS VSS sg13_lv_nmos w=1u l=4u          ; 0.7 uA diode, small gate for a high mirror pole
xmlb RIGHT RIGHT VSS VSS sg13_lv_nmos w=1u l=4u        ; 0.7 uA diode, small gate for a high mirror pole
xmfa FOLD LEFT VSS VSS sg13_lv_nmos w=1u l=4u          ; long channel for output resistance
xmfb PBIAS RIGHT VSS VSS sg13_lv_nmos w=1u l=4u        ; long channel for output resistance
xmpa FOLD FOLD VDD VDD sg13_lv_pmos w=2u l=2u ng=2     ; 0.7 uA diode
xmpb PBIAS FOLD VDD VDD sg13_lv_pmos w=2u l=2u ng=2    ; saturated up to PBIAS 0.96 V at fast

* REPLICA STRING
xmref SENSE PBIAS VDD VDD sg13_lv_pmos w=20u l=1u      ; PBIAS unit, 0.4 V / 40 kohm
xrr1 SENSE CHAIN1 VSS rppd w=2u l=7.47u                ; Rs unit
xrr2 CHAIN1 CHAIN2 VSS rppd w=2u l=7.47u               ; Rs unit
xrr3 CHAIN2 CHAIN3 VSS rppd w=2u l=7.47u               ; Rs unit
xrr4 CHAIN3 CHAIN4 VSS rppd w=2u l=7.47u               ; Rs unit
xrr5 CHAIN4 CHAIN5 VSS rppd w=2u l=7.47u               ; Rs unit
xrr6 CHAIN5 CHAIN6 VSS rppd w=2u l=7.47u               ; Rs unit
xrr7 CHAIN6 CHAIN7 VSS rppd w=2u l=7.47u               ; Rs unit
xrr8 CHAIN7 CHAIN8 VSS rppd w=2u l=7.47u               ; Rs unit
xrr9 CHAIN8 CHAIN9 VSS rppd w=2u l=7.47u               ; Rs unit
xrr10 CHAIN9 CHAIN10 VSS rppd w=2u l=7.47u             ; Rs unit
xrr11 CHAIN10 CHAIN11 VSS rppd w=2u l=7.47u            ; Rs unit
xrr12 CHAIN11 CHAIN12 VSS rppd w=2u l=7.47u            ; Rs unit
xrr13 CHAIN12 CHAIN13 VSS rppd w=2u l=7.47u            ; Rs unit
xrr14 CHAIN13 CHAIN14 VSS rppd w=2u l=7.47u            ; Rs unit
xrr15 CHAIN14 CHAIN15 VSS rppd w=2u l=7.47u            ; Rs unit
xrr16 CHAIN15 CHAIN16 VSS rppd w=2u l=7.47u            ; Rs unit
xrr17 CHAIN16 CHAIN17 VSS rppd w=2u l=7.47u            ; Rs unit
xrr18 CHAIN17 CHAIN18 VSS rppd w=2u l=7.47u            ; Rs unit
xrr19 CHAIN18 CHAIN19 VSS rppd w=2u l=7.47u            ; Rs unit
xrr20 CHAIN19 CHAIN20 VSS rppd w=2u l=7.47u            ; Rs unit
xrr21 CHAIN20 CHAIN21 VSS rppd w=2u l=7.47u            ; Rs unit
xrr22 CHAIN21 CHAIN22 VSS rppd w=2u l=7.47u            ; Rs unit
xrr23 CHAIN22 CHAIN23 VSS rppd w=2u l=7.47u            ; Rs unit
xrr24 CHAIN23 CHAIN24 VSS rppd w=2u l=7.47u            ; Rs unit
xrr25 CHAIN24 CHAIN25 VSS rppd w=2u l=7.47u            ; Rs unit
xrr26 CHAIN25 CHAIN26 VSS rppd w=2u l=7.47u            ; Rs unit
xrr27 CHAIN26 CHAIN27 VSS rppd w=2u l=7.47u            ; Rs unit
xrr28 CHAIN27 CHAIN28 VSS rppd w=2u l=7.47u            ; Rs unit
xrr29 CHAIN28 CHAIN29 VSS rppd w=2u l=7.47u            ; Rs unit
xrr30 CHAIN29 CHAIN30 VSS rppd w=2u l=7.47u            ; Rs unit
xrr31 CHAIN30 CHAIN31 VSS rppd w=2u l=7.47u            ; Rs unit
xrr32 CHAIN31 CHAIN32 VSS rppd w=2u l=7.47u            ; Rs unit
xrr33 CHAIN32 CHAIN33 VSS rppd w=2u l=7.47u            ; Rs unit
xrr34 CHAIN33 CHAIN34 VSS rppd w=2u l=7.47u            ; Rs unit
xrr35 CHAIN34 CHAIN35 VSS rppd w=2u l=7.47u            ; Rs unit
xrr36 CHAIN35 CHAIN36 VSS rppd w=2u l=7.47u            ; Rs unit
xrr37 CHAIN36 CHAIN37 VSS rppd w=2u l=7.47u            ; Rs unit
xrr38 CHAIN37 CHAIN38 VSS rppd w=2u l=7.47u            ; Rs unit
xrr39 CHAIN38 CHAIN39 VSS rppd w=2u l=7.47u            ; Rs unit
xrr40 CHAIN39 VSS VSS rppd w=2u l=7.47u                ; Rs unit

* NBIAS DIODE
* The NBIAS unit is a self-cascode, a foot of w=8u l=4u under a top eight times wider. Its
* foot drain moves little with the copy's drain, where a plain unit gains 9% from 0.3 to 0.6 V
* at slow. The top must stay one finger, because four 16 um fingers lower the foot drain by
* 28 mV and nearly triple the error at the DAC tail.
* The diode's own top is nine times the foot. Its drain is its gate, so it runs with 0.09 to
* 0.19 V across it while the DAC tail's top has 0.4 to 0.5 V, and with the unit top the tail
* read 1.2% above twice the diode at ff, wcs, 125 C. The wider top lifts the diode's foot
* drain toward the tail's, and the tail reads -0.82% to +0.45% against twice the diode at
* the corners and crossings of the full-scale rows (DAC bench). Copies with their drain near
* NBIAS (VB replica sink, trim tail) run about 0.6% lower with it, which scales only the
* branch current and the trim step.
xmsrc NBIAS PBIAS VDD VDD sg13_lv_pmos w=20u l=1u      ; PBIAS unit
xmdio NBIAS NBIAS DIODE_FOOT VSS sg13_lv_nmos w=72u l=4u ng=1 ; nine times the foot, see above
xmdio_foot DIODE_FOOT NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ; NBIAS unit foot

* VB REPLICA
* A copy of one front-end branch, so the pair carries the replica current at balance. The
* trim tail draws its 5.0 uA from VB through the gate resistors, so the sink here is half a unit
* and the replica still carries the unit current. The sink's half unit passes through two Rs
* units in parallel, so the replica gate sits as far below VB as the mean of the two pair gates.
xrrep TAPL SOURCE VSS rppd w=2u l=7.47u                ; Rs unit
xmrep VB REPLICA_GATE SOURCE SOURCE sg13_lv_pmos w=160u l=2u ng=16 ; pair device
xrgate_a VB REPLICA_GATE VSS rppd w=2u l=7.47u         ; Rs unit, one of a parallel pair
xrgate_b VB REPLICA_GATE VSS rppd w=2u l=7.47u         ; Rs unit, one of a parallel pair
xmcas REPLICA_GATE CASCODE DRAIN VSS sg13_lv_nmos w=8u l=4u ; unit size, drops under 0.1 V at slow
xmsnk DRAIN NBIAS SINK_MID VSS sg13_lv_nmos w=32u l=4u ng=1 ; two unit tops in series, as the trim tail
xmsnk_a SINK_MID NBIAS SINK_FOOT VSS sg13_lv_nmos w=8u l=4u ; NBIAS unit foot, series half
xmsnk_b SINK_FOOT NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ; NBIAS unit foot, series half

* CASCODE BIAS
* Two stacked diodes hold the sink drain near NBIAS, where the sink copies the diode best. Without
* the cascode the sink drain is VB, up to 0.57 V above NBIAS. The two Vgs leave the slice 48 mV
* above saturation at slow, 1.08 V, -40 C (Vds 0.175 V, Vdsat 0.127 V).
xmcsr CASCODE PBIAS VDD VDD sg13_lv_pmos w=2u l=1u     ; 1.4 uA slice of the PBIAS unit
xmcdt CASCODE CASCODE STACK VSS sg13_lv_nmos w=1.2u l=4u ; 0.93 of unit density at 1.4 uA, sets the sink drain near NBIAS
xmcdb STACK STACK VSS VSS sg13_lv_nmos w=1.2u l=4u     ; 0.93 of unit density at 1.4 uA, sets the sink drain near NBIAS

* START-UP
* The stacked pull-up holds KICK high until NBIAS conducts. Its 0.3 uA returns through xmsen
* and never reaches the replica string.
xmpua PULL VSS VDD VDD sg13_lv_pmos w=0.15u l=10u      ; minimum width and long channel for 0.3 uA
xmpub KICK VSS PULL VDD sg13_lv_pmos w=0.15u l=10u     ; minimum width and long channel for 0.3 uA
xmsen KICK NBIAS SENSE_FOOT VSS sg13_lv_nmos w=64u l=4u ng=1 ; NBIAS unit top, outruns the pull-up 30 times
xmsen_foot SENSE_FOOT NBIAS VSS VSS sg13_lv_nmos w=8u l=4u ; NBIAS unit foot
* The kicker's leakage from PBIAS acts as an offset of the OTA. One device leaked 9.9 nA at ff,
* wcs, 125 C and set SENSE 0.97 mV high. Two in series leak 4.1 nA and leave 0.48 mV.
xmkic PBIAS KICK KICK_MID VSS sg13_lv_nmos w=0.5u l=4u ; upper of the stacked kicker
xmkic_foot KICK_MID KICK VSS VSS sg13_lv_nmos w=0.5u l=4u ; lower of the stacked kicker

* COMPENSATION AND DECOUPLING
* The compensation MIM is four units of 30 x 25 um, because the kit's generator stops at 30 um a
* side. Together they hold the 3000 um2 of one 60 x 50 um plate and 42 fF more of edge.
xccmp_a PBIAS VDD cap_cmim w=30u l=25u ; quarter of the 4.5 pF dominant pole
xccmp_b PBIAS VDD cap_cmim w=30u l=25u ; quarter of the 4.5 pF dominant pole
xccmp_c PBIAS VDD cap_cmim w=30u l=25u ; quarter of the 4.5 pF dominant pole
xccmp_d PBIAS VDD cap_cmim w=30u l=25u ; quarter of the 4.5 pF dominant pole
xcvb VB VSS cap_cmim w=30u l=30u       ; 1.4 pF against DAC and latch kick-back
xcnb NBIAS VSS cap_cmim w=30u l=30u    ; 1.4 pF against DAC and latch kick-back

.ends gr_bias
