Design review
=============

The plan was reviewed before any circuit was designed. The table keeps each finding, its fix and the run that shows it closed. The runs named in this first table were ``signoff sim signoff/bunzcd.toml BENCH --corner C`` on the schematic of the first cut at tt, ss_cold and ff_hot, made on 2026-12-22. "Passes" means that the run was made at all three corners and its row or figure held at each.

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
     - passes: slope 19.4 to 19.6 mV/µs. The function bench shows ``sw`` at up to 2.41 V after a switch-off with reverse current, which R1 below covers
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
     - open on the first cut (2.12 V across a blanking device at ff_hot, ``sw`` at 2.41 V in the function bench); closed by the pass devices of R1 below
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

Review of the first cut and of the plan for the drawn core
----------------------------------------------------------

The first cut was read again as a designer would, with runs of its benches, and the plan for the drawn core was then read without simulation. Findings R1 to R9 came out of those two readings; R6 to R8 amend R1 and R2. R10 and R11 came out of a reading of the plan for the model, the trim logic's bench and flow, and the last faults. The runs named below are the whole ``signoff run`` on every configuration that ``.ci/run`` made on a clean clone of e8223be, with all four leaves extracted, unless a row names another run (``make crossings`` ran once, on e8223be's design); the README gives their figures.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - R1
     - ``sw`` at vin + 0.7 V after a switch-off with reverse current put 2.4 V from Mseries' gate to its drain, and 2.12 V across a blanking device at ff_hot
     - serious
     - Mpass, an lvt nfet with its gate at ``mid`` (half the supply from two diode-connected lvt pfets, on with ``en`` low), stands between ``sw`` and the T-switch, and Mrpass copies it in the replica path; the series devices went to W = 4 µm to keep the path under 1 kΩ
     - blanking bench with the reverse-current switch-off at ``en`` = 1 and 0, and the function bench, each printing ``gate_excess_v`` (rows ``blanking_gate_excess`` and ``function_gate_excess``, at most 0.1 V)
     - passes: ``gate_excess_v`` 0.023 to 0.051 V in the blanking bench and 0.038 to 0.055 V in the function bench; the woken sensing path is 595 to 776 Ω
   * - R2
     - a release 5 ns before the end of body-diode conduction put 2.6 V from the series gate to ``sw``
     - serious
     - ``blank`` falls at least 1 ns after the low-side driver's input rises (0.35 ns is the least that holds the gate bound at ss_cold); stated in the README's port table
     - blanking bench, fourth case released 0.75 to 1.0 ns after the driver's input, counted in ``gate_excess_v`` and ``false_ns``
     - passes: the early case counts in the same 0.023 to 0.051 V, with no false flag
   * - R3
     - the stretch row ``ripple_threshold_shift`` had no bench
     - serious
     - ripple bench: the threshold on a 2 mV/µs ramp with 50 mV peak at 1 MHz on the supply source, eight phases against the crossing
     - ripple bench, ``shift_mv``
     - passes (stretch row): 0.050 to 0.218 mV against 1 mV
   * - R4
     - slow and hot at high supply, fast and cold at low supply, and each process with the other passives were never run
     - moderate
     - ``make crossings`` runs threshold, ramp and blanking there once, outside CI
     - ``doc/crossings.md``
     - passes: every row met at the four crossings, and 72.5 ns at code 31 at ss_cold, on the four extracted leaves (run once, on e8223be)
   * - R5
     - ``en`` rising on a forward drop of 9 mV raised ``zc`` for 368 to 1,048 ns while the reference started
     - serious
     - ``blank`` must be high when ``en`` rises and for the wake-up time after it, 8 µs at first and 2 µs since R13; the blank hold in stage 2 runs from the blanking cell's own inverters, so it works with the bias off
     - enable bench, ``false_ns`` (row ``enable_false_flag``, at most 0 ns)
     - passes: 0 ns at every corner
   * - R6
     - a fixed 1.98 V gate bound fails in normal sensing, where a sense gate sits at vdd with ``sw`` tens of mV below ground
     - serious
     - the bound is the supply plus 0.1 V, printed as the excess over the supply
     - as R1
     - as R1
   * - R7
     - a release 20 ns after turn-on finds the switch still carrying the body diode's current, so the recovery case cannot be driven there
     - serious
     - the three recovery cases keep their release; the least-delay release is a fourth case that prints only the gate figure and the false flag
     - blanking bench
     - as R2
   * - R8
     - with ``en`` low a protective gate fed from the bias falls to a rail while the converter goes on switching
     - serious
     - ``mid`` comes from a divider that runs with ``en`` low; its current counts in the disabled current
     - blanking bench, reverse-current case with ``en`` = 0; disabled deck, ``idd_disabled_na`` (R12)
     - passes: 0.002 to 0.004 V of excess with ``en`` = 0; the divider's current is now part of R12's row
   * - R9
     - five group nets across the common-centroid array join ``d1`` through their switches, so at code 31 ``d1`` may reach about 100 fF
     - moderate
     - a pfet_01v8_lvt cascode per group, gate on ``dr``, between the group net and its steering pair; group tracks 1.2 µm apart
     - frontend bench, ``cd1_code0_ff``, ``cd1_code13_ff`` and ``cd1_code31_ff``; ``make crossings``, ramp at code 31 at ss_cold
     - partly: the extraction gives 49 to 74 fF against the plan's 40 fF budget, so the budget is missed, but no row fails: the ramp delay is at most 73.6 ns at the three corners and 72.5 ns at code 31 at ss_cold
   * - R10
     - once the frontend is drawn, every bench simulates its extraction, so a circuit fault patched into the cgstage or trimdac schematic changes nothing and goes uncaught
     - moderate
     - the circuit fault that moves a figure of the model is planted in the bias: ``bias_resistor_half`` draws R1 at half its length, so every bias current doubles. Once the bias was drawn the slip went into ``xschem/bias.sch`` and ``layout/bias.tcl`` alike (ten legs of 15.1 µm), so LVS matches and the extraction carries it. gain2's tail at a quarter of its width was tried first and fails no row (77.6 ns of ramp delay at tt and 87.1 ns at ss_cold, against 100 ns), so it was not kept
     - ``[[fault]]`` on row ``supply_current``; the model bench's ``param_idd`` moves from 9.35 to 16.43 µA and ``param_a1`` from 22.0 to 34.8 with the fault (a run of the model bench at tt on a patched copy of e8223be, with the drawn bias)
     - passes: the fault fails ``supply_current``
   * - R11
     - the plan allowed 40 minutes of CI where the specification aims at 30
     - moderate
     - 30 minutes on 8 cores for the whole of CI, with the model, logic and flow benches and four faults
     - ``.ci/run`` on a clean clone
     - fails: 51.2 minutes (371 CPU-minutes) on 8 cores on a clean clone of 1e7535c with an empty HOME, SIGNOFF PASS on all six configurations; the threshold bench takes about 151 CPU-minutes (the 32-code step sweep at −40 °C and 1.98 V about 10 minutes a corner), the sar bench 113 and the function bench 46. 6ecd7bc took 25.6 minutes on an earlier machine. Listed in ``signoff/pending``

Review of the detector in its converter
---------------------------------------

The signed-off detector was then judged by what it saves in its converter, with its own supply paid, and the plan for that work was read once more before it started. R12 to R15 came out of the first reading and R16 to R20 out of the second; R16 to R18 amend R13 to R15. Unless a row says otherwise, the runs named below are the whole ``signoff run`` on every configuration that ``.ci/run`` made on a clean clone of e8223be, with all four leaves extracted, and ``make converter`` (model, with its parameters from the four extracted leaves), which ran once on e8223be's design.

.. list-table::
   :header-rows: 1

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Passes now
   * - R12
     - with ``en`` = 0 the detector drew 0.12 µA at tt and 0.50 µA at ff_hot, nearly all of it in ``mid``'s divider, a tenth to a half of what the converter delivers
     - serious
     - ``mid`` from four diode-connected pfets (W = 0.42 µm, L = 16 µm) in their own wells, each in weak inversion
     - supply bench, ``idd_disabled_na``, row ``supply_disabled`` (at most 20 nA at every corner)
     - passes: 0.039, 0.011 and 0.86 nA at tt, ss_cold and ff_hot, the worst of six cases each
   * - R13
     - the wake-up was timed on the bias alone; the whole detector, with about 12 pF on ``pbias``, took about 12 µs at ss_cold
     - serious
     - a ``pbias`` drive that compares copies of MP3 and MN3 and lets go inside ±6 %, and the bias core at a quarter of its gate area; the wake-up time is now 2 µs
     - enable deck, ``settle_us`` (row ``wake_settle``, at most 2 µs), ``false_ns`` with the release at 2 µs; ramp bench, ``delay_woken_ns`` (row ``ramp_delay_woken``, at most 100 ns)
     - passes: settled in 0.94, 1.73 and 0.72 µs at tt, ss_cold and ff_hot, drawing 46.2, 23.5 and 58.7 pC; woken ramp delay 65.1, 73.9 and 57.9 ns; no false flag
   * - R14
     - the converter record held ``en`` high, charged the detector nothing and moved the timer with temperature only
     - serious
     - the record raises ``en`` 2 µs before each delivery, charges the detector's waking, enabled and disabled supply from the model and the timer's delay cell supply to the timer, and runs tt, ss and ff at −40, 27 and 85 °C with the model's parameters from the model bench there
     - ``make converter``, ``doc/converter.md``
     - partly: the detector gains 0.05 to 3.96 nJ per cycle at eight points, and loses 0.147 nJ at tt 27 °C, where the timer was sized, against an aim of under 0.1 nJ (model)
   * - R15
     - the trimmed threshold lies up to one step above zero, so the detector adds its own reverse charge (28 pC per cycle at tt 27 °C)
     - moderate
     - input ``offset`` of the search logic: once the search is done, ``trim`` drives the result plus 0 or 1, held at 31
     - logic bench (both offsets, saturation, ``trim_fail``), reset test, flow; ``make converter`` at both offsets
     - passes: 0 failures in 29 cases (22 at offset 0, 7 at offset 1), 0 unknown outputs after reset, 0 route violations and 796.9 ns and 0.168 ns of setup and hold slack; offset 1 cuts the reverse charge at tt 27 °C from 24.3 to 3.4 pC per cycle (model) and is used at every other point
   * - R16
     - the energy budget did not close at the timer's own point (66 pC of supply charge and 10 pC of own reverse charge)
     - serious
     - budget of 16 pC wake-up, 30 pC sensing, 4 pC disabled and 5 pC own reverse charge with offset 1
     - ``make converter`` at tt 27 °C
     - fails: the wake-up draws 55.9 pC per cycle (41.7 pC of it the start-up's overshoot, which the ``pbias`` drive follows), sensing 34.9 pC and disabled 5.2 pC, with 3.4 pC of own reverse charge, so the detector loses 0.147 nJ against the timer there (model); two attempts at the wake-up charge are recorded in ``doc/failures.md`` and neither was kept; listed in ``signoff/pending``
   * - R17
     - the frontend's trim and park inverters, gain2's output gate and the blanking cell's gate drive leak at least 16 nA at ff_hot with ``en`` low
     - serious
     - off pfets at L = 0.5 µm in the trim and park inverters, hvt ``Mnor2`` and ``Monp2``; the supply bench takes codes 00000, 01101 and 11111 with ``blank`` high and low, after 5 ms with ``en`` low, with gmin at 1 fS
     - row ``supply_disabled``
     - passes: as R12
   * - R18
     - an offset of two or three steps ships a threshold outside ±4 mV at 85 °C
     - serious
     - the offset is one step at most; the threshold bench measures the trimmed code plus one
     - threshold bench, ``vth_offset_mv``, rows ``threshold_offset`` (four temperature and supply points) and ``threshold_offset_mismatch`` (30 samples)
     - passes: −0.55 to −0.08 mV at the four points and −0.91 to +0.06 mV on the samples, over the three corners
   * - R19
     - a weak ``mid`` divider charges on picoamps at ss_cold, leaving the input unprotected for tens of ms after power-up
     - moderate
     - a MIM capacitor from vdd to ``mid`` beside the one to vss, so ``mid`` follows half the supply as it rises
     - blanking bench, two power-up cases with ``en`` low and ``mid`` from 0 V counted in ``gate_excess_v`` (row ``blanking_gate_excess``), and ``path_woken_ohm`` just after the first release (row ``blanking_path_woken``, at most 1 kΩ)
     - passes: at most 0.051 V of excess over every case, the power-up cases included; path 634, 776 and 595 Ω at tt, ss_cold and ff_hot with the detector as the path's load, after Cmidtop went to 11 × 11 µm with its top plate on ``mid`` (1,182 Ω at ss_cold with the drawn blanking cell before)
   * - R20
     - a settle time judged against the same run's final current passes a start-up that never lets go and gives zero for a dead start
     - moderate
     - the enable deck judges against an operating point set to the running state with ``en`` high, and prints 1e6 when the band is never reached or the operating point is dead
     - enable deck
     - passes: the running operating point is 9.26, 6.99 and 12.56 µA at tt, ss_cold and ff_hot, and the settle times above are judged against it
   * - R21
     - the retest read supply current unblanked, vin was unbounded, the gate bound covered the wake-up
     - moderate
     - current read blanked at retest, vin at most vdd, bound stated with ``en`` held
     - ``doc/tester.md``, README, datasheet
     - documents only, no run
