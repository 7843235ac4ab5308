Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added one case
on the start-up bench. Each finding is listed below with the fix that the design took and the test or run in this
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
       104 um2, core pair members of 40 um2 or more.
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
     - core bench (doc/core_record.md), tempco. The model_output row comes with the model and is pending.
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
