gemrail startup: bias currents after supply ramps of 1 us and 100 us
.include $ROOT/cells/gr_analog.spice

* SUPPLY RAMP, TAPS AND REFERENCE
.param ramp=1u
vsupply vdd 0 pwl(0 0 10n 0 {10n+ramp} {vdd})
vtaph taph vdd -2m
vdrop taph tapl 10m
vreference vref_source 0 {vref}
rreference vref_source vref 1k
creference vref 0 1p

* CONVERTER at code 256 and trim code 16
xdut vdd 0 taph tapl vref vdd 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 cmp gr_analog

* BIAS CURRENTS
.save v(vdd)
.save @n.xdut.xbias.xmref.nsg13_lv_pmos[ids] @n.xdut.xbias.xmdio.nsg13_lv_nmos[ids]
.save @n.xdut.xbias.xmrep.nsg13_lv_pmos[ids] @n.xdut.xbias.xmot.nsg13_lv_pmos[ids]
* The front end and the DAC are drawn, and their extracted devices carry other names, so the
* branches are read from the drop across each Rs over its nominal 1 kohm. Their difference is the
* DAC output at code 256, because the trim at c = 16 offsets both gates alike.
.save @n.xdut.xbias.xmcsr.nsg13_lv_pmos[ids] v(taph) v(tapl) v(xdut.sh) v(xdut.sl)
.save @n.xdut.xtrim.xtail_b.nsg13_lv_nmos[ids] @n.xdut.xpre.xmtail.nsg13_lv_pmos[ids]

.control
set num_threads=1

* Every transient starts from zero with uic, so no operating point can stand in for the start-up
* circuit. Each run ends 40 us after the supply reaches 90%, and the last sample is taken as final.
foreach kind fast slow
  strcmp differs $kind fast
  if $differs = 0
    tran 10n 41u uic
  else
    alterparam ramp=100u
    reset
    tran 50n 130u uic
  end

  let rrep = @n.xdut.xbias.xmref.nsg13_lv_pmos[ids]
  let nbias_diode = @n.xdut.xbias.xmdio.nsg13_lv_nmos[ids]
  let vb_replica = @n.xdut.xbias.xmrep.nsg13_lv_pmos[ids]
  let ota_tail = @n.xdut.xbias.xmot.nsg13_lv_pmos[ids]
  let cascode_bias = @n.xdut.xbias.xmcsr.nsg13_lv_pmos[ids]
  let branch_high = (v(taph) - v(xdut.sh))/1k
  let branch_low = (v(tapl) - v(xdut.sl))/1k
  let dac_output = branch_high - branch_low
  let trim_tail = @n.xdut.xtrim.xtail_b.nsg13_lv_nmos[ids]
  let preamp_tail = @n.xdut.xpre.xmtail.nsg13_lv_pmos[ids]

  * WORST RELATIVE ERROR
  * The slow ramp still climbs for 10 us after 90%, so currents that follow VDD (the DAC tail)
  * set its figure rather than the start-up circuit.
  let last = length(time) - 1
  let worst = 0*time
  let smallest_final = 1
  foreach current rrep nbias_diode vb_replica ota_tail cascode_bias branch_high branch_low dac_output trim_tail preamp_tail
    let probe = $current
    let final = probe[$&last]
    let error = abs(probe/final - 1)
    let worst = worst + (error gt worst)*(error - worst)
    if abs(final) < smallest_final
      let smallest_final = abs(final)
    end
  end

  let v90 = 0.9*v(vdd)[$&last]
  let t90 = 0
  let t_out = 0
  meas tran t90 when v(vdd)=$&v90 rise=1
  meas tran t_out when worst=0.01 cross=last
  let settle = (t_out - t90)*1e6
  let hold = (time[$&last] - t_out)*1e6

  * A block that never started ends at a few nA, where the ratio to the final value means
  * nothing, so such a run must fail here rather than print a small time.
  if smallest_final < 0.5u
    echo Error: a bias current ends below 0.5 uA after the $kind ramp
  else
    if t90 <= 0 | t_out <= 0
      echo Error: supply or settling crossing not found after the $kind ramp
    else
      if hold < 10
        echo Error: a bias current still moves in the last 10 us after the $kind ramp
      else
        let settle_{$kind}_ramp_us = settle
        print settle_{$kind}_ramp_us
        set settle_{$kind} = $&settle
      end
    end
  end
end

if $?settle_fast & $?settle_slow
  let fast_value = $settle_fast
  let slow_value = $settle_slow
  let settle_us = fast_value + (slow_value gt fast_value)*(slow_value - fast_value)
  print settle_us
end
.endc
.end
