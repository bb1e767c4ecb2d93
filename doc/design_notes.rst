Design notes
============

Each entry is a failure met while the circuit was built, with its cause and
the fix that the design or bench now carries. Figures name the bench that gave
them. All are schematic figures unless they name an extraction. The entries
under Corners and crossings come from closing the schematic over the
specification's ranges, after the first circuit landed.

Front end and bias
------------------

- **OTA output range.** A PMOS-input OTA with a plain mirror load cannot lift
  PBIAS to VDD - 0.36 V (0.96 V at fast) with its inputs at 0.4 V. We use a
  symmetrical OTA. This was found by hand before simulation.
- **Start-up kicker leakage.** The first kicker (1 um / 1 um) leaked 38 nA at
  fast and 125 C, which set SENSE 0.7% high and cut the loop gain to 45 dB. It
  is now 0.5 um / 4 um and leaks 9.7 nA.
- **Start-up pull-up current.** One 0.15 um / 10 um pull-up drew 0.58 uA. Two
  in series draw 0.3 uA, which returns through the NBIAS sense device and never
  through the replica string.
- **Reference loop cold and fast.** At ff, bcs, 1.32 V, -40 C the reference
  loop kept only 56.9 deg of phase margin (reference bench, a crossing run
  outside CI), because the OTA's gm and the unity-gain frequency rise in the
  cold. The PBIAS compensation went from 3 pF to 4.5 pF, for 66.2 deg there
  and 71.4 to 76.0 deg at the corners.
- **OTA tail.** A 3 um / 1 um tail gave 2.06 uA for a 3 uA OTA budget in all.
  It is now 2 um / 1 um (1.4 uA).
- **Replica sink output conductance.** The VB replica's sink had its drain at
  VB, up to 0.57 V above NBIAS, so the replica and pair currents ran 3% (slow)
  to 12.7% (ff, bcs, -40 C) high, which would have put TAPH near 40 uA. A
  cascode biased by two stacked diodes holds the sink drain near NBIAS and the
  error under 1.8%.
- **Front-end pole.** With 2.5 pF of MIM per output the pole was 130 ns at tt
  and 183 ns hot, because the load gates and the preamp add about 1.8 pF. The
  MIM is now 1.18 pF per output: 92 ns at tt and 125 ns at 125 C, 1.08 V, wcs
  resistors and MIM (scratch step deck, not a project bench).
- **Load bench balance.** With fixed bench sinks the balanced drop moves with
  Rs over the corners (10.89 mV at slow, 9.18 mV at fast). The load and noise
  benches search for the balanced drop before they measure.
- **Load cross-check against device gm** (tt, schematic, load bench operating
  point):

  ========================================  ===========
  term                                      value
  ========================================  ===========
  gm of a diode load                        67.88 uS
  gm of a cross-coupled device              38.77 uS
  gds of diode and cross-coupled device     1.63, 0.93 uS
  degenerated PMOS output conductance       0.30 uS
  (gm_d + g_out) / gm_x                     1.8248
  port-based gm_ratio of the load bench     1.8249
  ========================================  ===========

  The port figure counts the output conductances on the diode side, as
  latching does, so it reads above gm_d / gm_x alone (1.751).

DAC and trim
------------

- **Systematic DNL of the first ladder.** The first cut gave 0.59 LSB DNL and
  0.55 LSB INL at tt and slow. The saturated top device of each leg gains
  current with its drain voltage, worst deep in the ladder where the devices
  run in weak inversion, so each 2R leg drew 0.15 to 2.9% more than the rest of
  the ladder. The series elements are widened by 0.24 to 2.8%, from split
  ratios measured at tt and slow, which gives 0.12 / 0.21 LSB (tt) and
  0.07 / 0.17 LSB (slow) on the DAC bench.
- **Gate tunnelling at fast.** About 0.55 uA flows from the ladder gates at
  125 C, most of it in the bit 8 and bit 7 elements. It gives a mid-code DNL of
  1.53 LSB at fast on the DAC bench. It was fixed with the ladder of three
  times the conductance (see Corners and crossings).
- **DAC tail headroom hot at low supply (open).** At ss, wcs, 1.08 V, 125 C,
  a crossing outside the locked corners, the ladder's resistance rises with
  the loss of mobility and its input node falls to 0.145 V, so the tail leaves
  saturation and the full scale drops to 15.94 uA, 20% low (DAC bench). The
  settle bench there reads 0.957 LSB, 48 LSB away from balance at 10 mV. The
  ladder needs more headroom at that crossing without giving up the overdrive
  that its matching needs at slow and cold. It was fixed with the ladder of
  three times the conductance (see Corners and crossings).
- **Bit 7 arrays.** A two-unit element of the ladder's conductance cannot be
  built from identical devices within the kit's 10 um length limit, so bit 7
  uses four-unit arrays like bit 8.
- **DAC gain error at slow.** Untrimmed, the converter read 66, 464 and 265
  at 2.5, 17.5 and 10.0 mV at slow (convert bench), 16 LSB against the 8 LSB of
  the untrimmed row. The DAC tail copied NBIAS with its drain at the ladder
  input (0.28 V at slow) while the reference diode sat at 0.40 V, and the lv
  NMOS current rises 9% from 0.3 to 0.6 V of drain at slow, so the full scale
  was 4.1% low. A longer channel barely helped. Every NBIAS unit is now a
  self-cascode pair (8 um / 4 um foot under a 64 um / 4 um top, both gates at
  NBIAS), in the reference diode and in each copy, so the foot's drain sits at
  the same voltage everywhere. The DAC full scale is now within 0.3% of
  2 x NBIAS at tt, slow and fast (DAC bench), and the converter reads 64, 449
  and 257 at slow.
- **Ladder gate leakage at fast.** With the tail fixed, fast still read 2.2%
  low, because the ladder gates at VDD leak about 0.55 uA into the ladder and
  the tail sinks it in place of output current. A leaking replica (24 um /
  10 um, gate at VDD) and a 1:1 mirror add that current to the tail. It sinks
  under 3 nA at slow and about 40 nA at tt.
- **Fingered top device.** Splitting the 64 um top into four fingers lowered
  the foot's drain by 28 mV and nearly tripled the copy error at slow. The top
  stays one finger, which the layout must keep.
- **Trim tail.** Two full self-cascode units in series read 1.7% low. One
  half-width top over both feet gives -0.4 to +0.5%.
- **First trim divider.** A PMOS mirror into 25 finger diodes with unit
  sources gave 0.190 uA units and 12 to 14% step spread, from the low output
  resistance of the lv NMOS. The trim is now a 32-leg divider with switch
  fingers at VDD.
- **Trim unit area.** 5 um2 fingers gave a worst step error of 4 to 23% at
  slow over 20 mismatch samples. 10 um2 fingers give 2.5 to 13.5%.
- **Trim step spread on the drawn trim.** The step bench on the extracted
  trim over 40 mismatch samples at slow (seeds 1 to 40, revision 7a16902, run
  outside CI) put every step between 0.225 and 0.409 mV, so every step is
  positive and no level is missing, and the largest deviation from the mean
  step was 0.21 to 2.57 LSB against the row's 4.1 LSB. A drop that falls in
  the widest step can be left 0.20 mV from balance after the first trim, above
  the half step of 0.16 mV that the specification describes. The host's
  check after the second conversion (within 5 LSB of 128) then corrects c
  once more, and the two-point correction takes up what is left as long as
  neither trim point clips. Whether the model's trim procedure sees step
  mismatch of this size has not been checked.

Preamplifier and latch
----------------------

- **Front-end gain of 3, not 8.** The front end gives 3.0 to 3.5 from Vdrop to
  OUTP - OUTN (load bench), so the preamplifier's offset counts 2.5 times more
  than first assumed. The input pair went from 80 um / 0.5 um to
  160 um / 1 um and the loads from 2 x 104 um to 4 x 208 um of rhigh, which
  brings the preamplifier to about 0.085 mV at the converter input (40 mismatch
  samples, scratch deck). The cost is 0.5 to 0.9 pF of input capacitance on
  each front-end output.
- **Preamplifier gain spread.** The gain is 15.9 at slow and 4.9 at fast,
  because rhigh spreads by 25% with process and -2300 ppm/K with temperature
  while the bias current follows rppd. We accept it.
- **Latch memory.** With the set-reset latch driven straight from the
  StrongARM outputs, their load depended on the stored state, and inputs of 20
  to 50 uV followed the opposite of the previous decision. Inverters skewed to a
  high threshold now separate them, and the memory is below 2 to 5 uV.
- **Latch offset at fast.** With a strong switch tail (16 um / 0.13 um) and the
  inputs at 0.23 V, the pair ran far above threshold with a gain below 1 before
  regeneration, and most mismatch samples lay beyond +-16 mV. A 1 um / 1 um
  current-limiting tail, a 32 um pair and 0.5 um long reset switches give a
  sigma of 1.2 mV. The slow-corner resolving time grew from about 4 ns to 12 to
  14 ns.
- **Too weak a latch tail.** A 0.5 um / 1 um tail gave about 2.4 mV at fast
  over 7 samples. The cause is not pinned down.
- **.noise of OSDI devices.** The per-device ``onoise_total_<device>`` of an
  OSDI device does not match the sum of its parts, and a second ``noise`` run
  opens new plots, so the noise bench sums contributions from the parts and
  reads each figure in its own plot.

Logic and benches
-----------------

- **Double clock edges through the bridge.** With ``in_low`` below
  ``in_high``, the XSPICE adc_bridge passes each clock edge as 0 to X and X to
  1, which Icarus counts as two rising edges. The SAR left reset with one clock
  too many and raised LATCH a clock early. The bridge now has one threshold at
  VDD / 2.
- **Strap current units.** The first convert deck drove 5, 35 and 20 A into the
  0.5 ohm strap, so the taps sat volts apart and the codes read 511, 0, 0. The
  rail current is 5, 35 and 20 mA.
- **Conversion spacing.** DONE edges interpolated between time steps read
  80.001 clocks apart, which the conversion row (at most 80) would reject. The
  spacing is now rounded to whole clocks, and a spacing more than 0.05 clock
  off the clock grid fails the measurement.
- **Power bench with the logic as kit cells.** With the strap model in the
  deck, ngspice stopped with "timestep too small" on a clock edge near 4 us at
  tt, whichever node it named (``strap_h``, ``clk``, ``vref``), and neither
  ``method=trap``, a smaller step, ``gmin`` and ``rshunt``, nor 1 pF on the
  strap nodes helped. ``itl4=100`` with ``trtol=1`` in the power deck, and tap
  sources at the strap's voltages for 20 mA in place of the strap model, carry
  the run through. The tap power is still counted from the tap currents.
- **Signed trim error.** The trim bench first printed the signed code error,
  and a row with a lone maximum takes the most positive value, so a large
  negative error could have passed. It now prints the magnitude as
  ``error_lsb`` and the signed value beside it.
- **ngspice control traps.** A vector made by ``let`` is lost when the next
  analysis opens a new plot, ``if $a eq b`` never matches (``strcmp`` does),
  and ``$name[index]`` does not substitute. The benches print each figure
  within its own plot.
- **Logic lost under a path with capitals.** The trim, agreement and power
  benches named the logic under the project's root, ngspice lowercased the
  quoted path, and from a clone under a folder with capitals every conversion
  read 0. A batch deck of the logic alone then stalled after its operating
  point instead of ending. Each command bench now copies the logic into its run
  folder under a lowercase name, and the first warning that it did not load
  stops the run and names the file.
- **Agreement that could not miss.** The model's offset is fitted at the
  balance at code 256 with c = 16, where agreement was judged, so a model with
  twice the Rs still agreed at 10 mV. The agreement bench now also converts 5
  and 15 mV with c = 16 and 12.5 mV with c = 31 in the same transient.
- **RC check without its folder.** On a fresh build folder ``make rc-check``
  wrote its capacitance-only logs into a folder that did not exist yet, and
  every figure read as missing. Each run rule now makes the folder first.
- **Supply plot of a missed row.** ``signoff sim`` ends in a failure while the
  supply rows miss, and ``signoff sim --corner tt`` also runs the hot
  low-supply crossing in a second folder. ``make supply-plot`` counts a run
  whose log shows the row judged and reads the plain corner's folder.

Model
-----

- **Noise read in the wrong trim state.** The model bench's .noise run
  inherited c = 0 from its last balance sweep and read 0.688 LSB rms at slow
  where c = 16 gives 0.639. It now returns to code 256 and c = 16 first, and
  reads 0.7425 LSB at tt against 0.7446 from the noise bench.
- **Operating points from scratch.** Every new analysis on the block deck
  first solves its operating point, and gmin stepping alone takes about 2.5 s
  at slow. The first model bench ran 11 analyses, and its DAC sweep ramped the
  bits over quarter steps, which fell back to gmin stepping 11 times in 45
  points (96 s of CPU a run). One DC sweep of an index now walks through 114
  states in whole steps, with the trim pins driven at the rails, and the noise
  run follows it (about 15 s at slow).
- **Trim steps that do not converge.** A step that turns one trim pin off and
  another on failed, and so did every step that turned T3 on, or turned T4 off
  while the drop jumped 5.12 mV. The sweep starts at c = 24, clears pins
  before it sets others, and moves the drop to its next balance in steps of at
  most 2.56 mV. Two steps a run at slow still fall back to gmin stepping.
- **CI over its aim.** The CI run of revision 3aff8c5 took 2,344 s. The 40
  offset samples (a whole conversion each, 120 s) and the 40 model samples
  come before the power bench in the order of the locked rows, so the power
  bench started after 16 minutes and its kit-cell run set the wall time. The
  offset bench now decides the trial at code 256 from rest, the kit-cell run
  breaks each ramp into two pieces, and the four configurations run at once.

Supply rejection
----------------

The supply bench (``benches/supply.sp``) balances the converter at codes 64,
256 and 448 with c = 16 and the latch in reset, puts an AC source on the
shared supply, and divides the preamplifier's differential response by its
gain from the drop at the same frequency. Every block's supply pin, DUMP and
the taps take the supply through their own 0 V sources, so the same run
splits the ripple by path, and the paths must add up to the whole supply
within 1%. A test current at SH refers the DAC pin current to the input as
well. The supply_transient bench converts the whole circuit at 10.00 and
17.50 mV with 20 mV of ripple at 1.37 and 1.4 MHz and without it, the three
runs at once. It takes 5.1 CPU minutes at tt (two conversions a run, on the
circuit of revision 8ee5a80), about twice what we aimed at for the new rows.

- **Supply ripple through the DAC output (open).** With 20 mV of ripple the
  balance moves by these amounts at tt (supply bench on the circuit of
  revision 8ee5a80, extracted front end and DAC):

  ====  ========  =========  =======  ========  ==============
  code  10 kHz    100 kHz    1 MHz    10 MHz    DAC pin alone
  ====  ========  =========  =======  ========  ==============
  64    0.05      0.45       1.77     3.19      3.48
  256   0.11      0.81       3.23     11.1      10.8
  448   0.24      1.89       7.47     19.4      19.2
  ====  ========  =========  =======  ========  ==============

  The worst figure is 22.8 LSB at slow, 16.3 at fast, 20.2 and 16.9 at the
  hot low-supply crossings and 17.2 to 22.0 at the passives corners, always
  at code 448 and 10 MHz, on the same circuit. The supply_transient bench
  reads 254 and 445 without ripple, 251 and 445 at 1.37 MHz and 250 and 450
  at 1.4 MHz, a shift of 5 LSB. The redrawn DAC and front end of revision
  a3f2c8c give 19.5 LSB at tt, 22.9 at slow and 16.4 at fast (``make
  supply-plot``).

  The row divides by the gain from the drop at the same frequency, which falls
  from 103 at 10 kHz to 13.7 at 10 MHz past the front-end pole. Referred
  through the gain at 10 kHz, as the decision on a slow input sees it
  (``decision_lsb``), the worst is 6.3 LSB at code 448 near 0.8 MHz.

  Nearly all of it is current that the DAC draws from SH. The ladder gates sit
  at VDD, and the ladder nodes follow them as source followers with the body
  effect, with 0.90 of the ripple at the ladder input at 10 kHz and 0.85 at
  1 MHz, also when only the DAC's supply pin moves. The leg tops follow SH
  through the on switches. The junction and gate capacitance that
  moves with them is charged through OUT in proportion to the code, as the
  signal current is, so the error grows with the code. The schematic DAC reads
  only 0.72 LSB at 1 MHz and code 448 where the extracted one reads 7.47,
  because its devices carry no junction areas, so the figure must come from the
  extracted DAC. For 0.5 LSB the ripple current into SH must stay below
  19.5 nA, which at 10 MHz is 16 fF of unmatched capacitance at SH and at
  1 MHz 160 fF.

  We tried these on scratch copies of the extracted netlist at tt and code 448
  (nothing of it is committed):

  - VB's MIM returned to TAPL in place of VSS: 19.42 against 19.43 LSB, so VB
    lagging the taps is not the path.
  - The ladder gates and the leakage replica gate on an ideal quiet line at
    the DC value of VDD: 0.07, 0.50, 2.53 and 20.0 LSB at 10 kHz, 100 kHz,
    1 MHz and 10 MHz. The gate path sets the figure below 1 MHz, but SH then
    drives the DAC's capacitance alone.
  - The gate line moving with 0.7, 0.85, 1.0 and 1.15 of the ripple: 5.9, 6.7,
    7.5 and 8.3 LSB at 1 MHz. No tracking ratio cancels the tap path.
  - The gate line fed from VDD through 100 kohm with 20 pF to VSS: 0.24, 0.90,
    2.37 and 19.9 LSB.
  - Quiet gates, and the wire capacitance and dummy diffusion of the leg tops
    and OUT removed: the tap path falls from 20.1 to 8.3 LSB at 10 MHz. The
    switches and the top devices' own junctions hold the rest.
  - The OUT pin held at its DC level by a source whose current is copied into
    SH, an ideal isolation from SH, with quiet gates: the DAC current still
    moves by 0.50 LSB at 1 MHz and 1.9 LSB at 10 MHz (referred through Rs),
    from DUMP and the switch wells at VDD. With the gates at VDD it moves by
    5.5 and 10.9 LSB.

  A cascode between the switches and SH with its gate on a quiet line would
  hold the leg tops still. By our estimate, with its gate no higher than VDD it
  sets the tops one gate-source voltage below the ladder gates, which takes the
  top devices out of saturation at 1.08 V. The fix needs a change of the DAC and its layout, in which the
  charge that the code moves onto SH is kept far below 16 fF or is matched at
  SL, and the ladder gates sit on a line that does not carry the ripple.
- **Bias and trim paths.** With the ripple on gr_bias alone the balance moves
  0.75 LSB at code 448 and 1 MHz, through NBIAS and the DAC tail, so the share
  grows with the code (0.08 LSB at code 64). With the ripple on gr_trim alone
  it moves 2.98 LSB at 10 MHz, where the steering gates at VDD couple into GH
  and GL. Both stay above 0.5 LSB once the DAC is fixed.
- **Schematic blocks of the same row.** Moving the NBIAS MIM of gr_bias to VDD
  (the planted fault) raises the gr_bias path at code 448 and 1 MHz from 0.75
  to 3.43 LSB, but the whole figure only from 19.43 to 19.71 LSB, so the fault
  can be caught only after the DAC is fixed.

Corners and crossings
---------------------

Front end
~~~~~~~~~

- **Settle bench unit.** At fast the 256 to 255 DAC step is 2.562 LSB wide
  (``dac_step_lsb`` on the settle bench), so the first bench turned a true
  0.84 LSB error into 0.33 LSB. The unit is now the response to a known input
  step of 4 LSB at code 256, checked against an 8 LSB step (``step_ratio``
  1.9996 at fast).
- **Front-end gain.** Loads of 8 um / 6 um gave a gain of 3.0 to 3.5 and
  1.0 to 1.7 LSB rms of noise. Loads on 10 um channels near strong inversion
  (every finger 0.8 um by 10 um, six for a diode and four for a cross-coupled
  device) double the gain at the same 48 um2 and give gm_ratio 1.555 to 1.574.
  A common-gate pair of 160 um / 2 um in weak inversion, with the VB replica
  of the same size, raises it to 11.6 at tt and 12.7 at fast (load bench) and
  cuts the pair's share of the noise from 1.01 to 0.57 LSB rms at tt.
- **Pole hidden by a narrow band.** The long-channel loads with the old
  1.18 pF MIM gave 0.98 LSB rms at tt, but only because the pole had moved to
  196 ns and halved the noise band. The MIM is now 0.15 pF, for 92 to 98 ns
  at tt (noise bench ``frontend_tau_ns``).
- **Preamplifier tail at slow.** The higher load node left the preamplifier
  tail 0.162 V at slow, 1.08 V, -40 C (0.277 V before), and the preamplifier
  current falls about 3.6% there. The pair went from 160 um to 80 um, which
  gives the same input-referred offset behind the higher front-end gain. We
  keep it as a watch item.
- **Noise bench plots.** Adding the pole run renumbered the plots, so fixed
  plot names read the wrong one. Each noise result is now read in the plot
  that is current after its run. ``$dev.`` in a ``foreach`` expands to
  nothing, so every block sum read 0. ``{$dev}`` works, and part names that
  hold spaces go through ``set part = "..."``.

DAC
~~~

- **Ladder hot at low supply.** The ladder of 100 um2 elements needed so
  much overdrive hot that its input node fell to 0.136 to 0.166 V at ss and
  ff, 1.08 V, 125 C, and with the real bias the full scale was 14.6 to 24.5%
  low (DAC bench, ss with wcs, ff with bcs, ss with bcs passives). Every
  element now has three times the conductance (W/L 0.84 from one 7.95 um /
  9.45 um finger in n x n arrays), which lifts the input node to 0.38 V or
  more. A ladder twice as wide still left 0.27 V and a full scale 2.1% low at
  ss with bcs passives. The tail keeps 0.05 to 0.07 V above saturation at the
  hot low-supply crossings and sits at its edge (-5 mV) with ss devices and
  bcs passives, where the full scale still holds within 0.47%.
- **Gate tunnelling.** With the input node near 0.32 V at fast the ladder
  gates leaked 0.66 uA, 0.15 uA of it from bit 7 and below, which loads one
  side of the first split only, so the mid-code DNL was 1.54 LSB. The higher
  node cuts the leakage to 0.28 uA, two thirds of it at the bit 8 elements
  beside the input node, which load both halves alike, and the mid-code DNL
  at fast is 0.08 LSB. The leakage replica went from 24 um to 3 um, because
  the old one now set the full scale 1.8% high at fast.
- **Switched ladder arrays.** The settle bench with its true unit read 0.86
  LSB at fast. A block transient (the DAC output current through a 0 V probe,
  code 256 to 128 at tt) showed the tail in the DAC current itself, +262, +78,
  +32 and +14 nA at 200, 400, 600 and 825 ns, while VB, NBIAS and PBIAS moved
  by less than 10 uV. The on switch of each leg was a matched ladder array of
  up to 1,200 um2 of gate, so its channel charge came through the ladder at
  uA currents. Slower driver edges cut the 825 ns error only from 14.1 to
  11.6 nA. Every ladder element is now fixed with its gate at VDD, and a
  small PMOS pair above each leg top steers it to OUT or DUMP (8 um2 of gate
  at bit 8). The settle bench reads 0.025 to 0.055 LSB at the corners and
  0.149 LSB at ss, wcs, 1.08 V, 125 C.
- **NMOS steering switches.** NMOS switches with their gates at VDD left the
  leg tops 150 to 220 mV in triode, below the ladder's pinch-off, and the
  short switch's DIBL gave 1.5 to 2.5 mV between OUT and DUMP legs, about
  0.75% on the first split. The PMOS switches have their sources at OUT and
  DUMP, drop 14 to 22 mV in deep triode, and keep the top devices 61 to
  264 mV inside saturation. Every switch carries the same current density,
  so every leg top sits at the same voltage.
- **Off-switch leakage.** With 0.13 um switches an off PMOS leaked 28 nA at
  fast (0.7 LSB). A 1 um length gives 5.4 nA for the 16 fingers of bit 8.
- **Series widths.** The widths fitted for the first ladder left +0.39 LSB at
  code 128 at tt. A refit that assumed 2^(k-1) LSB of DNL per unit of
  widening overshot, because the node sensitivities interact (about 2.3
  times larger), and the widths now sit a third of the way from the old ones
  to that try. They balance the bit-transition DNL between slow (+0.27) and
  fast (-0.31).
- **DAC bench convergence.** Biased from ``gr_bias`` into the SH node of
  ``gr_frontend``, the code sweep needed gmin stepping at nearly every code
  when cold, took 26 minutes at tt and stopped with "timestep too small". A
  tap drop that follows the code keeps the front end near balance. The cause
  of the stepping was the CMOS drivers seeing a whole VDD step in one DC
  point, so the bench sweeps the codes in Gray order and ramps the changing
  bit over eight points a code (every eighth point is a settled code). The
  figures equal those of the binary sweep, and a corner takes about a minute.

Reference and full scale
~~~~~~~~~~~~~~~~~~~~~~~~

- **Full scale held to the wrong ideal.** The DAC bench divided the full
  scale by its own tt ratio to the NBIAS diode current (2.00293), so the PBIAS
  copy, the OTA offset and the kicker leakage cancelled in the ratio and no
  row held them. The bench now also reads VREF, SENSE, the string current
  (xmref) and its PBIAS copy (xmsrc), and the ideal is 2 x 511/512 x VREF /
  R_string with R_string = V(SENSE) / I(xmref). We divide VREF rather than
  V(SENSE) by the string, because the converter's gain follows VREF, and an
  offset at SENSE is then a gain error inside the row. The bench prints
  ``sense_offset_mv``, ``pbias_copy_ratio``, ``nbias_diode_ratio``,
  ``tail_ratio`` (ladder current over twice the diode current) and
  ``ladder_ratio`` (OUT over the ladder current, over 511/512) beside it.
- **No margin at ff, wcs, 125 C.** The convert bench read 62, 440 and 252
  there, 8 LSB against 8. A scratch deck split the error at that corner (the
  reference currents at code 511, and the balance drop at codes 64, 256 and
  448 with the extracted front end). The full scale was 1.75% above its
  ideal: SENSE +0.97 mV (0.24%), PBIAS copy +0.39%, DAC tail +1.21% against
  twice the diode, ladder -0.09%. The front-end gain was within 0.02% of the
  string unit and the front end had no offset. Both causes sit in gr_bias:

  - The kicker leaked 9.9 nA from PBIAS, which the OTA must supply, so SENSE
    sat high. Two kickers in series leak 4.1 nA and leave +0.48 mV.
  - The NBIAS diode's top has its drain at its gate, 0.09 V above its foot
    there, while the DAC tail's top has 0.49 V. The tail's foot drain sat
    15 mV higher, and each tail unit drew 1.5% more than the diode. A diode
    top of 72 um, nine times the foot, lifts the diode's foot drain toward
    the copies'. The tail ratio there is now +0.45%, and -0.82% to +0.08%
    elsewhere.

- **Full scale and function after the fix.** DAC bench and convert bench at
  every condition of the full_scale and function rows, drawn front end and
  DAC extracted:

  ==========================  ==========  =====  =====  ==========  ==============
  condition                   SENSE-VREF  PBIAS  tail   full scale  error, LSB
                              (mV)        copy   ratio  (%)         before / after
  ==========================  ==========  =====  =====  ==========  ==============
  tt                          +0.022      +0.21  -0.23  -0.03       3 / 0
  slow                        -0.082      -0.05  -0.31  -0.39       0 / 1
  fast                        +0.420      +0.31  -0.08  +0.25       5 / 1
  slow, 125 C, 1.08 V         +0.041      +0.18  -0.57  -0.38       2 / 2
  fast, 125 C, 1.08 V         +0.347      +0.42  -0.74  -0.33       2 / 2
  slow_bcs, -40 C             -0.095      -0.18  -0.38  -0.58       1 / 2
  slow_bcs, 125 C             +0.019      +0.05  -0.82  -0.77       0 / 4
  fast_wcs, -40 C             +0.050      +0.39  +0.08  +0.46       4 / 2
  fast_wcs, 125 C             +0.478      +0.39  +0.45  +0.87       8 / 4
  ==========================  ==========  =====  =====  ==========  ==============

  The copy and tail columns are departures from 1 in percent. The errors
  before the fix come from the CI run of revision 733b87d. The largest
  untrimmed error is now 4 LSB, so every function row keeps at least 4 LSB of
  margin. The largest full-scale error is 0.87% against 1%, at ``fast_wcs``
  and 125 C.
- **Tried and dropped.** xmref and xmsrc at 40 um / 2 um or 80 um / 4 um
  cut the PBIAS copy error from 0.39% to 0.24% and 0.15% at ff, wcs,
  125 C, but the preamplifier tail, a 20 um / 1 um copy, then ran at 30 uA
  instead of 10 uA (80 um / 4 um), because the threshold depends on the
  length. A PMOS cascode under xmref and xmsrc with its gate at NBIAS needed
  0.68 V of source-gate voltage at ss and -40 C, and SENSE fell 20 to 33% at
  1.08 V. The PBIAS copy error of -0.18% to +0.42% stays.

DAC mismatch at slow
~~~~~~~~~~~~~~~~~~~~

The 40-sample run of the DAC alone on transistors, before the layout fixes
its area, is made by ``make dac-samples`` (``signoff sim
crossings/gemrail_crossings.toml dac --corner slow_cold --samples 40 -j 2``,
1,099 s on two cores). It was run on the steered ladder of the schematic.

==============  ======  ======  ===================  ============
figure          mean    sigma   mean + 3 sigma       worst sample
==============  ======  ======  ===================  ============
dnl_lsb         0.452   0.146   0.891 (limit 1)      0.790
inl_lsb         0.422   0.102   0.729 (limit 1.5)    0.731
mid_dnl_lsb     0.193   0.220   0.854                0.790
==============  ======  ======  ===================  ============

The DNL holds with little margin, and part of it is the nominal +0.196 LSB
at mid-code at slow. Larger bit 8 arrays would widen it. The full-scale
error over the same samples is 0.65% on average with a sigma of 0.49% (worst
2.37%), which the two-point trim removes at the trim temperature.

Benches
~~~~~~~

- **CI over 30 minutes with six extracted blocks.** With all six blocks
  extracted, the convert bench at tt took 409 s for its two runs against 338 s
  with trim, bias, preamplifier and latch as schematics (+21%, the same 22,300
  time points). ``make test`` on revision 1cf4442 took 2,293 s. The planted DAC
  leg fault reran the 40-sample model bench at the end, on 2 of 8 cores,
  because signoff gives each of a run's faults an equal share of its cores
  (763 s). Asking for twice the cores took the clean-clone CI of revision
  61a4a36 to 2,023 s, still over. The fault now runs in the DAC's own
  configuration, where the drawn DAC's locked DNL row catches it on nominal
  devices at every corner (10.0 to 10.4 LSB in the CI run of revision
  50e2ee6), and the converter's run keeps its default cores. The clean-clone
  CI of revision 50e2ee6 took 1,787 s, with the passives configuration last.
- **Over-range not covered.** The taps bench held no input beyond full
  scale. At ff, bcs, 1.32 V, -40 C an input of 30 mV at code 511 and c = 31
  drew 39.89 uA at TAPH against 39.22 uA at balance, and in 17 of 40 mismatch
  samples it exceeded 40 uA (up to 41.53 uA, sigma 0.58 uA; ``make
  taps-samples``). The bench now holds the over-range state.
- **Trim current from the high tap.** With the over-range state the first
  circuit's TAPH reached 40.50 uA at that crossing. The margin was set by
  (10 + 19.96 + 4.96) uA times 1.12 for bcs resistors at -40 C, plus the
  excess beyond full scale, and the trim's 4.96 uA at c = 31 came from the tap
  itself. The trim now acts on the pair gates: each pair device has its own
  gate line, an Rs unit from VB to each line carries the trim current, and the
  replica sink in ``gr_bias`` is half a unit, so the replica still carries the
  unit current. The drop across one Rs unit matches the old source current
  step, so the host procedure is unchanged. The trim units take their gates
  from VB, so they stay saturated with their tops near VB, and the replica
  gate sits at the mean pair gate. TAPH at that crossing is now 36.91 uA in
  its worst state (over range at c = 0) and 37.78 uA at worst over 40
  mismatch samples, and TAPL 23.05 uA (taps bench, crossing run and ``make
  taps-samples``). The gate resistors raise the noise estimate from 0.711 to
  0.743 LSB rms at tt.
- **Kit-cell logic stops on a clock edge.** The power bench stopped with
  "timestep too small" (step 1.25e-20 s) between 0.8 and 7.7 us, even with
  the logic as kit cells alone and a recorded CMP pattern. The node that
  ngspice names is stale: with debug output on, every retry reports a NaN,
  and the NaN check does not update the node. A step of 0.4 ns across a 1 ns
  clock ramp lets Newton run its 100 iterations through the switching of the
  clock buffer and 33 flip-flops, the PSP devices have no voltage limiting,
  and the iterate sometimes ends in NaN. Every retry starts from that
  iterate, so the step falls to its minimum. The netlist had no floating
  input and the tie cell was steady. The logic run now redraws the clock,
  reset and CMP of the shared frame as PWL sources with a breakpoint every
  tenth of each ramp, so the steps stay near 50 ps across the switching, and
  it runs at reltol 1e-3 (21 to 15 minutes of CPU, 0.29 uW more). It runs the
  whole conversion at tt and reaches the analog run's code (254). Note that
  ngspice 45 raises an ``itl4`` below 100 to 100, so the earlier
  ``itl4=100`` did nothing.
- **Logic bench that checked too little.** The first self-checking bench ran
  51 of its 562 conversions and still printed no failure, because every sweep
  input was queued while the logic waited for its first clock after reset.
  Each later input now waits for clock 79, and a sweep conversion that gives
  no code is a failure. Icarus 12 (in ``/usr/bin``) lacks task returns and
  whole-array assignment, so the bench avoids both.
- **Flow clock target.** ABC first got a clock target of 0 ps, because the
  platform reads the period from ``clk_period`` in the SDC. A single 0.25 ns
  uncertainty on hold added 124 hold buffers, and 0.05 ns for hold (0.5 ns
  for setup) needs 50.
- **Figures rounded inside the decks.** ngspice keeps a ``meas`` result to 7
  significant digits and a ``set x = "$&vec"`` to 6, so the DAC bench divided
  by a full scale rounded to 10.0175 uA (10.017488) and printed a full-scale
  error of 0.00074% for 0.00062% at tt. Every block deck now writes its raw
  vectors with ``wrdata``, and ``gemrail/post.py`` computes the figures, with
  known-answer tests. ``meas avg`` of an expression fails with "no such
  vector", so the power bench forms the power with ``let`` first.
- **Two conditions at once.** ``signoff sim --at temp=125,vdd=1.08`` is taken
  as one sweep and refused. Two flags, ``--at temp=125 --at vdd=1.08``, set
  both.

Layout
~~~~~~

- **rppd not found by LVS.** Magic's GDS carried pSD and EXTBlock only around
  the resistor heads, because the body is on layer 128/0, not on poly (5/0).
  ``scripts/mark_resistors.py`` covers the union of both layers.
- **Stale cell under the script.** The planted faults were first not caught,
  because Magic's ``load gr_frontend`` picked up an old .mag in the build
  folder and painted over it. Each layout rule now empties its Magic folder
  first.
- **Analog configuration and the other blocks.** Listing the schematic blocks
  as cells with ``layout = ""`` made signoff judge the load row on the
  schematic. Supplying them through ``[spice] include``, with the drawn block
  as the only cell, judges the row on the layout.
- **Device probes on extracted blocks.** The startup bench read the pair
  currents and the DAC tail by device name, the noise bench summed the front
  end by device, and the DAC bench read the tail's saturation voltage. The
  extracted netlists rename every device and keep only labelled nets, so
  each of them stopped with "RHS invalid". The startup bench reads the
  branches from the drops across Rs, the noise bench takes the front end and
  DAC together as what remains after the named blocks, and the DAC bench
  prints the ladder input and the full-scale error.
- **Device probes on the remaining blocks.** The startup bench read five bias
  currents by device, the DAC bench the NBIAS diode, the string's PBIAS device
  and its copy, and the noise bench split its total by the device names of the
  bias, trim, preamplifier and latch. Extraction takes those names away. The
  startup bench now reads each current as a drop across a resistor: SENSE over
  the string, the VB replica across its Rs unit, the trim tail across the two
  gate resistors and the preamplifier tail across its loads. The PBIAS slices
  inside the bias follow the string. The DAC bench takes the string's
  resistance from a copy of 40 Rs units in the deck that carries 10 uA, and
  judges the full scale against VREF over it. On the schematic bias at tt it
  reads 0.02670%, against 0.02668% from the device currents. The PBIAS copy
  and the NBIAS diode can no longer be told apart, so ``tail_ratio`` is now
  the ladder current over twice the string current. The noise bench splits by
  block only with ``by_block = 1``, which ``make sheet-noise`` sets on the
  schematics.
- **DAC finger widths.** Dividing the total leg width (15.9 um) by n gave
  3.98 um fingers, whose pads sat on the node lines (M2.b). Every leg now uses
  7.95 um fingers. Series fingers are rounded to 10 nm (8.06 against
  8.055 um), which LVS accepts.
- **Minimum-length logic devices.** The generator's own strip vias broke
  M2.b, V1.b and M2.d. The drivers are drawn without strip vias, and each
  strip is tapped with a via1 and a 0.21 um metal2 tab. Driver wells too
  close together (NW.b1) took a 5 um column pitch.
- **Switch gates.** Gate vias of the generator broke M1.b and M2.b. The
  switches are drawn without gate vias, with a metal1 bar on one pad row and a
  via stack to metal4.
- **NBIAS short.** The NBIAS line on the tail feet crossed the source jumper
  of the tail in metal3 and shorted NBIAS to the foot node (LVS). It runs on
  the bottom pads of the feet.
- **Unwired strips.** Placed switches and drivers with no wiring broke the
  minimum-area rules M1.d and M2.d. They clear once wired.
- **DAC current on the pair's source line.** Idac left the head of xrsh
  through one via2, 31 um of 0.6 um metal3, one via3 and 4 um of metal4 to
  the SH port, and the pair current shared that path. Each tap also landed
  on its head through one via2. With the figures of the kit's Magic
  extraction rules (88 mohm a square for metal2 to metal4, 9 ohm a via2 or
  via3 cut) the shared path was 23.9 ohm and the TAPH landing 9.6 ohm, so
  Idac saw 33.5 ohm besides Rs, 3.3% of gain. The DAC now leaves the head on
  two cuts of its own at its left end and runs in metal4 to the SH port, and
  the pair's source line leaves on a cut of its own (a Kelvin join at the
  head). Each tap lands on 20 via2 cuts through metal2 and metal3 plates. Idac
  now sees about 0.7 ohm beyond the head (0.45 ohm of via2 at TAPH, the
  plates, and the head's metal2 between the two lines), 0.07% of gain.
- **Balance with wire resistance.** A scratch configuration with
  ``parasitics = "rc"`` on the front end, the DAC extracted with capacitance
  only and the other blocks as schematics, put the balance at codes 64 and
  448 at tt. The slope against the DAC current was 1037.9 ohm on the old
  layout and 1005.1 ohm on the new one, against 1000.3 ohm for a unit of the
  replica string (+3.76% and +0.48%), and the offset stayed at -0.01 LSB. At
  ``fast_wcs`` and 125 C the same runs give +3.38% and +0.44%. Of the 4.8 ohm
  left at tt, 4.1 ohm belong to the two heads: Magic extracts about 4.3 ohm a
  head (six contacts and five via1 cuts), and the rppd model takes 2.25 ohm a
  head off its own end resistance when it is told the netlist is extracted
  (postsim). The replica string carries the same heads once it is drawn, so
  that part is a ratio and no gain error.
- **Wire resistance in the first split.** The series devices of each bit 8
  and bit 7 element sat in slots spread over the array, joined through
  single-cut via3 and via4 stacks and 0.6 um metal5 tracks up to 310 um long.
  Capacitance-only extraction cannot see it. An RC extraction put 623 ohm of
  wire in the bit 8 leg against 476 ohm in the rest of the ladder below rung8,
  and the DAC bench on it read a DNL of -1.218 LSB at 255 to 256 at tt against
  -0.069 LSB on capacitance only. Each element now takes its slots in an order
  where only one of its joins crosses the centre. Every join has a 2 um metal4
  riser, via blocks of four cuts or more and a 2.3 um track. The series 8
  tracks (1.33 um) and the rung6 track (0.66 um) are narrowed on purpose, so
  that each leg carries the same wire as the rest of the ladder below its rung.
- **Tail return through VSS.** The same extraction put 17 ohm of VSS between
  the tail feet and the VSS port, which lowered the full scale by 0.40% at tt
  (about 0.023% an ohm, through the foot sources). The feet now return through
  a 2 um metal3 line doubled in metal4 and metal5, five via2 cuts a foot,
  8 x 3 via blocks and a 9 um trunk to the port, 2.6 ohm in all.
- **Supply networks in the RC netlist.** VDD and VSS hold 8,000 of the DAC's
  9,200 resistors, and the DAC bench took 20 minutes at tt on them. Lumping
  each into one node kept the DNL but hid the tail return (full scale 0.36%
  too high). An exact DC reduction onto every node that carries current,
  switch drivers included, did not converge. ``scripts/reduce_nets.py`` now
  reduces each network onto the terminals of the tail and the leakage mirror
  only, with every other terminal at the port node. On revision 8ee5a80 at tt
  it gave -1.2183 LSB and a gain error of 0.1191% against -1.2171 LSB and
  0.1191% from the full netlist, in 2.4 minutes.
- **Front-end wire in the balance.** On the RC netlists of revision 5580dc9,
  whose front end still shared the DAC's line with the pair, the balance drop
  at code 448 rose by 0.58 to 0.71 mV and the balance span by 3.3 to 4.1% at
  the three corners. With the DAC alone on RC and the front end on
  capacitance only (revision 07a5491, tt), the span moved by -0.11%, as the
  DAC's full scale did. The Kelvin join of the front end takes the span shift
  to 0.32 to 0.48% (table below).
- **Trim, notch at the group 1 slots (M2.b).** The drain stub of a shared
  strip and the metal2 plate of the shorted finger's gate were 0.15 um apart.
  A metal2 fill joins them.
- **Trim, VDD port off its trunk (LVS, Pin.f_M4).** The VDD label sat below
  the end of the metal4 trunk, so the driver wells and PMOS sources formed an
  unnamed net. The label now sits on the trunk.
- **Trim, group nodes split by slot (LVS, 66 devices against 30).** With the
  steering fingers moved above their units, each slot's group node was a net
  of its own. Metal5 group tracks between the unit row and the GL row join
  them.
- **Trim, two switch gates shorted (LVS).** With the drivers at a 14 um pitch,
  the metal4 output of one driver ran on the x of a gate riser above, and
  gate_gh3 met gate_gh4. Each group's drivers now sit under the middle of one
  slot.
- **Bias, PBIAS shorted to VSS (LVS).** A via2 on a 0.5 um gate pad of the
  first mirror touched the strip's metal2. Gate vias sit 0.2 um out from the
  pad centre, and the NMOS mirrors are drawn in 1 um fingers as in the
  schematic.
- **Bias, small devices.** The kicker's ring put pSD within 0.3 um of its gate
  without the bottom pads (pSD.j), and the 0.15 um pull-up broke M1.b with the
  generator's strip vias and pSD.i with its ring. The kicker keeps both pads,
  and the pull-up is drawn without strip vias or ring, with a well tap of its
  own (LU.a).
- **Bias, cap_cmim limits.** The generator clips w and l at 30 um, and in a
  2 x 2 array left one unit unconnected (LVS). The compensation capacitor is
  four 30 x 25 um units (xccmp_a to xccmp_d, the same 3000 um2), with both
  plates strapped along the row next to the channel.
- **Bias, NBIAS diode return.** The foot first returned through the VSS track,
  35.6 ohm to the port, which raised NBIAS by about 0.36 mV and moved the
  balance span of ``make rc-check`` by +0.59% at tt. It now returns on a band
  to the plate of the VSS port at the string's end (4.8 ohm).
- **Bias, replica gate tap.** The replica gates first read the gate resistors
  on the riser that carries the sink current, 15 ohm below the heads. They
  have a riser of their own.
- **Bias, phase margin.** With the OTA at the left end of the PMOS row and its
  NMOS mirrors beyond the string, LEFT, RIGHT and FOLD carried 120 fF, and the
  reference loop had 61.3 deg at slow against 72.7 deg on the schematic. The
  mirrors now sit beside the pair over the SENSE end of the string (61 fF on
  the three nodes). The loop reads 66.8 deg at slow and 60.9 deg at ff, bcs,
  1.32 V, -40 C (reference bench, extracted bias at revision 6859e81), where
  the schematic gives 67.7 deg. That crossing keeps less than 1 deg above the
  60 deg of reference_stability, so it is watched in ``make crossings``.
- **Preamplifier, EXTBlock between rhigh segments.** With EXTBlock grown
  0.18 um around each segment, neighbours 0.48 um apart left 0.12 um gaps
  (EXTB.b). The rhigh marking grows nSD and EXTBlock by 0.38 um, which merges
  them across the row.
- **Preamplifier, ten samples.** The offset row first took 10 mismatch samples
  and read 102.2 uV at slow (mean 11.1 uV, sigma 30.4 uV) against 100 uV,
  while 40 samples there read 83.4 uV (mean 1.0 uV, sigma 27.4 uV). The mean
  of ten samples was off by about one standard error, so the row takes 20
  samples (81.7 uV at slow).
- **Latch, drain lines not balanced.** In the first cut both pair rows carried
  TAIL, XA and XB in one order, and INN ran 0.9 um from XB. The extraction gave
  XA 13.76 fF against XB 14.14 fF (2.7%), and INN 12.43 fF against INP
  10.75 fF. Each drain line now sits beside its own gate line in both rows,
  which brings XA and XB within 0.2%.
- **Latch bench, comparison in the control block.** ``let decided =
  v(cmp)[last] > ...`` wrote a file, because ngspice reads ``>`` as a
  redirection, and the search always went one way. The bench uses ``gt``.
- **Latch bench, vectors lost between transients.** Each ``tran`` makes a new
  plot, and vectors set with ``let`` belong to the current plot, so the
  search state disappeared. The search keeps its vectors in the const plot and
  destroys each transient's plot.
- **Latch bench, decision time before the trigger.** In one sample CMP fell
  at the start of the run, from the operating point, and the measure took
  that edge. The target is taken after 500 ns.
- **Latch bench, time step too small at fast.** A 100 ohm resistor before the
  LATCH buffer stopped the transient at fast. The buffer is driven straight
  from the pulse source.
- **Sampled rows at one corner.** A row with ``samples`` runs at tt only unless
  it lists its corners, so the latch row lists tt, slow and fast.

Wire resistance
~~~~~~~~~~~~~~~

CI extracts capacitance only. ``make rc-check`` extracts ``gr_dac``,
``gr_frontend`` and ``gr_bias`` with wire resistance (``parasitics = "rc"`` in
a scratch configuration made from ``scripts/rc.toml.in``), reduces the DAC's
supply networks with ``scripts/reduce_nets.py``, merges the fingers with
``scripts/merge_parallel.py`` and runs the DAC bench and the balance bench
(``benches/balance.py``, the preamp balance drop at codes 64 and 448) at tt,
slow and fast on both netlists. The DAC bench keeps the bias on capacitance
only (see below). It must be rerun after any change to one of these layouts.
Its bounds on the shift from capacitance only are:

- DNL at 255 to 256 (``mid_dnl_lsb``): 0.05 LSB. The largest shift is added to
  the model's 40-sample DNL at slow, and a sum above 1 LSB is a miss of
  ``dnl`` in ``signoff/pending``.
- Gain (``gain_error_pct`` of the DAC bench and ``balance_span_error_pct``):
  0.1%.

``scripts/ladder_wire.py`` solves the ladder as a resistor network, with each
finger as an equal resistor and the wire from the RC extraction, and prints
the wire added to each leg and to the rest of the ladder below its rung. It
also prints the VSS resistance from the tail feet to the VSS port.

===================================  ================  ===============
RC extraction (ohm)                  revision 8ee5a80  revision a5f1f1d
===================================  ================  ===============
bit 8 leg / rest below rung8         623.3 / 475.8     192.7 / 190.6
bit 7 leg / rest below rung7         448.4 / 309.2     158.6 / 159.3
tail feet to the VSS port            17.0              2.6
===================================  ================  ===============

On revision 8ee5a80 the DAC bench at tt read -1.218 LSB at 255 to 256 on RC
against -0.069 LSB on capacitance only. ``make rc-check`` on revision a3f2c8c,
with the redrawn DAC and the Kelvin join of the front end, gave:

======================  ======  ==========  ==========  ==========
figure                  corner  C           RC          shift
======================  ======  ==========  ==========  ==========
mid_dnl_lsb             tt      -0.0672     -0.0599     +0.0073
mid_dnl_lsb             slow    0.1763      0.1867      +0.0104
mid_dnl_lsb             fast    0.0343      0.0518      +0.0175
gain_error_pct          tt      -0.0576     -0.1437     -0.0862
gain_error_pct          slow    -8.5173     -8.5997     -0.0824
gain_error_pct          fast    9.1426      9.0469      -0.0957
balance_span_error_pct  tt      -0.0513     0.3417      +0.3930
balance_span_error_pct  slow    -0.3655     -0.0423     +0.3232
balance_span_error_pct  fast    0.1754      0.6578      +0.4824
======================  ======  ==========  ==========  ==========

The DAC meets both bounds, with the gain at fast close to its bound. With the
model's 0.9038 LSB (CI run of revision 733b87d) the DNL at 255 to 256 sums to
0.9213 LSB, inside the 1 LSB limit, and with the 0.818 LSB of the CI run of
revision 51bcccc to 0.835 LSB. The largest DNL over all codes moves by up
to 0.049 LSB (0.302 LSB at slow). The balance span still misses its bound at
every corner, by 0.32 to 0.48%, where the old front end gave 3.3 to 4.1%. Most
of what is left is the two resistor heads of Rs (see Balance with wire
resistance), which the schematic replica string does not carry. It stood in
``signoff/pending`` until the replica string was drawn with the same unit.

With ``gr_bias`` drawn and extracted with wire resistance as well, the DAC
bench first read its gain shift as -0.33 to -0.52% against the 0.1% bound,
while the balance span moved by +0.05 to +0.09%. The DAC current follows the
replica string, whose 40 units carry the same extracted heads as Rs (about
4.4 ohm each), so the DAC current falls and the converter's gain does not
move. The DAC bench therefore keeps the bias on capacitance only, so that its
gain shift holds the DAC's own wire, as it did while the bias was a
schematic, and the balance bench runs with all three blocks on RC.
``make rc-check`` on revision 5367840 passes at every corner:

======================  ======  ==========  ==========  ==========
figure                  corner  C           RC          shift
======================  ======  ==========  ==========  ==========
mid_dnl_lsb             tt      -0.0669     -0.0598     +0.0072
mid_dnl_lsb             slow    0.1764      0.1868      +0.0104
mid_dnl_lsb             fast    0.0343      0.0518      +0.0175
gain_error_pct          tt      -0.0752     -0.1613     -0.0862
gain_error_pct          slow    -8.5276     -8.6100     -0.0824
gain_error_pct          fast    9.1085      9.0128      -0.0957
balance_span_error_pct  tt      -0.0689     -0.0077     +0.0612
balance_span_error_pct  slow    -0.3767     -0.3261     +0.0506
balance_span_error_pct  fast    0.1441      0.2329      +0.0888
======================  ======  ==========  ==========  ==========

Reference resistors
~~~~~~~~~~~~~~~~~~~

The replica string and the trim's gate resistors carry the currents that set
the gain and the trim step, so their wire is kept short and wide by drawing.
``scripts/string_wire.py`` (in ``make rc-check``) and one RC extraction of
``gr_trim`` on a scratch configuration give the resistance between the
terminals that carry each current. Every figure includes the resistor head,
which Magic extracts at about 4.4 ohm for the Rs unit, as it does on the front
end's Rs.

=========================================================  ===========  ======================
path                                                       ohm          run
=========================================================  ===========  ======================
string, each of the 39 joins (two heads and a plate)       8.83         rc-check, 5367840
string, OTA tap above the head of xrr1                     4.86         rc-check, 5367840
string, head of xrr40 to the VSS port                      4.85         rc-check, 5367840
string, in series in all                                   354.2        rc-check, 5367840
xrrep, TAPL port to its head                               4.86         rc-check, 5367840
gate resistors of the bias, VB port to their heads         2.44         rc-check, 5367840
trim gate resistors, VB port to each upper head            4.64         RC extraction, 7b7741b
trim gate resistors, each lower head to GH or GL           4.86         RC extraction, 7b7741b
=========================================================  ===========  ======================

Beyond the heads the string carries about 2 ohm (0.005%), so its wire is a
ratio with Rs and no gain error. The xmref feed (64 ohm) lies outside the
loop, because the OTA reads SENSE at the head on a riser of its own. The two
trim paths match within 0.01 ohm, so they add no offset, and the plates and
cuts add 0.3 to 0.6 ohm a path (0.06% of a unit). The wire that carries the
trim current on to the steering rows leaves the GH and GL plates on its own.
