# bunzcd

bunzcd is a trimmed zero-current detector hard macro in SKY130 for the synchronous switches of a wind harvester's DCM buck-boost converter. It senses the millivolt drop across the conducting switch with a common-gate stage, so the sensed voltage may lie below ground, and raises `zc` when the inductor current has reversed. A 5-bit current-steering DAC trims the threshold once in production test, after which it must hold within ±4 mV from −40 to 85 °C and 1.62 to 1.98 V.

```
  sw ──[T-switch]──[TG]──xs─┐   frontend                     gain2
swgnd ─[replica, always on]─xr─┤  cgstage: M1, M2, loads  ──d1──► PMOS pair ──► inverters ──► zc
                            │  trimdac: 31 + 13 + 10     ──dr──►  (d1 − dr)     blank hold
  blank ──► blanking: opens, clamps xs to xr, parks the stage
trim[4:0] ─────────────────────► trimdac
     en ──► bias (beta multiplier on res_high_po, start-up) ──► pbias
```

## Results

All figures come from the schematic (xschem netlists with junction areas and estimated wire loads) in ngspice 45, from `signoff sim signoff/bunzcd.toml BENCH --corner C` runs of 2026-12-22, and the whole `signoff run signoff/bunzcd.toml` that `.ci/run` makes gave the same worst figures (SIGNOFF OPEN, 9 minutes on 8 cores). Each figure is the worst over the runs that its row makes at that corner: four temperature and supply points for `threshold_trimmed`, 30 mismatch samples where the row asks for them. Nothing has been drawn or extracted yet.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| threshold_trimmed (−40/85 °C, 1.62/1.98 V) | ±4 mV | 0.83 mV | 0.75 mV | 0.70 mV |
| threshold_trimmed_mismatch (30 samples) | ±4 mV | 0.87 mV | 0.89 mV | 0.95 mV |
| trim_range_covers (30 samples) | ≥ 0 mV | 11.0 mV | 11.3 mV | 11.7 mV |
| ramp_delay | ≤ 100 ns | 47.6 ns | 55.7 ns | 40.9 ns |
| blank_recovery | ≤ 150 ns | 44.6 ns | 61.9 ns | 35.8 ns |
| blanking_false_flag (own row) | 0 ns | 0 ns | 0 ns | 0 ns |
| supply_current | ≤ 12 µA at tt | 8.09 µA | | |
| bias_startup | ≤ 10 µs | 2.23 µs | 3.49 µs | 1.79 µs |
| function_typical, function_corners | 4 of 4 cycles | 4 | 4 | 4 |
| sar_matches_sweep (30 samples) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB |

Figures that the design review asks the benches to show, from the same runs:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| untrimmed threshold σ over 30 samples | 0.85 mV | 0.85 mV | 0.84 mV |
| smallest and largest trim step | 0.73 to 1.46 LSB | 0.71 to 1.49 LSB | 0.74 to 1.42 LSB |
| stage 1 gain at the trimmed code | 22.4 | 23.1 | 22.7 |
| largest voltage across a blanking device (blanking bench) | 1.89 V | 1.63 V | 2.12 V |
| `sw` range seen by the function bench | −0.69 to 2.36 V | −0.69 to 2.41 V | −0.64 to 2.34 V |
| reverse charge per cycle at code 01101 (function bench) | 2.4 pC | 11.2 pC | 0.7 pC |

The rows of the model, the trim logic's own bench, reset test and flow, the drawn frontend and the stretch ripple row have no bench yet. They are listed, with every other open item, in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Holds |
|---|---|
| `xschem/` | the leaf cells `bias`, `cgstage`, `trimdac`, `blanking`, `gain2` and the `frontend` above cgstage and trimdac |
| `spice/` | `bunzcd.spice`, the hand-written top |
| `benches/` | decks, command benches, the shared power stage and `measure.py` |
| `rtl/` | `trim_sar.sv`, the production trim search |
| `signoff/` | `bunzcd.toml`, the locked limits' copy and `pending` |
| `tests/` | pytest tests of the measurement code, their inputs and the planted faults |
| `doc/` | `design_review.rst` and `failures.md` |

## Commands

| Command | Does |
|---|---|
| `make` | netlists the schematics into `build/` and runs the function bench at typical |
| `make test` | runs the pytest tests and `signoff run` on every configuration in `signoff/` |

The benches need ngspice 45, xschem, Icarus Verilog (for the trim search through d_cosim) and the SKY130 kit in `$PDK_ROOT`. `signoff` is a tool the project needs, installed on the project's machines. Its last line gives the verdict, and only SIGNOFF PASS is signed off. CI (`.ci/run`) fails on SIGNOFF FAIL and passes on SIGNOFF OPEN, which means that everything that fails is on the pending list.
