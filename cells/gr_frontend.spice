.subckt gr_frontend TAPH TAPL SH SL GH GL OUTP OUTN VSS

* SOURCE RESISTORS
* Both use the rppd unit of the replica string in gr_bias, so the code gain is a resistor ratio
xrsh TAPH SH VSS rppd w=2u l=7.47u   ; 1 kohm, w=2u holds Rs mismatch near 0.1 mV
xrsl TAPL SL VSS rppd w=2u l=7.47u   ; 1 kohm, beside xrsh between end dummies

* COMMON-GATE PAIR
* Each well sits on its own source, so no well current flows in the strap. The pair runs deep in
* weak inversion, where its gm per current is highest, because it is the largest noise source.
* The VB replica in gr_bias must keep the same size. Each gate has its own line, because the
* offset trim acts on the gates.
xmph OUTP GH SH SH sg13_lv_pmos w=160u l=2u ng=16   ; 320 um2, noise and 0.17 mV offset
xmpl OUTN GL SL SL sg13_lv_pmos w=160u l=2u ng=16   ; 320 um2, noise and 0.17 mV offset

* DIODE LOAD
* The loads run near strong inversion with long channels, so their gm is low for the branch
* current. That raises the front-end gain and cuts the load noise and offset at the input, at
* the cost of a node about 0.1 V higher. Every load finger is one 0.8 um by 10 um unit.
xmdp OUTP OUTP VSS VSS sg13_lv_nmos w=4.8u l=10u ng=6   ; six units, 48 um2, node 0.50 V at slow
xmdn OUTN OUTN VSS VSS sg13_lv_nmos w=4.8u l=10u ng=6   ; six units, 48 um2, node 0.50 V at slow

* CROSS-COUPLED BOOST
* Diode and boost devices see the same Vgs and length, so the unit count of 6 to 4 sets gm_d / gm_x
xmxp OUTP OUTN VSS VSS sg13_lv_nmos w=3.2u l=10u ng=4   ; four units, gm_ratio 1.55 to 1.57
xmxn OUTN OUTP VSS VSS sg13_lv_nmos w=3.2u l=10u ng=4   ; four units, gm_ratio 1.55 to 1.57

* POLE
* The load gates, the pair drains and the preamp set most of the output capacitance, so the MIM
* only trims the pole
xcp OUTP VSS cap_cmim w=10u l=10u   ; tau 92 ns typical, 117 ns at 125 C, 1.08 V, wcs
xcn OUTN VSS cap_cmim w=10u l=10u   ; tau 92 ns typical, 117 ns at 125 C, 1.08 V, wcs
.ends gr_frontend
