Design review
=============

The plan was reviewed before any circuit was designed. The table keeps each finding, its fix and the run that shows it closed. The runs named here are ``signoff sim signoff/bunzcd.toml BENCH --corner C`` on the schematic at tt, ss_cold and ff_hot, made on 2026-12-22; the README gives their figures. "Passes" means that the run was made at all three corners and its row or figure held at each.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - DR1
     - the clamp parks the stage at its threshold, so release may raise a false flag
     - serious
     - 10 park units into ``dr`` while blanked; gates close before park and hold release
     - blanking bench, ``resolve_ns`` and ``false_ns``
     - passes: 35.8 to 61.9 ns, no false flag
   * - DR2
     - stage 1's time constant alone exceeds the 100 ns ramp delay
     - critical
     - res_high_po from ``d1`` to ``dr`` bounds A1 (0.93 MΩ in the end, see ``failures.md``)
     - ramp bench, ``delay_ns`` and ``stage1_gain``
     - passes: 40.9 to 55.7 ns with A1 of 22.4 to 23.1
   * - DR3
     - a current source in place of the inductor drives ``sw`` where no converter does
     - serious
     - inductor, kit high-side pfet with dead time, slope from the measured on-resistance
     - every bench on the power stage prints lowest and highest ``sw`` (the startup bench holds the bias alone); the ramp bench prints its slope
     - passes: slope 19.4 to 19.6 mV/µs. The function bench shows ``sw`` at up to 2.41 V after a switch-off with reverse current, which is open under DR5
   * - DR4
     - one-branch injection gives unequal steps and a short cold range
     - serious
     - units source into ``d1``, 13 fixed units into ``dr``, units of about 3 % of a load
     - threshold bench, step sizes and ``trim_cover_mv``
     - passes: steps 0.71 to 1.49 LSB, at least 11.0 mV of range margin on 30 samples
   * - DR5
     - body-diode swing overstresses the blanking gate
     - serious
     - T-switch ahead of the transmission gate, same path always on for ``swgnd``
     - blanking bench, ``switch_across_v``
     - open: 2.12 V across a blanking device at ff_hot, and the function bench takes ``sw`` to 2.41 V, a case the blanking bench does not yet apply
   * - DR6
     - a dead reference passes a start-up figure read from its own final value
     - serious
     - judge against an operating point set to the running state; fault ``no_startup``
     - startup bench, ``settle_us``, and the fault run
     - passes: 1.79 to 3.49 µs; ``signoff run --only faults`` with MS2 removed fails ``bias_startup``
   * - DR7
     - the search returns an end code silently
     - below the cut
     - ``trim_fail`` output
     - logic bench
     - not run: the logic bench is not written yet; the sar bench prints ``trim_fail`` = 0 on every sample
   * - DR8
     - no mismatch tracks the trim step
     - serious
     - untrimmed mismatch held to σ ≤ 1.2 mV, input pair WL ≥ 31 µm²
     - threshold bench on 30 samples, ``vth_untrimmed_mv``
     - passes: σ 0.84 to 0.85 mV, trimmed threshold within 0.02 to 0.95 mV
