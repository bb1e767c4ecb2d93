Corner crossings
================

The locked corners tie temperature and supply to the process, so some worst
cases fall between them. We run each block's shortest bench outside CI at the
crossings that the specification's ranges allow, and keep every crossing that
once missed as a row of the project's own configuration, so that CI holds it.

Crossings
---------

====================  =======  =========  ======  ======
name                  devices  passives   VDD     temp
====================  =======  =========  ======  ======
``slow_cold``         ss       wcs        1.08 V  -40 C
``fast_cold``         ff       bcs        1.32 V  -40 C
``fast_hot_low``      ff       bcs        1.08 V  125 C
``slow_hot_low``      ss       wcs        1.08 V  125 C
``slow_bcs``          ss       bcs        1.08 V  -40 C
``fast_wcs``          ff       wcs        1.32 V  125 C
====================  =======  =========  ======  ======

``slow_cold`` is the locked slow corner. The corners live in a configuration
of their own outside ``signoff/`` (crossings configuration), because
``signoff sim --at`` moves only supply, temperature and deck parameters, never
the resistor and MIM corners. ``make crossings`` runs every listed bench at
every crossing, one simulation at a time, each in its own folder under
``build/crossings/``, and writes ``build/crossings/table.md``. The variables
``CROSSING_CORNERS`` and ``CROSSING_BENCHES`` narrow a run.

Rows that CI holds
------------------

- ``function_hot_low`` (convert bench, at most 8 LSB) and
  ``full_scale_hot_low`` (DAC bench, full scale within 1% of its typical
  ratio to the NBIAS current) at the slow and fast corners with 1.08 V and
  125 C, in the project's configuration.
- ``full_scale`` at tt, slow and fast, in the same configuration.
- ``function_passives``, ``full_scale_passives`` and ``settling_passives``
  at ``slow_bcs`` and ``fast_wcs``, each at -40 and 125 C, in the passives
  configuration, which CI also runs.

Results
-------

Block benches on the second circuit with the extracted front end, from
``make crossings CROSSING_BENCHES="load taps reference startup"``. The DAC
was still the switched ladder in this run. These benches see it only through
its full scale and its tail current.

=======================  =========  =========  ============  ============  ========  ========
row                      slow_cold  fast_cold  fast_hot_low  slow_hot_low  slow_bcs  fast_wcs
=======================  =========  =========  ============  ============  ========  ========
load_margin (>= 1.2)     1.553      1.553      1.569         1.562         1.555     1.566
reference (>= 60 deg)    71.42      66.17      76.51         79.32         69.36     77.85
startup (<= 20 us)       7.924      0.796      5.969         4.444         8.792     3.496
tap_high (<= 40 uA)      33.06      **40.50**  39.15         32.04         39.97     32.58
tap_low (<= 40 uA)       22.04      27.06      26.79         21.85         26.73     22.15
=======================  =========  =========  ============  ============  ========  ========

The DAC and settle benches on the steered ladder, one run each with
``signoff sim signoff/gemrail.toml dac --corner slow`` (or ``fast``), which
also runs the hot low-supply rows, ``signoff sim signoff/gemrail.toml settle
--corner slow --at temp=125 --at vdd=1.08`` (or ``fast``), and a scratch copy
of the configuration with a corner of ss devices, bcs passives, 1.08 V and
125 C. The settle figures at ff and at ss with bcs passives come from the
review of the steered DAC, on the 3 um leakage replica (``signoff sim
signoff/gemrail.toml settle --corner fast --at vdd=1.08``, and the
``settling_passives`` row). The DAC figures were taken with the 6 um replica.

==========================  ==========  ==========  ==============  =============  ============
case                        dnl (LSB)   inl (LSB)   full scale (%)  ladder input   settle (LSB)
==========================  ==========  ==========  ==============  =============  ============
ss, wcs, 1.08 V, 125 C      0.278       0.297       0.240           0.424 V        0.149
ff, bcs, 1.08 V, 125 C      0.314       0.315       0.311           0.446 V        0.089
ss, bcs, 1.08 V, 125 C      0.334       0.318       0.466           0.381 V        0.088
==========================  ==========  ==========  ==============  =============  ============

The convert bench in the passives configuration (``signoff run
signoff/gemrail_passives.toml`` on a clean clone of revision f7ca521) reads
1 and 0 LSB of untrimmed error with ss devices and bcs passives at -40 and
125 C, and 4 and 8 LSB with ff devices and wcs passives. The 8 LSB at ff,
wcs, 1.32 V, 125 C meets the function row (at most 8) with no margin.

Misses
------

- **Tap current at fast_cold.** ``taps.high_ua`` reads 40.50 uA in the
  over-range state (30 mV at code 511 and c = 31), and 39.97 uA at
  ``slow_bcs``. The first circuit gave 39.89 uA there. The 320 um2 pair of
  the second circuit takes more current beyond full scale. Over 40 mismatch
  samples of the first circuit (``make taps-samples``) 17 exceeded 40 uA. This
  stands open in ``signoff/pending`` as ``tap_margin``.
- The first circuit missed settling at ss, wcs, 1.08 V, 125 C (0.957 LSB)
  because the DAC tail left saturation, and its reference loop kept 56.90 deg
  at ``fast_cold`` before the compensation went to 4.5 pF. Both are mended.

Not run
-------

- ``make crossings`` in full on the final circuit: settle and dac at
  ``fast_cold``, ``slow_bcs`` and ``fast_wcs``, trim at every crossing, and
  offset, power and noise at any crossing.
