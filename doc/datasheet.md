# bunzcd datasheet

bunzcd is a zero-current detector hard macro in SKY130 for the synchronous switches of a discontinuous buck-boost converter. It senses the millivolt drop across the conducting low-side switch through Kelvin lines and raises `zc` when the drop, and so the inductor current, has reversed. The input is a common-gate stage, so the sensed voltage may lie below ground. A 5-bit current-steering DAC in one branch of that stage trims the threshold once in production test, by a successive approximation that the chip's own logic runs while the tester shorts the input. After trim the threshold holds within ±4 mV from −40 to 85 °C and from 1.62 to 1.98 V. While the switch is off, `blank` isolates the input, parks the stage on the forward side and holds `zc` low.

```
  sw ──[pass]──[T-switch]──[TG]──xs─┐   frontend (drawn)            gain2
swgnd ─[pass]──[replica, always on]─xr─┤  cgstage: M1, M2, loads  ──d1──► PMOS pair ──► inverters ──► zc
         mid (vdd/2) gates both passes  │  trimdac: 31 + 13 + 10     ──dr──►  (d1 − dr)     blank hold
  blank ──► blanking: opens, clamps xs to xr, parks the stage   (a cascode per DAC group on dr)
trim[4:0] ─────────────────────► trimdac
     en ──► bias (beta multiplier on res_high_po, start-up) ──► pbias
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | detector supply, 1.62 to 1.98 V |
| vss | ground | detector ground, joined to `swgnd` at the switch |
| sw | analog in | Kelvin sense of the low-side switch's drain |
| swgnd | analog in | Kelvin sense of the switch's source |
| en | digital in | 1 starts the bias and enables the detector; 0 leaves only the protective divider's current and holds `zc` low |
| blank | digital in | 1 isolates the input, parks the stage on the forward side and holds `zc` low |
| trim[4:0] | digital in | trim code from the chip's trim register; raising it lowers the threshold, and 01101 gives zero with no mismatch |
| zc | digital out | 1 when vsense = v(sw) − v(swgnd) lies above the threshold (reverse current) |

## Operating conditions

| Condition | Min | Max | Unit |
|---|---|---|---|
| supply `vdd` | 1.62 | 1.98 | V |
| temperature | −40 | 85 | °C |
| vsense while sensing (`blank` = 0) | −100 | 100 | mV |
| `sw` while blanked or disabled (body diodes) | −0.7 | vin + 0.7 | V |
| `swgnd` | −0.1 | 0.1 | V |
| `blank` high after `en` rises (wake-up time) | 8 | | µs |
| `blank` fall after the rising edge at the low-side driver's input | 1 | | ns |
| load on `zc` | | one kit inverter and 20 fF | |

Over the whole `sw` range no gate of the detector sees more than the supply plus 0.1 V from another terminal of its device, with `en` high or low, because the pass devices at `sw` and `swgnd` have their gates at `mid`, half the supply. `blank` must rise before the power switch turns off and fall only once the switch is driven on. A release 0.35 ns after the driver's input still held the gate bound at ss_cold in sweeps of the schematic, so the 1 ns condition has margin. The wake-up time covers the start of the reference: ss_cold needs 4 µs, and the condition is twice that.

## Electrical characteristics

Figures come from the whole `signoff run` that `.ci/run` made on a clean clone of fe5242f on 2026-12-23 (SIGNOFF PASS on both configurations), at tt (27 °C, 1.8 V), ss_cold (ss, −40 °C, 1.62 V) and ff_hot (ff, 85 °C, 1.98 V), and from 30 fixed-seed mismatch samples at each corner where a row asks for them. "Extracted" marks the frontend (cgstage and trimdac) simulated from its Magic extraction, capacitance only, with bias, blanking and gain2 as schematics with junction areas and estimated wire loads. Min and max are taken over every corner and sample that the row runs, and typical is tt without mismatch, where the row has such a run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| threshold after trim | trimmed at 27 °C and 1.8 V, then −40 and 85 °C at 1.62 and 1.98 V, three corners | 0.02 | 0.02 to 0.73 | 0.79 | mV | extracted |
| threshold after trim, mismatch | 30 samples at each corner | 0.01 | | 0.97 | mV | extracted |
| threshold before trim, σ | code 01101, 30 samples at each corner | 0.74 | | 0.74 | mV | extracted |
| margin of the trim range over the untrimmed threshold | 30 samples at each corner | 10.8 | | 13.6 | mV | extracted |
| trim step | codes 0 to 31, at each corner | 0.72 | | 1.48 | LSB | extracted |
| flag delay | drop rising at 20 mV/µs through the trimmed threshold | 52.8 | 59.8 | 71.7 | ns | extracted |
| blank recovery | release with 5 mV of overdrive after 2 µs at the supply | 44.1 | 54.2 | 73.3 | ns | extracted |
| false flag after release | 1 and 5 mV below the threshold, and the earliest release | | 0 | 0 | ns | extracted |
| supply current, enabled | sensing, blanked, flag low and high | | 8.21 | 12 (limit) | µA | extracted |
| supply current, disabled | `en` = 0 | | 0.12 | | µA | extracted |
| reference start-up | `en` rising, and `vdd` ramped over 100 µs | 1.79 | 2.23 | 3.49 | µs | schematic (bias) |
| stage 1 gain | code 01101 | 23.3 | 23.3 | 23.7 | | extracted |
| threshold shift under 50 mV, 1 MHz ripple on `vdd` | eight phases | | 0.055 | 0.218 | mV | extracted |
| trim search against the full sweep | 30 samples at each corner | | 0 | 0 | LSB | extracted |

The flag delay falls as the drop steepens, because stage 1 lags a ramp by a time constant and stage 2 integrates the rest:

![Flag delay against the slope of the drop](delay.png)

The plot comes from `make datasheet` (the `slopes` bench in `benches/datasheet.toml`, nominal devices, extracted frontend).

## Trim

The tester trims every part at 27 °C and 1.8 V with the input shorted, as `doc/tester.md` describes. The search keeps a bit while `zc` = 0, so the stored code is the highest at which the shorted input reads as forward current, and the trimmed threshold lies within one step above zero. A step is 0.72 to 1.48 times the mean step, because the DAC's law is logarithmic, and the largest at 27 °C is about 1.1 mV. A threshold outside the range of about −12 to +12 mV raises `trim_fail`.

Across temperature, the untrimmed threshold of a sample moves with its mismatch and the step law, while the trimmed one stays within about 1 mV of zero:

![Threshold before and after trim over temperature](threshold.png)

The plot comes from `make datasheet` (the threshold bench at tt at five temperatures and 1.8 V on six mismatch samples, extracted frontend). Each temperature is a run of its own that trims the sample at 27 °C first. Sample 3 trims to code 12, whose threshold lies only 0.06 mV above zero at 27 °C, so close that the sweep in the 85 °C run read its flag as high and chose code 11, 0.88 mV above zero. Both codes meet the trim rule of one step above zero, and that is the rise at the right of the plot.

The trim logic `rtl/trim_sar.sv` goes through the kit's stock OpenROAD flow for sky130hd at its 1 MHz clock (`flow/flow.sh`). It places and routes on a 70 × 70 µm die with 1,403 µm² of cells, with no routing violation, and at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate its worst setup slack is 796.8 ns and its worst hold slack 0.163 ns. The logic bench runs the same RTL in Icarus around the Verilog-A model at 22 offsets, and the search ends on the code of the model's own sweep in every case, with `trim_fail` raised exactly beyond the two ends of the range.

## Layout

The frontend, the input pair with its loads and the DAC's 54 units with their group cascodes, is drawn in Magic by `layout/frontend.tcl`. The input pair and the loads are interdigitated with dummies, the DAC is a common-centroid array inside a dummy ring, and the six resistor legs lie side by side. It passes the kit's DRC and matches its schematic in LVS. Its area is 27,579 µm².

![Frontend layout](frontend.png)

## Model and converter

`model/bunzcd.va` is a continuous-time Verilog-A model with the macro's pins. It holds the threshold with the DAC's logarithmic law over temperature, two tanh-limited poles for the two stages, the blank park and hold, a smooth output and the supply current. The model bench measures its parameters at the corner from block simulations of the transistors (thresholds at three codes, `.ac` at balance, swings and supply current), then runs the model and the transistors on the same 20 mV/µs ramp. Its parameters at tt come out as below, and on the ramp the model flags in 55.1 ns against 59.8 ns for the transistors, 7.9 % apart, against the specification's 15 %.

| Parameter | Meaning | tt, 27 °C | −40 °C | 85 °C |
|---|---|---|---|---|
| `n_slope`, `unit_share` | step law of the DAC (slope factor and a unit's share of a load) | 1.68, 0.0255 | 1.76, 0.0337 | 1.65, 0.0214 |
| `a1`, `tau1` | stage 1 gain and time constant | 22.5, 30.8 ns | 23.7, 31.5 ns | 21.9, 32.2 ns |
| `a2`, `tau2` | stage 2 gain and time constant | 25.1, 24.9 ns | 25.5, 26.8 ns | 24.5, 21.9 ns |
| `idd`, `idd_off` | supply current enabled and disabled | 8.20, 0.12 µA | 7.28, 0.09 µA | 9.01, 0.18 µA |
| delay on the ramp, model and transistors | | 55.1, 59.8 ns | 57.8, 60.4 ns | 53.8, 61.7 ns |

The model is fast at every temperature, most of all when hot (12.8 % at 85 °C), because the sense inverter's own decision delay is not in it.

`make converter` runs the model in a behavioural discontinuous non-inverting buck-boost, fed with at most 2.5 µW from a 1 V source behind 100 kΩ, for 1,000 cycles at −40, 27 and 85 °C, with the model's parameters at each temperature from the model bench. It compares the detector with a fixed timer sized at 27 °C, whose drift follows a simulated kit delay cell (a res_high_po charging a MIM capacitor into a kit inverter, −7.6 % at −40 °C and +7.6 % at 85 °C).

| Temperature | Reverse charge, detector | Reverse charge, timer | Early cut, detector | Early cut, timer |
|---|---|---|---|---|
| −40 °C | 43.2 pC | 0.0 pC | 0.0 pC | 93.8 pC |
| 27 °C | 28.0 pC | 0.3 pC | 0.0 pC | 0.1 pC |
| 85 °C | 21.5 pC | 127.3 pC | 0.0 pC | 0.0 pC |

The figures are per cycle, against 16 to 17 nC delivered per cycle. The timer is exact only where it was sized. Cold it opens early and leaves 94 pC in the inductor for the body diodes, and hot it opens late and lets 127 pC flow back out of the storage capacitor. The detector never cuts early and loses 22 to 43 pC, which is what flows back while the drop climbs from zero to the trimmed threshold, up to one step above zero, and during the flag delay and the 10 ns gate delay. Its figure at 85 °C carries the model's 13 % fast delay, so it is optimistic there. The record is in `doc/converter.md`.

![Reverse charge per cycle against temperature](converter.png)
