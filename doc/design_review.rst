Design review
=============

The plan was reviewed before any circuit was drawn. The reviewers worked concrete cases through it by hand
(headroom, range, stability and start-up at the worst corner, with real loads) and reported only faults they
could show. A later read of the plan added two cases about the test conditions and the clock restart, a pass
over the plan of the drawn core added R10 to R17, and the model added R18. This table keeps every finding with
the fix that was taken and the test or run that covers it. A run named ``BENCH at CORNER`` is
``signoff sim signoff/cruvel.toml BENCH --corner CORNER``, which simulates the core as drawn and extracted and
the limiter and bias cell as schematics.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss, -40 C and 1.62 V a DC-coupled lvt follower leaves the switch gate near 0.77 V, so the tail would
       have to sit below ground to sink 31 mA.
     - fatal
     - The switch gates are AC-coupled through kit MIM capacitors and biased to vmid, an open-loop lvt replica
       of the pair on about 0.35 V of poly.
     - tran prints ``tail_min_v`` and ``unit_margin_v`` at every corner. ``make crossings`` runs tran
       at the crossings of supply, process and passives.
   * - R2
     - At balance both gates sat 0.25 V below the on level, the DAC went into triode and the ac bench judged a
       bias point the laser never uses.
     - serious
     - vmid sets the balanced state directly, with the tail near 0.35 V.
     - ac prints ``tail_v`` and ``laser_dc_ma`` and fails when the laser current is more than 10% from 11 mA.
   * - R3
     - With vcas at 2.1 V the thick cascode drops about 0.3 V at ss_cold and 31 mA.
     - serious
     - vcas is derived from vld through a pfet_g5v0d10v5 mirror and a thick diode plus poly stack, decoupled by
       40 pF of MIM.
     - tran prints ``casc_drop_on_v`` at every corner and ``lvt_drain_peak_v``, the peak lvt drain, at ff_hot.
   * - R4
     - A model fitted at balance misses the on-state output pole (about 3.3 pF on out) and predicts rise
       times about 24% short.
     - serious
     - The model fits its output pole from a core AC run with the gates at their on-state levels. The drawn
       core showed that this state sets the fall and not the rise (R18), so the model takes the
       off-state pole on rising current and the on-state pole on falling current.
     - The model bench at every corner prints the rise error of the model as built, of a balance-only output
       pole and of an on-state output pole. At ss_cold (run G of the datasheet): balance-only 68.9%
       long, on-state 109.0% long, as built 10.8% short.
   * - R5
     - At ff_hot with the laser at pre-bias, out reaches 2.08 V (3.58 V with a shorted laser), which would
       overstress any 1.8 V device on out or fed from vld.
     - serious
     - Every device on out or fed from vld is g5v0d10v5; the pre-bias cascode takes vcas; the vcas mirror
       sink is cascoded by a thick device.
     - The tran post script ``cruvel.post stress`` fails when any 1.8 V device sees more than 1.98 V between two
       terminals, at every corner, and has its own tests. ``make shorted-laser`` runs the check with
       the laser shorted at ff_hot.
   * - R6
     - Units at L 0.5 um against a master at 0.85 V lose 5 to 7% to channel-length modulation, and the vss
       return adds 3.6%.
     - serious
     - Units at L 1 um, each its own instance; the master's drain held near the running tail by an lvt
       cascode; the vss return on upper metal (R17).
     - dac at every corner and in 30 mismatch samples at tt.
   * - R7
     - Drawing follower, steering and dac as separate cells would leave the gate and tail wiring unextracted.
     - serious
     - followers, steering and dac sit in one cell, core.
     - signoff/cruvel.toml lists limiter, core and bias.
   * - R8
     - In .op, .ac and .noise the coupling capacitors are open, so the on state cannot be set through the core's
       ports.
     - serious
     - Each gate-bias resistor has its own core port (biasp, biasn), tied to vmid in the top cell.
     - The model bench drives biasp and biasn from bench sources at vmid plus and minus the gate swing that
       the limiter's full-input level and the follower gain give, prints the on-state laser current and
       fails when it is more than 10% from 31 mA. Its .noise run is in that state.
   * - R9
     - At ss_hot the cascode and switch drops grow, and with 0.35 V of gate swing the dummy leaks about 1% of
       full scale.
     - serious
     - Gate swing of 0.45 V or more at every corner from a fully switched limiter and a follower with its
       body on its source.
     - tran prints ``gate_swing_v``, ``off_on_pct`` and ``off_off_pct`` (off-branch current in each half period)
       and the drops at every corner.
   * - Q1
     - Measuring 12 to 24 ns after the balanced start reads the current while vdac still recovers from the
       clock's kick, about 3% off.
     - serious
     - tran, headroom and dac run the clock for 100 ns before they measure.
     - tran measures from 102 ns, dac from 102 ns at every code, restart 104 ns after its code step.
   * - Q2
     - Raising the code as the clock restarts from rest could give wrong pulses while the coupling capacitors
       recover.
     - serious
     - The datasheet states the sequence: set code 0 before the clock stops, and raise the code only after
       300 ns of running clock.
     - The restart bench starts from a static input (inp low), follows the sequence and is held by the rows
       restart_function and restart_duty_distortion. ``make restart-hazard`` runs the forbidden order.
   * - R10
     - The follower's 50 x 50 um MIM units and its 1 um wide poly resistors match no size that the kit's
       generators draw, so LVS of a drawn core could not pass.
     - serious
     - Eleven 30 x 30 um MIM units per follower, and every poly resistor of the circuit under a width-named
       res_high_po device (1.41 um in the follower and bias cell, 5.73 um in the limiter).
     - LVS of the core in ``signoff run signoff/core.toml``; tran and ac at every corner.
   * - R11
     - Every DAC code read 3.5% high at tt and 5% at ff_hot, because the vdac master's feed ran 2 to 5% over
       500 uA as the mirrors' drains moved with vdd, and the running tail sat above the master's drain.
     - serious
     - The reference, its copies and the pmos feed are long-channel devices (L 8 um), which holds the
       master within 1% of 500 uA at every corner. The tail spread between codes (0.46 to 0.74 V) and the
       slow corners' compressed stack keep the worst error above 2%, as recorded in the datasheet.
     - dac at every corner and in 30 mismatch samples at tt; ``make dac-mismatch`` at ff_hot.
   * - R12
     - The followers' p-well junction was an ideal 140 fF capacitor, which LVS refuses.
     - serious
     - The ideal capacitor is gone. Magic extracts the p-well over the deep n-well as a linear capacitance
       (about 21 fF per follower), which the extracted core carries. No diode returns, so no transient
       stalled.
     - LVS of the core; tran, ac and restart on the extracted core at every corner.
   * - R13
     - The bootstrap was shown only on the whole path, and the damping resistors' cost was not understood.
     - serious
     - ``make bootstrap`` records both the laser and the limiter-output bandwidth with and without the
       bootstrap at every corner. The peaking comes from M2: M1's drain lags its gate, so the bootstrapped
       capacitances act as a negative conductance near 2 GHz. No cheaper damping passed the overstress check,
       so the 440 ohm resistors stay, and a bleed on the limiter loads now keeps its outputs below vdd.
     - ``make bootstrap``; the tran overstress post at every corner and ``make crossings``.
   * - R14
     - With the clock stopped the laser carries half the set current.
     - lesser
     - Beyond the specification: a clock-loss watchdog, not built.
     - None yet.
   * - R15
     - A MIM array over the follower devices breaks the kit's rule capm.10, which sky130A_mr.drc lacks.
     - serious
     - The MIM arrays sit beside the devices. rules/capm.drc holds capm.10, and ``make capm-drc`` runs it on the
       drawn core in CI, because a configuration of kind analog takes no deck of its own (signoff/pending).
     - ``make capm-drc``; the planted fault tests/faults/mim_over_follower.patch.
   * - R16
     - 20 um lvt fingers contacted at one end hid a gate-resistance pole near 2 GHz, and each met1 strip ran
       near its current limit at 31 mA.
     - serious
     - The pair and both cascodes are drawn in 10 um fingers (nf 100), interdigitated ABBA, with each strip
       at about a third of its limit.
     - LVS of the core (finger counts); tran and ac on the extracted core at every corner.
   * - R17
     - The DAC reference sat in the bias cell, so the vss return between master and units was neither drawn
       nor worked out.
     - serious
     - The master sits in the array in place of a unit, on the units' source strap. The return resistance was
       worked by hand from the drawn metal: 0.31 mV worst between the master's source and a unit's at 31 mA.
     - dac on the extracted core at every corner; the datasheet's return resistance.
   * - R18
     - On the drawn core the laser's rising edge starts with the laser off, out high and the main cascode
       saturated. A rise modelled with the on-state output pole of R4 (1247 MHz at ss_cold) is 109% long at
       ss_cold, and one with a balance-only pole 69% long (run G of the datasheet), while the off-state pole
       gives a rise within 11% at every corner. The on-state pole belongs to the fall.
     - serious
     - The model's output stage takes the pole of an AC current into out with the laser off on rising
       current, and the on-state pole on falling current.
     - The model bench at every corner (run G): rise error 5.7, 10.8, 8.3 and 0.6% at tt, ss_cold, ss_hot and
       ff_hot. The attempts on the way are in the design failures.

Lesser findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Finding
     - Where it is handled
   * - The bootstrap saves little unless M1 is about 1.4 times wider than M2.
     - M1 is 140 um against 100 um. ``make bootstrap`` records the bandwidth with M1's drain on vdd.
   * - The follower's worst instant is the rising edge.
     - headroom takes the minimum over a whole period for both followers.
   * - nfet_03v3_nvt is binned from L 0.5 to 0.9 um.
     - M2 is at L 0.5 um, the limiter bias native at L 0.9 um.
   * - A fixed limiter tail gives too much swing at ss_cold with high poly.
     - The limiter tail is a native V/R copy, so it scales inversely with the poly sheet.
   * - Each laser edge kicks about 1 pC into vcas.
     - vcas carries 40 pF of MIM.
   * - A code change drops the group's units for tens of nanoseconds.
     - The datasheet states that the bits are static and that a change settles in about 100 ns.
   * - While the clock is stopped the laser carries half the set current.
     - The datasheet asks for code 0 while idle.
