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
| `make convert` | builds the logic and converts 2.5, 17.5 and 10.0 mV on the whole circuit at typical; prints the codes |
| `make test` | builds everything, runs the short tests, then `signoff run signoff/gemrail.toml` |

`.ci/run` installs what the tests need and calls `make test`. One bench at one
corner runs with `signoff sim signoff/gemrail.toml BENCH --corner tt`; the DAC
bench (`dac`, full scale, gain error, DNL and INL over all 512 codes) runs only
this way, because no locked row reads it yet.

The project needs the `signoff` command of this machine. It runs every bench at
the corners of the specification, compares each figure with its locked limit
and ends with one verdict line. Only `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a
sign-off.

Other tools used as they lie on the machine: ngspice 45 with d_cosim, Icarus
Verilog, Yosys with read_slang, and the IHP SG13G2 kit under `$PDK_ROOT`. pytest
comes from PyPI.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `gr_analog` wires them |
| `rtl/` | `gr_sar.sv`, the conversion frame and trim register |
| `benches/` | ngspice decks, the strap and logic frames they include, the trim command bench |
| `gemrail/` | code measurement, host trim procedure, ngspice session |
| `scripts/` | synthesis of the logic to kit cells for the power bench |
| `signoff/` | configuration, locked limits, pending rows |
| `doc/` | design review table, design notes, corner crossings, plots |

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
