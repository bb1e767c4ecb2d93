.subckt gr_latch INP INN LATCH CMP VDD VSS

* CLOCK INVERTER
xmclkn LATCHB LATCH VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; sharp release of the reset switches
xmclkp LATCHB LATCH VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* STRONGARM
* The tail is a weak current limiter rather than a switch. At fast and hot the inputs sit near
* 0.23 V, and a strong tail would run the pair far above threshold with too little gain before
* regeneration, so the cross-coupled pairs and the reset switches would set the offset.
xmtail TAIL LATCHB VDD VDD sg13_lv_pmos w=1u l=1u ng=1    ; offset at fast, resolving time at slow
xminp XA INP TAIL VDD sg13_lv_pmos w=32u l=0.5u ng=8      ; offset, 16 um2 a side
xminn XB INN TAIL VDD sg13_lv_pmos w=32u l=0.5u ng=8
xmcpa OUTA OUTB XA VDD sg13_lv_pmos w=4u l=0.5u ng=1      ; offset and regeneration speed
xmcpb OUTB OUTA XB VDD sg13_lv_pmos w=4u l=0.5u ng=1
xmcna OUTA OUTB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1     ; offset and regeneration speed
xmcnb OUTB OUTA VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* RESET TO VSS
xmrxa XA LATCHB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1     ; long enough to match, since their release adds offset at fast
xmrxb XB LATCHB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmroa OUTA LATCHB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
xmrob OUTB LATCHB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* OUTPUT INVERTERS
* Both outputs rise together before the decision. The inverters are skewed to a high threshold so
* that they switch only after regeneration, because their Miller load on OUTA and OUTB would
* otherwise depend on the state held in the set-reset latch and give the comparator a memory.
xmian SA OUTA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; high threshold
xmiap SA OUTA VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmibn SB OUTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmibp SB OUTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* NAND SET-RESET LATCH
* SB falls when INP is above INN and sets Q. SA and SB both stay high during reset, so the
* decision is held until the next evaluation.
xmq1 Q SB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; minimum logic
xmq2 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmq3 Q SB QM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmq4 QM QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqb1 QB SA VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmqb2 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmqb3 QB SA QBM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmqb4 QBM Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* OUTPUT BUFFER
xmon CMP QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   ; drives the logic input and its wire
xmop CMP QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends gr_latch
