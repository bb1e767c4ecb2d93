gemrail taps sweep: strap tap currents against the strap drop at code 511
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/gr_analog.spice

* SUPPLY, STRAP, REFERENCE
* The taps bench's worst TAPH state: code 511 with c = 31, which draws the most at balance,
* and c = 0, which draws the most beyond full scale. Both are swept over the whole drop.
vsup vdd 0 {vdd}
vtaph taph_s 0 {vdd-2m}
vdrop taph_s tapl_s 0
vih taph_s taph 0
vil tapl_s tapl 0
vref_src vref_src 0 {vref}
rref vref_src vref 1k
cref vref 0 1p

* CONVERTER
xdut vdd 0 taph tapl vref dac dac dac dac dac dac dac dac dac trim trim trim trim trim 0 cmp gr_analog

xdac dac dac_ctl vdd 0 sg13g2_buf_1
xtrim trim trim_ctl vdd 0 sg13g2_buf_1
vdac_ctl dac_ctl 0 {vdd}
vtrim_ctl trim_ctl 0 {vdd}

.control
set num_threads=1
set limit = 40

* TRIM AT c = 31
dc vdrop 0 40m 0.25m
let drop_mv = (v(taph_s) - v(tapl_s)) * 1e3
let taph_ua = i(vih) * 1e6
let tapl_ua = i(vil) * 1e6
wrdata taps_sweep_c31.dat drop_mv taph_ua tapl_ua
let peak_c31_ua = vecmax(taph_ua)
print peak_c31_ua
set peak_c31 = "$&peak_c31_ua"

* The first point at or above the limit, interpolated from the one before it. A crossing
* within the first step or none at all prints no crossing figure.
let index = 1
let found = 0
while index < length(taph_ua)
  if found = 0
    if taph_ua[index] >= $limit
      let below = taph_ua[index - 1]
      let above = taph_ua[index]
      let step_mv = drop_mv[index] - drop_mv[index - 1]
      let cross_c31_mv = drop_mv[index - 1] + step_mv * ($limit - below) / (above - below)
      let found = 1
    end
  end
  let index = index + 1
end
set found_c31 = "$&found"
if found = 1
  print cross_c31_mv
  set cross_c31 = "$&cross_c31_mv"
else
  echo "cross_c31: TAPH stays below 40 uA up to 40 mV"
end

* TRIM AT c = 0
alter vtrim_ctl dc=0
dc vdrop 0 40m 0.25m
let drop_mv = (v(taph_s) - v(tapl_s)) * 1e3
let taph_ua = i(vih) * 1e6
let tapl_ua = i(vil) * 1e6
wrdata taps_sweep_c0.dat drop_mv taph_ua tapl_ua
let peak_c0_ua = vecmax(taph_ua)
print peak_c0_ua

let index = 1
let found = 0
while index < length(taph_ua)
  if found = 0
    if taph_ua[index] >= $limit
      let below = taph_ua[index - 1]
      let above = taph_ua[index]
      let step_mv = drop_mv[index] - drop_mv[index - 1]
      let cross_c0_mv = drop_mv[index - 1] + step_mv * ($limit - below) / (above - below)
      let found = 1
    end
  end
  let index = index + 1
end
if found = 1
  print cross_c0_mv
else
  echo "cross_c0: TAPH stays below 40 uA up to 40 mV"
end

* WORST STATE
let peak_ua = peak_c0_ua
if $peak_c31 > peak_ua
  let peak_ua = $peak_c31
end
print peak_ua
if found = 1
  let cross_mv = cross_c0_mv
  if $found_c31 = 1
    if $cross_c31 < cross_mv
      let cross_mv = $cross_c31
    end
  end
  print cross_mv
else
  if $found_c31 = 1
    let cross_mv = $cross_c31
    print cross_mv
  else
    echo "cross: TAPH stays below 40 uA up to 40 mV in both states"
  end
end
.endc
.end
