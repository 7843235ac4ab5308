Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added one case
on the start-up bench. The first landing was then reviewed as built, which added findings 11 to 21, and the third landing and the plan's
section on work beyond the specification added findings 22 to 29. The fourth landing (enable pin, class-AB stage, 1.41 um
ladder), benches run outside the project and a review of the plan's sections on stability and the enable added findings 30
to 48. Each finding is listed below with the fix that the design took and the test or run in this
project that covers it. Rows named there are the specification's rows in signoff/vref.limits.toml, judged by
``signoff run signoff/vref.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - The output source, sized for the load and one more microamp, left out the 1.6 uA ladder. The loop opens
       with 1 uA of load at tt, and at slow_cold the crossing sits on the second pole.
     - serious
     - The output source is twenty bias units, about 5 uA at tt, which leaves the output NMOS at least 1 uA at
       slow_cold with full load. The crossing is placed for slow_cold, 50 pF, 1 uA and code 0.
     - stability bench, codes 0, 32 and 63 with 0 and 1 uA inside 2, 10 and 50 pF (phase_margin). The vout and
       startup benches carry 1 uA (800 kOhm) on 50 pF.
   * - 2
     - A dead bias passes most rows, and a start-up trace stuck at 0 V settles at once against its own last value.
     - serious
     - Every bench prints ibias_ua and prints its figures only while the bias is between 0.125 and 0.5 uA,
       otherwise nan. The startup bench settles against a separately solved operating point that must lie in
       0.684 to 0.92 V.
     - planted fault startup_never_injects, which must fail startup and bias_startup.
   * - 3
     - A gain span of +-15% corrects only 12.7% low, and the ss shift of dVP with 3-sigma mismatch exceeds it.
     - serious
     - Equal tap spacing (scripts/gen_trim.tcl), b = 0.2, the PMOS pair at L = 5 um, buffer input devices of
       190 um2 (W=38 L=5), core pair members of 40 um2 or more.
     - vout_in_trim_range at every corner, trimmed_low at three corners with 30 seeds.
   * - 4
     - The trimmed-error budget took half the temperature box, but trimming at the vertex puts the whole box on
       one side.
     - serious
     - The budget carries the whole box. The core's own bow is under 13 ppm/C at every corner.
     - tempco at three corners, trimmed_high and trimmed_low with 30 seeds.
   * - 5
     - The nfet_01v8_lvt follower with its bulk at vss scales dVN by about 1/n.
     - serious
     - The follower sits in its own p-well on deep n-well, tied to nsum. b, k and G0 come from the stacked core's
       record.
     - core bench (the stacked core record), tempco, and model_output, where the model's vcore = nsum + b dVP from the
       core run agrees with the whole circuit within 0.16 mV at out.
   * - 6
     - The divider and ladder noise lines were below the thermal floor of their resistors.
     - serious
     - A vcore filter of eight MIM capacitors (85.6 pF typical) to vss inside the buffer, R_total of 0.5 MOhm.
       The noise bench measures at the corner's trimmed code.
     - noise bench at tt and slow_cold (noise), with its contributors by block.
   * - 7
     - At fast_hot nsum was below 4 UT, so the weak-inversion sink under it ran short.
     - moderate
     - The follower's density ratio and the sink size keep the sink's VDS at 168 mV at fast_hot. The ratio is
       2.8, not 7, for the reason given in the core record.
     - core bench (vds_sink_mv), tempco at fast_hot.
   * - 8
     - A capacitor across the upper ladder raises the feedback factor above its zero and cuts the margin.
     - moderate
     - No capacitor is placed across the ladder, so the loop keeps its feedback factor of 1/G0 and no test with
       one is run.
     - stability bench, without such a capacitor.
   * - 9
     - The nfet_01v8 diode's flicker alone filled the core's noise line at 20 um2.
     - moderate
     - The diode is 100 um2, and the NMOS sinks under nsum and psum are 80 um2 units mirrored from it.
     - core bench, flicker by device group. noise bench contributors.
   * - 10
     - The startup bench could take its final value from the transient itself, so a trace that ends anywhere
       looks settled.
     - serious
     - The final value comes from a separate operating point, must lie in 0.684 to 0.92 V, and the bench prints
       the last time the output is outside 1% of it.
     - startup bench (startup, bias_startup), planted fault startup_never_injects.
   * - 11
     - ngspice's ``reset`` restores the corner's ``.temp``, and the trim, noise and psrr benches set the trim
       temperature before it, so slow_cold was trimmed at -40 C and fast_hot at 85 C.
     - serious
     - Every bench sets ``option temp=27`` after each reset of its trim search, and prints the die temperature
       (trim_temp_c) and supply (trim_vdd_v) at the trimmed code's operating point.
     - trim_temperature, trim_supply, noise_trim_temperature, noise_trim_supply, psrr_trim_temperature and
       psrr_trim_supply at every corner (27 C and 1.8 V).
   * - 12
     - noise, psrr, tc and iq printed their figures whenever the bias was live, so a dead core or an output stuck
       at a rail read a few uVrms of noise and over 30 dB of rejection.
     - moderate
     - Every bench prints its figures only while the bias copy, vcore and out lie in the windows of
       benches/windows.inc (bias 0.125 to 0.5 uA, vcore 0.19 to 0.29 V, out 0.684 to 0.92 V referred to code
       32). Otherwise it prints nan.
     - planted fault buffer_inputs_swapped, which latches out at a rail with a live bias and must fail psrr. A
       run of psrr and iq at tt on a patched copy printed no figures, where the ungated bench would have read
       76.7 dB at 1 kHz and 70.8 dB at 10 kHz with out at 7 mV.
   * - 13
     - Nothing measured whether the start-up's injector is off in normal operation, or what the pull-up draws
       (15 mV on kick and 70 nA at fast_hot in an independent run, against the plan's 50 nA).
     - moderate
     - The startup bench prints kick, the injector's gate drive against its threshold and the pull-up current
       at rest. Six always-on pfet_01v8 above the pull-up limit it to 36 nA at fast_hot, and the injector
       stays at least 452 mV below its threshold.
     - startup bench, rows inject_off and startup_pullup at every corner.
   * - 14
     - A supply dip to 0.5 V for 50 us made out overshoot its final value by 19% at slow_cold before it
       settled, and dips to 0 V and 0.3 V overshot at tt too.
     - serious
     - The output NMOS was cut off while out climbed back with the 86 pF filter still holding vcore, and the
       Miller capacitors wound up. A drive clamp in the buffer keeps the NMOS conducting, and is off in normal
       operation. A dip to 0.9 V still overshoots 4.06% at slow_cold, from the input stage's headroom, and is
       listed as open.
     - brownout bench (dips to 0, 0.3 and 0.5 V and an output short to vss), rows brownout_overshoot and
       brownout_recovery at every corner.
   * - 15
     - The nfet_01v8 diode sat in the substrate and the nfet_01v8_lvt follower in a p-well on deep n-well, so
       the two members of the NMOS pair had unequal well surroundings.
     - moderate
     - Both members sit in p-wells of their own on one deep n-well, interleaved about one centroid with dummy
       wells (the drawn core notes).
     - LVS of the drawn core (signoff/vref_core.toml) and the extracted rows.
   * - 16
     - The ten 73 um MIM capacitors exceed the kit generator's 30 um, and the ladder's 220 segments take about
       0.06 mm2.
     - moderate
     - Neither block is drawn in this release. The capacitors are split when the buffer is drawn.
     - none yet, since the buffer and ladder stay schematic.
   * - 17
     - The follower's drain on vdd carried 20.6 of the 20.7 mV/V of line sensitivity at out and limited the
       supply rejection to 34 dB below 10 kHz.
     - serious
     - The core has a port, rail, that carries the follower's drains and its deep n-well, wired to out. With
       the drain on out, the supply rejection at 1 kHz was still 49 dB at slow_cold, set by the feeds' weak
       output resistance near their knee and by the input pair's gate-bulk capacitance to vdd. The bias ratio
       devices and both core feeds are cascoded, and the input pair is pfet_01v8 in its own well (the design failures).
     - psrr, psrr_1k (at least 55 dB) and line_sensitivity (at most 1 mV/V) at every corner.
   * - 18
     - With rail on out, the follower's current comes from the output source, and the output NMOS kept only
       0.61 uA at slow_cold, code 63, with 1 uA of load.
     - serious
     - The output source has 24 bias units instead of 20, which leaves the NMOS 1.29 uA there.
     - output_nmos_current (stability bench, least over codes 0, 32 and 63 with 0 and 1 uA) at every corner.
   * - 19
     - b was chosen for the follower's old drain voltage, and the box coefficient rose to 30 to 41 ppm/C.
     - moderate
     - The core was recorded again with rail at 0.8 V, and b, k and G0 chosen again (the stacked core record).
     - core bench, tempco at three corners.
   * - 20
     - vcore moves with out, so out = vcore / r no longer holds exactly, and benches that run the core with rail
       on vdd read vcore high.
     - moderate
     - The core bench holds rail at 0.8 V through 1 kOhm, and the stability bench wires rail to out.
     - core bench, stability, and model_output. The model bench runs the core at rail 0.65, 0.8 and 0.95 V, and the
       model solves out = vcore(out) / r with the slope that it measures (7.3 mV/V at tt).
   * - 21
     - A deep n-well tied to vdd couples the supply into nsum through its junction, which a capacitance-only
       extraction does not show.
     - moderate
     - The deep n-well is tied to rail in the layout.
     - LVS of the drawn core, and the drawn core notes state the tie.
   * - 22
     - A supply dip to 0.9 V for 50 us overshot out by 4.07% at slow_cold and then undershot by 19%, and the
       brown-out bench ran only dips to 0, 0.3 and 0.5 V and read the overshoot from the return on.
     - serious
     - The brownout bench adds dips to 0.9 and 1.2 V, takes the overshoot over the whole event, and prints the
       largest undershoot after the supply is back (undershoot_pct). The class-AB output stage has no units that
       drive out regardless of the loop, and a limit on its pull-up's current keeps its control out of saturation.
     - brownout_overshoot and brownout_recovery at every corner, with the new dips. In the CI run on a clean
       clone of commit 5ba8367: at most 0.93% overshoot and 166 us to within 1%, both at slow_cold.
   * - 23
     - Documents carried figures of earlier runs, and the supply curve's 1% point came from code 32 only.
     - moderate
     - Each figure in the documents names the run that made it. The supply curve runs at codes 0, 32 and 63.
     - Read at the next review.
   * - 24
     - Headroom was checked only on the nominal part, and nothing printed the least VDS of the nsum sink or of the
       ptop cascodes over mismatch samples.
     - moderate
     - The trim bench prints, for each sample, the least VDS of the nsum sink and of the ptop cascodes over its
       temperature and supply box, in thermal voltages at the temperature where each is least.
     - nsum_sink_headroom and ptop_cascode_headroom, at least 4 UT, 30 samples at tt, slow_cold and fast_hot.
       In the CI run on a clean clone of commit 5ba8367 the nsum sink kept 4.66 UT and the ptop cascodes had
       1.60 UT (fast_hot, -40 C), so ptop_cascode_headroom is listed in signoff/pending until the core is drawn
       again (the design failures).
   * - 25
     - A nanopower variant sharing vref_startup would keep its injector on, since the pull-up at rest carries more
       than a nano bias unit.
     - serious
     - Not built yet. The variant is to get its own start-up whose discharge sinks at least five times its pull-up.
     - Not built yet, listed in signoff/pending.
   * - 26
     - A class-AB pull-up driven by a level shift from drive would conduct with en low and see the supply ripple
       across its gate and source.
     - serious
     - The pull-up is held by a translinear loop through two diodes at vdd, and every gate and control node of
       the stage has its own hold switch. psrr and the en-low current were run on each candidate at tt before the
       choice (the design notes).
     - psrr, psrr_1k, line_sensitivity, standby_current_tt and standby_current at every corner, and the planted
       fault startup_chain_not_opened on the en-low current.
   * - 27
     - output_nmos_current must apply to the device that sinks out's current, and the budget must carry the
       class-AB control.
     - moderate
     - The row reads the sink XNO, figure sink_min_ua (renamed from the class-A stage's figure). The supply row
       is 6.5 uA at tt.
     - output_nmos_current at every corner and supply_current_class_ab at tt.
   * - 28
     - The transient trim searches had no CPU budget.
     - moderate
     - Not built yet, since the trim search is not built.
     - Not built yet, listed in signoff/pending.
   * - 29
     - The plan's figures for 1.41 um ladder segments were wrong, a sixteenth of the poly and about 1.8 mV of
       ladder error at 3 sigma.
     - minor
     - The ladder is generated at 1.41 um (scripts/gen_trim.tcl takes the width) with R_total near 0.5 MOhm.
     - trimmed_high and trimmed_low with 30 samples at every corner (the trim ladder width note).

   * - 30
     - With a DC sink on out the class-AB stage oscillated, 42 to 86 mV peak to peak with 1 uA on 2 and 10 pF and
       67 to 195 mV with 5 uA. The pull-up's gate was reached only through XPcontrol.
     - serious
     - A series R-C from the pull-up's gate to vdd, 16 kOhm and 7.2 pF, which keeps the gate referred to vdd. A
       tie from gate to drive and lighter R-C forms were run and dropped (the design failures, class-AB stage
       rang under DC load).
     - gain_margin, phase_margin, load_step_ring and psrr_min at every corner: least gain margin 36.8 dB, least
       phase margin 92.0 degrees, ring at most 0.15 mV, least rejection 26.0 dB (CI run on a clean clone of commit d35b2db). The planted fault
       gate_damping_removed must fail gain_margin.
   * - 31
     - The stability bench read only the first 0 dB crossing and no gain margin.
     - serious
     - The bench injects at out by voltage and current and benches/loop_margins.tcl reads the least phase
       margin over every 0 dB crossing and the least gain margin over every -180 degree crossing, over 2, 10 and
       50 pF, 0, 1 and 5 uA and codes 0, 32 and 63. Its tests run cases with several crossings, none, and a
       garbled or missing file.
     - phase_margin and gain_margin at every corner; tests/test_loop_margins.tcl in make test.
   * - 32
     - When en fell, out jumped to 1.18 V at tt and 1.21 V at slow_cold for about 0.8 us.
     - serious
     - The disable order: the enable block drops on one inverter ahead of off, the gate and bias_n holds win
       against the control branch, and a hold empties the vcore filter (the design notes, enable input).
     - disable_peak on 2 and 50 pF at every corner, at most 0.003% (CI run on a clean clone of commit d35b2db); the planted faults
       disable_holds_weak and gate_hold_weak.
   * - 33
     - disable_fall could not fail and the bench never looked at out after en fell.
     - serious
     - disable_fall prints nan when out never gets below 80 mV, and the bench runs on after en falls.
     - disable_fall at every corner, 1.6 to 2.9 us (CI run on a clean clone of commit d35b2db).
   * - 34
     - en was a plain inverter in each block: half on at 0.65 of the supply, up to 176 uA on a slow ramp.
     - serious
     - One shared enable block, vref_enable: an RC deglitch and a Schmitt trigger with long devices, thresholds
       inside 0.3 and 0.7 of the supply at every corner.
     - partial_low_current, partial_low_output and partial_high_output at every corner, and the slow en ramp's
       largest supply current printed (48 to 58 uA at a 0.5 us step, which does not resolve it, CI run on a clean clone of commit d35b2db).
   * - 35
     - A 0.1 or 0.2 us low pulse on en killed the bias and restarted the part with 16 to 70% of overshoot.
     - serious
     - The deglitch of about 1 us and the disable order of finding 32.
     - pulse_peak after a 0.1 and a 1 us low pulse on 2 and 50 pF at every corner, 0% (CI run on a clean clone of commit d35b2db).
   * - 36
     - The translinear stack devices were 1 and 2 um2, so XNO ran from 0.83 to 1.91 uA over 30 samples.
     - serious
     - The stack and control devices are series units of 20 um2 or more at the same ratios (the design notes,
       output stage).
     - supply_current_samples (6.27 to 6.82 uA over 30 samples at tt) and output_sink_samples (least 1.08 uA at
       slow_cold over 30 samples), CI run on a clean clone of commit d35b2db.
   * - 37
     - With a 20 ns step the brown-out overshoot read 2.09 to 2.39% at slow_cold, where CI's step read 0.93%.
     - serious
     - The brown-out bench caps the step at 20 ns over each event and its climb back and checks that the coarse
       run agrees where it takes over. The damped stage no longer rings on the climb back.
     - brownout_overshoot at every corner, at most 0.48% at slow_cold (CI run on a clean clone of commit d35b2db).
   * - 38
     - The PSRR bench fed en and the trim pins from clean DC sources.
     - moderate
     - They follow the supply through 1 kOhm in the PSRR bench.
     - psrr, psrr_1k and psrr_min at every corner.
   * - 39
     - compensation_tenth was retired in a commit message only, though one Miller unit gives about 104 uVrms.
     - moderate
     - Planted again, aimed at the noise row, and the retirement written down (the design failures, planted
       compensation fault no longer caught).
     - The planted fault compensation_tenth must fail noise.
   * - 40
     - The crossings were not rerun for the enable and the class-AB stage.
     - moderate
     - Rerun on the repaired circuit, with the enable bench added.
     - The crossings of the operating ranges, rewritten from that run.
   * - 41
     - XNcontrol ran at about 3.3 UT and the core's ptop feeds had no room at fast_hot.
     - moderate
     - The core's ptop cascode reference is the pfet_01v8_lvt W1 L16 diode, with the core redrawn. XNcontrol is
       an nfet_01v8 on its lvt cascode.
     - ptop_cascode_headroom in vref_core.toml, out of pending, and xncontrol_headroom over 30 samples at every
       corner, least 6.36 UT (CI run on a clean clone of commit d35b2db).
   * - 42
     - The model's budget left out the XPfeed and XPfeed_copy mismatch.
     - moderate
     - The model carries both terms, sized from the simulated buffer netlist.
     - The model's spread against the 30-sample transistors in the datasheet; tests/test_model.py.
   * - 43
     - signoff's decks do not check capm.10, and a stacked capacitor needs its m3_2 mirrored and listed outer
       net first.
     - serious
     - Not built yet: only the core is drawn, and it holds no MIM. The check belongs with the drawn blocks.
     - Not built yet.
   * - 44
     - The plan's area assumed MIM at full density; the IP comes to about 84,000 um2.
     - moderate
     - Not built yet: the area row belongs with the drawn top.
     - Not built yet.
   * - 45
     - A tie from gate to drive hands the supply ripple to the pull-up near 3 to 4 MHz.
     - serious
     - Each candidate was run on psrr, psrr_1k, the least rejection to 10 MHz, noise and the brown-out rows
       before the choice. The tie gave 2.2 dB of least rejection and 29.2 dB at 10 kHz at slow_cold and was
       dropped; the R-C to vdd was chosen.
     - psrr, psrr_1k, psrr_min, noise and brownout_overshoot at every corner on the chosen stage.
   * - 46
     - The feeds in the translinear product stayed small, and the sink needed about 0.1 uA more than the budget's
       headroom.
     - serious
     - XPfeed_n and XPdetect are 32 and 34 um2. The sink is near 1.2 uA at slow_cold, paid for by half a unit of
       the first stage's tail; three attempts with less control current are recorded (the design failures, sink
       margin against the 6.5 uA row).
     - output_sink_samples at every corner and supply_current_class_ab, 6.47 uA at tt (CI run on a clean clone of commit d35b2db).
   * - 47
     - The ring and peak rows would read at a 0.2 us step.
     - serious
     - The load-step bench caps the step at 40 ns over its window, the enable bench at 20 ns around every en
       edge, the brown-out bench at 20 ns over each event and its climb back.
     - load_step_ring, the enable rows and brownout_overshoot, and the fault gate_damping_removed.
   * - 48
     - The finer steps and the 30-sample rows take CI towards 30 minutes.
     - serious
     - .ci/run prints its own time at the end.
     - CI's time, printed by .ci/run (1155 s in the CI run on a clean clone of commit d35b2db).
   * - 49
     - Rejection and start-up figures named no load; 5 uA of DC load fails psrr_1k and psrr_min at slow_cold.
     - moderate
     - The documents name each figure's load and ask for a static DC load.
     - None in the project; documents only.
