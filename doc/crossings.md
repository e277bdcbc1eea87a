# Crossings

The locked corners pair slow devices with the cold, low supply and fast devices with the hot, high supply, and each process with its resistors and capacitors at the same extreme. The crossings below take the other pairings once, with no mismatch samples. Each runs the threshold, ramp and blanking benches, and the ramp is also taken at trim code 31 at ss_cold, where stage 1 is slowest once the frontend is drawn with its group switches on `d1`. The run is kept out of CI, and `make crossings` repeats it and rewrites this file.

| Crossing | Process | Temperature (°C) | Supply (V) | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 85 | 1.98 | high |
| ff_cold | ff | -40 | 1.62 | low |
| ss_cold_low_rc | ss | -40 | 1.62 | low |
| ff_hot_high_rc | ff | 85 | 1.98 | high |
| ss_cold | ss | -40 | 1.62 | high |

The benches trim by the full sweep at 27 °C and 1.8 V and then move to the crossing, as in the locked runs. The threshold bench is pinned to the crossing's own temperature and supply, since its row would otherwise sweep them. `ramp_code31` forces code 31 and measures its delay from the DC threshold at that code, which it prints as `vth_trimmed_mv`. With no mismatch that threshold lies near −13 mV, lower than the park units cover (5.6 mV at −40 °C), so the parked stage sits on the reverse side and `zc` may pulse once at release. The bench counts such pulses (`release_pulses`) and times the delay from the crossing, with `zc` low there. A trimmed part at code 31 has its threshold near zero and parks on the forward side. The rows are those of `signoff/bunzcd.toml` as signoff judged them at the crossing, and `ramp_delay_code31` holds the code 31 delay to the same 100 ns.

## Results

This file was written on 2026-12-22 21:37 by `python3 benches/crossings.py --report` from the runs that `make crossings` left in `build/crossings`, and each crossing's date is that of its last run. `python3 benches/crossings.py --corner NAME` reruns one crossing and rewrites the file.

| Crossing | Run | Bench | Netlist | Figures | Lowest sw (V) | Highest sw (V) | Rows |
|---|---|---|---|---|---|---|---|
| ss_hot | 2026-12-22 21:22 | threshold | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7685, vth_untrimmed_mv -0.0155, trim_cover_mv 11.4552, step_min_lsb 0.803, step_max_lsb 1.291 | -0.05655 | 0.05741 | threshold_trimmed met |
| ss_hot | 2026-12-22 21:22 | ramp | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7685, slope_mv_per_us 19.503, delay_ns 68.223, stage1_gain 21.76 | -0.7299 | 1.9799 | ramp_delay met |
| ss_hot | 2026-12-22 21:22 | blanking | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7685, resolve_ns 59.245, false_ns 0, switch_across_v 2.6279, gate_excess_v 0.0234, path_ohm 642.3 | -0.6067 | 2.6279 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met |
| ff_cold | 2026-12-22 21:28 | threshold | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7413, vth_untrimmed_mv -0.0672, trim_cover_mv 12.1947, step_min_lsb 0.743, step_max_lsb 1.419 | -0.03874 | 0.03957 | threshold_trimmed met |
| ff_cold | 2026-12-22 21:28 | ramp | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7413, slope_mv_per_us 19.59, delay_ns 51.578, stage1_gain 22.56 | -0.6998 | 1.6201 | ramp_delay met |
| ff_cold | 2026-12-22 21:28 | blanking | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7413, resolve_ns 48.602, false_ns 0, switch_across_v 2.3365, gate_excess_v 0.03, path_ohm 435.4 | -0.5903 | 2.3365 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met |
| ss_cold_low_rc | 2026-12-22 21:30 | threshold | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 13, vth_trimmed_mv 0.1837, vth_untrimmed_mv 0.1837, trim_cover_mv 12.3457, step_min_lsb 0.745, step_max_lsb 1.418 | -0.05076 | 0.05219 | threshold_trimmed met |
| ss_cold_low_rc | 2026-12-22 21:30 | ramp | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 13, vth_trimmed_mv 0.1837, slope_mv_per_us 19.27, delay_ns 58.303, stage1_gain 21.71 | -0.7126 | 1.6199 | ramp_delay met |
| ss_cold_low_rc | 2026-12-22 21:30 | blanking | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 13, vth_trimmed_mv 0.1837, resolve_ns 54.12, false_ns 0, switch_across_v 2.4214, gate_excess_v 0.0606, path_ohm 701.5 | -0.6382 | 2.4214 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met |
| ff_hot_high_rc | 2026-12-22 21:33 | threshold | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7172, vth_untrimmed_mv -0.2051, trim_cover_mv 13.3622, step_min_lsb 0.78, step_max_lsb 1.341 | -0.05514 | 0.05576 | threshold_trimmed met |
| ff_hot_high_rc | 2026-12-22 21:33 | ramp | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7172, slope_mv_per_us 19.585, delay_ns 65.752, stage1_gain 23.71 | -0.6409 | 1.9855 | ramp_delay met |
| ff_hot_high_rc | 2026-12-22 21:33 | blanking | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 12, vth_trimmed_mv 0.7172, resolve_ns 59.787, false_ns 0, switch_across_v 2.5421, gate_excess_v 0.0215, path_ohm 500.4 | -0.5247 | 2.5421 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met |
| ss_cold | 2026-12-22 21:33 | ramp_code31 | extraction of frontend; schematic of bias, blanking, gain2 | trim_code 31, vth_trimmed_mv -12.8424, slope_mv_per_us 19.572, release_pulses 1, delay_ns 69.968, stage1_gain 26.81 | -0.7461 | 1.6199 | ramp_delay_code31 met |

## Failures

Every bench ran to the end at every crossing.

Every row was met at every crossing.
