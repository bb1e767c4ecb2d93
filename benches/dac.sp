gr_dac on its own bias and front end: full scale, gain error, DNL and INL over all 512 codes

* The code sweep resolves a few nA in 20 uA, so the DC tolerances are tight.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* SUPPLY, TAPS AND REFERENCE
vsupply vdd 0 {vdd}
vtaph taph 0 {vdd-2m}
bdrop taph tapl v = 39.0625u * (256 * v(d8) + 128 * v(d7) + 64 * v(d6) + 32 * v(d5) + 16 * v(d4) + 8 * v(d3) + 4 * v(d2) + 2 * v(d1) + v(d0)) / {vdd}
vreference refin 0 {vref}
rreference refin vref 1k
creference vref 0 1p

* CIRCUIT
* The DAC sinks from the front end's SH node through a 0 V source, and DUMP returns to VDD
* through another, so both currents are read at the ports. The tap drop follows the code, which
* holds the front end near balance and SH where it sits in a conversion.
* The trim at c = 16 carries half the VB replica current.
xbias vref tapl vb nbias pbias vdd 0 gr_bias
xfrontend taph tapl sh sl gh gl outp outn 0 gr_frontend
xtrim vb gh gl vdd 0 0 0 0 nbias vdd 0 gr_trim
vout sh out 0
vdump vdd dump 0
xdac out dump d8 d7 d6 d5 d4 d3 d2 d1 d0 nbias vdd 0 gr_dac

* REPLICA STRING COPY
* The bias block is drawn, and its devices carry other names, so the string current is SENSE over
* the string's resistance, read from a copy of 40 Rs units that carries the same current.
.subckt side_quarter top bottom
xunit1 top mid1 0 rppd w=2u l=7.47u
xunit2 mid1 mid2 0 rppd w=2u l=7.47u
xunit3 mid2 mid3 0 rppd w=2u l=7.47u
xunit4 mid3 bottom 0 rppd w=2u l=7.47u
.ends side_quarter
iside 0 side 10u
xside1 side side1 side_quarter
xside2 side1 side2 side_quarter
xside3 side2 side3 side_quarter
xside4 side3 side4 side_quarter
xside5 side4 side5 side_quarter
xside6 side5 side6 side_quarter
xside7 side6 side7 side_quarter
xside8 side7 side8 side_quarter
xside9 side8 side9 side_quarter
xside10 side9 0 side_quarter

* CODE
* The sweep index runs through the codes in Gray order, so one bit moves from each code to the
* next, and that bit ramps over the middle of the step. The drivers then pass through their
* switching point in small steps, and no code needs gmin stepping. Bit k of code n in Gray order
* is binary bit k of n xor binary bit k + 1.
vindex index 0 0
.func binary(n, k) = floor(n / pwr(2, k)) - 2 * floor(n / pwr(2, k + 1))
.func gray(n, k) = abs(binary(n, k) - binary(n, k + 1))
.func ramp(u) = min(max((u - 0.2) / 0.6, 0), 1)
.func level(x, k) = gray(floor(x), k) + (gray(floor(x) + 1, k) - gray(floor(x), k)) * ramp(x - floor(x))
bd8 d8 0 v = {vdd} * level(v(index), 8)
bd7 d7 0 v = {vdd} * level(v(index), 7)
bd6 d6 0 v = {vdd} * level(v(index), 6)
bd5 d5 0 v = {vdd} * level(v(index), 5)
bd4 d4 0 v = {vdd} * level(v(index), 4)
bd3 d3 0 v = {vdd} * level(v(index), 3)
bd2 d2 0 v = {vdd} * level(v(index), 2)
bd1 d1 0 v = {vdd} * level(v(index), 1)
bd0 d0 0 v = {vdd} * level(v(index), 0)

.control
set num_threads=1

* TAIL AND REFERENCE AT FULL SCALE
* The full scale is judged against twice the replica-string current that VREF alone would drive,
* so SENSE is read beside the string copy. The extracted netlists keep only the labelled nets, so
* the tail headroom shows as the ladder input and as full_scale_error_pct when the tail leaves
* saturation.
alter vindex dc = 511
op
wrdata dac_op.dat v(xdac.rung8) v(sh) v(vdd) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
wrdata dac_reference.dat v(vref) v(xbias.sense) v(side)

* CODE SWEEP
* Eight steps a code; every eighth point is a settled code.
dc vindex 0 511 0.125
wrdata dac_sweep.dat vout#branch vdump#branch v(vdd) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
