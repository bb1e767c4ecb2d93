# gemrail

gemrail is a 9-bit rail-current monitor IP for IHP SG13G2. It senses the IR drop
between two taps of an existing 100 um supply strap, with no shunt and no
instrumentation amplifier, and converts it into a code every 10 us at
39.0625 uV per LSB (20 mV / 512). A drop of 10 mV reads 256.

Each tap feeds the source of a common-gate lv PMOS through a 1 kohm rppd
resistor Rs. A MOSFET-only R-2R current DAC sinks Idac from the high-side source
node SH, and a successive-approximation search moves Idac until both branches
carry the same current. Then Vdrop = Idac x Rs, whatever the PMOS law, and the
gain is a resistor ratio, because the DAC reference is 0.4 V forced across 40
copies of Rs.

```
TAPH --Rs--+ SH ----------------------------+ SL --Rs-- TAPL
           |  gr_frontend (CG pair, diode   |
           |  + cross-coupled NMOS load)    |
           +-- gr_dac (sinks Idac at SH)    |
           +---------- gr_trim (steers 32 units between SH and SL)
                        OUTP/OUTN --> gr_preamp --> gr_latch --> CMP
VREF --> gr_bias (OTA, replica Rrep, start-up, mirrors) --> VB, NBIAS, PBIAS
CLK, RST_N, T_IN[4:0] --> gr_sar (SystemVerilog) --> DAC[8:0], T[4:0], LATCH, CODE[8:0], DONE
```

## Results

Every locked row of the specification, with the worst figure over its corners
from `signoff run signoff/gemrail.toml` inside `.ci/run` on a clean clone of
this revision (verdict SIGNOFF OPEN, CI wall time 938 s on 8 cores). All
figures are schematic figures: no block is drawn yet.

| row | figure | worst | limit | status | source |
|---|---|---|---|---|---|
| function_tt | convert.error_lsb | 1 LSB (tt) | at most 4 | met | schematic |
| function | convert.error_lsb | 2 LSB (fast) | at most 8 | met | schematic |
| code_10mv | trim.error_lsb | 0.995 LSB (fast) | at most 2 | met | schematic |
| offset | offset.offset_mv | -3.13 mV (slow, 3 sigma of 40) | within 4 | met | schematic |
| conversion | convert.clocks_per_conversion | 80 | at most 80 | met | schematic |
| settling | settle.error_lsb | 0.41 LSB (tt) | at most 0.5 | met | schematic |
| load_margin | load.gm_ratio | 1.81 (slow) | at least 1.2 | met | schematic |
| tap_high | taps.high_ua | 38.1 uA (fast) | at most 40 | met | schematic |
| tap_low | taps.low_ua | 27.2 uA (fast) | at most 40 | met | schematic |
| dnl | model.dnl_lsb | no bench yet | at most 1 | pending | model |
| inl | model.inl_lsb | no bench yet | at most 1.5 | pending | model |
| power | power.total_uw | no value (the run stops near 7 us) | at most 150 | pending | schematic |
| noise (stretch) | noise.input_lsb_rms | 1.62 LSB rms (fast) | at most 0.6 | pending | schematic, .noise estimate |
| drift (stretch) | drift.error_lsb | no bench yet | at most 4 | pending | model |
| reference_stability | reference.phase_margin_deg | 71.4 deg (slow) | at least 60 | met | schematic |
| startup | startup.settle_us | 7.75 us (slow) | at most 20 | met | schematic |
| model_agreement | agreement.error_lsb | no bench yet | at most 2 | pending | model |
| logic_bench | logic.failures | no bench yet | 0 | pending | RTL |
| logic_reset | logic.unknown_outputs | no bench yet | 0 | pending | RTL |
| logic_routing, logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast | flow.* | no flow script yet | 0 violations, slack at least 0 | pending | flow |

`signoff/pending` gives the reason for each pending row and lists the parts
not built yet: the model, the logic bench and flow, the layouts of the front
end and the DAC, the planted faults and the runs at the corner crossings.
The crossing runs made outside CI are in the Corner crossings note under
`doc/`. The DAC loses its tail headroom at ss, wcs, 1.08 V, 125 C, which
stays open.

![Whole circuit at tt](doc/convert_tt.png)

The plot shows the DAC trial code and the preamplifier output over the three
conversions of the convert bench at tt (schematic), in the CI run of the
results table. It was made by `scripts/plot_convert.py` from that run's
`frame.dat`.

## Use

Two commands on a fresh machine, from a clone:

| command | what it does |
|---|---|
| `make convert` | builds the logic and the layouts and converts 2.5, 17.5 and 10.0 mV on the whole circuit at typical; prints the codes |
| `make test` | builds everything, runs the short tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the tests need and calls `make test`. One bench at one
corner runs with `signoff sim signoff/gemrail.toml BENCH --corner tt`.

| configuration | kind | what it holds |
|---|---|---|
| `signoff/gemrail.toml` | models | every locked row of the converter, the DAC full scale and the hot low-supply crossings, on the extracted front end and DAC with the other blocks as schematics |
| `signoff/gemrail_passives.toml` | models | the function, DAC full-scale and settling rows with ss devices against bcs passives and ff against wcs |
| `signoff/gemrail_frontend.toml` | analog | DRC, LVS and extraction of the drawn front end, its locked load-margin row and two planted faults |
| `signoff/gemrail_dac.toml` | analog | DRC, LVS and extraction of the drawn DAC and its locked DNL row |

Runs outside CI, with results recorded in the notes under `doc/`:

| command | what it does |
|---|---|
| `make crossings` | every block's shortest bench plus convert and trim at six crossings of the ranges |
| `make taps-samples` | the taps bench over 40 mismatch samples at ff, bcs, 1.32 V, -40 C |
| `make dac-samples` | the DAC bench over 40 mismatch samples at slow |

The project needs the `signoff` command of this machine. It runs every bench at
the corners of the specification, compares each figure with its locked limit
and ends with one verdict line. Only `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a
sign-off.

Other tools used as they lie on the machine: ngspice 45 with d_cosim, Icarus
Verilog, Yosys with read_slang, Magic, KLayout with its Python module, netgen
(through `signoff`), and the IHP SG13G2 kit under `$PDK_ROOT`. pytest comes
from the distribution's `python3-pytest` package.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `gr_analog` wires them |
| `layout/` | Magic scripts of the drawn blocks (`gr_frontend`, `gr_dac`) |
| `rtl/` | `gr_sar.sv`, the conversion frame and trim register |
| `benches/` | ngspice decks, the strap and logic frames they include, the trim and power command benches |
| `gemrail/` | code measurement, host trim procedure, ngspice session |
| `scripts/` | synthesis of the logic to kit cells, the rppd marker layers, layout and conversion plots, the crossings table |
| `signoff/` | configurations, locked limits, pending rows |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tests/` | short tests; `tests/cases/faults/` holds the planted faults |
| `doc/` | design review table, design notes, corner crossings, plots |

## Layouts

### Front end

The front end is drawn by `layout/gr_frontend.tcl` from the kit's device
generators in one 132 um x 55.5 um cell (7,326 um2). Each pair device is split
into two halves of eight 10 um fingers placed crosswise, each half in its own
n-well tied to its source, with dummy fingers at both ends. The loads are two
rows of ten 0.8 um x 10 um fingers with dummies, whose x centroids lie on the
centre line. The two Rs sit in one rppd row between dummies, and a MIM
capacitor stands on each side of the pair. `scripts/mark_rppd.py` adds the pSD
and EXTBlock layers that Magic leaves out over the resistor bodies. Magic
extracts 398 fF of wiring (100 fF at OUTP, 95 fF at OUTN), and every
whole-circuit row runs on that extracted netlist.

![Front-end layout](doc/gr_frontend_layout.png)

The picture is made by `python3 scripts/layout_png.py
build/layout/gr_frontend.gds doc/gr_frontend_layout.png` from the built GDS.

### DAC

The DAC is drawn by `layout/gr_dac.tcl` in one cell of about 496 um x 162 um
(80,196 um2). The ladder fills ten rows at a 15 um pitch, every device its own
generator cell of 7.95 um x 9.45 um fingers with a shorted dummy finger at
each end and a guard ring. Bits 8 and 7 share the first three rows, bits 6 to
1 take a row each and the termination and bit 0 the last. The steering
switches stand in a column beside the ladder, the drivers further out, and
the tail and leakage mirror below the bit 8 end. The bit 8 and bit 7 arrays
are not yet interleaved about a common centre, and the ladder rings reach VSS
through the substrate only (both in `signoff/pending`). All device sizes are
parameters at the top of the script.

![DAC layout](doc/gr_dac_layout.png)

The picture is made by `python3 scripts/layout_png.py build/layout/gr_dac.gds
doc/gr_dac_layout.png` from the built GDS.

## Conversion frame and trim

The frame has 80 clocks of 125 ns. The MSB trial is set on the edge that ends
the previous conversion and has 15 clocks to settle, and each lower bit has 7.
LATCH is high for the last clock of each slot. `gr_sar` registers T_IN[4:0] on
the edge that starts a conversion and on the first clock after reset, so a pin
change acts one conversion later. The host therefore discards the first result
after every change of the trim pins.

| step | host action |
|---|---|
| 1 | set c = 8 and convert 5.00 mV |
| 2 | set c = 8 + round((code LSB - 5.00 mV) / 0.32 mV), clamped to 0..31 |
| 3 | convert 5.00 mV again; accept within 5 LSB of 128, else correct c once more |
| 4 | convert 2.5 and 17.5 mV (codes c1, c2), then report 64 + (code - c1) 384 / (c2 - c1) |

`gemrail/trim.py` holds this procedure. The trim bench runs it on the whole
circuit in one transient, pausing ngspice between conversions.

## Simulation time

One whole conversion of the whole circuit (2.5 mV, logic in d_cosim, gear)
took 37 s of CPU at reltol 1e-4 and 62 s at reltol 1e-5, on one thread of this
machine, and both gave code 64. The benches run at reltol 1e-4. A convert run
(three conversions) takes about 110 s a corner, a trim run (six conversions)
about 4 minutes, and the 40-sample offset run about 5 minutes on eight cores.
