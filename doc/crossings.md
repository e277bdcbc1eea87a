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

This file was written on 2026-12-23 19:02 by `python3 benches/crossings.py --out build/crossings`, and each crossing's date is that of its last run. `python3 benches/crossings.py --corner NAME` reruns one crossing and rewrites the file.

| Crossing | Run | Bench | Netlist | Figures | Lowest sw (V) | Highest sw (V) | Rows |
|---|---|---|---|---|---|---|---|
| ss_hot | 2026-12-23 18:41 | threshold | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.452, vth_untrimmed_mv -0.3457, trim_cover_mv 11.1504 | -0.05655 | 0.05741 | threshold_trimmed met; threshold_offset met |
| ss_hot | 2026-12-23 18:41 | ramp | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.452, slope_mv_per_us 19.522, delay_ns 74.095, stage1_gain 21.41 | -0.7311 | 1.9859 | ramp_delay met; ramp_delay_woken met |
| ss_hot | 2026-12-23 18:41 | blanking | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.452, resolve_ns 56.589, false_ns 0, switch_across_v 2.6279, gate_excess_v 0.0327, path_ohm 731.4 | -0.608 | 2.6279 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met; blanking_path_woken met |
| ff_cold | 2026-12-23 18:50 | threshold | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.5248, vth_untrimmed_mv -0.2929, trim_cover_mv 12.0985 | -0.03874 | 0.03957 | threshold_trimmed met; threshold_offset met |
| ff_cold | 2026-12-23 18:50 | ramp | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.5248, slope_mv_per_us 19.643, delay_ns 56.684, stage1_gain 21.65 | -0.6997 | 1.62 | ramp_delay met; ramp_delay_woken met |
| ff_cold | 2026-12-23 18:50 | blanking | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.5248, resolve_ns 48.966, false_ns 0, switch_across_v 2.3367, gate_excess_v 0.0307, path_ohm 524.6 | -0.588 | 2.3367 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met; blanking_path_woken met |
| ss_cold_low_rc | 2026-12-23 18:56 | threshold | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.7648, vth_untrimmed_mv -0.0885, trim_cover_mv 12.7546 | -0.05076 | 0.05219 | threshold_trimmed met; threshold_offset met |
| ss_cold_low_rc | 2026-12-23 18:56 | ramp | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.7648, slope_mv_per_us 19.26, delay_ns 60.202, stage1_gain 20.58 | -0.7115 | 1.62 | ramp_delay met; ramp_delay_woken met |
| ss_cold_low_rc | 2026-12-23 18:56 | blanking | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.7648, resolve_ns 55.471, false_ns 0, switch_across_v 2.4214, gate_excess_v 0.0511, path_ohm 796.2 | -0.6385 | 2.4214 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met; blanking_path_woken met |
| ff_hot_high_rc | 2026-12-23 19:00 | threshold | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.4632, vth_untrimmed_mv -0.4591, trim_cover_mv 13.1061 | -0.05514 | 0.05576 | threshold_trimmed met; threshold_offset met |
| ff_hot_high_rc | 2026-12-23 19:00 | ramp | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.4632, slope_mv_per_us 19.593, delay_ns 70.992, stage1_gain 23.64 | -0.6418 | 1.9858 | ramp_delay met; ramp_delay_woken met |
| ff_hot_high_rc | 2026-12-23 19:00 | blanking | extraction of bias, blanking, frontend, gain2 | trim_code 12, vth_trimmed_mv 0.4632, resolve_ns 58.04, false_ns 0, switch_across_v 2.5421, gate_excess_v 0.0233, path_ohm 588.8 | -0.5259 | 2.5421 | blank_recovery met; blanking_false_flag met; blanking_gate_excess met; blanking_path_woken met |
| ss_cold | 2026-12-23 19:02 | ramp_code31 | extraction of bias, blanking, frontend, gain2 | trim_code 31, vth_trimmed_mv -13.2387, slope_mv_per_us 19.578, release_pulses 1, delay_ns 72.48, stage1_gain 25.81 | -0.7458 | 1.62 | ramp_delay_code31 met |

## Failures

Every bench ran to the end at every crossing.

Every row was met at every crossing.
