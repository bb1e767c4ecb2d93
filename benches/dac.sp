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

* TAIL AND REFERENCE AT MID CODE
* The reference is the drain current of the NBIAS diode in gr_bias, 0.4 V over the replica string.
alter vindex dc = 511
op
let ladder_input_v = v(xdac.rung8)
* The DAC is drawn, and its extracted netlist keeps only the labelled nets, so the tail headroom
* shows as the ladder input and as full_scale_error_pct when the tail leaves saturation.
let reference_ua = @n.xbias.xmdio.nsg13_lv_nmos[ids] * 1e6
let sh_v = v(sh)
let dac_code = (256 * v(d8) + 128 * v(d7) + 64 * v(d6) + 32 * v(d5) + 16 * v(d4) + 8 * v(d3) + 4 * v(d2) + 2 * v(d1) + v(d0)) / v(vdd)
print ladder_input_v reference_ua sh_v dac_code
set reference = "$&reference_ua"

* CODE SWEEP
* Eight steps a code; every eighth point is a settled code.
dc vindex 0 511 0.125
let weight = (256 * v(d8) + 128 * v(d7) + 64 * v(d6) + 32 * v(d5) + 16 * v(d4) + 8 * v(d3) + 4 * v(d2) + 2 * v(d1) + v(d0)) / v(vdd)
let sink = vector(512)
let total = vector(512)
let code = vector(512)
let k = 0
while k < 512
let point = 8 * k
let c = floor(weight[point] + 0.5)
let sink[c] = vout#branch[point]
let total[c] = vout#branch[point] + vdump#branch[point]
let k = k + 1
end
let full_scale_ua = sink[511] * 1e6
let gain_error_pct = (sink[511] / (20u * 511 / 512) - 1) * 100
let first_split_error_pct = (2 * sink[256] / total[256] - 1) * 100
let lsb = (sink[511] - sink[0]) / 511
let inl = (sink - sink[0]) / lsb - code
let dnl = (sink[1,511] - sink[0,510]) / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let mid_dnl_lsb = dnl[255]
let trim_line = sink[64] + (code - 64) * (sink[448] - sink[64]) / 384
let mid_error = (sink[255,256] - trim_line[255,256]) / lsb
let mid_error_lsb = vecmax(abs(mid_error))
let zero_code_na = sink[0] * 1e9
print full_scale_ua gain_error_pct first_split_error_pct dnl_lsb inl_lsb mid_dnl_lsb mid_error_lsb zero_code_na

* FULL SCALE AGAINST THE REFERENCE
* The typical ratio of full scale to the NBIAS diode current is this deck's own full_scale_ratio
* at tt (2.0029309), and the error is the magnitude of the departure from it.
let typical_ratio = 2.00293
let full_scale_ratio = full_scale_ua / $reference
let full_scale_error_pct = abs(full_scale_ratio / typical_ratio - 1) * 100
print full_scale_ratio full_scale_error_pct

* BIT TRANSITIONS
let dnl_bit1 = dnl[1]
let dnl_bit2 = dnl[3]
let dnl_bit3 = dnl[7]
let dnl_bit4 = dnl[15]
let dnl_bit5 = dnl[31]
let dnl_bit6 = dnl[63]
let dnl_bit7 = dnl[127]
print dnl_bit1 dnl_bit2 dnl_bit3 dnl_bit4 dnl_bit5 dnl_bit6 dnl_bit7
.endc
.end
