gemrail taps: strap tap currents in the worst states
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gr_analog.spice

* SUPPLY, STRAP, REFERENCE
* TAPH states: c = 31 and code 511 at the input that balances them (19.96 + 4.80 mV), and the
* same code over 25 to 30 mV, where the DAC is full and the high PMOS takes the excess.
* TAPL state: c = 0, code 0 and no input.
vsup vdd 0 {vdd}
vtaph taph_s 0 {vdd-2m}
vdrop taph_s tapl_s {sel*24.76m}
vih taph_s taph 0
vil tapl_s tapl 0
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 1p
.param sel=1

* CONVERTER
xdut vdd 0 taph tapl vref code code code code code code code code code code code code code code 0 cmp gr_analog

xcode code ctl vdd 0 sg13g2_buf_1
vctl ctl 0 {sel*vdd}

.control
set num_threads=1
op
let balanced_ua = i(vih) * 1e6
print balanced_ua
set balanced = "$&balanced_ua"

* A let vector does not survive the next plot, so the balanced figure crosses as a variable.
dc vdrop 25m 30m 1m
let over_ua = vecmax(i(vih)) * 1e6
print over_ua
let high_ua = over_ua
if $balanced > over_ua
  let high_ua = $balanced
end
print high_ua
alterparam sel=0
reset
op
let low_ua = i(vil) * 1e6
print low_ua
.endc
.end
