# Design failures

Each failure met in simulation while the first cut was built, with its cause and the change that fixed it. Figures come from the schematic in ngspice unless a line says otherwise.

## Bias

**Start-up stalled at ss_cold.** A start-up of one device, driven straight from the loop, left the reference in its zero-current state at ss_cold. The start-up now injects through MS2 from a kick node, which MD1 pulls low while `pgate` sits at the supply (the loop is dead) and MD2 pulls high once the loop carries current.

**Start-up detector drew current.** A first detector that stayed on beside the running loop cost a significant part of the bias current. MD1 and MD2 take current only while the kick node moves.

**Slow start-up at ss_cold.** With a weak injection device the reference took about 6 µs to settle at ss_cold. MS2 was widened to W = 1 µm, L = 0.5 µm, which brings the tt figure to 2.2 µs.

**Sawtooth on the meter current.** Trapezoidal integration left a point-to-point sawtooth of about 20 % on the meter current in the start-up bench, which moved the settling time. The bench uses Gear integration.

**Supply sensitivity.** The L = 2 µm units of the multiplier showed drain-induced barrier lowering in the current over 1.62 to 1.98 V. The units were lengthened to L = 4 µm. For the 2 µs wake-up they went back to W = 10 µm, L = 2 µm, a quarter of the gate area on `ngate`, which raises the reference current's change over 1.62 to 1.98 V at tt from 5.8 % to 7.8 %. R1 was lengthened to 302 µm to bring the current back to 0.5 µA, and the trimmed threshold still holds over the supply range at the three corners.

## Stage 2

**No headroom at ss_cold.** A plain pfet_01v8 pair with its sources under a tail source ran out of headroom with `d1` and `dr` near 0.55 V at ss_cold. The pair is now pfet_01v8_lvt.

**Mismatch of the lvt pair.** The lvt devices carry a larger threshold mismatch (10.89 mV·µm), so the pair was sized to W = 5.4 µm, L = 0.75 µm (σ about 7.85 mV, 0.3 mV or so at the input after A1). The 5 mV stage-2 target of the first sizing is not met, and the 30-sample threshold run shows the total.

**Tail current 18 % low.** A W = 4 µm tail fell into another width bin of the model than its W = 2 µm reference. The tail is two W = 2 µm devices.

**Mirror size.** A larger nfet mirror slowed the stage on the ramp, so W = 1 µm, L = 2 µm was kept.

## Blanking

**Series device conducting at sw = −0.9 V.** With its gate low, the T-switch's series nfet still conducted when the body diode took `sw` to −0.9 V, because its source then sat below its gate. The series device is now W = 2 µm and the shunt W = 12 µm, so the shunt holds the tee at `swgnd`. The tee still moves by 7 to 11 mV with `sw` at the supply, which is open.

**Release too slow.** The park and hold release delay was 31 ns, which ate into the 150 ns recovery. The delay inverter now uses a pfet of L = 4 µm with four 4 µm × 4 µm MIM capacitors, for about 15 ns at tt.

## Frontend

**Load width bin.** A single W = 6 µm pfet load fell into another width bin than the W = 2 µm bias diode it mirrors. Each load is three W = 2 µm, L = 8 µm devices.

**DAC unit current.** A single W = 0.42 µm, L = 18 µm unit gave 94 nA, twice the planned 46 nA, because the narrow-width effect raises its current. Each unit is two such devices in series (45.9 nA at tt).

**Stage 1 gain low.** With the planned 0.5 MΩ from `d1` to `dr`, A1 fell below 20 at code 0 because `dr` is itself a low-impedance node that the resistor loads. The resistor is six res_high_po legs of W = 0.35 µm, L = 155 µm (0.93 MΩ), which gives A1 from 20.0 to 26.2 over the codes at tt.

**End capacitance doubled.** The kit's res_high_po symbol writes `m=1` beside `mult=1`, and with several legs this doubled the end capacitance in the netlist. The frontend's resistor legs use their own format line without `m`.

**Weak nfet switches at ss_cold.** The DAC's steering switches did not fully divert the units at ss_cold with 1.8 V devices of standard threshold. They are lvt devices.

## Benches

**Flag pulse skipped by the time step.** The controller's latch in the function bench clears `zc` through `blank` within about 1.5 ns, so the flag is a short pulse. With a 2 ns step limit ngspice stepped over the pulse and found the latch flipped without a flag edge, so no cycle counted. The function bench runs Gear at a 0.25 ns step limit, which resolves the pulse to its full swing.

**Threshold sweeps too slow for CI.** Two DC sweeps of 441 points for each of 32 codes took about 8 minutes a run. The threshold is now found by bisection on the converter output with 13 operating points, and mismatch samples measure only the codes that their rows need.

**CI over its 30 minutes.** `.ci/run` on a clean clone of 1e7535c took 51.2 minutes (371 CPU-minutes) on 8 cores of this machine, against 25.6 minutes for 6ecd7bc on an earlier machine. The threshold bench takes about 151 CPU-minutes, a third of it the 32-code step sweep at −40 °C and 1.98 V (about 10 minutes a corner), the sar bench 113 and the function bench 46. No bench has been made cheaper yet, so the overrun stands in `signoff/pending` as `ci_time`.

**Woken path read low with ideal test sinks.** The blanking bench's path decks drew 1 µA from `xs` and `xr` with ideal current sources and held `sw` and `swgnd` with ideal sources, with no frontend as load. The sinks pulled `xs` and `xr` to about −0.5 V while the cell was still unpowered, and their recovery during the supply ramp lifted `mid` about 6.6 mV at tt, which flattered `path_woken_ohm` (628, 751 and 592 Ω at tt, ss_cold and ff_hot). The decks now hold two copies of the detector, with `en`, `blank` and the trim code through kit buffers, `sw` and `swgnd` returned through kit resistors and the test current through kit resistors in one copy only. The resistance is the difference between the copies at the same moment, because the frontend's own current through the path is still settling just after the release. They read 634, 776 and 595 Ω (`signoff sim` of the blanking bench on the four extracted leaves).

**Start-up rig lighter than the detector.** The startup deck loaded `pbias` with 16 consumer gates, about 2 pF, while the frontend and stage 2 put about 12 pF on it, so the pbias drive's settling on its real load was never in the row. Size changes to the start-up moved that figure between 0.3 and 4.7 µs on the light rig. The rig now holds the whole detector around the bias (blanking, frontend at code 01101 and gain2, parked, with `blank`, `en` and the trim bits through kit buffers), and gives 0.86, 1.58 and 0.67 µs at tt, ss_cold and ff_hot against 0.75, 2.04 and 0.49 µs before (`signoff sim` of the startup deck on the four extracted leaves). With `no_startup` applied the reference still never settles (120 µs at tt).

## Budget misses that fail no row

These miss a figure of the plan's budgets but no row of the specification, so they are kept here rather than in the pending list.

- The DAC draws 2.48 µA at tt against 2.0 µA planned, because the 10 park units stay on their own path while the stage senses.
- `d1` carries more than 40 fF above code 13 (34 to 46.5 fF over the codes at tt), so τ1 is larger at high codes than planned. The ramp delay, measured at the trimmed code, is 47.6 ns at tt.
- On the drawn frontend `d1` carries 49 to 74 fF over codes 0, 13 and 31 and the three corners in the extraction (see Drawn frontend below).
- Stage 2 draws 1.10 µA with `zc` high against 1.0 µA planned.
- Stage 2's pair has σ of about 7.85 mV against the 5 mV of the first sizing; the 30-sample untrimmed σ of the whole detector is 0.85 mV against the 1.2 mV budget.

## Drawn frontend

**Capacitance on d1 far over its budget.** The first drawn frontend carries about 70 fF on `d1` at code 0 and about 140 fF at code 13 and 155 fF at code 31 in the extraction at tt (the schematic gives 26, 32 and 37 fF). Two things add to it. The group nets `src4` to `src0` run as neighbouring metal2 tracks at 0.4 µm spacing beside the unit column, so each carries 30 to 40 fF, most of it to the next track, and every group that is switched on adds its net to `d1`. The `d1` bus itself spans the switches, the pair and the loads in a shared channel, about 110 µm of metal2 between other buses. Each group now has a cascode of its own, the group tracks are 1.2 µm apart, and the floorplan has been redrawn (see the next two notes).

**Switches off in the d1 measurement at ss_cold.** With the input shorted, code 31 lifted `d1` about 0.2 V above `dr` (to about 0.8 V at ss_cold), where the lvt steering switches, with their source that high and their gate at 1.62 V, barely conduct. They hid the group nets, so ss_cold read 74 fF where tt read 157 fF. The frontend bench now nulls `d1` to `dr` through the input before each code, which is where the stage works near its threshold, and prints nothing for a code whose balance misses by more than 5 mV. At tt the 100 MHz reading lies within 2 fF of the readings from 1 to 10 MHz. At ss_cold the readings below about 30 MHz are dominated by the stage's own feedback through `dr`, so the bench stays at 100 MHz.

**Capacitance on d1 after the cascodes.** Each group's steering pair is now fed through an lvt pfet cascode with its gate on `dr`, so the group nets no longer load `d1`, and the compact floorplan halves the area (27,600 µm²). The extraction still gives 53, 65 and 75 fF at codes 0, 13 and 31 at tt and 77 fF at ss_cold, against 40 fF. The schematic alone gives 26, 30 and 33 fF at tt, of which about 8 fF at code 31 are the five cascode drains and their switches. The rest is wiring, about 25 fF on `d1` (its bus across the five groups and the pair, the risers from the loads and the resistor, and the devices' own contacts) and about 3 fF on each steer net. Reaching 40 fF would need both cut to a few fF, for example by sharing one diffusion between each cascode and its two switches and by placing M1, the ML1 loads and the resistor's `d1` end within a few µm of each other. The miss fails no row: on the extraction the ramp delay is 62 ns at tt, 74 ns at ss_cold and 55 ns at ff_hot against 100 ns, so it is listed with the budget misses above.

**Shorter d1 wiring, still over budget.** Four changes cut about 2.5 fF from `d1`. The resistor's `d1` end joins the top ML1 drain through a short metal3 jog, not a riser down to the bus. The pair's drains leave at the top of the channel and its gates below the ring, so the M1 risers are 2 µm long and the `d1` bus (now 0.2 µm wide) sits 1.4 µm lower and 3.4 µm below the `dr` load bus. The ML1 drains drop on metal4, because on metal3 they ran 0.3 µm beside the ML2 risers of the next row (`d1` to `dr` fell from 5.8 to 3.2 fF). The extraction now gives 51, 63 and 72 fF at codes 0, 13 and 31 at tt, 74 fF at ss_cold and 71 fF at ff_hot, at the same area. It charges 60 to 80 aF per µm of wire to `d1` on any metal, so 40 fF needs most of the remaining 150 µm gone, together with much of the 3 fF on each steer net. Groups 2 to 0 were also tried right of the pair in mirror image, which saved another 1.2 fF at every code, but the pair must then stay where it is to keep the 159 µm resistor above it off the array's n-well (poly over the well extracts as a varactor), so the row grew by 35 µm and the area by 10 %. That was not kept. Sharing one tap ring across each group's three devices, and one diffusion between each cascode and its two switches, is still the step that could reach the budget.

## Drawn leaves and macro

**Woken path over 1 kΩ at ss_cold once blanking was drawn.** With the blanking cell extracted, the sense path read 1,182 Ω at ss_cold just after the first wake-up, against 838 Ω on the schematic, because `mid` had reached only 0.749 V there (0.779 V on the schematic, 0.81 V at half the supply). The pass devices' gates and the wiring hang about 25 fF of `mid` toward ground and 14 fF toward vdd, and Cmidtop's bottom plate sat on `mid`. Turning Cmidtop so that both capacitors have their top plate on `mid` gave back only 4 mV (1,138 Ω). Cmidtop is now 11 × 11 µm against Cmid's 10 × 10 µm, which balances the load, and `mid` reaches 0.823 V (751 Ω at ss_cold in the blanking bench).

**Ramp delay over 100 ns at ss_cold once gain2 was drawn.** With the four leaves extracted the ramp delay at ss_cold was 100.7 ns. Stage 2 charges its output with about 0.24 µA at 20 mV of overdrive, so every fF there costs 2 to 3 ns, and the drawn cell carries 11.4 fF on `mirror`, 10.3 fF on `outb` and 5.5 fF on `out`, where the schematic had an estimate of 2 fF on `out` alone. A first gain2 layout with longer buses was slower still (58 ns at tt in stage 2's own deck). The tail is now three copies of the pbias diode (1.5 µA), which brings the ramp delay at ss_cold to 90.4 ns and stage 2's own deck to 44.0 ns there, for about 0.5 µA more supply current.

**Start-up stalled on a slow supply ramp at ss_cold once the bias was drawn.** With the bias extracted, the startup deck's supply ramp (0 to 1.62 V in 100 µs, `en` tied high) left the reference within 10 % of its final value only 16.9 µs after the ramp, against 1.07 µs on the schematic. In the zero-current state `pgate` has no device that holds it up, so it follows the supply through its capacitance. The drawn `pgate` bus ran beside `ngate` in both channels and carried 31.7 fF to `ngate` and 22.7 fF to vss against 15.2 fF to vdd, so `pgate` lagged the ramp (0.49 V at a 1.3 V supply, against 0.67 V on the schematic). MD2 then held the kick node high and MS2 nearly off. The `pgate` buses now run beside vdd and `pbias`, away from `ngate` and vss (31.7 fF to vdd, 16.1 fF to `ngate`), and the same case settles in 2.04 µs.

**Model delay 20 % short once the leaves were drawn.** With the four leaves extracted, the model bench's transistors took 77.4 ns on the ramp at tt against the model's 61.6 ns (20.4 %, limit 15 %). The model's own parameters moved little: stage 1's lag grew from 30.8 to 37.9 ns with the wiring on `d1`, and stage 2's from 24.8 to 25.0 ns. In the transistors the output node `out` carries 5.5 fF of wiring, and deleting just those capacitors from the extraction cut the ramp delay from 76 to 62 ns, while the small-signal delay of stage 2 at its balance point, which the model takes, barely changes with them. A stronger sense device (Msense, lvt W = 1 µm) that discharges `outb` with less overdrive on `out` gave 19.4 % (76.2 against 61.5 ns), the second attempt. The third redrew gain2 with the pair and the mirror each in one shared ring (dummy A B B A dummy), both B pairs facing their drains to one centre line, so `out` is a short metal1 spine with 1.8 fF of wiring. That alone sped up the model as well (65.4 against 51.8 ns, 20.9 %), because the model bench takes stage 2's delay from an AC run at the balance point. With gain2's lower buses reordered (`outb` beside `hold` rather than `zc`) the model's stage-2 delay moved from 16.6 to 44.4 ns with the transistors unchanged, and the row passes at 10.4 % (65.0 against 71.7 ns). At the balance point the sense inverter and the nor are at high gain and add a slow pole-zero pair that the AC run picks up, so the pass rests on it; `signoff/pending` holds that as `model_stage2_balance`.

**Wider Msense shorted out to mirror.** Widened to W = 1 µm in the old gain2 layout, Msense's taller ring lifted its gate pin onto the `mirror` bus, which DRC allows and LVS caught as `out` merged with `mirror`. The device was lowered by the difference; the redraw above has no such bus.

**Bias resistor fault not exactly half.** R1 was first drawn as eight legs of 37.75 µm. Halved for the `bias_resistor_half` fault, a leg of 18.875 µm lands off the 5 nm grid and extracts as 18.88 µm, so the faulty resistor was not the schematic's L = 151. R1 is now ten legs of 30.2 µm, which halve exactly.

## Crossings

**Gate overshoot on an early release at ss_hot.** At ss, 85 °C and 1.98 V with the passives high, the blanking bench's early case (`blank` falling 3 ns after the low side's driver input) took the transmission gate's `on` node to 2.13 V while `off` fell to −0.06 V at the gate's edge. XMoffp then saw 2.19 V from gate to drain, 0.21 V beyond the supply where the `sw` pin's range allows 0.1 V. The other three crossings stay within 0.1 V. That pass ran while the blanking cell was being changed. With the cell's final delay stage (see Input gate stress below) and the blanking bench on Gear integration, which removed the ringing that was counted as stress, the same crossing gives 0.023 V in `doc/crossings.md`.

## Input gate stress

**Series gate beyond its rating.** With `sw` at vin + 0.7 V and its gate at 0 V while blanked, Mseries saw up to 2.4 V from gate to drain, and the same with `en` low. A pass device (Mpass, nfet_01v8_lvt) now stands between `sw` and the T-switch with its gate at `mid`, half the supply from two diode-connected lvt pfets in their own wells, so its source never rises far above `mid`. Mrpass copies it in the replica path. The stack draws 0.12 µA at tt and runs with `en` low.

**Sense path over 1 kΩ.** With Mpass at W = 8 µm and Mseries at W = 2 µm the path was 1.17 kΩ at ss_cold. Mpass is W = 12 µm and both series devices W = 4 µm, which gives 702 Ω.

**Undershoot on late.** When `off` fell at release, the L = 4 µm delay pfet coupled `late` 86 mV below ground, close to the 0.1 V bound on the park and hold inverters. The pfet is now L = 1 µm on an 8 µm × 8 µm MIM capacitor, which keeps the release delay (blank recovery moved by 2 ns at tt).

**Ringing counted as stress.** Trapezoidal integration put up to 70 mV of overshoot on `on` at each edge. The blanking bench integrates with Gear.

**Simulator stalled at the stop.** One early-release case at ff_hot ended with a last step of 10⁻²¹ s and stopped. The bench's stop time now lies off the 1 ns grid of its edges.

## Enable

**Flag at enable.** With `blank` falling as `en` rose on a forward drop of 9 mV, `zc` stood high for 775 ns at tt, and for 97 ns at ss_cold even with 3.5 µs of wake-up time. Holding `blank` high for 4 µs suffices at ss_cold, so the wake-up time is 8 µs. The whole detector's faster wake-up (see Wake-up) later brought it to 2 µs.

**Function bench without the wake-up time.** On the extracted frontend the function bench counted 3 of 4 cycles at ss_cold. `en` rose at 0.1 µs and the first release came at 4.69 µs, so `blank` covered only 4.6 µs of the 8 µs wake-up time, and the first cycle's flag rose at a forward drop of 12.5 mV while the reference was still settling. The bench now starts its cycles 4 µs later, so the first release comes 8.6 µs after `en`.

**Flag pulse short of half the supply at ff_hot.** In the same run the fourth cycle at ff_hot counted no flag edge, though the switch opened at −0.62 mV. The controller's latch clears `zc` within about 1.5 ns, and `zc` peaked at 0.990 V against the 0.99 V at which the bench counted it, while the load inverter's output fell to 0.17 V and reset the latch. The bench now counts the flag at the load inverter's output, as the controller receives it.


## Disabled state

**Minimum-length pfets leak at ff_hot.** With `en` low the detector drew 0.12 µA at tt and 0.56 µA at ff_hot. The `mid` divider (two diode-connected lvt pfets) took 0.29 µA of it at ff_hot, and the off pfets of the trim and park inverters, gain2's `Mnor2` and the blanking cell's `Monp2` took 0.19 µA at code 11111. In the kit's models an off pfet at L = 0.15 µm leaks about 10⁴ times more than one at L = 0.5 µm or an hvt pfet (at ff_hot 3.7 nA at W = 0.42 µm, 57 nA at W = 1 µm, against about 2 pA). `mid` now comes from four diode-connected pfet_01v8 (W = 0.42 µm, L = 16 µm) in their own wells, the trim and park inverters' pfets are L = 0.5 µm, and `Mnor2` and `Monp2` are hvt at their old sizes. The supply bench gives 0.039, 0.009 and 0.93 nA at tt, ss_cold and ff_hot.

**Early release kicked by a long device.** `Monp2` at W = 4 µm, L = 0.5 µm raised the gate excess of the earliest release at tt from 0.021 to 0.037 V, because `on` kicked 37 mV below ground when `blank` fell. The hvt device at the old W = 2 µm, L = 0.15 µm brings it back to 0.021 V.

**A weak `mid` does not follow the supply.** The diode stack holds `mid` on picoamps at ss_cold, so after a supply ramp it would take milliseconds to reach half the supply, leaving the pass devices' gates low while `sw` swings. A MIM capacitor from vdd to `mid` beside the one to vss makes a capacitive divider that puts `mid` near half the supply as the supply rises.

**The simulator's gmin hid the leakage.** ngspice's default 1 pS across every reverse-biased junction added about 0.17 nA a detector at tt, several times its real leakage. The supply bench lowers gmin to 1 fS.

**Disabled current still falling at 3 ms.** The first disabled windows, 1 to 3 ms after `en` fell, were 18 % apart at tt. The bench now compares 4 to 5 ms with 5 to 6 ms.

**Power-up case with the output already up.** The first power-up case of the blanking bench read 0.29 V of gate excess, with `sw` at the converter output (2.09 V) while the detector was still unpowered. No divider on vdd can protect a gate then, and the converter cannot reach that state before its own supply is up. The case now holds the output at 0 V until the supply is up, then raises it with both switches off.

## Wake-up

**pbias is 12 pF.** The loads, stage 2's tail and the DAC's 108 unit devices put about 12 pF on `pbias`, measured from the kick current against the slope, not the 5 pF or so that the gate area suggests. MP3 alone settles it with a time constant of about 3 µs. A drive now compares a copy of MP3 with copies of MN3 at 0.94 and 1.06 of it, pulls `pbias` hard outside that band and lets go inside it. With it the whole detector settles in 2.14, 3.71 and 1.65 µs at tt, ss_cold and ff_hot (first attempt at the 2 µs wake-up).

**A pgate start-up deadlocked on a supply ramp.** A second start-up that pulled `pgate` low while the kick node was high gave 1.00 µs at tt, but with the supply ramped and `en` tied high it left the reference near its dead state (11.9 µs at tt, not settled at ss_cold), because it pulled `pgate` low before the core ran and so fooled the MD1 and MD2 detector. It was removed.

**An lvt start-up device leaks.** An lvt MS2 leaked into `ngate` at ff_hot and raised the reference current by 12 %.

**Switching on ngate kicks it.** Timer- and latch-gated drives and a boost pair on the core moved `ngate` by about 10 mV when they switched, 30 % of the current at ss_cold, and a servo left half on at a slowly moving threshold nearly stopped the core.

**The core's own gate area set the wake-up.** With the pbias drive in place the bias core itself was the limit at tt and ss_cold. The consumers' current follows `ngate` at 2.8 %/mV at tt and 3.6 %/mV at ss_cold, and about 1,000 µm² of gate on `ngate` (MN1, the eight MN2 units, MN3 and the drive's copies, each W = 20 µm, L = 4 µm) settled within that band in about 1 µs after the start-up had overcharged it to 0.61 V against 0.506 V at tt, while the pbias drive pulled `pbias` to about 0 V meanwhile. The devices on `ngate` and `pgate` are now a quarter of their area at the same W/L, and the whole detector settles in 0.85, 1.46 and 0.67 µs at tt, ss_cold and ff_hot (second attempt).

**The release counted as settling.** The release's own switching draws about 0.49 pC in 35 ns, far outside a 10 % band, so a settle time measured through the release is never under 2 µs. The enable deck takes the settle time with `blank` held high and checks the false flag in a second run with the release at 2 µs.


**Wake-up charge, first attempt: a weaker start-up.** At tt the detector draws 46.2 pC from `en` until its supply current settles in 0.94 µs, of which its running current accounts for about 9 pC. The start-up lifts `ngate` to 0.61 V within 50 ns and stays on about 0.35 µs, because `pgate` is first kicked about 0.2 V above vdd, and when `pgate` passes its running level MP2 adds to MS2 before `kick` rises, so `ngate` reaches 0.70 V. Every copy on `ngate` then carries 10 to 50 µA, the pbias drive's down half pulls `pbias` to a few millivolts, and the supply peaks at 362 µA. That window holds about 35 pC. With MS1 at W = 0.42 µm, L = 2 µm and MD2 at L = 2 µm the wake charge fell to 20.0, 9.0 and 28.0 pC at tt, ss_cold and ff_hot, but on the ss_cold supply ramp the core started only at about 1.6 V against 1.4 V, and the reference settled 4.3 µs after the ramp ended. MS2's drive is vdd − `ngate` − |Vtp|, because `kick` sits at `ngate` while the start-up injects, so the start-up is about 10 µA at tt and only 0.3 µA at ss_cold, and no size between the two sets met the charge and the start-up together. Gating MS2 or MK3 from a buffered `kick` left the reference dead on the ss_cold ramp, and MD2 at L = 2 µm with a hold deadlocked it there too. The start-up was kept as it is. These figures come from `signoff sim` of the enable and startup decks on an edited copy of the extracted bias, and from scratch decks.

**Wake-up charge, second attempt: holding the down half.** With `kick` buffered by two small inverters into `ready`, MPWY gated by `ready` instead of `en` and MNK at W = 4 µm, the drive's down half waits for the core, and the wake charge fell to 15.3, 7.4 and 22.3 pC with settling in 1.04, 1.79 and 0.82 µs. The reference then started about 1 µs later on the ss_cold ramp and case a of the startup deck took 2.16 µs at ss_cold against 1.58 µs. The settling at ss_cold was on a knife edge in MNK's width: W = 3 µm gave 2.13 µs, over the 2 µs wake-up, and W = 5 to 8 µm let `pbias` undershoot, which the up half took about 1 µs to correct (1.91 to 2.67 µs). Both halves of the drive sit at the edge of their band at the running point (MNY 0.489 µA against MPY 0.488 µA at tt), and their inner nodes `wy`, `wk` and `wu` recover slowly after a large swing. A gate tied to vdd on `kick` itself lifted the floating `kick` on the ss_cold ramp and delayed the reference to 1.52 V. The variant was not drawn. The drive needs a fast release of its inner nodes before such a hold has margin, so `converter_tt27_loss` stays in `signoff/pending` (scratch decks on an edited copy of the extracted bias, not drawn or signed off).

## Model

**Model too fast on the ramp.** With each pole taken from its stage's 3 dB corner in `.ac`, the model flagged in 50.7 ns against 59.8 ns for the transistors at tt, 15.3 % apart. Stage 1 carries more than one pole (the input path and the feedthrough from `sw` to `d1`), so its corner gives 29 ns while its group delay at low frequency, the lag of a linear stage behind a ramp, is 33 ns. Each pole is now that group delay, which gives 57.7 ns and 3.6 %. The waveforms still differ inside the chain: the model's stage 2 lags by about 8 ns more than gain2 does, and its output edge follows about 11 ns sooner than the flag leaves gain2's sense inverter, so the two errors largely cancel at tt.

**Stage 1 peaking at 85 C.** Across temperature with the poles from the balance point, the model flagged in 64.9, 57.7 and 29.9 ns against 60.4, 59.8 and 61.7 ns for the transistors at -40, 27 and 85 C (7.4, 3.6 and 51.6 %). At 85 C stage 1 rose from 21.85 at 1 kHz to 25.9 at 3.16 MHz, and its group delay fell to 8.35 ns. The cause is the balance point itself. The bisection leaves zc wherever its last step lands, and at 85 C that was 0.97 V, so gain2's sense inverter, the NOR and the flag load's inverter were all linear, with about 9e4 V/V from the drop to zc. Their crowbar current through the bench's 1 ohm supply and ground resistors moved vdd and vss by 9 V/V of drop (0.9 V/V at 27 C, where zc was 0.16 V), and outb's swing reaches pbias through the load device. Both come back into d1 and dr, so the loop through the output stage was measured as part of stage 1. On the ramp the output stage is linear for only a few nanoseconds of the delay. The response was flat again once voutput was 1 mV (about 0.44 mV of drop) below the balance point, where outb and zc sit at their rails and stage 1 keeps its gain. Stage 1's gain and pole are now taken there, stage 2's stay at the balance point, and the bench stops if either response peaks by more than 2 %. The model now flags in 57.8, 55.1 and 53.8 ns (4.3, 7.9 and 12.8 %). It is fast at every temperature and more so when hot, because the sense inverter's own delay is not in the model.


**Stage 2 taken at the balance point.** With the four leaves drawn the model bench read stage 2's lag as 44.4 ns at the balance point, against 15.5 ns that stage 2 takes on the ramp at tt, and the model passed at 10.4 % only because that error stood in for the missing sense inverter. At the balance point the sense inverter and the NOR are linear and add a slow pole-zero pair that set the lag, and the figure also moved with the simulator's settings (27.7 or 18.1 ns at ff_hot). Taking stage 2 1 mV of `voutput` below balance failed at ff_hot, where the trip level is only 0.34 V and the gain there fell to 7.35 against 26.6. Requiring `outb` at 0.95 of the supply also failed there, because `outb` only creeps to its rail at 85 °C. The bench now steps down from balance, 50 µV at first and half as much again each time, until `outb` has risen to 0.9 of the supply, and stops if stage 2's gain there is under 0.8 of its gain at balance.

**Sense inverter missing from the model.** Once stage 2 was measured off balance the model was about 20 % short, because the sense inverter takes 13.9 ns at tt on the ramp (45.0 ns at 2 mV/µs, 7.2 ns at 60 mV/µs), roughly as the inverse square root of the slope. No small-signal run gives that delay, because `out` overshoots its trip level by 50 to 180 mV on the ramp. The model now has a `sense` node that integrates stage 2's overdrive above its trip point at `sense_rate` and stops at either rail, and `zc` follows it. The bench takes `sense_rate` from a step of trim bit 0 with the drop held midway between the two codes' thresholds, never from the ramp. The model then agrees within 0.54 % at tt and within 1.6 % at ss_cold, ff_hot and tt at −40 and 85 °C (`signoff sim` of the model bench on the four extracted leaves). Because the sense inverter is not exactly an integrator, the agreement at tt is within about 6 % from 2 to 60 mV/µs.

## Converter record

**Ringing counted as undelivered charge.** Counting all forward inductor current after S2 and S4 opened gave 20 pC per cycle with the detector, which never cuts early. The positive lobes of the ringing after the turn-off were being counted. The record now counts forward current only in the first 300 ns after the turn-off command.

**Timestep failures at the switch edges.** With ngspice's `sw` switches, the timer run stopped at its first early turn-off (timestep too small), and Gear integration stopped at the turn-on of S2 and S4. The switches are now conductances that move on a log scale as the gate crosses 0.9 V, on trapezoidal integration. The run still stopped within a few cycles while an integrator took `i(vstore) * v(vout)` as its current, and ran clean once that product was removed. The record now integrates the stored charge and takes the energy as each cycle's charge at its mean `vout`.

**Narrow control pulses stepped over.** With steps of up to 1 ms between deliveries, the solver dropped the end of a 2 ns edge and once skipped a whole 100 ns pulse: the wake-up pulse in cycle 8 and the timer's reset in cycle 119 at ss 85 °C, each time leaving S2 and S4 on while the storage capacitor fell from 2.5 V to about 0.3 V. `.option minbreak` and a 25 µs maximum step did not help. Set, reset and wake-up are now pulses of at least 1 µs with 100 ns edges centred on their times, and `en` is analog. The timer's turn-off can now be up to 50 ns late, which puts 1.3 pC of reverse charge on it at tt 27 °C.

**Sawtooth on the supply meters.** Trapezoidal integration put a point-to-point sawtooth of about ±1 µA on the model bench's meter currents, which made its 10 % band and the disabled average meaningless. Those runs use Gear integration.

**Wake-up charge undercounted.** A model current that only followed the ready state drew 6.6 pC over the first 2 µs against the transistors' 14.2 pC, because the start-up kicks the current far above its running value. The model now draws the extra charge (`wake_charge`) as the ready state rises.

**Delay cell measured at the wrong level at ff.** At 1.98 V the delay cell's latch cleared at 0.9 V before its output reached half the supply, so the delay measurement failed. Its thresholds are now half the supply.
