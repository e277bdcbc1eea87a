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

`model/bunzcd.va` is a continuous-time Verilog-A model with the macro's pins. It holds the threshold with the DAC's logarithmic law over temperature, two tanh-limited poles for the two stages, the blank park and hold, a smooth output, the supply current with `en` high and low, and the wake-up. A ready state follows `en` through one pole of `tau_wake` and holds `zc` low until it has risen to 0.9, and the charge that the bias's start-up draws beyond that rise (`wake_charge`) is drawn as it rises. The model bench measures every parameter at the corner from block simulations of the transistors (thresholds at three codes, `.ac` of each stage, swings, the enabled current, the current 5 to 6 ms after `en` falls, and the whole detector waking with `blank` high beside a running copy), then runs the model and the transistors on the same 20 mV/µs ramp.

The parameters below come from the model bench that `make converter` ran at tt at each temperature, on an interim netlist in which the start-up and the disabled state were being redesigned, so the wake-up and supply figures will move with the final circuit.

| Parameter | Meaning | tt, 27 °C | −40 °C | 85 °C |
|---|---|---|---|---|
| `n_slope`, `unit_share` | step law of the DAC (slope factor and a unit's share of a load) | 1.67, 0.0256 | 1.77, 0.0335 | 1.65, 0.0214 |
| `a1`, `tau1` | stage 1 gain and time constant | 22.6, 30.8 ns | 23.8, 31.5 ns | 21.9, 32.2 ns |
| `a2`, `tau2` | stage 2 gain and time constant | 25.1, 24.8 ns | 25.5, 26.6 ns | 25.9, 24.9 ns |
| `idd`, `idd_off` | supply current enabled and disabled | 9.11 µA, 1.0 nA | 8.04 µA, 0.22 nA | 10.04 µA, 15.6 nA |
| `tau_wake`, `wake_charge` | wake-up time constant and the start-up's extra charge | 0.448 µs, 17.8 pC | 0.435 µs, 8.1 pC | 0.566 µs, 24.5 pC |
| delay on the ramp, model and transistors | | 54.7, 60.1 ns | 56.7, 60.7 ns | 55.6, 61.8 ns |

At tt the model flags 9.0 % sooner than the transistors, against the specification's 15 %. Over the nine points of the record it is 6.7 to 13.8 % sooner, most at ff 85 °C, because the sense inverter's own decision delay is not in it.

`make converter` runs the model in a behavioural discontinuous non-inverting buck-boost, fed with at most 2.5 µW from a 1 V source behind 100 kΩ, for 1,000 cycles of 20 ms at tt, ss and ff and at −40, 27 and 85 °C. Each process runs at its locked corner's supply and passives (tt at 1.8 V, ss at 1.62 V with resistors and capacitors high, ff at 1.98 V with them low), with the model's parameters from the model bench there. The controller raises `en` 2 µs before each delivery and lowers it after the flag, and the detector's supply is charged over the whole cycle: the wake-up, the delivery and the disabled rest. The detector is compared with a fixed timer sized at tt 27 °C, whose delay follows a simulated kit delay cell (res_high_po charging a MIM capacitor into a kit inverter) at the point's process, passives and temperature, from 0.72 times its tt 27 °C delay at ff −40 °C to 1.34 times at ss 85 °C, and whose own supply is charged to it. The headline figure is the net energy per cycle of the detector against the timer, each one's delivered energy less its own supply energy, out of about 42 nJ delivered per cycle:

| Net energy per cycle | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| tt | +0.089 nJ | −0.133 nJ | −0.360 nJ |
| ss | +0.561 nJ | +1.855 nJ | +3.901 nJ |
| ff | +1.524 nJ | +0.401 nJ | −4.157 nJ |

These figures come from the model, in a record that read the model bench's output of the run above (`python3 model/converter.py --params build/converter/params -j 2`). The detector gains wherever the timer drifts far from zero current: slow and hot the timer lets up to 2.2 nC per cycle flow back, and fast and cold it cuts off 0.68 nC early. It misses its aims at three points. At tt 27 °C, where the timer is exact, it loses 0.133 nJ against the 0.1 nJ allowed, because its own supply takes 0.154 nJ (a 9.1 µA enabled current, a 32 pC wake-up and 1.0 nA disabled). At tt 85 °C and ff 85 °C its disabled current, 15.6 nA and 114 nA, costs 0.56 nJ and 4.5 nJ per cycle and outweighs what it saves. Trim offset 1 (one step lower) cuts the detector's own reverse charge at tt 27 °C from 27.9 pC to 5.0 pC and its loss there from 0.165 to 0.133 nJ, so the record uses offset 1 at every point. The record, with the charges and parameters at each point, is in `doc/converter.md`.

![Net energy and lost charge per cycle over temperature](converter.png)
