gr_dac alone: full scale, gain error, DNL and INL over all 512 codes

* The code sweep resolves a few nA in 20 uA, so the DC tolerances are tight.
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

* SUPPLIES AND TERMINALS
vsupply vdd 0 {vdd}
vout out 0 {vdd-0.035}
vdump dump 0 {vdd}

* BIAS
* A bench diode of the self-cascode bias unit sets NBIAS at 10 uA.
ibias vdd nbias 10u
xdiode nbias nbias diode_foot 0 sg13_lv_nmos w=64u l=4u ng=1
xdiode_foot diode_foot nbias 0 0 sg13_lv_nmos w=8u l=4u ng=1

* CODE
* The swept code source sets the nine logic levels.
vcode code 0 256
bd8 d8 0 v = {vdd} * (floor((v(code) + 0.5) / 256) - 2 * floor((v(code) + 0.5) / 512))
bd7 d7 0 v = {vdd} * (floor((v(code) + 0.5) / 128) - 2 * floor((v(code) + 0.5) / 256))
bd6 d6 0 v = {vdd} * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
bd5 d5 0 v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bd4 d4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd3 d3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bd2 d2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bd1 d1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bd0 d0 0 v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))

xdac out dump d8 d7 d6 d5 d4 d3 d2 d1 d0 nbias vdd 0 gr_dac

.control
set num_threads=1

* TAIL AT MID CODE
op
let ladder_input_v = v(xdac.rung8)
let tail_margin_v = v(xdac.rung8) - v(xdac.tail1_foot) - @n.xdac.xtail1.nsg13_lv_nmos[vdss]
print ladder_input_v tail_margin_v

* CODE SWEEP
dc vcode 0 511 1
let sink = -i(vout)
let total = sink - i(vdump)
let full_scale_ua = sink[511] * 1e6
let gain_error_pct = (sink[511] / (20u * 511 / 512) - 1) * 100
let first_split_error_pct = (2 * sink[256] / total[256] - 1) * 100
let lsb = (sink[511] - sink[0]) / 511
let inl = (sink - sink[0]) / lsb - v(code)
let dnl = (sink[1,511] - sink[0,510]) / lsb - 1
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))
let mid_dnl_lsb = dnl[255]
let trim_line = sink[64] + (v(code) - 64) * (sink[448] - sink[64]) / 384
let mid_error = (sink[255,256] - trim_line[255,256]) / lsb
let mid_error_lsb = vecmax(abs(mid_error))
let zero_code_na = sink[0] * 1e9
print full_scale_ua gain_error_pct first_split_error_pct dnl_lsb inl_lsb mid_dnl_lsb mid_error_lsb zero_code_na
.endc
.end
