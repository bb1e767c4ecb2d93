gemrail latch bench: input-referred offset and decision time of the latch alone
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* INPUTS AT THE PREAMPLIFIER OUTPUT COMMON MODE
* The first decision of each run takes the preset difference and every later one the test
* difference, so each trial starts from a known state of the set-reset latch.
.param vcm=0.35
vsupply VDD 0 {vdd}
vtest TEST 0 dc 0
vpreset PRESET 0 dc 0
vfirst FIRST 0 pwl(0 1 400n 1 401n 0)
binp INP 0 v = {vcm} + 0.5 * (v(FIRST) * v(PRESET) + (1 - v(FIRST)) * v(TEST))
binn INN 0 v = {vcm} - 0.5 * (v(FIRST) * v(PRESET) + (1 - v(FIRST)) * v(TEST))

* CLOCK AND LOAD AS IN THE CONVERTER
* LATCH is high for one 125 ns clock in two, from 250 ns
vclock CLOCK 0 pulse(0 {vdd} 250n 1n 1n 124n 250n)
xlatchbuf LATCH CLOCK VDD 0 sg13g2_buf_1
xdut INP INN LATCH CMP VDD 0 gr_latch
xcmp CMP_LOAD CMP VDD 0 sg13g2_buf_1

.save v(LATCH) v(CMP) v(VDD)

.control
set num_threads=1

* OFFSET
* Binary search of the test difference over +-16 mV in eight steps, each trial after a preset
* decision at -40 mV. CMP is read 34 ns after the second decision ends. Each transient makes a
* plot of its own, so the search keeps its vectors in the const plot and carries each decision
* over in a variable.
alter vpreset dc = -40e-3
let low = -16e-3
let high = 16e-3
let step = 0
while step < 8
  let middle = (low + high) / 2
  alter vtest dc = $&middle
  tran 1n 660n
  let last = length(v(cmp)) - 1
  let decided = v(cmp)[last] gt v(vdd)[last] / 2
  set decided = $&decided
  destroy
  setplot const
  if $decided
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high) / 2 * 1e3

* DECISION TIME
* 1 mV either side of the threshold, so CMP toggles on the second decision. The delay is taken
* from LATCH rising through half the supply to CMP crossing half the supply.
let below = offset_mv * 1e-3 - 1e-3
let above = offset_mv * 1e-3 + 1e-3
alter vpreset dc = $&below
alter vtest dc = $&above
tran 0.5n 660n
let half = v(vdd)[0] / 2
meas tran rise_delay trig v(latch) val=$&half rise=2 targ v(cmp) val=$&half td=500n rise=1
set rise_delay = $&rise_delay
destroy
setplot const
alter vpreset dc = $&above
alter vtest dc = $&below
tran 0.5n 660n
let half = v(vdd)[0] / 2
meas tran fall_delay trig v(latch) val=$&half rise=2 targ v(cmp) val=$&half td=500n fall=1
set fall_delay = $&fall_delay
destroy
setplot const
let decision_ns = $rise_delay * 1e9
if $fall_delay gt $rise_delay
  let decision_ns = $fall_delay * 1e9
end

print offset_mv
print decision_ns
.endc
.end
