Design review findings
======================

The plan of record for ``biquad1m`` was reviewed before any cell was drawn. Each finding is listed here with the case that failed, the fix taken into the plan, and the test or run that covers it. Where that test does not exist yet, the row names the build step that brings it, and the item stays on ``signoff/pending``.

Build steps are numbered as in the plan: 1 first cells and CI, 2 equations and solver, 3 gm/ID tables, restoration and ``gm_unit`` sizing, 4 ``gm_unit`` layout, 5 ``gm_in``, ``cmfb`` and the section schematic, 6 ``dac5``, calibration and the ``section`` bench, 7 capacitor, resistor and DAC layout, 8 ``biquad1m`` layout and faults, 9 crossings and Monte Carlo, 10 hand-over views.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - The kit's ngspice res_xhigh_po is noiseless and flat in temperature. The Gm0 stage read 45 nV/√Hz against 131 with plain resistors.
     - Every bench adds a noisy, temperature-scaled resistor and a noiseless negative conductance across each body.
     - ``tests/test_restore.py``: a lone 173.78 kOhm res_xhigh_po reads 4kTR within 0.5 dB at 27 °C and follows tc1 and tc2 within 1% at −40 and 125 °C, and without the restoration it stays flat and quiet. Step 6: the ``section`` bench uses the restoration.
   * - R2
     - serious
     - The notch at a fixed code spread 2.04 over the corners with a beta multiplier on res_xhigh_po, against 1.96 that the trim can cover.
     - Gm spread target 1.27, a tail law that flattens Gm, DAC taps from a replica of the degeneration source.
     - Cell part: ``vantage-notch spread`` gives a Gm spread of 1.109 at the fixed code over the seven corners with the ideal law (``doc/gm_spread.rst``) and 1.126 with the tail current of the ``bias`` cell (``vantage-notch spread --tail bias``, ``doc/bias.rst``). Step 6: rows notch_trimmed and notch_trimmed_mc, with the real bias.
   * - R3
     - serious
     - A string graded at tt reached 2.54% per code at ss_cold.
     - Grade at the steepest corner and check step and span at all seven corners.
     - ``vantage-notch grade`` grades the codes over all seven corners, and the 32-code sweep of ``vantage-notch trim`` gives the largest step at each corner: at most 1.56 % at commit ``a728cb6`` (``doc/trim.rst``). Step 6b: rows trim_step and trim_step_mc in signoff.
   * - R4
     - serious
     - ``vctrl`` followed VDD and lost 131 mV at 1.62 V.
     - String taps and ``vgate`` from a supply-independent replica reference.
     - Step 9: the crossings study at 1.62 V.
   * - R5
     - serious
     - A res_xhigh_po beta multiplier took the current per Gm cell to 17.9 uA at ff_hot.
     - Current growth from tt to the worst corner held to 1.5.
     - Cell part: ``vantage-notch spread`` gives a supply growth of 1.327 from tt to ff_hot. Step 6: rows supply_per_gm and supply_per_gm_mc.
   * - R6
     - serious
     - Noise at 100 kHz was 138 nV/√Hz at tt and about 148 at ss_hot.
     - One shared Gm0 tail behind split degeneration; Gm2 noise current at most 2 pA/√Hz.
     - Cell part: the sizing report at commit ``512f1f7`` splits gm_in's output noise by source at every corner, and the section core on the real cells gives the plan's budget table from simulation at every corner (gm_in and cmfb, Noise budget). The tail gives none at the differential output. With the pair in p-wells on its sources, the pair and R_S give 7361 nV²/Hz at ss_hot on their own bench (7377 in the section) against the budget of 7000, after six attempts, and that miss stands on ``signoff/pending``. The total is 110.7 nV/√Hz at tt and 120.6 nV/√Hz at ss_hot, against the budget's 125.5. The rows noise_100k and noise_100k_mc come with the section bench.
   * - R7
     - serious
     - A cell's noise current fell 11.9 dB from 10 kHz to 10 MHz, so no white Γ fits equation (2).
     - Equation (2) is taken with each cell's measured 4kTΓGm(1 + f_k/f).
     - ``Section.output_noise`` takes each cell's noise current as a function of frequency (``test_output_noise_takes_a_function_of_frequency``). The cell bench fits 4kTΓGm(1 + f_k/f) to the cell's noise current at every corner (Γ 1.11 to 1.23, f_k 28 to 42 kHz, within 0.8 dB from 1 kHz to 10 MHz, ``doc/gm_spread.rst``). Step 5: the comparison within 1 dB.
   * - R8
     - serious
     - 125 ngspice processes took CI past 60 minutes on two cores.
     - One ``section`` process per corner or sample, short AC sweeps, one signoff run in ``make test``.
     - ``make test`` timed under ``taskset -c 0,1`` on a clean clone before each change that adds simulations. At commit ``0688491`` plus the write-up that followed it, it took 3 min 42 s, of which the fault reruns took 2 min.
   * - R9
     - moderate
     - Gm0 tails left 19 mV of headroom against 108 mV needed.
     - Input common mode equal to the output's, one shared tail, drop at most 0.3 V.
     - The sizing report at commit ``9b22cf5`` gives every node of gm_in and each saturated device's margin at every corner. With the pair in p-wells on its sources, the shared tail keeps at least 199 mV of V_DS − V_DSAT (ss_cold), against 0.1 V (gm_in and cmfb, Results). The crossings study at 1.62 V is still to come.
   * - R10
     - moderate
     - The derived values moved 0.27% with the definition of f_c.
     - f_c is the half-power frequency.
     - ``tests/test_biquad.py``: the solver against the plan's table at 0.1%, and a hand check that abs(H)² is half its DC value at 400 kHz.
   * - R11
     - moderate
     - The MiM area was half the real need.
     - Area budget of about 0.03 mm².
     - Step 8: the stretch row area.
   * - R12
     - moderate
     - Halving the degeneration W is caught by the notch row, not by THD.
     - Two fault entries, one for each row.
     - Both entries stand in ``signoff/notch1m.toml`` with ``tests/faults/half_degeneration_w.patch``. They stay pending until the ``section`` bench (step 6) lets their rows pass on the clean design.
   * - R13
     - moderate
     - The trim search probed code 32 and fitted a parabola on an edge slope.
     - Codes 0 and 31 first, a clamp at 31, an edge minimum is no notch.
     - ``tests/test_trim.py``: the search with the target below code 0, above code 31, at a code, between codes in both orders of closeness, with no notch, never past code 31, and the same code on fresh runs and on the sweep at tt, ss_cold and ff_hot.
   * - R14
     - moderate
     - A wildcard pending row hid a met row that regressed.
     - Each pending row names one item, and ``signoff`` removes rows under which nothing fails.
     - Every ``signoff run`` in ``make test``: the lock check compares the limits and pending rows with the locked copy, and each check fails a row under which nothing fails.
   * - R15
     - moderate
     - Schematic noise vectors in an extracted deck void every figure of the run.
     - The stretch figure gets its own ``share`` bench, grouped by instance nets.
     - Step 6: the stretch row gm123_noise_share.
   * - R16
     - serious
     - Gm1's inputs sit at the output common mode, so a string stacked on its M9 copy with the study's top overdrive reaches 1.83 to 1.92 V at the hot corners, above VDD.
     - Every ``vctrl``, ``vgate`` and string top stays 0.15 V below VDD at every corner for every code used, with the code range cut to need, Gm1's own widths and string, and isolated p-wells if still short.
     - ``vantage-notch size specs/notch1m.toml`` at commit ``2c77480``: the sizing report gives every tap at every corner at 1.8 V and 1.62 V, and the least margin at 1.8 V is +52 mV (chain 1's top at ff_hot). The code range is 0.13 to 0.24 V, and Gm1's triode devices sit in an isolated p-well, the third lever, after the first two missed (``doc/gm_spread.rst``). ``vantage-notch spread`` at the same commit covers every corner with the bias cell in place, and ``tests/test_chains.py`` holds the rail check just inside and just past 0.15 V.
   * - R17
     - serious
     - The current source above the Gm2 and Gm3 string keeps only 55 to 61 mV at the hot corners and gives half its current.
     - Every current source of ``bias`` keeps 4 V_T of V_DS (0.14 V at 125 °C) at every corner at 1.8 V.
     - ``bias.headroom`` over every current source of the cell, strings included, in the sizing report at commit ``2c77480``: the least margin at 1.8 V is +18 mV, at the first device of chain 1's string source at ff_hot, and ``tests/test_bias.py`` holds the check just inside and just past. At 1.62 V that device is 10 mV short at ff_hot, which the crossings study takes up.
   * - R18
     - moderate
     - A tail reference over the zero-coefficient composite of res_xhigh_po and res_generic_nd still follows the resistor corner by about 12 %, which takes the supply growth to 1.47 and the Gm2 noise just past 2 pA/√Hz.
     - The reference with no resistor is tried first.
     - It met every target at commit ``eb01c81``: Gm spread 1.126, Gm2 noise 1.886 pA/√Hz and supply growth 1.217 with the bias cell's tail and ideal control voltages. With both replica chains at commit ``2c77480`` the spread study gives 1.070, 1.863 pA/√Hz and 1.218 (``doc/gm_spread.rst``).
   * - R19
     - moderate
     - The M9 copies of the two replica chains sit 0.16 to 0.24 V apart, so one string cannot serve both.
     - ``dac5`` holds two strings and two trees under one decoder, and the bias budget of 5 uA includes both strings.
     - Bias part 2 at commit ``2c77480``: each chain has its own stand-in string, the M9 copies sit 0.006 to 0.099 V apart at 1.8 V with Gm1's in an isolated p-well, and the cell draws 3.87 uA at tt with both strings (sizing report and ``vantage-notch spread``). ``dac5`` holds the two trees under one decoder (``doc/trim.rst``), and the graded strings keep 3.87 uA at tt at commit ``99a37f0``.
   * - R20
     - moderate
     - A power-up bench that compares with its own run's operating point passes in the zero-current state, and a 1 % supply rule on Gm1's ``vctrl`` fails by design because its M9 copy follows VDD.
     - Power-up is judged against the committed operating values of each corner, and the supply rule is written on ``vctrl`` less its replica gate.
     - Rows ``powerup_fast_*`` and ``powerup_slow_*`` against ``[operating]`` of ``cells/notch1m_sizes.toml``. The supply rule on ``vctrl`` less its replica gate: +0.72 % and +0.85 % from 1.62 V to 1.98 V at tt, in the sizing report at commit ``2c77480``.

Second review
-------------

A second reading of the plan raised three cases. Each is kept here with what was run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Finding
     - Covered by
   * - C1
     - Gm1's sources sit about 0.2 V above those of Gm2 and Gm3, so on one shared reference its triode devices get 0.2 V less overdrive and Gm1 collapses, while the notch rows still pass.
     - Held. The cell bench gave Gm1/Gm2 of 0.03 to 0.72 on the shared reference and 1.003 to 1.011 with a replica of Gm1's own. The bias cell now gives Gm1 a chain of its own, on a replica of the output common mode.
     - ``test_gm1_tracks_gm2_only_with_its_own_reference`` at tt and ss_cold on the ideal law; on the bias cell, ``vantage-notch spread`` at commit ``2c77480`` gives Gm1/Gm2 of 0.974 to 1.017 over every code and corner (``doc/gm_spread.rst``).
   * - C2
     - No bench powers the section up, so a bias that stays at zero current after power-up could pass every row.
     - Held for the references and ``vcm``. The power-up benches ramp vdd from 0 V with every node discharged, in 1 us and 1 ms, and compare with the committed operating values (``doc/bias.rst``).
     - Rows ``powerup_fast_*`` and ``powerup_slow_*`` of ``signoff/notch1m.toml`` at the seven corners and for 10 samples at tt and ss_cold; ``tests/test_powerup.py`` runs the 1 ms ramp of a sample at ss_cold that once stopped ngspice. The common modes of X and Y come with ``cmfb``.
   * - C3
     - The share bench groups devices by instance nets, so the PMOS loads of Gm1 to Gm3, whose nets all belong to the section, count in the total but not in the share, which then reads low.
     - Not built yet: the ``share`` bench does not exist.
     - The pending row of ``biquad1m`` requires the bench to count every PMOS whose drain is on X or Y and whose gate is on that node's common-mode control net, and to fail on any device left unassigned.

Review of the trim, CI budget and layout changes
------------------------------------------------

After ``bias``, ``gm_in`` and ``cmfb`` were built, the plan was revised for the DAC, the capacitor arrays, RC extraction, the area budget and the CI budget, and read again against the built cells at commit ``3a4dd11``.

.. list-table::
   :header-rows: 1
   :widths: 5 10 30 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - serious
     - The CI budget rested on a model load time that the flow does not pay. What costs is the operating point and the THD transient, and about 58 section runs would take ``make test`` near two hours on two cores.
     - The budget is set per phase from timed runs, with 60 s of CPU for one section run. The 32-code sweep serves the calibration's search, THD runs one coarse-stepped transient and noise runs at one frequency.
     - ``make test`` prints the time of each phase and ``.ci/run`` gathers them. The phase times of the repair under ``taskset -c 0,1`` are given in its closing note. One section run takes about 55 s of CPU at tt and up to five minutes where Newton's method struggles (``doc/section.rst``); the sweep's operating points, not the model load, set that time.
   * - R22
     - serious
     - A reduced model library would leave ss_cold, ss_hot, ff_cold and ff_hot at nominal MiM and res_xhigh_po, and would drop the legacy files that define ``sky130_fd_pr__res_xhigh_po_0p69``.
     - The reduced library is dropped. The benches load the kit's section files and exchange the passive parameter files for the corner's own.
     - Nothing new to cover. ``test_restoration_follows_the_resistor_corner`` in ``tests/test_restore.py`` reads the high resistor corner through those files.
   * - R23
     - moderate
     - Grading the trim from the coverage study's seven taps leaves 1.83 to 1.86 % between them at ff_cold.
     - The steps are graded from a dense sweep of Gm against overdrive (1 mV) at all seven corners, aiming at 1.6 %.
     - ``vantage-notch grade`` sweeps Gm in 0.5 mV steps at the seven corners and grades to a largest step of 1.673 % on the ideal overdrives. The calibration study's 32-code sweeps give at most 1.56 % at every corner (``doc/trim.rst``). The section bench's 32-code sweep on ``biquad1m``'s schematic gives at most 1.62 % at the seven corners (``doc/section.rst``), rows trim_step and trim_step_mc.
   * - R24
     - moderate
     - Nodesets on inner nets of the section core (``xcx.cm``, ``xbias.rg1``) vanish on the flat extraction, where ngspice ignores them with a warning only.
     - Nodesets and probes name nets in the netlist's own form, a nodeset on a missing node fails the run, and the zero-current check reads only nets of the top cell.
     - ``tests/test_sectionrun.py`` gives the section bench a flat netlist with renamed inner nets (``xcx_cm``) and one without a net that a nodeset names, which fails before ngspice starts; a log that warns of a nodeset on a missing node fails too. The bench's check against the zero-current state reads the supply and X and Y only. The power-up and ``unitbench`` benches probe ports and bench nets only.
   * - R25
     - serious
     - With the strings moved into ``dac5``, the sink at chain 2's diode gate would draw 0.23 uA at tt from a diode fed with 0.2 uA, so ``rg2`` collapses and the power-up rows break.
     - Each graded 32-tap string stays in ``bias``. ``dac5`` holds the trees, the decoder and the filter capacitors.
     - The strings stay in ``bias``. Its headroom and rail figures with the graded strings are in the sizing report at commit ``99a37f0``, and the power-up rows run in signoff on its extraction.
   * - R26
     - moderate
     - The plan's C_L sentence gave 2.682 pF for the floating array, against the right (5.864 − 0.250)/2 = 2.807 pF.
     - The plan states (C_L − 0.250 pF)/2.
     - ``test_floating_cl_takes_off_what_cmfb_y_adds`` in ``tests/test_cmfb.py``, and ``cmfb.floating_cl`` feeds the loop bench and the section bench. Step 8: the section's notch at its calibrated code with ``cl_array``.
