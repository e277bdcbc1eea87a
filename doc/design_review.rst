Design review
=============

The plan was reviewed before any circuit was designed. The table keeps each finding, its fix and the run that must show it closed. No circuit exists yet, so no covering run has been made and every finding is still open.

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
     - not run
   * - DR2
     - stage 1's time constant alone exceeds the 100 ns ramp delay
     - critical
     - res_high_po of about 0.5 MΩ from ``d1`` to ``dr`` bounds A1 to 20 to 40
     - ramp bench, ``delay_ns``
     - not run
   * - DR3
     - a current source in place of the inductor drives ``sw`` where no converter does
     - serious
     - inductor, kit high-side pfet with dead time, slope from the measured on-resistance
     - every bench prints lowest and highest ``sw``
     - not run
   * - DR4
     - one-branch injection gives unequal steps and a short cold range
     - serious
     - units source into ``d1``, 13 fixed units into ``dr``, units of about 3 % of a load
     - threshold bench, step sizes and ``trim_cover_mv``
     - not run
   * - DR5
     - body-diode swing overstresses the blanking gate
     - serious
     - T-switch ahead of the transmission gate, same path always on for ``swgnd``
     - blanking bench, largest voltage across a blanking device
     - not run
   * - DR6
     - a dead reference passes a start-up figure read from its own final value
     - serious
     - judge against an operating point set to the running state; fault ``no_startup``
     - startup bench, ``settle_us``
     - not run
   * - DR7
     - the search returns an end code silently
     - below the cut
     - ``trim_fail`` output
     - logic bench
     - not run
   * - DR8
     - no mismatch tracks the trim step
     - serious
     - untrimmed mismatch held to σ ≤ 1.2 mV, input pair WL ≥ 31 µm²
     - threshold bench on 30 samples
     - not run
