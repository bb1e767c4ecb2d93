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
copies of Rs. The 5-bit offset trim steers a current between two Rs units that
feed the pair gates from VB, so it offsets the gates and draws nothing from
TAPH.

```
TAPH --Rs--+ SH ----------------------------+ SL --Rs-- TAPL
           |  gr_frontend (CG pair, diode   |
           |  + cross-coupled NMOS load)    |
           +-- gr_dac (sinks Idac at SH)    |
           |  gates GH, GL                  |
           |  gr_trim (VB --Rs--> GH, VB --Rs--> GL, steers 32 units between them)
                        OUTP/OUTN --> gr_preamp --> gr_latch --> CMP
VREF --> gr_bias (OTA, replica Rrep, start-up, mirrors) --> VB, NBIAS, PBIAS
CLK, RST_N, T_IN[4:0] --> gr_sar (SystemVerilog) --> DAC[8:0], T[4:0], LATCH, CODE[8:0], DONE
```

| block | ports |
|---|---|
| `gr_frontend` | TAPH TAPL SH SL GH GL OUTP OUTN VSS |
| `gr_dac` | OUT DUMP D8 to D0 NBIAS VDD VSS (OUT on SH, DUMP on VDD) |
| `gr_trim` | VB GH GL T4 to T0 NBIAS VDD VSS |
| `gr_bias` | VREF TAPL VB NBIAS PBIAS VDD VSS |
| `gr_preamp` | INP INN OUTP OUTN PBIAS VDD VSS |
| `gr_latch` | INP INN LATCH CMP VDD VSS |

## Results

The figures come from the `.ci/run` started on a clean clone of revision
9c869c2 with an empty HOME. When this table was written, the run's
`signoff/gemrail.toml` ended in SIGNOFF OPEN, with every open row on the
pending list. The two analog configurations and the passives configuration
ended in SIGNOFF PASS, and the whole run took 3,983 s on 8 cores, over the 30
minute aim. The analog configurations were also run with `signoff run` on a clean
clone of revision f7ca521, with the same verdicts. Each figure is the worst over the row's corners. "Extracted"
means the front end and the DAC were simulated from their layouts, with the
other blocks as schematics.

| row | figure | worst | limit | status | source |
|---|---|---|---|---|---|
| function_tt | convert.error_lsb | 3 LSB (tt: 63, 445, 254) | at most 4 | met | extracted |
| function | convert.error_lsb | 5 LSB (fast: 63, 443, 253) | at most 8 | met | extracted |
| function_hot_low | convert.error_lsb | 2 LSB (ss and ff, 1.08 V, 125 C) | at most 8 | met | extracted |
| code_10mv | trim.error_lsb | 0.000 LSB (tt, slow, fast) | at most 2 | met | extracted |
| offset | offset.offset_mv | mean 0.008 mV, sigma 0.362 mV, so 3 sigma within 1.09 mV (slow, 40 samples) | within 4 | met | extracted |
| conversion | convert.clocks_per_conversion | 80 | at most 80 | met | extracted |
| settling | settle.error_lsb | 0.092 LSB (fast) | at most 0.5 | met | extracted |
| load_margin | load.gm_ratio | 1.553 (slow) | at least 1.2 | met | extracted |
| tap_high | taps.high_ua | 39.31 uA (fast, over-range at 30 mV) | at most 40 | met | extracted |
| tap_low | taps.low_ua | 26.86 uA (fast) | at most 40 | met | extracted |
| full_scale | dac.full_scale_error_pct | 0.27% (fast) | at most 1 | met | extracted |
| full_scale_hot_low | dac.full_scale_error_pct | 0.39% (ff, 1.08 V, 125 C) | at most 1 | met | extracted |
| dnl | model.dnl_lsb | no model yet; the DAC alone gives 0.891 LSB over 40 samples at slow (`make dac-samples`, schematic) | at most 1 | pending | model |
| inl | model.inl_lsb | no model yet; the DAC alone gives 0.729 LSB over 40 samples at slow (`make dac-samples`, schematic) | at most 1.5 | pending | model |
| power | power.total_uw | no figure: the kit-cell logic run stopped at 7.69 us on a clock edge; the analog part with the logic in d_cosim gave 107.13 uW | at most 150 | pending | extracted and kit cells |
| noise (stretch) | noise.input_lsb_rms | 0.854 LSB rms (fast), 0.711 (tt), 0.605 (slow) | at most 0.6 | pending | extracted, .noise estimate |
| drift (stretch) | drift.error_lsb | no model yet | at most 4 | pending | model |
| reference_stability | reference.phase_margin_deg | 71.4 deg (slow) | at least 60 | met | schematic |
| startup | startup.settle_us | 7.92 us (slow) | at most 20 | met | extracted |
| model_agreement | agreement.error_lsb | no model yet | at most 2 | pending | model |
| logic_bench, logic_reset | logic.* | no bench yet | 0 | pending | RTL |
| logic_routing, logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast | flow.* | no flow script yet | 0 violations, slack at least 0 | pending | flow |
| load_margin of the drawn front end | load.gm_ratio | 1.553 (slow) | at least 1.2 | met, SIGNOFF PASS with DRC, LVS and both faults caught | extracted |
| dnl of the drawn DAC | dac.dnl_lsb | 0.355 LSB (fast) | at most 1 | met, SIGNOFF PASS with DRC and LVS | extracted |

`signoff/pending` gives the reason for each open row, and it lists the parts
not built yet: the model, the logic bench and flow, the common-centroid
placement of the DAC's bit 8 and bit 7 arrays, the tap margin at ff, bcs,
1.32 V, -40 C, and the full crossing run. The crossing runs made outside CI
are in the corner crossings note under `doc/`.

![Whole circuit at tt](doc/convert_tt.png)

The plot shows the DAC trial code and the preamplifier output over the three
conversions of the convert bench at tt. It was made by
`scripts/plot_convert.py` from the `frame.dat` of the CI run of the first
circuit (schematic, before the changes above), and it is not redrawn yet.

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
| `make taps-sweep`, `make taps-sweep-samples` | tap currents at code 511 over drops of 0 to 40 mV at the corners and at ff, bcs, 1.32 V, -40 C, and the input at which TAPH reaches 40 uA |
| `make power-blocks`, `make sheet-noise`, `make model-plots` | power by block, noise by block and the model's transfer and linearity, with their plots for the datasheet |
| `make results-table` | the results table of the datasheet and of this page, from a finished signoff run |

The project needs the `signoff` command of this machine. It runs every bench at
the corners of the specification, compares each figure with its locked limit
and ends with one verdict line. Only `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a
sign-off.

Other tools used as they lie on the machine: ngspice 45 with d_cosim, Icarus
Verilog, Yosys with read_slang, Magic, KLayout with its Python module, netgen
(through `signoff`), OpenROAD with its stock flow, and the IHP SG13G2 kit under
`$PDK_ROOT`. pytest and docutils come from the distribution's `python3-pytest`
and `python3-docutils` packages. The plot scripts, which CI does not run, need
`python3-matplotlib`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `gr_analog` wires them |
| `layout/` | Magic scripts of the drawn blocks (`gr_frontend`, `gr_dac`) |
| `rtl/` | `gr_sar.sv`, the conversion frame and trim register |
| `tb/` | the self-checking logic bench and the reset test |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `gr_sar` |
| `benches/` | ngspice decks, the strap and logic frames they include, and the command benches (offset, trim, power, model, agreement, drift, logic, flow) |
| `gemrail/` | behavioural model, host trim procedure, figures of the decks, ngspice session |
| `scripts/` | synthesis of the logic to kit cells, the rppd marker layers, netlist merging, plots, the crossings and results tables, the signoff runner of `make signoff` |
| `signoff/` | configurations, locked limits, pending rows |
| `crossings/` | the configuration of the crossing corners, run outside CI |
| `tests/` | short tests; `tests/cases/faults/` holds the planted faults |
| `doc/` | datasheet, design review table, design notes, corner crossings, plots |

## Layouts

### Front end

The front end is drawn by `layout/gr_frontend.tcl` from the kit's device
generators in one 132 um x 55.5 um cell (7,326 um2). Each pair device is split
into two halves of eight 10 um fingers placed crosswise, each half in its own
n-well tied to its source, with dummy fingers at both ends. The loads are two
rows of ten 0.8 um x 10 um fingers with dummies, whose x centroids lie on the
centre line. The two Rs sit in one rppd row between dummies, and a MIM
capacitor stands on each side of the pair. The gates of the two pair devices
run on their own lines, GH and GL, because the offset trim acts on the gates. `scripts/mark_rppd.py` adds the pSD
and EXTBlock layers that Magic leaves out over the resistor bodies. Magic
extracts 408 fF of wiring, and every whole-circuit row runs on that extracted
netlist.

![Front-end layout](doc/gr_frontend_layout.png)

The picture is made by `python3 scripts/layout_png.py
build/layout/gr_frontend.gds doc/gr_frontend_layout.png` from the built GDS.

### DAC

The DAC is drawn by `layout/gr_dac.tcl` in one cell of 573 um x 192 um
(109,967 um2). Every ladder device is its own generator cell of 7.95 um x
9.45 um fingers with a shorted dummy finger at each end and a guard ring. The
bit 8 and bit 7 elements share one 3 x 7 array about a common centre. Each bit
8 element takes pairs of slots mirrored through the centre and each bit 7
element three slots whose positions add up to the centre, so the centroid of
every element lies on the array centre. A ring of 24 dummy devices surrounds
the array. Bits 6 to 1 take a row each and the termination and bit 0 the last,
at a 15 um pitch. Every ring is tied to VSS in metal. The steering switches
stand in a column beside the ladder, the drivers further out, and the tail and
leakage mirror below the bit 8 end. All device sizes are parameters at the top
of the script, and both layout scripts take their shared geometry procedures
from `layout/geometry.tcl`.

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

On the first circuit, one whole conversion of the whole circuit (2.5 mV,
logic in d_cosim, gear) took 37 s of CPU at reltol 1e-4 and 62 s at reltol
1e-5, on one thread of this machine, and both gave code 64. The benches run at
reltol 1e-4. With the extracted front end and DAC a conversion takes about
100 s, a convert run (three conversions) about 340 s a corner and a trim run
(six conversions) about 10 minutes. Nearly all of it is spent in the PSP
model's evaluation.

signoff starts the rows in the order of the locked limits, so the power bench
starts only after the 40 offset samples and the 40 model samples. Three
changes keep CI near its 30-minute aim:

- The offset bench decides the trial at code 256 from rest, in place of a
  whole conversion (about 35 s a sample against 120 s). Run with `signoff
  sim` on revision 33de525, it reads -0.043 mV at tt, and 0.395, 0.084 and
  -0.203 mV for the first three samples at slow. The conversions of the CI
  run of revision 3aff8c5 read code 254 (-0.078 mV) at tt, and 0.391, 0.078
  and -0.195 mV for the same samples.
- The power bench's kit-cell logic run breaks each clock, reset and CMP ramp
  into two pieces in place of ten.
- `make signoff` runs the four configurations at once, the converter's first
  and the others at a lower priority, so that they take the cores it leaves
  idle.
