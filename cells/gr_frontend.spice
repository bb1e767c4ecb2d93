.subckt gr_frontend TAPH TAPL SH SL VB OUTP OUTN VSS

* SOURCE RESISTORS
* Both use the rppd unit of the replica string in gr_bias, so the code gain is a resistor ratio
xrsh TAPH SH VSS rppd w=2u l=7.47u   ; 1 kohm, w=2u holds Rs mismatch near 0.1 mV
xrsl TAPL SL VSS rppd w=2u l=7.47u   ; 1 kohm, interleaved with xrsh

* COMMON-GATE PAIR
* Each well sits on its own source, so no well current flows in the strap
xmph OUTP VB SH SH sg13_lv_pmos w=20u l=2u ng=2   ; 40 um2 for 0.49 mV offset, Vsg 0.57 V at slow
xmpl OUTN VB SL SL sg13_lv_pmos w=20u l=2u ng=2   ; 40 um2 for 0.49 mV offset, Vsg 0.57 V at slow

* DIODE LOAD
xmdp OUTP OUTP VSS VSS sg13_lv_nmos w=8u l=6u ng=2   ; 48 um2 for 0.57 mV offset, node 0.40 V at slow
xmdn OUTN OUTN VSS VSS sg13_lv_nmos w=8u l=6u ng=2   ; 48 um2 for 0.57 mV offset, node 0.40 V at slow

* CROSS-COUPLED BOOST
* Diode and boost devices see the same Vgs and length, so the width ratio of 1.78 sets gm_d / gm_x
xmxp OUTP OUTN VSS VSS sg13_lv_nmos w=4.5u l=6u ng=1   ; gm_d / gm_x 1.74, 0.44 mV offset
xmxn OUTN OUTP VSS VSS sg13_lv_nmos w=4.5u l=6u ng=1   ; gm_d / gm_x 1.74, 0.44 mV offset

* POLE
* The load gates and the preamp add about 1.8 pF, so the MIM is smaller than the pole alone suggests
xcp OUTP VSS cap_cmim w=28u l=28u   ; tau 92 ns typical, 125 ns at 125 C, 1.08 V, wcs
xcn OUTN VSS cap_cmim w=28u l=28u   ; tau 92 ns typical, 125 ns at 125 C, 1.08 V, wcs

* WIRE LOAD
cw_sh SH VSS 20f     ; wire load estimate
cw_sl SL VSS 15f     ; wire load estimate
cw_outp OUTP VSS 10f ; wire load estimate
cw_outn OUTN VSS 10f ; wire load estimate
cw_vb VB VSS 10f     ; wire load estimate
.ends gr_frontend
