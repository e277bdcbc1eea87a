# bunzcd

bunzcd is a trimmed zero-current detector hard macro in SKY130 for the synchronous switches of a wind harvester's DCM buck-boost converter. It senses the millivolt drop across the conducting switch with a common-gate stage, so the sensed voltage may lie below ground, and raises `zc` when the inductor current has reversed. A 5-bit current-steering DAC trims the threshold once in production test, after which it must hold within ±4 mV from −40 to 85 °C and 1.62 to 1.98 V.

```
  sw ──[T-switch]──[TG]──xs─┐   frontend                     gain2
swgnd ─[replica, always on]─xr─┤  cgstage: M1, M2, loads  ──d1──► PMOS pair ──► inverters ──► zc
                            │  trimdac: 31 + 13 + 10     ──dr──►
  blank ──► blanking
trim[4:0] ─────────────────────► trimdac
     en ──► bias (beta multiplier on res_high_po) ──► pbias
```

## State of the design

No block is designed yet. The repository holds the sign-off configuration with the locked limits, the CI entry point and the list of open items. Every row of the specification and every cell, bench, model, layout and fault not yet built is listed in `signoff/pending`, which CI prints.

## Results

No figure has been measured yet. The last `signoff run signoff/bunzcd.toml` ended SIGNOFF OPEN, because every row is open.

| Row | Corner | Figure | Source | Run |
|---|---|---|---|---|
| every row | all | not measured | none | no bench exists yet |

## Commands

| Command | Does |
|---|---|
| `make` | builds what exists (nothing yet) |
| `make test` | runs `signoff run` on every configuration in `signoff/` |

`signoff` is a tool the project needs, installed on the project's machines. Its last line gives the verdict, and only SIGNOFF PASS is signed off. CI (`.ci/run`) fails on SIGNOFF FAIL and passes on SIGNOFF OPEN, which means that everything that fails is on the pending list.
