gemrail datasheet
=================

gemrail measures the current in a core supply strap of IHP SG13G2 from the IR
drop between two taps on it, with no shunt in the rail and no instrumentation
amplifier. It converts the drop into a 9-bit code every 10 us (100 kS/s) at
39.0625 uV per LSB, so full scale is 19.96 mV. The monitored range is 0 to
18 mV, and a drop of 10 mV, which reads code 256, marks the electromigration
threshold of the strap.

Each tap reaches the source of a common-gate lv PMOS through a 1 kohm rppd
resistor Rs. A MOSFET-only R-2R current DAC sinks Idac from the high-side
source node, and a successive-approximation search sets Idac until both
branches carry the same 10 uA. The drop is then Idac x Rs whatever the PMOS
law. The DAC full scale is a 0.4 V reference forced across 40 copies of Rs, so
the gain is a resistor ratio. A 5-bit static trim on the pair gates removes
the offset, and the host applies a two-point gain and offset correction.

Pins
----

The converter is ``gr_analog`` (front end, DAC, trim, bias, preamplifier and
latch) with ``gr_sar`` beside it. DAC[8:0], T[4:0], LATCH and CMP run between
the two and are not brought out.

==========  =========  =========================================================
pin         direction  function
==========  =========  =========================================================
VDD, VSS    supply     1.08 to 1.32 V, the same supply as the strap
TAPH        input      high strap tap, upstream in the rail current
TAPL        input      low strap tap
VREF        input      0.4 V reference, forced across 40 Rs for the DAC full scale
CLK         input      8 MHz clock (125 ns)
RST_N       input      asynchronous reset, active low
T_IN[4:0]   input      static trim code c, taken at the start of a conversion
CODE[8:0]   output     result of the last conversion
DONE        output     high for one clock when CODE is new
==========  =========  =========================================================

The taps draw current from the strap itself (see Tap current). The bench
drives CLK with 1 ns edges through 100 ohm and VREF through 1 kohm with 1 pF.

Timing
------

A conversion takes 80 clocks, numbered 0 to 79. While RST_N is low the logic
holds CODE at 0, DONE low and the trim at c = 16. The first rising edge after
reset takes T_IN[4:0], sets the MSB trial and starts conversion 0.

Every bit has a slot. The trial bit is set on the edge that starts the slot,
LATCH is high during the last clock of the slot, and the edge that ends it
registers the decision. CMP high keeps the bit.

=====  ============================  =====================
bit    clocks                        settling before LATCH
=====  ============================  =====================
8      0 to 15                       15 clocks (1.875 us)
7      16 to 23                      7 clocks (875 ns)
k      16 + 8(7-k) to 23 + 8(7-k)    7 clocks
0      72 to 79                      7 clocks
=====  ============================  =====================

The edge that ends clock 79 registers CODE, raises DONE for one clock and
sets the next MSB trial. CODE is valid from that edge until the same edge of
the next conversion, 10 us later. The same edge takes T_IN[4:0] again, so a
change of the trim pins acts one conversion later, and the host must discard
the first result after a change. The front end follows the drop throughout the
frame and has no sample-and-hold, so a drop that moves during a conversion
gives a code between its values.

Trim
----

The reading is Vdrop + Vos - (c - 16) x 0.3125 mV, where Vos is the untrimmed
offset. Code c = 16 adds nothing, and the trim removes offsets from -5.00 to
+4.69 mV in steps of 0.3125 mV (8 LSB). The host trims each part once, at the
temperature of use, in four steps:

1. It sets c = 8 and converts a drop of 5.00 mV.
2. It sets c = 8 + round((code x LSB - 5.00 mV) / 0.32 mV), clamped to 0 to 31.
3. It converts 5.00 mV again and accepts c when the code lies within 5 LSB of
   128. Otherwise it corrects c once more from that code.
4. It converts 2.5 and 17.5 mV (codes c1 and c2) and from then on reports
   64 + (code - c1) x 384 / (c2 - c1).

The host divides by 0.32 mV, 2.4% more than the step. Near the ends of the
range this leaves c one code short after step 2, and step 3 takes it the rest
of the way (an offset of +4.69 mV gives c = 30, then 31).

Starting from c = 8 keeps the 5.00 mV reading between 2.4 and 12.4 mV for
every offset that the trim can remove, so no trim point clips. We recommend
the mean of 8 conversions at every trim point and for each reading, because a
single conversion carries about 0.75 LSB rms of noise (see Noise). Eight
conversions take 80 us, and every change of the trim pins costs one more.
``gemrail/trim.py`` holds the procedure. It stops with an error when the trim
code it wants lies more than one step beyond 0 or 31, when a two-point code
clips at 0 or 511, or when the two-point codes lie more than 10% off their
ideal span of 384.

Operating range
---------------

- Supply 1.08 to 1.32 V, shared with the strap, and -40 to 125 C.
- Drop 0 to 18 mV monitored, 19.96 mV full scale. Larger drops read 511.
- The strap model of every bench is 0.5 ohm (100 um of TopMetal1, 4 um wide)
  between TAPH and TAPL, fed from VDD through 0.1 ohm, with the rail current
  drawn at TAPL and stepped with 100 ns edges. The IP's own VDD joins upstream
  of TAPH.
- Routing from the strap taps to TAPH and TAPL at most 1 ohm each. TAPH
  carries the branch current and the DAC current (up to 30 uA), TAPL the
  branch current and the replica current (about 20 uA), so the balance is
  Vdrop = Idac (Rs + R_TAPH) + 10 uA x (R_TAPH - 2 R_TAPL). Each ohm of
  R_TAPH adds 0.1% of gain (0.45 LSB at 17.5 mV), and each ohm of
  R_TAPH - 2 R_TAPL adds 0.26 LSB of offset. At 1 ohm each the lines add at
  most 1 LSB before trim, and the two-point trim removes it at the trim
  temperature.

Results
-------

Each row is judged at the corners that the specification names for it: tt (1.2 V,
27 C), slow (ss, wcs passives, 1.08 V, -40 C) and fast (ff, bcs passives,
1.32 V, 125 C). Extracted figures come from all six blocks (front end, DAC,
trim, bias, preamplifier and latch) as extracted from their layouts, and model
figures come from the behavioural model with parameters from block runs at the
same corner. The
table is generated by ``make results-table`` (``scripts/results_table.py``)
from the signoff run that its first line names, and rows on the pending list
show their reason.

.. include:: results.rst

Transfer
--------

The behavioural model takes its gain, offset, DAC bit currents, trim steps and
noise from block runs at the same corner. At tt its untrimmed transfer stays
within 0.23 LSB of the ideal over the whole range, since the full scale is
held to twice VREF over the replica string (at revision 8a0556b it rose to
2.8 LSB of gain error at full scale). After the two-point correction from the
codes at 2.5 and 17.5 mV (64 and 448) the error at the lower edge of every
code is at most 0.23 LSB, and its shape comes from the DAC's INL.

.. image:: model_transfer_tt.png

The plot is made by ``make model-plots`` (``scripts/plot_model.py transfer``)
from the model bench's ``transitions.csv`` at tt, revision b1d2fc4, with
parameters from the extracted front end and DAC.

Over 40 DAC mismatch samples at slow the model gives a DNL of 0.818 LSB and an
INL of 0.590 LSB (mean + 3 sigma of the largest magnitude of each sample,
limits 1 and 1.5 LSB). The DNL peaks at the carries into bits 5 and above.

.. image:: model_linearity_slow.png

The plot is made by ``make model-plots`` (``scripts/plot_model.py
linearity``) from the 40 ``transitions.csv`` files of ``signoff sim
signoff/gemrail.toml model --corner slow --samples 40`` at revision b1d2fc4.

Tap current
-----------

The high tap draws the most when the DAC is full (code 511). The taps bench
holds two trim states there. c = 31 draws the most at balance, and c = 0 draws
the most beyond full scale, where the high PMOS takes the excess. The sweep
holds code 511 in both states over drops of 0 to 40 mV on the front end, DAC,
trim and bias, and takes the larger current at each input. Without mismatch,
TAPH stays below 40 uA over the whole sweep at every corner.

=======================  ============  =============  =============
corner                   TAPH at 0 mV  TAPH at 40 mV  40 uA reached
=======================  ============  =============  =============
tt, 1.2 V, 27 C          27.21 uA      34.66 uA       no
slow, 1.08 V, -40 C      24.41 uA      32.46 uA       no
fast, 1.32 V, 125 C      30.44 uA      37.10 uA       no
ff, bcs, 1.32 V, -40 C   30.05 uA      39.73 uA       no
=======================  ============  =============  =============

The figures come from ``make taps-sweep`` at revision 3045f73 (extracted).
The deck ``benches/taps_sweep.sp`` runs under ``signoff sim`` with a scratch
configuration that the target writes from ``scripts/sheet.toml.in``. It
includes the project's configuration, so the sweep uses the same cells,
models and corners as signoff, and the crossing ff, bcs, 1.32 V, -40 C is the
fast corner with ``--at temp=-40 --at vdd=1.32``.

Mismatch narrows the margin at that crossing. Over 40 mismatch samples
(``make taps-sweep-samples``, revision a2b7e51, extracted) TAPH at 40 mV lies
between 38.49 and 40.61 uA (sigma 0.44 uA), and 5 samples reach 40 uA within
the sweep, the earliest at a drop of 37.93 mV. Every sample stays below
40 uA up to 37.9 mV, almost twice the full scale.

.. image:: taps.png

TAPH (solid) and TAPL (dashed) at code 511, worst of the two trim states,
against the drop, made by ``scripts/plot_taps.py`` in ``make taps-sweep``.

Power
-----

One conversion at 10 mV at tt draws 110.5 uW from the supply and both taps.
Each analog block takes its supply and tap pins through 0 V sources in
``benches/power_blocks.sp``, which runs the whole circuit with the logic in
d_cosim as the power bench's analog run does. The trim units sink their
current from VB, so it shows in the bias block.

=======================  =========
block                    power
=======================  =========
front end                24.16 uW
DAC                      24.23 uW
bias, with trim units    41.41 uW
preamplifier             11.60 uW
latch                    0.35 uW
trim switches, drivers   0.06 uW
logic as kit cells       8.66 uW
total                    110.5 uW
=======================  =========

The analog blocks come from ``make power-blocks`` at revision 67c7278
(extracted, 101.82 uW in all, equal to the power bench's analog run). The
logic figure is the power bench's ``logic_uw`` from the CI run of revision
733b87d, whose ``total_uw`` is 110.47 uW.

.. image:: power_tt.png

Noise
-----

ngspice has no periodic noise analysis, so the noise is an estimate from
``.noise`` on the front end, DAC, trim, bias, preamplifier and latch at the
balance point near 10 mV, integrated from 0.1 Hz. The groups add in
quadrature.

======================  ===============
group                   input noise
======================  ===============
front end and DAC       0.672 LSB rms
trim                    0.222 LSB rms
preamplifier            0.187 LSB rms
bias                    0.137 LSB rms
latch                   0.007 LSB rms
total                   0.745 LSB rms
======================  ===============

The figures come from the noise bench at tt (``make sheet-noise``) at
revision 67c7278 (extracted), with a front-end gain of 11.7 and a front-end
time constant of 103 ns. The total misses the specification's stretch row of
0.6 LSB rms.

.. image:: noise_tt.png

Supply rejection
----------------

The strap and the IP share one supply, so a ripple on it moves the taps, the
bias and the DAC together. The supply bench balances the converter at codes
64, 256 and 448 with c = 16, puts 20 mV of AC ripple on the shared supply and
refers the preamplifier's response to the drop through the gain from the drop
at the same frequency. At tt, in LSB (supply bench at revision a3f2c8c, drawn
front end and DAC extracted):

====  ======  =======  =====  ======
code  10 kHz  100 kHz  1 MHz  10 MHz
====  ======  =======  =====  ======
64    0.05    0.46     1.78   3.19
256   0.12    0.82     3.26   11.3
448   0.24    1.91     7.52   19.5
====  ======  =======  =====  ======

The worst figure is 22.9 LSB at slow and 16.4 LSB at fast, always at code 448
and 10 MHz, against 0.5 LSB. Converting 10.00 and 17.50 mV with 20 mV of
ripple at 1.37 and 1.4 MHz moves the codes by up to 3 LSB (supply_transient
bench, CI run of revision 51bcccc). With all six blocks extracted (CI run
of revision 50e2ee6) the worst figures are 18.8 LSB at tt, 21.6 at slow and
16.2 at fast, and the transient still moves the codes by 3 LSB. Both rows are
open. Nearly
all of the ripple is current that the DAC draws from SH: the ladder follows
its gates at VDD, the leg tops follow SH, and the charge that moves with them
grows with the code. Until the DAC output is changed, the supply must carry
less than 0.5 LSB x 20 mV / (figure above) of ripple at each frequency for a
reading within 0.5 LSB, about 5 mV at 100 kHz and 0.5 mV at 10 MHz for codes
up to 448.

.. image:: supply.png

The plot is made by ``make supply-plot`` (``scripts/plot_supply.py``) from
the supply bench at tt, slow and fast at revision a3f2c8c.

Layout
------

All six blocks are drawn from the kit's device generators, one Magic script a
block under ``layout/``, and every row runs on their capacitance-only
extraction. Each block has a configuration of its own that holds DRC, LVS,
extraction and one row on the drawn block alone. The areas come from the DRC
check of the CI run of revision 50e2ee6.

===========  ===========  =====================================================
block        area (um2)   row on the drawn block
===========  ===========  =====================================================
gr_frontend  7,326        load margin (locked)
gr_dac       109,967      DNL over all codes (locked)
gr_trim      41,230       largest deviation of a trim step from the mean step
gr_bias      53,615       replica string current against VREF over the string
gr_preamp    5,374        offset at the converter input, 3 sigma of 20 samples
gr_latch     1,820        input-referred offset, 3 sigma of 16 samples
===========  ===========  =====================================================

The matching of each block is stated beside its placement in the script. The
trim units stand in one row about a common centre, the replica string is 40
copies of the front end's Rs unit with the same end dummies, the NBIAS diode
is drawn as the unit of its copies, the preamplifier pair is a cross-quad with
its rhigh loads interleaved, and the latch is mirror-symmetric.

``make rc-check`` extracts the front end, the DAC and the bias with wire
resistance as well and runs the DAC bench and a balance (the drop at which
codes 64 and 448 balance) on both netlists. The DAC bench keeps the bias on
capacitance only, so that its shift is the DAC's own wire. At revision
5367840 the wire moves the figures by:

==========================  ========  ========  ========  =======
figure                      tt        slow      fast      bound
==========================  ========  ========  ========  =======
DNL at 255 to 256 (LSB)     +0.0072   +0.0104   +0.0175   0.05
DAC full scale (%)          -0.086    -0.082    -0.096    0.1
balance span 64 to 448 (%)  +0.061    +0.051    +0.089    0.1
==========================  ========  ========  ========  =======

The replica string carries the same resistor heads as Rs, so the gain, a
ratio of the two, moves by less than 0.1%. With the largest DNL shift added,
the model's 40-sample DNL (0.778 LSB in the CI run of revision 50e2ee6) comes
to 0.795 LSB. The pictures are made by ``make layout-pictures``
(``scripts/layout_png.py``) from the built GDS.

.. image:: gr_frontend_layout.png

.. image:: gr_dac_layout.png

.. image:: gr_trim_layout.png

.. image:: gr_bias_layout.png

.. image:: gr_preamp_layout.png

.. image:: gr_latch_layout.png
