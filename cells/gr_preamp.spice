.subckt gr_preamp INP INN OUTP OUTN PBIAS VDD VSS

* TAIL
xmtail TAIL PBIAS VDD VDD sg13_lv_pmos w=20u l=1u ng=1   ; one PBIAS unit, 10 uA

* INPUT PAIR
* The pair runs in weak inversion with its well on its own sources. That keeps its source-gate
* drop small enough for the tail to stay saturated with 0.42 V at the inputs at slow, -40 C.
xminp OUTN INP TAIL TAIL sg13_lv_pmos w=80u l=1u ng=8   ; headroom at slow, 80 um2 for offset behind a front-end gain of 11.6 at tt
xminn OUTP INN TAIL TAIL sg13_lv_pmos w=80u l=1u ng=8

* LOADS
xrloadn OUTN VSS VSS rhigh w=4u l=208u   ; output common mode 0.37 V at typical, matching
xrloadp OUTP VSS VSS rhigh w=4u l=208u
.ends gr_preamp
