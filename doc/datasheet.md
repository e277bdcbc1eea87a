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
| en | digital in | 1 starts the bias and enables the detector, which wakes within 2 µs; 0 leaves under 1 nA of leakage and holds `zc` low |
| blank | digital in | 1 isolates the input, parks the stage on the forward side and holds `zc` low |
| trim[4:0] | digital in | trim code from the chip's trim register; raising it lowers the threshold, and 01101 gives zero with no mismatch |
| zc | digital out | 1 when vsense = v(sw) − v(swgnd) lies above the threshold (reverse current) |

## Operating conditions

| Condition | Min | Max | Unit |
|---|---|---|---|
| supply `vdd` | 1.62 | 1.98 | V |
| temperature | −40 | 85 | °C |
| vsense while sensing (`blank` = 0) | −100 | 100 | mV |
| vin, the rail that the high-side switch ties `sw` to | | vdd | V |
| `sw` while blanked or disabled (body diodes) | −0.7 | vin + 0.7 | V |
| `swgnd` | −0.1 | 0.1 | V |
| `blank` high after `en` rises (wake-up time) | 2 | | µs |
| `blank` fall after the rising edge at the low-side driver's input | 1 | | ns |
| load on `zc` | | one kit inverter and 20 fF | |

Over the whole `sw` range no gate of the detector sees more than the supply plus 0.1 V from another terminal of its device, with `en` held high or low, because the pass devices at `sw` and `swgnd` have their gates at `mid`, half the supply. In the first microsecond after `en` rises, the kit's quasi-static models put internal nodes of the long pfets on `pbias` well beyond this bound, and what the devices see there is not settled. `blank` must rise before the power switch turns off and fall only once the switch is driven on. A release 0.35 ns after the driver's input still held the gate bound at ss_cold in sweeps of the schematic, so the 1 ns condition has margin. The wake-up time covers the start of the whole detector: its supply current settles within 10 % of its running value in 0.94, 1.73 and 0.72 µs at tt, ss_cold and ff_hot, and the flag stays low through a release at 2 µs at every corner.

## Electrical characteristics

Figures in the table below come from the whole `signoff run` that `.ci/run` made on a clean clone of e8223be on 2026-12-23, at tt (27 °C, 1.8 V), ss_cold (ss, −40 °C, 1.62 V) and ff_hot (ff, 85 °C, 1.98 V), and from 30 fixed-seed mismatch samples at each corner where a row asks for them. "Extracted" means that all four leaves (frontend, bias, blanking and gain2) were simulated from their Magic extractions, capacitance only, and "macro" that the whole macro was extracted, with the channel between the leaves. Min and max are taken over every corner and sample that the row runs, and typical is tt without mismatch, where the row has such a run.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| threshold after trim | trimmed at 27 °C and 1.8 V, then −40 and 85 °C at 1.62 and 1.98 V, three corners | 0.37 | 0.43 to 0.65 | 0.81 | mV | extracted |
| threshold after trim, mismatch | 30 samples at each corner | −0.003 | | 0.99 | mV | extracted |
| threshold at the trimmed code plus one (`offset` = 1) | as above, and 30 samples at each corner | −0.91 | −0.44 to −0.19 | 0.06 | mV | extracted |
| threshold before trim, σ | code 01101, 30 samples at each corner | 0.97 | 0.98 | 0.99 | mV | extracted |
| margin of the trim range over the untrimmed threshold | 30 samples at each corner | 10.5 | | 13.8 | mV | extracted |
| trim step | codes 0 to 31, −40 °C and 1.98 V at each corner | 0.71 | | 1.47 | LSB | extracted |
| flag delay | drop rising at 20 mV/µs through the trimmed threshold | 57.2 | 65.0 | 73.6 | ns | extracted |
| flag delay, whole macro | as above | 58.8 | 66.8 | 75.4 | ns | macro |
| flag delay just after wake-up | as above, `en` raised 2 µs before the release | 57.9 | 65.1 | 73.9 | ns | extracted |
| blank recovery | release with 5 mV of overdrive after 2 µs at the supply | 42.7 | 53.1 | 74.6 | ns | extracted |
| false flag after release | 1 and 5 mV below the threshold, the earliest release, and a release 2 µs after `en` | | 0 | 0 | ns | extracted |
| supply current, enabled | sensing, blanked, flag low and high | | 9.36 | 12 (limit) | µA | extracted |
| supply current, disabled | `en` = 0 for 5 ms, codes 00000, 01101 and 11111, `blank` high and low | 0.011 | 0.039 | 0.86 | nA | extracted |
| wake-up, supply within 10 % of its running value | `en` rising, `blank` high | 0.72 | 0.94 | 1.73 | µs | extracted |
| wake-up charge | from `en` to the end of the wake-up | 23.5 | 46.2 | 58.7 | pC | extracted |
| reference start-up | `en` rising, and `vdd` ramped over 100 µs, whole detector as load | 0.67 | 0.86 | 1.58 | µs | extracted |
| sensing path resistance just after the first release from a cold start | supply and `mid` from 0 V | 595 | 634 | 776 | Ω | extracted |
| stage 1 gain | code 01101, frontend alone | 23.3 | 23.3 | 23.8 | | extracted |
| threshold shift under 50 mV, 1 MHz ripple on `vdd` | eight phases | | 0.070 | 0.215 | mV | extracted |
| trim search against the full sweep | 30 samples at each corner | | 0 | 0 | LSB | extracted |

The flag delay falls as the drop steepens, because stage 1 lags a ramp by a time constant and stage 2 integrates the rest:

![Flag delay against the slope of the drop](delay.png)

The plot comes from `make datasheet` (the `slopes` bench in `benches/datasheet.toml`, nominal devices, four extracted leaves), run on the design of e8223be. It takes 83.2 ns at 5 mV/µs and 50.7 ns at 100 mV/µs at tt, and 93.4 ns at 5 mV/µs at ss_cold.

## Trim

The tester trims every part at 27 °C and 1.8 V with the input shorted, as `doc/tester.md` describes. The search keeps a bit while `zc` = 0, so the stored code is the highest at which the shorted input reads as forward current, and the trimmed threshold lies within one step above zero. A step is 0.72 to 1.48 times the mean step, because the DAC's law is logarithmic, and the largest at 27 °C is about 1.1 mV. A threshold outside the range of about −12 to +12 mV raises `trim_fail`.

Across temperature, the untrimmed threshold of a sample moves with its mismatch and the step law, while the trimmed one stays within about 1 mV of zero:

![Threshold before and after trim over temperature](threshold.png)

The plot comes from `make datasheet` (the threshold bench at tt at five temperatures and 1.8 V on six mismatch samples, four extracted leaves), run on the design of e8223be. Each temperature is a run of its own that trims the sample at 27 °C first. Sample 6 trims to code 11, whose threshold lies only 0.06 mV above zero at 27 °C, so close that the sweep in the 85 °C run read its flag as high and chose code 10, 0.88 mV above zero. Both codes meet the trim rule of one step above zero, and that is the rise at the right of the plot.

The trim logic `rtl/trim_sar.sv` goes through the kit's stock OpenROAD flow for sky130hd at its 1 MHz clock (`flow/flow.sh`). It places and routes on a 70 × 70 µm die with 1,690 µm² of cells, with no routing violation, and at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate its worst setup slack is 796.9 ns and its worst hold slack 0.168 ns. The logic bench runs the same RTL in Icarus around the Verilog-A model at 22 offsets, and the search ends on the code of the model's own sweep in every case, with `trim_fail` raised exactly beyond the two ends of the range. Seven of the cases run again with `offset` set, and `trim` then drives the result plus one, held at 11111, with `trim_fail` as before. `doc/tester.md` says when a converter sets `offset`.

## Layout

The macro is 409.1 × 145.0 µm (59,295 µm²). It holds the four drawn leaves, a channel of straight metal3 tracks between the frontend and a column of the other three, and the pins on metal3 at the bottom edge. Every leaf and the macro pass the kit's DRC in KLayout and Magic and match their schematics in LVS, and the LEF abstract `build/layout/bunzcd.lef` passes signoff's LEF check.

| Leaf | Area | Matching drawn |
|---|---|---|
| frontend | 27,879 µm² | input pair and loads interdigitated with dummies, the DAC's 54 units in common centroid in a dummy ring, six resistor legs side by side |
| bias | 9,191 µm² | mirror pair interdigitated between dummies, eight multiplier units around the diode device, R1 as ten legs between dummy legs |
| blanking | 2,935 µm² | sense path and replica as mirror images about one axis |
| gain2 | 1,083 µm² | input pair and mirror each interdigitated in one shared ring with dummies |

| Pin | Metal | Side | Centre from the left edge |
|---|---|---|---|
| trim[4] to trim[0] | met3 | bottom | 262.335 to 267.135 µm, 1.2 µm apart |
| vdd, vss | met3, 0.8 µm wide | bottom | 269.535 µm, 273.135 µm |
| en, blank, zc | met3 | bottom | 279.135, 280.335, 281.535 µm |
| swgnd, sw | met3 | bottom | 282.735, 283.935 µm |

![Macro layout](bunzcd.png)

## Model and converter

`model/bunzcd.va` is a continuous-time Verilog-A model with the macro's pins. It holds the threshold with the DAC's logarithmic law over temperature, two tanh-limited poles for the two stages, the sense inverter as an integrating stage, the blank park and hold, a smooth output, the supply current with `en` high and low, and the wake-up. A ready state follows `en` through one pole of `tau_wake` and holds `zc` low until it has risen to 0.9, and the charge that the bias's start-up draws beyond that rise (`wake_charge`) is drawn as it rises. The model bench measures every parameter at the corner from block simulations of the transistors (thresholds at three codes, `.ac` of each stage, swings, the enabled current, the current 5 to 6 ms after `en` falls, and the whole detector waking with `blank` high beside a running copy), then runs the model and the transistors on the same 20 mV/µs ramp.

The parameters below come from the model bench that `make converter` ran at tt at each temperature on 2026-12-23, on the design of e8223be with all four leaves extracted.

| Parameter | Meaning | tt, 27 °C | −40 °C | 85 °C |
|---|---|---|---|---|
| `n_slope`, `unit_share` | step law of the DAC (slope factor and a unit's share of a load) | 1.68, 0.0257 | 1.77, 0.0338 | 1.64, 0.0215 |
| `a1`, `tau1` | stage 1 gain and time constant | 22.0, 36.0 ns | 22.8, 34.9 ns | 21.4, 36.1 ns |
| `a2`, `tau2` | stage 2 gain and time constant | 27.0, 15.3 ns | 26.6, 16.1 ns | 25.8, 14.7 ns |
| `sense_rate` | the sense inverter's rate on stage 2's overdrive | 5.85e8 /(V s) | 9.40e8 /(V s) | 4.14e8 /(V s) |
| `idd`, `idd_off` | supply current enabled and disabled | 9.35 µA, 0.26 nA | 8.17 µA, 0.22 nA | 10.37 µA, 0.70 nA |
| `tau_wake`, `wake_charge` | wake-up time constant and the start-up's extra charge | 0.446 µs, 41.7 pC | 0.474 µs, 35.1 pC | 0.435 µs, 42.9 pC |
| delay on the ramp, model and transistors | | 65.3, 65.0 ns | 62.4, 62.7 ns | 68.8, 67.7 ns |

At tt the model is 0.54 % slower than the transistors, against the specification's 15 %, and over the nine points of the record it is within 2.1 %. Stage 2 is measured just off its balance point, where gain2's sense inverter rests at its rail, and the sense inverter is a stage of its own in the model that integrates stage 2's overdrive, with its rate from a step of trim bit 0 across the threshold. It takes 13.9 ns of the 65 ns at tt.

`make converter` runs the model in a behavioural discontinuous non-inverting buck-boost, fed with at most 2.5 µW from a 1 V source behind 100 kΩ, for 1,000 cycles of 20 ms at tt, ss and ff and at −40, 27 and 85 °C. Each process runs at its locked corner's supply and passives (tt at 1.8 V, ss at 1.62 V with resistors and capacitors high, ff at 1.98 V with them low), with the model's parameters from the model bench there. The controller raises `en` 2 µs before each delivery and lowers it after the flag, and the detector's supply is charged over the whole cycle: the wake-up, the delivery and the disabled rest. The detector is compared with a fixed timer sized at tt 27 °C, whose delay follows a simulated kit delay cell (res_high_po charging a MIM capacitor into a kit inverter) at the point's process, passives and temperature, from 0.72 times its tt 27 °C delay at ff −40 °C to 1.34 times at ss 85 °C, and whose own supply is charged to it. The headline figure is the net energy per cycle of the detector against the timer, each one's delivered energy less its own supply energy, out of about 42 nJ delivered per cycle:

| Net energy per cycle | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | +0.048 nJ | −0.147 nJ | +0.160 nJ |
| ss | +0.529 nJ | +1.836 nJ | +3.961 nJ |
| ff | +1.441 nJ | +0.698 nJ | +0.264 nJ |

These figures come from the model (`make converter` on e8223be, 21 minutes on 4 cores shared with other runs). The detector gains wherever the timer drifts from zero current: slow and hot the timer lets up to 2.2 nC per cycle flow back, and fast and cold it cuts off 0.68 nC early. It misses its aim at one point. At tt 27 °C, where the timer is exact, it loses 0.147 nJ against the 0.1 nJ allowed, because its own supply takes 0.173 nJ per cycle: 55.9 pC of wake-up (41.7 pC of it the start-up's overshoot, which the `pbias` drive follows), 34.9 pC of sensing and 5.2 pC disabled. Trim offset 1 (one step lower) cuts the detector's own reverse charge at tt 27 °C from 24.3 pC to 3.4 pC and its loss there from 0.186 to 0.147 nJ, so the record uses offset 1 at every point. The record, with the charges and parameters at each point, is in `doc/converter.md`.

![Net energy and lost charge per cycle over temperature](converter.png)
