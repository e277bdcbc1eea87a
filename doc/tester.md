# bunzcd production trim

Every part leaves wafer test with the trim code that puts its threshold within one step above zero at 27 °C and 1.8 V. The tester shorts the sensed input and lets the chip's own search logic, `rtl/trim_sar.sv`, find the code by successive approximation on the flag `zc`. The code is then read back and stored in the chip's trim register, which drives `trim[4:0]` from then on.

## Conditions

| Condition | Value |
|---|---|
| temperature | 27 °C |
| supply `vdd` | 1.8 V |
| input | `sw` shorted to `swgnd`, both at `vss` |
| `en` | 1, raised with `blank` = 1, which is held for at least 2 µs (the wake-up time) |
| `blank` | 0 during the search |
| search clock `clk` | 1 MHz |
| settling count `settle[3:0]` | 2 |
| `offset` | 0 during the search and the checks |

## Sequence

1. Power the part at 1.8 V with `en` = 0 and `blank` = 1, and short `sw` to `swgnd`.
2. Raise `en`, wait 2 µs, then lower `blank`.
3. Hold `rst_n` low for at least one clock period, release it, and set `settle` to 2.
4. Raise `start`. The search sets each bit from the MSB down, waits `settle` + 1 clock periods, samples `zc` through two flip-flops and keeps the bit while `zc` is low. A last pass applies the final code once more.
5. Wait for `done`. The search takes 6 × (`settle` + 2) clock periods, 24 µs with a settling count of 2.
6. Read `trim[4:0]` and `trim_fail`, then lower `start`.
7. If `trim_fail` is 0, write the code into the trim register and retest as below.
8. Write the application's `offset` bit beside the code (see below). From then on `trim[4:0]` drives the stored code plus `offset`, held at 11111.

The detector sees a new code for `settle` clock periods before the flag that decides its bit is sampled, because the two synchronising flip-flops take the other two. A settling count of 0 leaves the detector no time at all and must never be used. With a count of 2 the search ended on the code of the full sweep on every one of the 30 mismatch samples at tt, ss_cold and ff_hot in the `sar` bench. The count gives the detector 2 µs to resolve one step of overdrive.

## What trim_fail means

The search keeps a bit while `zc` = 0, so its result is the highest code at which the shorted input reads as forward current. A result of 00000 with `zc` high on every pass means that the threshold lay below zero even at code 0, and a result of 11111 with `zc` low on every pass means that it lay above zero even at code 31. Either way the threshold is outside the trim range, and `trim_fail` is raised. The trim range is about −12 to +12 mV at 27 °C, so a part that fails holds an offset well beyond the 3σ of the design's mismatch, or has a defect in its input stage, bias or DAC.

## Retest and limits

A part with `trim_fail` = 1 is searched once more after the contacts are checked, because a lifted `sw` or `swgnd` contact reads as a large offset. If it fails again, it is rejected. After the code is stored, the tester checks the trim with the input still shorted and the stored code applied:

| Check | Limit |
|---|---|
| `trim_fail` | 0 |
| `zc` at the stored code | 0 |
| `zc` at the stored code + 1 (skipped at 11111) | 1 |
| supply current with `en` = 1 and `blank` = 1 (flag held low) | at most 12 µA |

The last two flag checks confirm that the threshold lies between zero and one step above it, so a part that passes them starts its life within the largest step, 1.09 mV at 27 °C, of zero. The supply current is read blanked because, with the input shorted at the stored code, the threshold can lie within a few tens of microvolts of the input, where the output stage sits between the rails and draws more.

## Delay-compensation offset

The trimmed threshold lies up to one step above zero, and the converter opens the switch a flag and gate delay after `zc` rises, while the current keeps falling. Both add reverse charge. The `offset` input moves the applied code one step up once the search is done, which lowers the threshold by one step (0.78 mV at code 01101 at 27 °C), so that the flag comes early by about the delay times the slope of the drop.

Set `offset` when the converter's flag and gate delay times the slope of its drop is more than half a step. For example, a converter whose drop falls at 9.7 mV/µs with 65 ns of flag delay and 10 ns in its gate driver moves 0.73 mV in that time, about one step, so `offset` is set. A converter at 2 mV/µs moves 0.15 mV and leaves `offset` at 0. The offset is one step at most, because the threshold at the stored code plus one must stay within ±4 mV over temperature and supply, which the threshold bench holds as a row at every corner and on the mismatch samples (`threshold_offset` and `threshold_offset_mismatch`). The search, `trim_fail` and the checks above are judged with `offset` = 0. When the search result is 11111, `offset` has no effect.
