Corner crossings
================

The locked corners tie temperature and supply to the process, so some worst
cases fall between them. The Verification section of the specification asks
for each block's shortest bench to be run once, outside CI, at the crossings
that the ranges allow. Rows R6 and R8 of the design review name two of them.
We ran the project's own benches and configuration from the project root on
the final schematics, one simulation at a time:

.. code-block:: sh

   signoff sim signoff/gemrail.toml BENCH --corner slow --at temp=125
   signoff sim signoff/gemrail.toml BENCH --corner fast --at temp=-40
   signoff sim signoff/gemrail.toml BENCH --corner fast --at vdd=1.08
   signoff sim signoff/gemrail.toml BENCH --corner slow --at vdd=1.32

``--at`` overrides only the value it names, so the process, the resistor and
MIM corners and the other condition stay those of the named corner. Each
command also carried ``-j 1`` and its own ``--out`` folder, which keeps the
logs out of ``build/signoff`` and changes nothing in the simulation. Every
deck was checked for its ``.lib`` sections, ``.temp`` and ``vdd``.

Results
-------

The table holds the first runs, before the reference fix described under
Misses. The crossings are:

- A: ss, wcs, 1.08 V, 125 C (R6, settling)
- B: ff, bcs, 1.32 V, -40 C (R8, tap current)
- C: ff, bcs, 1.08 V, 125 C (fast and hot at low supply)
- D: ss, wcs, 1.32 V, -40 C (slow and cold at high supply)

================================  ===========  ===============  ===============  ===========  ===========
figure                            limit        A                B                C            D
================================  ===========  ===============  ===============  ===========  ===========
``settle.error_lsb``              <= 0.5 LSB   0.957 missed     not run          0.343 met    0.239 met
``load.gm_ratio``                 >= 1.2       1.841 met        1.816 met        1.856 met    1.804 met
``taps.high_ua``                  <= 40 uA     28.88 met        39.22 met        35.10 met    32.11 met
``taps.low_ua``                   <= 40 uA     22.11 met        27.57 met        27.10 met    22.56 met
``reference.phase_margin_deg``    >= 60 deg    not run          56.90 missed     70.72 met    61.99 met
``startup.settle_us``             <= 20 us     not run          0.432 met        9.12 met     not run
================================  ===========  ===============  ===============  ===========  ===========

For comparison, the same benches gave these figures at the locked corners,
run the same way without ``--at``:

================================  ========  ========  ========
figure                            tt        slow      fast
================================  ========  ========  ========
``settle.error_lsb``              0.412     0.290     0.329
``reference.phase_margin_deg``    66.86     63.65     70.04
``taps.high_ua``                                      38.12
``taps.low_ua``                                       27.18
================================  ========  ========  ========

Misses
------

- **Settling at A.** ``settle.error_lsb`` is 0.957 LSB against 0.5 LSB. The
  error sits in the bit slot (0.957 LSB after the rising step, 0.829 LSB after
  the falling one), while the MSB slot stays at 0.046 and 0.055 LSB. At the
  slow corner the same bench gives 0.290 LSB. This is the case of R6. Note
  that the bench's fixed 10.00 mV input is further from balance here than at
  slow. The load bench finds the balanced drop at 11.154 mV at A, and the settled difference at the preamp output is
  34.6 mV with a 0.718 mV step for one LSB (1.42 mV and 2.04 mV at slow). The
  bench should be checked at the balanced drop before the pole is resized.
  The DAC bench at A (``--corner slow --at temp=125``) shows why the input is
  so far from balance: the ladder input falls to 0.145 V, the tail leaves
  saturation (margin -0.184 V) and the full scale drops to 15.94 uA, 20% low.
  The ladder needs more headroom at hot and low supply. This stays open.
- **Reference loop at B.** ``reference.phase_margin_deg`` was 56.90 deg
  against 60 deg, with the unity-gain frequency up at 6.74 MHz and 82.6 dB of
  DC loop gain (3.09 MHz, 56.5 dB and 70.04 deg at the fast corner). The
  compensation capacitor on PBIAS went from 3 pF to 4.5 pF (60 um x 50 um).
  The same bench then gives 66.15 deg at B, 70.15 deg at D, and 73.69, 71.37
  and 75.95 deg at tt, slow and fast. The startup bench still gives 0.89, 7.75
  and 5.99 us at tt, slow and fast.

The tap current at B is met with 0.78 uA to spare (39.22 uA at TAPH, 38.12 uA
at the fast corner), which agrees with R8. At B the slow supply ramp brings
every bias current within 1% before the supply reaches 90%, so that ramp
prints -2.91 us and the row takes the fast ramp's 0.432 us.

The resistor model warns that V(i1,c) exceeds its vmax in the load bench at A
and D and in the taps bench at D. It does not appear in the other runs of this
note. We have not checked whether it affects the figures.

Not run
-------

- Passives against transistors (ss devices with bcs passives, ff devices with
  wcs passives). ``--at`` sets only vdd, temp and deck parameters, and
  ``--at res=wcs`` stops with "the deck of bench taps never uses {res}". The
  resistor and MIM corners follow the named corner, so this crossing needs
  corners of its own.
- Settle at B, reference and startup at A, and startup at D.
- The convert, offset, trim, power, noise and dac benches at any crossing.
