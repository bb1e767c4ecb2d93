Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the
specification and working concrete cases through it. A second read of the plan
added R12. Each row gives the failing case, its severity, the fix that the
design carries and the test or run that covers it now. Where the covering part is
not built yet, the row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The DAC linearity budget left out threshold mismatch. At a ladder
       overdrive of 0.15 to 0.27 V one element erred by 0.25 to 0.5%, so the
       3 sigma DNL at mid-code came to 1.5 to 3 LSB against 1 LSB.
     - high
     - Ladder gates at VDD (overdrive about 0.33 V at slow), 100 um2 units,
       MSB elements as 2 x 2 arrays, bit 7 as two-unit arrays.
     - ``gr_dac`` is sized so. The 40-sample DAC run at slow (``make
       dac-samples``) and the model rows ``dnl`` and ``inl`` (0.904 and
       0.692 LSB at 3 sigma in the CI run of revision 733b87d).
   * - R2
     - A trim at 2.5 mV from c = 16 clips for offsets below -2.5 mV,
       c = 16 + round(Vos / 0.32 mV) overflows at +4.96 mV, and a 4 LSB
       acceptance window is narrower than half a step plus quantisation.
     - high
     - First conversion at 5.00 mV from c = 8, c clamped to 0..31, a 5 LSB
       window with one correction.
     - ``tests/test_trim.py`` at offsets of -5, -4, 0, +4 and +4.8 mV; trim
       bench at every corner. The model over 40 offsets is not built yet.
   * - R3
     - Without mismatch the trim never leaves c = 16, so a trim of the wrong
       sign passes every row.
     - high
     - The procedure starts at c = 8, so every trim moves about eight steps.
     - Trim bench (``code_10mv``) at every corner;
       ``test_trim_of_the_wrong_sign_fails_at_zero_offset``.
   * - R4
     - Settle, load and noise benches without the bias block see an ideal
       bias and miss the DAC switch charge.
     - medium
     - Ladder gates at VDD, MIM on VB and NBIAS, ``gr_bias`` in every bench
       that judges settling, load or noise.
     - Settle, load and noise benches, each with ``gr_bias``.
   * - R5
     - A gm ratio read from device gm fails on an extracted netlist, whose
       devices are renamed.
     - medium
     - Port-based ratio from in-phase and antiphase current injection at OUTP
       and OUTN.
     - Load bench; the cross-check against device gm is in the design notes.
       The extracted netlist does not exist yet.
   * - R6
     - Settling is slowest at 125 C, wcs resistors and MIM, 1.08 V, a crossing
       that no sign-off corner holds. A 90 ns pole became 130 to 147 ns there.
     - high
     - Front-end pole sized for at most 130 ns at that crossing, near 100 ns
       typical.
     - Settle bench at every corner. The crossing run outside CI (corner
       crossings note) first missed there, 0.957 LSB, because the DAC tail
       left saturation (R13). After that fix it reads 0.227 LSB at
       ``slow_hot_low``.
   * - R7
     - The MSB trial after a conversion at 2.5 or 17.5 mV starts 192 LSB from
       balance, which overloads the boosted load near gm_d / gm_x = 1.2.
     - high
     - 16-clock MSB slot loaded on the edge that ends the previous conversion;
       gm_d / gm_x >= 1.5 by design at every corner.
     - Settle bench (64 to 256 and 448 to 256 in the MSB slot); load bench at
       every corner; convert bench runs 2.5, 17.5 and 10.0 mV in that order.
   * - R8
     - Tap current is highest at bcs resistors and -40 C (1.12 times
       typical), not at the fast corner: 39.2 uA at TAPH.
     - medium
     - Budget taken at that crossing; the taps bench holds the worst states.
     - Taps bench at every corner; crossing run outside CI at bcs, -40 C,
       1.32 V: 39.22 uA (corner crossings note). The datasheet input at
       40 uA is not done yet.
   * - R9
     - CI time was fragile: about 70 whole-circuit conversions plus a long
       power run.
     - medium
     - One conversion timed on the first circuit, against reltol 1e-5 too.
     - Timing in the README; ``.ci/run`` prints its wall time.
   * - R10
     - Noise came to 0.64 LSB rms with a 90 ns pole against the 0.6 LSB
       stretch row.
     - low
     - Pole near 100 ns, loads toward strong inversion.
     - Noise bench (stretch row).
   * - R11
     - A trim pin change in the middle of a conversion corrupts that code.
     - low
     - ``gr_sar`` registers T_IN[4:0] on the edge that starts a conversion and
       drives ``gr_trim`` from the register.
     - ``rtl/gr_sar.sv`` does so. The logic bench changes the trim pins
       inside a conversion (``logic_bench``, 0 failures).
   * - R12
     - A new trim code acts one conversion late. At offset 0 the host reads
       193 at c = 8, sets c = 16, but the next conversion still runs at 8, so
       the procedure corrects twice and the 10 mV reading lands near 216. A
       bench that restarts from reset for each conversion hides it.
     - high
     - ``gr_sar`` also takes T_IN on the first clock after reset. The host
       discards the first result after every trim change, and the trim bench
       runs the whole procedure in one transient with the same rule.
     - ``tests/test_trim.py`` with a converter that takes the pins one
       conversion late; trim bench at every corner.

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms, its benches were checked
against what each row means, and the whole circuit was run at inputs and
crossings that its own benches did not use. Rows R13 to R21 are the result.
Figures are schematic figures from ``signoff sim`` runs named in the design
notes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - Hot at low supply the DAC tail left saturation: ladder input 0.145 V
       (ss, wcs, 1.08 V, 125 C) and 0.180 V (ff, bcs, 1.08 V, 125 C), full
       scale 20% and 11% low, and the convert bench read 75, 511 and 300 for
       2.5, 17.5 and 10.0 mV. The tail margin was -22 mV at the fast corner.
     - high
     - The ladder has three times the conductance (every element W/L 0.84
       from one 7.95 um / 9.45 um finger), so its input node sits at 0.38 V
       or more at every corner and crossing. The area grows with it, so the
       element matching of R1 holds although the overdrive falls.
     - Rows ``full_scale`` and ``full_scale_hot_low`` on the DAC bench and
       ``function_hot_low`` on the convert bench in the project's
       configuration; ``full_scale_passives`` and ``function_passives`` in
       the passives configuration (ss with bcs, ff with wcs).
   * - R14
     - Ladder gate tunnelling at 125 C gave a mid-code DNL of +1.54 LSB at
       fast, at code 256.
     - high
     - The higher ladder node cuts the gate voltage, so the ladder leaks
       0.28 uA at fast in place of 0.66 uA. Two thirds of it lands at the
       bit 8 elements beside the input node, which load both halves of the
       first split alike, and bit 7 and below leak 0.06 uA.
     - DAC bench ``dnl_lsb`` at every corner (0.05 to 0.33 LSB); the locked
       row of the drawn DAC (0.07 to 0.35 LSB, extracted).
   * - R15
     - The settle bench took its LSB from the 256 to 255 step, 2.54 LSB wide
       at fast, so 0.329 LSB read about 0.84 LSB.
     - high
     - The unit is the response to a known input step of 4 LSB at code 256,
       checked against an 8 LSB step (ratio 2 within 10%, or the
       measurement fails).
     - Settle bench at every corner. It now reads the true error, which
       exposed R16 at fast. The unit and the decision errors are computed
       in ``gemrail/post.py``, with known-answer tests in
       ``tests/test_decks.py`` (first-order steps of known time constant,
       inverted polarity, twice the gain).
   * - R16
     - The bit 7 slot left 0.41 LSB at tt after 875 ns, an effective time
       constant of 150 to 200 ns against the 92 ns front-end pole.
     - medium
     - A block transient (DAC output current through a 0 V probe, code 256
       to 128 at tt) put the slow tail in the DAC. The switch arrays were the
       matched ladder elements, so their channel charge came through the
       ladder at uA currents. Every ladder element is now fixed with its gate
       at VDD, and a small PMOS pair above each leg steers it. The frame is
       unchanged.
     - Settle bench at every corner (0.025 to 0.055 LSB) and at the hot
       low-supply crossings (up to 0.149 LSB).
   * - R17
     - Noise was 1.02 to 1.62 LSB rms with a front-end gain of 3.
     - high
     - Long-channel loads near strong inversion and a 320 um2 pair in weak
       inversion raise the gain to 11.6 at tt. The noise bench holds the
       real DAC, trim, bias and latch and integrates from 0.1 Hz, which
       covers a reading within 10 s of the trim.
     - Noise bench at every corner (stretch row). The repeated trim points
       of the host procedure belong to the model, not built yet.
   * - R18
     - The load and noise benches sank ideal currents in place of
       ``gr_dac`` and ``gr_trim``, and the DAC bench had an ideal bias with
       OUT pinned at VDD - 35 mV.
     - medium
     - The load and noise benches drive the real DAC at code 256 and the trim
       at c = 16 through kit buffers. The DAC bench is biased by ``gr_bias``
       and sinks from the SH node of ``gr_frontend``.
     - Load, noise and DAC benches.
   * - R19
     - 0.78 uA of tap margin at ff, bcs, 1.32 V, -40 C, with no over-range
       state and no mismatch in the bench.
     - medium
     - The taps bench holds an over-range sweep from 25 to 30 mV at code 511,
       at c = 31 and c = 0. The trim now acts on the pair gates, so its
       current no longer comes from TAPH (review below).
     - Taps bench at every corner; ``make taps-samples`` (40 samples at that
       crossing, outside CI).
   * - R20
     - The power bench with the logic as kit cells stopped with "timestep too
       small".
     - medium
     - The logic as kit cells stops on a clock edge even with no analog in
       the deck, so the bench sums two runs of the same conversion: the
       analog with the logic in d_cosim, and the kit-cell logic driven by the
       same clock and decisions. The kit-cell run takes the clock, reset and
       CMP as PWL sources with a breakpoint every tenth of each ramp, and
       runs the whole conversion.
     - Power bench at tt.
   * - R21
     - With only the system folders on PATH, CI stopped at ``pip install``.
     - low
     - pytest comes from the distribution's package.
     - ``.ci/run``.

Review of the steered DAC
-------------------------

The DAC with fixed ladder elements and PMOS steering switches (R13, R14, R16)
changes the plan's headroom and linearity reasoning, so it was reviewed by
reading the cell and benches against the plan and running the DAC and settle
benches and two scratch decks (binary codes at DC, and a transient of the 255
to 256 step). No row of the specification failed. The 40 mismatch samples,
start-up with a supply ramp, driver shoot-through, supply coupling into the
ladder gates, and the convert and trim benches were not part of it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R22
     - The cell said every leg top stays 60 mV inside saturation. At ff, bcs,
       1.08 V, 125 C the top devices of bit 4 and below sit up to 106 mV in
       triode, and bits 2 to 0 at ss with bcs passives. A 3 mV move of SH
       changes the sink by 0.8 to 1.4 nA there.
     - low
     - Comment corrected. The effect is about 0.01 LSB per mV of SH.
     - DAC bench at the hot low-supply rows and the passives rows.
   * - R23
     - The cell argued that the threshold term falls with the area as the
       overdrive does. The lower bits run near weak inversion (gm/Id 8 to
       36 /V at slow), so bits 6 to 0 match 1.6 to 7 times worse than 100 um2
       units, and bit 8 gains only 1.3 times.
     - low
     - Comment restated per section. The 40-sample run is the evidence: DNL
       0.891 LSB at mean + 3 sigma against 1 LSB.
     - ``make dac-samples`` (outside CI); model rows ``dnl`` and ``inl``
       once the model is built.
   * - R24
     - The corner crossings note gave 0.055 LSB of settling at ff, bcs,
       1.08 V, 125 C. The files as reviewed give 0.089 LSB.
     - low
     - Note corrected.
     - Settle bench at that crossing.
   * - R25
     - Settling with ss devices and bcs passives at 125 C, where the DAC tail
       sits 5 mV out of saturation, was not run. The review run gave
       0.088 LSB.
     - low
     - Kept as a row.
     - ``settling_passives`` in the passives configuration, at -40 and 125 C
       on both passives corners.

Review of the trim on the pair gates
------------------------------------

Moving the offset trim from the source nodes to the pair gates changes the
ports of ``gr_frontend`` and ``gr_trim`` and the VB replica, so it was
reviewed against the specification and the plan by running the taps, load,
settle, reference, start-up, noise and trim benches on the schematic, a DC
balance deck over all 32 trim codes at eight corners and crossings, six
mismatch seeds of that deck at slow, 40 mismatch samples of the tap states at
``fast_cold``, and a transient of a trim code change. The convert bench and
the 40-sample offset run were not part of it. Every figure below is from the
schematic unless it says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R26
     - The schematic had ports GH and GL while the drawn front end still
       joined both pair gates on VB, so the extraction stopped on unlabelled
       ports and every whole-circuit row had no figure.
     - high
     - The layout takes each pair device's gates on its own line, GH and GL.
     - LVS in the front-end configuration; every whole-circuit row.
   * - R27
     - The noise bench named a replica sink device that the change had split
       in two, so it gave no figure, and it counted the new gate resistors as
       front end.
     - medium
     - Device names corrected, and the gate resistors counted with the trim.
     - Noise bench at every corner.
   * - R28
     - The two gate resistors add as much noise as the two Rs: 0.734 to
       0.763 LSB rms at tt, 0.885 to 0.911 at fast.
     - low
     - Accepted. The noise row is a stretch row and stays open with the
       trim's share in its reason.
     - Noise bench (stretch row).
   * - R29
     - With the trim on the gates, c = 0 lowers GH by the whole tail drop and
       draws the most at TAPH beyond full scale (37.63 uA at ``fast_cold``,
       38.92 uA worst over 40 samples), and c = 31 draws the most at TAPL.
       The taps bench held only c = 31 for TAPH and c = 0 for TAPL.
     - low
     - The taps bench holds TAPH over range at c = 31 and c = 0, and TAPL at
       c = 0 and c = 31, and takes the worst of each.
     - Taps bench at every corner; ``make taps-samples``.
   * - R30
     - The trim units, with their gates at VDD and their tops near VB, ran in
       triode with about 20 mV across them. Their drains differ by the trim
       drop, so the split no longer followed the finger count: steps of
       0.296 to 0.336 mV at slow, and a half step of 0.168 mV against the
       0.16 mV that the static trim must reach.
     - low
     - The unit gates sit on VB, so the units saturate and cascode the tail.
       The steps at slow are 0.307 to 0.308 mV over the whole code range (DC
       balance deck).
     - Trim bench at every corner.
   * - R31
     - The mean gate drop of 2.5 mV put the pair 0.5 uA above the replica at
       c = 16 (10.53 against 9.93 uA at tt).
     - low
     - The replica sink's half unit passes through two Rs units in parallel,
       so the replica gate sits at the mean pair gate: 10.03 against 9.90 uA
       at tt. The branch current still moves by about 0.45 uA a side over
       the trim range, because each side follows its own gate drop.
     - Taps and load benches.
   * - R32
     - Stale text: the start-up bench and the trim cell described the old
       trim, and the architecture's port table shows the old ports.
     - low
     - Bench and cell comments corrected, and the README's block table
       shows the new ports. The architecture is a shared plan document, not a project file.
     - None needed.

Review of the repeat counts of the host trim
--------------------------------------------

The host trim procedure gained a repeat count for each trim point and for the
reading. It was reviewed against the specification's trim paragraph by
running the short tests, the procedure on the behavioural model with noise
(2100 runs at 0.75 LSB rms, and 200 runs at each edge of the trim range),
and the old procedure against the new one with a count of 1 (800 cases, no
difference in result or log). No ngspice run was part of it. A count of 8
brings every trimmed reading at 10 mV within 2 LSB (0.308 LSB rms), where a
count of 1 leaves 2.4% outside.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - No test checked the averaging. Returning the last code, the largest
       code or a floored mean, or taking the reading with a count of 1,
       still passed every test, because the model converter in the tests
       was noiseless.
     - medium
     - Tests with a scripted converter that returns known unequal codes in
       both orders (129, 130, 131 and 131 give 130.25), and a whole trim
       that checks every count.
     - ``tests/test_trim.py``.
   * - R34
     - A count of 2.5, a boolean, 0 or -1 was accepted, or failed only
       after a conversion had changed the pins, and -1 returned -0.0 as if
       it were a code.
     - low
     - Every count is checked to be a whole number of at least 1 before
       any conversion.
     - ``tests/test_trim.py``.
   * - R35
     - An offset beyond the trim range clamped c without a sign and read
       33 LSB off at +9.5 mV, and clipped or swapped two-point codes gave a
       reading with no error (code 511 at 17.5 mV, 448 and 64 swapped).
     - low
     - The procedure stops when the wanted trim code lies more than a step
       past 0 or 31, when a two-point code clips, and when the two-point
       span is more than 10% off 384.
     - ``tests/test_trim.py``. The trim bench's two-point codes in the CI
       run of revision 733b87d (63 and 445 at tt, 64 and 448 at slow, 63
       and 443 at fast) lie well inside the span check.
   * - R36
     - ``Host(convert, pins, 8)`` took one conversion for the reading,
       though the datasheet asks for 8 for each reading.
     - low
     - The reading count defaults to the trim point count.
     - ``tests/test_trim.py``.

Review of the landed converter
------------------------------

The converter as it stood after every row of the specification was met was
tried from a clean clone as a new user would, and its schematics, layouts and
benches were read against the numbers they print. The rows below are the
findings, and the runs that cover them name their benches. The supply rows are
open and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R37
     - 20 mV of ripple at 1.37 MHz on the shared supply (strap and IP
       alike) moved three conversions at 10.00 mV to 251, 257 and 254
       against 254 three times without it. No bench put ripple on the
       supply.
     - high
     - Not fixed. The supply bench splits the ripple by path: nearly all of
       it is current that the DAC draws from SH, because the ladder follows
       its gates at VDD and the leg tops follow SH, and the charge grows
       with the code. Five changes were tried on scratch netlists (VB's MIM
       to TAPL, quiet ladder gates, gates that track a part of the ripple,
       an RC gate line, ideal isolation of the DAC output), and none comes
       near 0.5 LSB at 10 MHz. The fix needs a change of the DAC output and
       its layout (design notes, Supply rejection).
     - Rows supply_ac, supply_ac_hot_low, supply_ac_passives (at most
       0.5 LSB) and supply_transient (at most 1 LSB), pending with their
       figures. The planted fault ``nbias_decap_to_vdd`` is pending until
       supply_ac passes.
   * - R38
     - The series devices of each bit 8 and bit 7 element were joined by
       0.6 um metal5 tracks up to 310 um long on single cuts. An RC
       extraction put 623 ohm of wire in the bit 8 leg against 476 ohm in
       the rest of the ladder below rung8, and the DAC bench on it read a DNL
       of -1.218 LSB at 255 to 256 at tt against -0.069 LSB on capacitance
       only, which CI extracts. The same extraction put 17 ohm of VSS
       between the tail feet and the VSS port, 0.40% of full scale.
     - high
     - Joins redrawn with via blocks and wide tracks, each element's slots
       ordered so that one join crosses the centre, and the series 8 and
       rung6 tracks narrowed so that each leg carries the wire of the rest
       of the ladder below its rung (192.7 against 190.6 ohm for bit 8,
       158.6 against 159.3 ohm for bit 7). The tail returns through 2.6 ohm.
     - ``make rc-check`` (outside CI), whose figures the datasheet's Layout
       section gives, and the dnl row of ``gemrail_dac`` at SIGNOFF PASS.
   * - R39
     - The DAC current left the head of the high Rs through one via2,
       31 um of metal3 and one via3 to the SH port, a path that the pair
       current shared, and each tap landed on one via2: 33.5 ohm beside Rs,
       +3.3% of gain (+3.76% in the balance of an RC extraction at tt).
     - medium
     - A Kelvin join: the DAC current leaves the head on two cuts of its
       own and the pair source on a cut of its own, and each tap lands on
       20 via2 cuts, about 0.7 ohm beside Rs by the geometry. The datasheet
       bounds the integrator's routing to TAPH and TAPL at 1 ohm each.
     - ``make rc-check`` (balance span); ``gemrail_frontend`` at SIGNOFF
       PASS with LVS matched.
   * - R40
     - function_passives read 8 LSB untrimmed at ff devices, wcs passives,
       125 C against 8, and the full_scale rows divided by the DAC bench's
       own ratio to the NBIAS diode, so the PBIAS copy, the OTA offset and
       the start-up leakage lay outside them. The DAC full scale there was
       1.75% above the ideal of the replica string.
     - medium
     - The full scale is judged against 2 x 511/512 x VREF / R_string, and
       the DAC bench prints V(SENSE) - VREF and each mirror ratio. Two
       causes in ``gr_bias``: the start-up kicker leaked 9.9 nA from PBIAS
       (now two devices in series, 4.1 nA), and the NBIAS diode's top ran
       with far less drain voltage than the DAC tail's (now nine times the
       foot in place of eight). The largest untrimmed error at any corner
       or crossing that CI holds is 4 LSB, and the largest full-scale error
       0.87% (fast_wcs, 125 C).
     - Rows function, function_hot_low, function_passives, full_scale,
       full_scale_hot_low and full_scale_passives.
   * - R41
     - From a clone under a folder whose name has capitals, every conversion
       of the trim, agreement and power benches read 0, and the trim bench
       stopped with "trim code -8 wanted from code 0". Their decks named the
       logic under the project's root, ngspice lowercased the quoted path,
       and it only warned that it could not open the file.
     - medium
     - Each command bench copies the logic into its run folder and names it
       there under a lowercase name. A warning that the logic did not load
       stops the bench with the file's name, in pipe mode and in batch mode,
       where the run is also stopped at once because ngspice can stall after
       the operating point.
     - ``tests/test_session.py``: the logic loads from a folder with
       capitals and drives the DAC after reset, a path that does not exist
       stops the run naming the file, and a missing build names its path.
       The CI run of revision 51bcccc ran from a folder whose path has
       capitals, and its trim bench read 0 to 0.501 LSB of error at 10 mV.
   * - R42
     - The model's offset is fitted at the transistor balance at code 256
       with c = 16, and the agreement row converted only 10.00 mV with c = 16,
       so a factor of two in the model's Rs moved its code by under 1 LSB.
     - medium
     - The agreement bench converts 10, 5 and 15 mV with c = 16 and 12.5 mV
       with c = 31 in one transient, prints each difference, and the row
       model_agreement_inputs holds the largest at 2 LSB at tt, slow and
       fast.
     - ``tests/test_model.py`` (twice the Rs, refitted at code 256, agrees at
       10 mV and misses at 5 and 15 mV) and the row
       model_agreement_inputs.
   * - R43
     - Comments that the numbers contradicted: the cascode bias diodes of
       ``gr_bias`` at "0.67 of unit density" (0.93 at 1.4 uA), ``xrsl``
       "interleaved with xrsh" (drawn beside it between end dummies), the
       preamplifier's "front-end gain of 6" (11.6 at tt), a leakage replica
       of 6 um in the design notes (3 um drawn), and a trim of +4.80 mV in
       0.32 mV steps in the datasheet (+4.69 mV in 0.3125 mV steps).
     - low
     - Each corrected to the circuit. At slow, 1.08 V, -40 C the two stacked
       Vgs leave the cascode slice ``xmcsr`` 48 mV above saturation (Vds
       0.175 V, Vdsat 0.127 V, an operating point of the reference bench's
       deck). The datasheet says why the host's 0.32 mV still trims to the
       last code.
     - None needed.
