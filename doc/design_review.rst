Design review
=============

The plan was reviewed before design against the requirements alone. Each finding below names a failing case that was worked through the plan step by step without simulation, the fix that the plan now carries, and the bench or run of this project that covers it. A row whose bench is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Leakage from 0 to 10 nA with a plain 1:1 Krummenacher pair and tau_f = 5 us moves the CSA output by 250 mV (limit 150). A 1:9 mirror in weak inversion meets the shift but doubles g_f, so the gain falls 5.8% (limit 5).
     - serious
     - The compensating source takes its drive from the hold node through DC gain, and the pair is degenerated so that g_f moves by at most 25%.
     - ``leak`` at every corner, which steps the leakage in operation and prints the CSA level, the gain and tau_f at 0, 3 and 10 nA.
   * - 2
     - ENC at ff_hot with 2.0 pF, 8 nV/rtHz and a 110 e- compensator reaches 256 e- (limit 250).
     - serious
     - Input capacitance held to 1.6 pF, 20 uA in each input transistor, compensator budgeted at 138 e-.
     - ``noise`` at every corner, which prints the largest device contributions, and ``stab``, which prints the input capacitance (cin_pf) from the closed-loop input impedance times 1 + T.
   * - 3
     - A two-flop synchroniser with two cycles a bit makes each decision read the previous trial, so a +12 mV offset ends at code 24 instead of 18.
     - serious
     - Three cycles a bit (set, sample, use), 18 cycles in all.
     - ``logic``, the self-checking bench around a comparator model that answers within one cycle, over offsets across the whole range, and ``calib`` at every corner over 10 seeds.
   * - 4
     - A plain binary search leaves up to one LSB, and with 0.2 LSB of DNL that is 0.33 fC at ss_cold (limit 0.3).
     - serious
     - A half unit is steered only while cal is high, so the residual is half an LSB plus DNL.
     - ``calib`` over 10 seeds at every corner, and ``trim``, which prints the DNL and the half unit.
   * - 5
     - A gm-C integrator on a simple weak-inversion pair slews at 0.13 V/us and cuts a 10 fC pulse to 7.6 mV/fC with its peak at 0.70 us.
     - serious
     - Linearised transconductors for both time constants.
     - ``tran`` at 1, 10 and 30 fC, and ``pkd_lin``.
   * - 6
     - With all of the gain of 4.3 in shaper_hp, its output steps 1.29 V at 30 fC and clips near 18 fC.
     - serious
     - Gain of 1.5 in shaper_hp and 2.85 in shaper_int.
     - ``tran`` and ``pkd_lin``, which print the swing at vhp for 30 fC.
   * - 7
     - At ss_cold and 1.7 V an nfet follower tops out near 0.93 V against a 0.95 V peak, and its gain of 0.81 fails the 5% tracking check.
     - serious
     - A pfet charging device and a unity-gain OTA buffer on PKD_OUT.
     - ``channel`` at every corner, and ``pkd_lin``.
   * - 8
     - A quiescent CSA output at 0.45 V pushes the fold's NMOS sources out of saturation.
     - serious
     - Quiescent CSA output at 0.65 V, top of the swing at 1.1 V.
     - ``tran`` at every corner, which prints the CSA level and the saturation margin of every CSA device that carries bias current, and ``startup``.
   * - 9
     - The MIM's low corner makes 15 mV/fC nominal into 17.3 mV/fC at ff_hot, 18.2 mV/fC with the rest of the spread (limit 18).
     - serious
     - Nominal 14.65 mV/fC, the rest of the spread within 5%, shaper ratios from equal unit capacitors.
     - ``tran`` at every corner.
   * - 10
     - At the crossings of process against passives a weak-inversion gm-C constant moves by -19% and +27.5%, so 0.457 us becomes 0.370 us (limit 0.375).
     - serious
     - No time constant rests on R times C, and the nominal peaking time is 0.48 us.
     - ``make crossings``, which runs ``tran``, ``trim``, ``startup`` and ``stab`` at the crossings and records them in ``runs/crossings``.
   * - 11
     - A model whose CSA output is an ideal step peaks 6.9% above the transistors (limit 5).
     - serious
     - The model takes tau_f and the charge collection from a CSA run at the same corner.
     - ``model`` at every corner, which takes tau_f from a 10 fC CSA run and the shaper from its small-signal transfer.
   * - 12
     - With no reset before it, the peak detector holds the power-up transient, so a later 10 fC pulse reads 15% low.
     - serious
     - PKD_RST is held high through power-up and calibration and pulsed before each checked event.
     - ``channel`` at every corner.
   * - 13
     - Released at 40 us, the CSA input is still charging through the nA compensator, which takes 40 to 70 us.
     - serious
     - RSTN held low through the ramp closes a CSA reset switch, and the channel bench releases RSTN at 60 us.
     - ``startup`` at every corner.
   * - 14
     - A capacitor into an amplifier with capacitive feedback inverts, so the pulse comes out negative unless the integrator inverts too.
     - minor
     - Both shaper stages invert, so vsh rises.
     - ``tran``, whose gain is negative for an inverted pulse and so fails its row.

Findings from design
--------------------

These faults were found while the first cut was integrated, and each got the same treatment as the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Detector leakage flows during power-up. With a hard reset switch across Cf the compensator never sees it, so at the release 3 nA lands on Cf, the CSA output ramps at 31 mV/us to the rail, and the 10 fC events of ``channel`` at tt give no HIT.
     - serious
     - A boosted copy of the compensator pair servoes the hold node while RST is high, through a reset element that tracks the leakage, so the compensating source already carries the leakage at the release.
     - ``channel`` at every corner with 3 nA, ``startup`` at every corner.
   * - 16
     - ``noise`` at tt gives 2410 e- (limit 250). The DC feedback transconductor of shaper_hp, seen through its 1:12 tap, and the attenuated transconductors of shaper_int each add more than the whole front end's budget.
     - serious
     - None yet. The noise power of the high-pass element falls as 1/Chp and that of the integrator as N tau / C, so the redesign needs a larger Chp with a quiet feedback element and an integrator with little attenuation, or more gain ahead of the shaper.
     - ``noise`` at every corner, which prints the largest device contributions. The row stands in ``signoff/pending``.
   * - 17
     - The shaper_hp operating point has a second solution with FB near VSS, where the tap hold gates turn off and nothing pulls FB back. The noise deck's ``op`` landed there, with vsh at 0.94 V.
     - serious
     - A small nfet from VBL to the reference tap lifts it only in the dead state.
     - ``tran``, ``noise`` and ``stab``, whose operating points start every corner.
   * - 18
     - Each peak reset dumped the held charge into VBL, which the whole array shares through 10 kohm (+27 mV after 10 fC).
     - serious
     - The hold node is reset into a sink, which returns the charge to VSS. The peak detector no longer connects to VBL at all since finding 27.
     - ``channel`` at every corner (peak reset check).
   * - 19
     - At ss_cold and 1.7 V the nfet that bypasses the CSA's fold-bias filter during reset can't pass 1.05 V, so the fold sinks start under-biased and the 10 fC events of ``channel`` give no pulse.
     - serious
     - A pfet in parallel makes the bypass a transmission gate.
     - ``channel`` and ``startup`` at ss_cold.
   * - 20
     - The shaper baseline moves at the reset release (by up to 12 mV in one mismatch sample of ``calib`` at tt) and settles over some 30 us. A search that starts at the release decides its MSB on that transient and ends 11 mV (0.68 fC) off.
     - serious
     - ``sar_cal`` waits 64 clock cycles after the release before it sets cal, so calibration ends 82 cycles after the release (limit 100 us). The channel, calib and power benches move their events after it. A first wait of 32 cycles still left up to 2.3 mV (0.14 fC) of drift between the MSB decision and the threshold ramps.
     - ``calib`` over 10 seeds at every corner, which prints the drift as ``drift_fc``, and ``logic``, which checks the 82-cycle sequence.
   * - 21
     - The CSA's tail is 52 units of one bias diode and each fold 28 units of another, which leaves about 1 uA between the tail and the two folds at tt. In 5 of the 30 mismatch samples of ``calib`` (seeds 6 and 9) the tail exceeds the folds, the CSA locks with its fold nodes at the tail voltage, and the front end never leaves reset properly.
     - serious
     - None yet. A 46-unit tail starts every failing sample but slows the ss_cold start-up to 66 us, so the change waits for the compensator's servo to sense IN instead of VREF.
     - ``calib`` over 10 seeds at every corner, and ``make mc``, recorded in ``runs/calib-20-seeds-tt``. The rows stand in ``signoff/pending``.

Findings from the review of the first landing
---------------------------------------------

The benches, measurements and three blocks of the first landing were read again against the specification, with a run of the shortest bench that would show each case. These findings would have let a broken circuit sign off or corrupted a reading.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - ``calib`` took the gain from its 10 fC pulse without checking it. Sample 6 at ss_cold had a flat shaper output (-0.25 mV/fC) and still printed an offset of 0.234 fC and a calibration time of 49.5 us, both within their rows.
     - serious
     - Every measurement that takes a gain from a pulse (calib, channel, leak, noise, pkd_lin, model) refuses one below 6 mV/fC, half the gain row's minimum, so a missing, inverted or dead pulse fails its run.
     - ``tests/test_pulse.py``, ``tests/test_benches.py`` (flat, inverted and small pulses), and ``calib`` over 10 seeds at every corner, where the dead samples now fail.
   * - 23
     - ``startup`` only timed the settling, so a front end that never biased (no supply current, CSA output at a rail) settled at once and passed.
     - serious
     - The final supply current (40 to 130 uA), CSA output (0.5 to 0.9 V) and shaper baseline (0.75 to 0.85 V) must sit in their working ranges before the settling is timed.
     - ``test_startup_refuses_a_dead_start`` and ``startup`` at every corner.
   * - 24
     - ``channel`` counted HITs only inside the three event windows, so a HIT at a PKD_RST edge or between events left ``ok`` at 1.
     - serious
     - Every rising HIT after CAL_DONE is counted, and exactly one inside each 10 fC event window is allowed.
     - ``test_channel_fails_each_bad_run`` (HITs at a reset edge, between events and after the last reset) and ``channel`` at every corner.
   * - 25
     - The bad-run cases of the channel test passed on any MeasureError, so a renamed vector counted as a caught fault, and the model's known-answer test skipped when openvaf or ngspice was missing.
     - moderate
     - Each bad run asserts its figure and ``ok = 0``, the runs that must be refused sit under ``pytest.raises`` with the expected message, and a missing tool fails the model test.
     - ``tests/test_benches.py`` and ``tests/test_model.py``.
   * - 26
     - The results tables, the plots and the recorded runs named whatever commit was checked out, so stale figures could carry a newer commit, and the recorded runs named no netlists.
     - moderate
     - ``make signoff``, ``make test``, ``make mc`` and ``make crossings`` stamp each run with its commit and any changed source, and ``doc/results.py``, ``doc/plots.py`` and ``meas/record.py`` name that commit and refuse a run made on a changed tree or one whose sources changed since. A record lists every cell as schematic or extracted from the cell files of its runs.
     - ``tests/test_record.py``.
   * - 27
     - Released with no event, PKD_OUT rose from its reset level by 53.4 mV at tt and 58.3 mV at ss_cold (``pkd_lin``), so the 1 fC held step was 17% low. The reset sink unbalanced the reset pair, and the two input pairs had unequal widths.
     - serious
     - The one input pair compares IN with HOLD in reset too, and a copy of the reset sink on the OTA output lets the charging mirror carry the sink current with the pair balanced. Both sinks fade within 0.5 us after the release.
     - ``channel`` at every corner (PKD_OUT 1 us after each release within 5 mV of its level in reset) and ``pkd_lin``, which prints ``pedestal_mv`` and ``held_error_1fc_pct``.
   * - 28
     - ``stab`` measured the peak detector's tracking loop with a 50 nA sink only. At 5 nA, where every tracking phase ends, the margin was 33 to 38 degrees.
     - serious
     - A 0.34 pF hold capacitor, W/L 1/2 input devices and a lighter OTA output node.
     - ``stab`` at every corner, whose ``pm_pkd_deg`` is the worst of 5, 50 and 500 nA.
   * - 29
     - The comparator's VTH/VBL select was one nfet on each side with nothing on the reference node. At ss_cold with a 2 mV/us input, HIT toggled three times at each crossing of VTH = 1.05 V, and at VTH = 1.25 V the trip lay 50.6 mV (3.5 fC) low, because the nfet could not pass the level (``threshold``, extracted core).
     - serious
     - Complementary switches on both sides and a 0.5 pF gate capacitor on the reference node, drawn in the core's layout.
     - ``threshold`` on the extracted core at every corner, with the project row ``threshold_clean`` in ``signoff/comparator.toml``.
   * - 30
     - The 32 cycles that ``sar_cal`` waited after the release left the shaper baseline moving by up to 2.28 mV (0.14 fC) between the MSB decision and the threshold ramps (``calib`` over 10 samples at tt), more than a fifth of the offset limit.
     - serious
     - The wait is 64 cycles, and ``calib`` prints the drift. Part of it stays, because the compensator's slow loop still swings the CSA output after the release in some samples.
     - ``calib`` over 10 samples at every corner with the project row ``cal_settled`` (at most 0.06 fC), which stands in ``signoff/pending`` while it is missed.

Review of the revised plan
--------------------------

The plan was revised after the first cut and reviewed again in the same way. Its findings set the work on the front end and the shaper, so several of the benches that cover them are not built yet. Those parts stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The revised noise table put the compensator below the shot noise of the current that it carries, scaled thermal terms with the root of T, and left out ss_cold, where the shot terms peak. Recomputed, it gave 246 to 249 e- against 250.
     - serious
     - A compensating source driven by an integrating servo, so that I_K can fall to 0.3 nA, and a table at tt, ss_cold and ff_hot with shot terms growing with the root of the peaking time and thermal terms with T.
     - ``noise`` at every corner prints each block's total in e- and the ten largest devices, the README's noise table sets them beside the plan's lines, and the project row ``front_end_noise`` holds the front end without the shaper to 232 e-.
   * - 32
     - A compensating source mirrored from the Krummenacher pair gives at most k I_K, so at 10 nA the pair steers fully and the CSA runs to its rail.
     - serious
     - The compensating device is driven by an integrating servo from the hold node, as in the first cut.
     - ``leak`` at every corner at 0, 3 and 10 nA (shift 4.2 to 4.6 mV).
   * - 33
     - At the release the slow loop first sees the leakage, so the CSA drifts by some 200 mV at 3 nA while the search runs, and the code absorbs 0.75 to 2.5 fC.
     - serious
     - The compensator acquires the leakage while RSTN is low, with its tail and hold charging current boosted alike.
     - ``startup`` and ``calib`` at 0, 3 and 10 nA at every corner, as the project rows ``startup_leak``, ``offset_cal_leak``, ``cal_time_leak`` and ``cal_settled_leak``, and ``startup`` over 20 seeds at three corners (``startup_mismatch``).
   * - 34
     - With both shaper constants R times C the peaking time moves by +26% and -23% at the locked corners.
     - serious
     - The integrator's constant carries a share of C times T. Crossings that miss are listed.
     - ``tran`` at every corner and ``make crossings`` (``runs/crossings``).
   * - 35
     - An integrator on pairs degenerated to gm R_s near 1 gives 82% of its linear current at the peak of 10 fC and 32% at 30 fC.
     - serious
     - gm R_s near 2 and no input attenuators.
     - ``tran`` at 1, 10 and 30 fC and ``pkd_lin``. The integrator's peak current against its tail is not printed yet (``shaper-rebuild`` in ``signoff/pending``).
   * - 36
     - The currents of the hierarchy table summed to 86 uA, not 83 uA.
     - minor
     - Currents rebalanced to 84.5 uA (152 uW).
     - ``power`` at tt (143.4 uW).
   * - 37
     - The revised table assumed a weak-inversion CSA pair and quiet fold sinks. Single devices of the kit give the pair alone 98.6 e- at tt and a bare fold sink 2.2 times the pair's noise power, and a small degenerated nfet pair an excess noise factor of 5.6 at 100 kHz.
     - serious
     - Degenerated, large fold sinks for the CSA line, a 4 pF Chp and a 2.6 pF integrating capacitor with large-area pairs for the shaper lines.
     - ``noise`` at every corner with block totals (``front_end_noise``). The shaper that carries the rest is not built yet (``shaper-rebuild`` in ``signoff/pending``).

Cases from a second reading of the plan
---------------------------------------

These cases were found by reading the plan and the specification a second time, without simulation. Each was checked with the shortest simulation that shows it, and each is kept as a row of the project's own configuration where a bench covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - Calibration starts at the reset release, while the CSA output still climbs out of the reset clamp. The shaper turns the climb into a baseline error of about 30 mV at the MSB decision, so a pixel whose code lies near the centre gets the wrong MSB, and the clamp also hides the leakage from the compensator. The start-up bench kept the reset on and named no leakage.
     - serious
     - ``sar_cal`` holds the front end's reset 32 cycles after RSTN rises, whatever the RSTN pulse, and searches 32 cycles after that. The compensator acquires the leakage while the reset is on. ``startup`` releases the reset 32 cycles after the ramp and prints the settling after the release.
     - ``startup`` and ``calib`` at 0, 3 and 10 nA at every corner (``startup_leak``, ``offset_cal_leak``, ``cal_time_leak``, ``cal_settled_leak``), ``cal_settled`` over 10 seeds, and ``rstn_pulse`` at every corner.
   * - 39
     - The threshold offset, the leakage shift and gain change and the model error were signed figures held only to a maximum, so a large negative error would pass.
     - serious
     - Every such figure is a magnitude.
     - ``tests/test_benches.py`` (``test_calib_offset_below_the_baseline_counts_by_its_size``, ``test_leak_step_counts_a_lost_pulse_and_a_larger_one_alike``) and ``tests/test_pulse.py`` (``change_pct`` of a fall and a rise).
   * - 40
     - No bench showed the damping of the compensator's slow loop. With a hold constant of 20 us and a DC gain of 10 its damping is 0.38, so after a 30 fC event the CSA output rings and gives a second shaper lobe above a 45 mV threshold, a false second HIT.
     - serious
     - The compensator's servo integrates onto an 8 pF hold capacitor with a series resistor, so its damping is set by that zero and not by the pair alone.
     - ``stab`` fits the least damped pole pair of the CSA output's response to a current at IN at 0, 3 and 10 nA (``slow_loop_damping``, at least 0.7), and ``hits`` counts the HITs within 390 us of a 30 fC event at 0, 3 and 10 nA (``one_hit_30fc``, exactly 1).
   * - 41
     - The noise budget left out the shaper, whose linearised transconductors alone exceed the ENC limit.
     - serious
     - The shaper is rebuilt to the revised plan's lines (Chp of 4 pF, resistive DC feedback, an integrator without attenuators).
     - Not built yet: ``enc`` and ``shaper-rebuild`` stand in ``signoff/pending``. The CSA is already sized to slew into the 4 pF Chp, which ``stab`` loads it with.

Findings from runs of the channel with the rebuilt front end
-----------------------------------------------------------

The channel with the rebuilt front end was run again through cases that its benches did not cover.

.. list-table::
   :header-rows: 1
   :widths: 4 38 10 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - A 10 nA leakage step in operation rails the CSA, and the hold node, slewing on the pair's 0.43 nA, drives a rail-to-rail cycle.
     - serious
     - Clamps from the CSA output onto IN drive the hold node.
     - ``leak`` steps 0 and 3 to 10 nA and 10 nA to 0.
   * - 43
     - The corners pair slow transistors with cold, so no run saw slow and hot: at ss, 1.7 V and 70 C the shaper peaks at 0.66 to 0.71 us from 1 to 30 fC.
     - minor
     - The shaper's currents are scaled from IREF so that the spread is centred in the window.
     - ``signoff/argrim_crossings.toml`` (``tran`` at ss_hot and ff_cold), ``peaking_30fc``.
   * - 44
     - Fixtures shunted IREF with 10 Mohm (0.95 uA into the pin); with 1 uA, 1 fC peaks at 0.3615 us at ff, 1.9 V, 0 C.
     - minor
     - 1 uA into IREF; shaper currents at 1.133 IREF.
     - ``peaking_1fc`` at ff_cold, ``make peaking-crossings``.
   * - 45
     - The peaking time was timed from the start of the 10 ns test pulse, 5.5 ns before the charge's centre. From the centre, 1 fC peaks at 0.3705 us at ff, 1.9 V, 0 C, because the shaper currents rose 2.7% from 1.7 to 1.9 V.
     - minor
     - Peaks are timed from the charge's centre. A cascode on the mirror of the shaper currents holds them within 0.2% over the supply range, and they are centred at 1.10 IREF.
     - ``peaking_1fc`` at ff_cold, ``make peaking-crossings``, ``test_tran_peaking_is_timed_from_the_charge_centre``.
