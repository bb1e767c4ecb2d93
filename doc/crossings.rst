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
the resistor and MIM corners. ``make -j 3 crossings`` runs the short bench of
every block (load, settle, taps, reference, startup, dac, noise) at every
crossing, and the convert and trim benches at the two hot low-supply
crossings. Each simulation runs on one thread in its own folder under
``build/crossings/``, and the target writes ``build/crossings/table.md``. The
variables ``CROSSING_CORNERS``, ``CROSSING_BENCHES``, ``HOT_LOW_CORNERS`` and
``HOT_LOW_BENCHES`` narrow a run, and a run whose log exists is not repeated.

Rows that CI holds
------------------

- ``function_hot_low`` (convert bench, at most 8 LSB) and
  ``full_scale_hot_low`` (DAC bench, full scale within 1% of 2 x 511/512 of
  VREF over the replica string) at the slow and fast corners with 1.08 V and
  125 C, in the project's configuration.
- ``full_scale`` at tt, slow and fast, in the same configuration.
- ``function_passives``, ``full_scale_passives`` and ``settling_passives``
  at ``slow_bcs`` and ``fast_wcs``, each at -40 and 125 C, in the passives
  configuration, which CI also runs.

Results
-------

All figures below come from one ``make -j 3 crossings`` on the circuit with
the trim on the pair gates (units on VB, replica gate at the mean pair gate),
the common-centroid DAC array and both blocks extracted (fingers merged),
followed by ``make taps-samples``.

=======================  =========  =========  ============  ============  ========  ========
row                      slow_cold  fast_cold  fast_hot_low  slow_hot_low  slow_bcs  fast_wcs
=======================  =========  =========  ============  ============  ========  ========
load_margin (>= 1.2)     1.553      1.553      1.569         1.562         1.555     1.566
settling (<= 0.5 LSB)    0.034      0.011      0.080         0.227         0.008     0.221
tap_high (<= 40 uA)      30.10      36.91      34.97         28.62         36.28     29.17
tap_low (<= 40 uA)       18.69      23.05      22.25         18.07         22.60     18.47
reference (>= 60 deg)    71.36      66.14      76.48         79.32         69.31     77.82
startup (<= 20 us)       8.057      0.569      6.181         4.444         8.918     3.922
full_scale (<= 1%)       0.237      0.127      0.395         0.215         0.296     0.769
dac dnl_lsb              0.252      0.105      0.356         0.324         0.175     0.353
dac inl_lsb              0.256      0.200      0.337         0.319         0.230     0.385
noise, stretch (0.6)     0.637      0.646      0.890         0.883         0.662     0.869
=======================  =========  =========  ============  ============  ========  ========

At the two hot low-supply crossings the convert bench reads 64, 446 and 255
(``fast_hot_low``) and 63, 446 and 255 (``slow_hot_low``) for 2.5, 17.5 and
10.0 mV, 2 LSB untrimmed with 80 clocks a conversion. The trim bench finds
c = 16 at both and reads 10 mV with 0 and 0.501 LSB of error.

The taps bench over 40 mismatch samples at ``fast_cold`` (``make
taps-samples``) reads TAPH from 35.71 to 37.78 uA in its worst state, over
range at c = 0 (sigma 0.44 uA), so every sample keeps at least 2.2 uA of
margin. TAPL reads 22.19 to 23.80 uA at c = 31.

The convert bench in the passives configuration reads ``slow_bcs`` and
``fast_wcs`` at -40 and 125 C in CI (``function_passives``). In the CI run of
revision 733b87d it gave 1, 0, 4 and 8 LSB of untrimmed error. The last,
``fast_wcs`` at 125 C (codes 62, 440 and 252), met the 8 LSB limit with no
margin. The full_scale figures in the table above were then taken against
the DAC's own typical ratio to the NBIAS current, which hid the reference's
share. Against the replica string the full scale was 1.75% high there, from
the start-up kicker's leakage and the NBIAS diode's top (design notes,
Reference and full scale). With both mended the passives crossings read 2, 4,
2 and 4 LSB, and the full scale is within 0.87% at every row's condition.

Misses
------

- The noise estimate misses the stretch row at every crossing, most at 125 C
  (0.89 LSB rms at ``fast_hot_low``), where the pair's thermal noise and the
  front-end bandwidth both rise. It is a stretch row and stays in
  ``signoff/pending``.
- Earlier circuits missed here and were mended: the first circuit's settling
  at ss, wcs, 1.08 V, 125 C (0.957 LSB, DAC tail out of saturation), its
  reference loop at ``fast_cold`` (56.90 deg before the compensation went to
  4.5 pF), and TAPH at ``fast_cold`` (40.50 uA in the over-range state while
  the trim current came from the high tap).

Not run
-------

- The 40-sample offset run, the power bench and the whole trim at the cold
  crossings and with mixed passives. The offset and power rows are held at
  the corners the specification names for them.
