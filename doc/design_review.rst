Design review
=============

The plan was reviewed before any circuit was drawn. The review worked concrete cases through it
(headroom, range, stability and start-up at the worst corner, with real loads) and reported only faults it
could show. A later read of the plan added two cases about the test conditions and the clock restart, a pass
over the plan of the drawn core added R10 to R17, and the model added R18. A review of the drawn core and the
model added R19 to R27, a review of the plan for the falling-edge pre-emphasis and the whole IP drawn added
R28 to R32, a review of the landed gate drive and of the plan for output cells added R33 to R41, and the duty-cycle
distortion at the low codes added R42. This table keeps every finding with the fix that was taken and the test or run that covers it. A run
named ``BENCH at CORNER`` is ``signoff sim signoff/cruvel.toml BENCH --corner CORNER``, which simulates the core
as drawn and extracted and the limiter and bias cell as schematics. Run A is ``signoff run
signoff/cruvel.toml`` on commit 0e471a9 and run A2 the same on commit 108418e, after the output was split into a
steering cell per bit; runs C and S are those of the datasheet, on commit 108418e.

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
       pole and of an on-state output pole. At ss_cold (run A): balance-only 13.3%, on-state 88.8% long, as
       built 14.8% short.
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
       bootstrap at every corner. The peaking came from M2: M1's drain lags its gate, so M2's gate on M1's
       input made a negative conductance near 1 GHz. M2's gate now hangs on a limiter pair of its own (R22),
       the 440 ohm gate resistors are gone, and a bleed on the limiter loads keeps its outputs below vdd.
     - ``make bootstrap``; the tran overstress post at every corner and ``make crossings``.
   * - R14
     - With the clock stopped the laser carries half the set current.
     - lesser
     - Beyond the specification: a clock-loss watchdog, not built.
     - None yet.
   * - R15
     - A MIM array over the follower devices breaks the kit's rule capm.10, which sky130A_mr.drc lacks.
     - serious
     - The MIM arrays sit beside the devices. rules/capm.drc holds capm.10, and the command bench capm of
       signoff/core.toml runs it on the drawn core inside signoff's verdict (R26).
     - The row capm_clean of signoff/core.toml (0 markers in run B of the datasheet); the planted fault
       tests/faults/mim_over_follower.patch (2812 markers in run B).
   * - R16
     - 20 um lvt fingers contacted at one end hid a gate-resistance pole near 2 GHz, and each met1 strip ran
       near its current limit at 31 mA.
     - serious
     - The pair and both cascodes are drawn in 10 um fingers (nf 100), interdigitated ABBA, with each strip
       at about a third of its limit.
     - LVS of the core shows the finger count and width of each device. The extraction has no resistance,
       so tran and ac on the extracted core cannot show a gate-resistance pole or a strip's current density;
       the finger length rests on the generator's contacting and on the hand figures of the layout plan.
   * - R17
     - The DAC reference sat in the bias cell, so the vss return between master and units was neither drawn
       nor worked out.
     - serious
     - The master sits in the array in place of a unit, on the units' source strap. The return resistance was
       worked out from the drawn metal: 0.31 mV worst between the master's source and a unit's at 31 mA.
     - dac on the extracted core at every corner; the datasheet's return resistance.
   * - R18
     - On the drawn core the laser's rising edge starts with the laser off, out high and the main cascode
       saturated. A rise modelled with the on-state output pole of R4 (1247 MHz at ss_cold) is 109% long at
       ss_cold, and one with a balance-only pole 69% long (the model bench at ss_cold, commit 2e4a022), while the off-state pole
       gives a rise within 11% at every corner. The on-state pole belongs to the fall.
     - serious
     - The model's output stage takes the pole of an AC current into out with the laser off on rising
       current, and the on-state pole on falling current.
     - The model bench at every corner (run A): rise error 1.3, 14.8, 12.2 and 9.6% at tt, ss_cold, ss_hot and
       ff_hot. The attempts on the way, and the second-order input response that brought ff_hot within the
       row, are in the design failures.

   * - R19
     - The settled gate swing at the lvt pair was 0.460 V at ss_hot (last 0.8 ns of each half period), while
       tran reported and the datasheet quoted the peak-to-peak swing, ringing included.
     - serious
     - tran reads the swing from settled windows. The limiter's tail rose to 2.3 mA and the follower was
       redesigned (R20 to R22), so the settled swing is 0.517 V or more at every corner with the off branch
       under 0.1%.
     - tran prints ``gate_swing_v`` and ``off_branch_pct`` at every corner, held by the project's rows
       gate_swing (0.50 V min) and off_branch (0.5% max) in run A. ``make crossings`` misses 0.50 V at two
       crossings (0.451 and 0.467 V in run C), listed in signoff/pending.
   * - R20
     - The follower inputs and the switch gates rang near 1 GHz, and the laser current overshot its settled
       level by 15% at ff_hot. At code 1 the dac bench read a trough.
     - serious
     - Two causes, each damped where it arose. M2's gate on M1's input made a negative conductance, so M2 now
       hangs on a limiter pair of its own. The tail dipped when the gates crossed at mid swing, so the sink is
       split into two halves, both on in the main follower and one in the dummy, and the gates cross near the
       top at the rising edge.
     - tran prints ``overshoot_pct``, held by the project's row overshoot (5% max at code 15, 0.68% worst in
       run A), and dac prints each code's peak and settled levels. The planted fault
       tests/faults/dummy_sink_on.patch turns the dummy's second half back on and no longer lifts the overshoot
       over that row (4.13% at ff_hot in run A2), a miss listed in signoff/pending. With a steering cell per
       bit no code peaks more than 2.2% of its step above its settled level (dac in run A2).
   * - R21
     - The follower sink was in triode at ss_hot just when it had to pull the switch gate down.
     - serious
     - The sink halves sit at L 0.25 um from an nbias diode four times wider at that length, at a quarter of
       the old current density, and with the ringing gone the source no longer dips.
     - headroom prints ``sink_margin_mv``, held by the project's row sink_headroom (50 mV min at the slow
       corners, 95.9 mV worst in run A).
   * - R22
     - The bootstrap lowered the limiter-output bandwidth at every corner, so it did not pay at the node that
       caps the slow corners.
     - serious
     - M2 moved to a second limiter pair of the same size on the same input. A small M2 with a pmos source was
       tried and made M1's drain lag worse (design failures).
     - ``make bootstrap`` (run E): the limiter output bootstrapped is 1.01 to 1.03 times its bandwidth with
       M1's drain on vdd, short of the 1.25 aimed at. ac at every corner: 1037 MHz at ss_hot in run A, short
       of the 1.2 GHz stretch row.
   * - R23
     - Every falling edge ended in a slow tail of about 500 ps, as the main cascode's source charged on
       subthreshold current.
     - serious
     - The pre-bias runs through the main cascode from a sink on the main node, biased from a diode of its own
       (npre). Two keep-alive currents into out were tried and not kept (design failures).
     - tran prints ``fall_tail_ps``, held by the project's row fall_tail (400 ps max). It misses at every
       corner (415 to 513 ps in run A) after three recorded attempts and stands in signoff/pending.
   * - R24
     - The bias cell cannot be drawn as netlisted: MIM units and ideal wire loads that the generators and LVS
       do not take.
     - serious
     - Left to the whole IP's layout: about 22 MIM units of 30 x 30 um for 40 pF beside the devices.
     - Covered by the later work that draws the limiter, the bias cell and the top cell; not built yet.
   * - R25
     - The core's vss bus (1.06 ohm) has one label at one end, and nothing simulates its drop.
     - serious
     - Left to the top cell: vss reaches the IP's ports along the whole bus, and a bench of the core alone
       adds the worked bus resistance.
     - Covered by the later work that draws the top cell; not built yet. The datasheet states the 33 mV.
   * - R26
     - capm.10 ran outside signoff's verdict, with a 'tool:' row in the pending list.
     - serious
     - The command bench capm of signoff/core.toml runs the project's deck with no corners and prints its
       marker count; the 'tool:' row is gone.
     - The row capm_clean of ``signoff run signoff/core.toml`` (0 markers in run B), and the planted MIM
       fault aimed at it.
   * - R27
     - Records that did not match their runs, targets that discarded signoff's status, a depth record that
       assumed a settled clock, and an R16 cell that named runs which cannot see its fault.
     - lesser
     - Every figure of the datasheet names its run, and figures without one were removed. ``make
       bootstrap``, ``make restart-hazard`` and ``make transient`` fail with signoff's status, and ``make
       plots`` draws from the runs of ``make signoff``. The model bench demodulates a record from a clock
       restart. R16 says what its runs can and cannot show.
     - The datasheet's runs table; the model bench's ``depth_error_burst_pct``.
   * - R28
     - A kick made by a receiver and a gate chain after gp and gn lands after the fall.
     - serious
     - The kick node is switched by a small lvt pair on gp and gn beside the steering pair.
     - Covered by the later falling-edge pre-emphasis; not built yet.
   * - R29
     - A settled swing of 0.55 V and the sink margin cannot both hold at ss_hot with the old follower.
     - serious
     - The swing row is 0.50 V with the off branch under 0.5%, and the sink has a lower Vdsat (R21).
     - The rows gate_swing, off_branch and sink_headroom in run A.
   * - R30
     - A kick fixed by e1 e0 against a fall whose charge scales with the code cuts the laser off at low codes.
     - serious
     - The kick pair's tail is a fraction of the code current; the rows run at codes 1, 7 and 15.
     - Covered by the later falling-edge pre-emphasis; not built yet.
   * - R31
     - Kick capacitors held at a rail with the emphasis off cost 5 to 8% of bandwidth.
     - serious
     - The off kick node floats at mid-supply through a large poly resistor.
     - Covered by the later falling-edge pre-emphasis; not built yet.
   * - R32
     - No row on the whole IP sees the wiring between the cells.
     - serious
     - Each limiter output's route under 10 fF. The followers' inputs now sit at the core's bottom edge beside
       the DAC, about 7 fF of met2 from a centred limiter.
     - Covered by the later work that draws the whole IP; not built yet.
   * - R33
     - The transient benches ran at a 20 ps largest step, at which their edges are not converged (ss_cold
       rise 108.2 ps at 20 ps, 114.3 ps at 5 ps), and the model's rise agreement held only through that error.
     - serious
     - Each bench's step is set by a step study with the tolerances of the test conditions: 5 ps for tran,
       restart, headroom and the model's transient, 2.5 ps for dac and codes. The model has a main-node stage
       (the cascode's current against the held main node, the main node's off-state capacitance), the dummy
       switch's own curve and the main gate's share of the main node's swing, and prints its fall and its
       switch current's rise against the transistors'.
     - ``make step-study`` (run S of the datasheet); the rows model_agreement (rise 7.8, 6.8, 1.9 and
       10.3% at tt, ss_cold, ss_hot and ff_hot in run A) and model_fall_agreement (0.9, 11.8, 28.3 and 4.8%,
       missed at ss_hot after three recorded attempts and in the pending list); switch current rise 2.0,
       16.6, 15.8 and 2.1%.
   * - R34
     - gp's rise coupled through the main switch into the main node and starved the 1 mA pre-bias in the main
       cascode, so the laser dipped to 0.39 mA at code 1 (tt).
     - serious
     - The pre-bias flows in a cell of its own, a thick cascode on vcas from out over a sink on npre, with no
       switch below it. A MIM from the main node to out takes back the main cascode's turn-on charge, and
       two MIMs from bootn to the main node and from bootp to the dummy node neutralise the switches'
       gate-drain capacitance.
     - The codes bench and the row pre_bias_floor (run A2: 0.966 mA or more). The planted fault
       prebias_on_main, which ties the cell to bit 3's main node, no longer takes the laser under 0.9 mA
       (0.95 mA or more in run A2), a miss listed in signoff/pending.
   * - R35
     - One pair sized for 31 mA gives every code the same main-node and tail charge, so the low codes' pulses
       come late and overshoot.
     - serious
     - A steering cell per bit in proportion to its current, each with its own DAC group, tail, keeper and
       MIMs.
     - The codes bench prints the delays, pulse centre and overshoot of codes 1, 7 and 15 (run A2: rising
       delay spread 9.6 to 18.7 ps), and dac the peak and duty-cycle distortion of every code.
   * - R36
     - The fall tail was read into the next rising edge, where the dip of R34 left the 0.3 mA band.
     - lesser
     - The tail is read only until the input's next rising zero crossing.
     - tests/test_edges.py (a synthetic fall followed by a dip before the next edge).
   * - R37
     - A tail with no current floated and let the lvt drains rise over 1.98 V at code 0.
     - serious
     - A keeper of about 1 uA per unit on each cell's tail from npre. At ff_hot the off DAC gates dipped under
       vss at the edges, so each gate switch's pull-down is 80 um wide.
     - The codes bench's overstress check at codes 0, 1 and 15 at every corner (rows overstress_code0, 1 and
       15, run A2) and with the shorted laser (run C). Code 7, which has no row, reads 1.9808 V at ff_hot in
       run A2, inside the check's tolerance.
   * - R38
     - A switch with no current carries less gate charge, so the low codes' gates slew faster and cross earlier.
     - serious
     - A share of each follower sink switched with the bits.
     - Not built. With the cells built, the falling delay of code 1 still comes 12.7 to 49.3 ps before code
       15's (codes bench, run A2); in the pending list.
   * - R39
     - With the pre-bias out of the main cascode each fall ends in subthreshold, so the fall tail and the
       pre-bias floor cannot both hold with the emphasis off.
     - serious
     - The pre-bias row holds and the fall tail stands pending with its figure.
     - tran in run A2 (496.0 to 647.1 ps, pending); the pre-emphasis, to be sized on the cells as built,
       covers the rest and is not built yet.
   * - R40
     - Off cells' cascodes hang their main nodes on out at the slow corners.
     - lesser
     - Carried in the bandwidth budget.
     - ac at every corner with the cells built (run A2: 1034 MHz at ss_hot, against 1044 MHz in run A).
   * - R41
     - A 1% tolerance cannot hold for figures near zero.
     - lesser
     - Absolute tolerances for delays, pulse centre, duty-cycle distortion, overshoot, the laser's minimum
       and depth offsets, and settled levels compared at reltol 1e-4.
     - tests/test_step_study.py; ``make step-study``.
   * - R42
     - Duty-cycle distortion was read at code 15 only, and code 1 read 200 to 235 ps.
     - serious
     - The cells of R35.
     - Row duty_distortion_codes over every code of dac (47.2 ps in run A2).

Lesser findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Finding
     - Where it is handled
   * - The bootstrap saves little unless M1 is about 1.4 times wider than M2.
     - M2 (W 200 um) now hangs on a limiter pair of its own, so its gate no longer loads M1's input (R22).
       ``make bootstrap`` records the bandwidth with M1's drain on vdd.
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
   * - At each burst start the coupling capacitors settle within a few hundred nanoseconds, during which the
       laser's low level is raised.
     - The restart bench and its two rows; the model bench's depth record from a clock restart at full scale
       (``depth_error_burst_pct``, within 0.008% of the range of the settled record in run A).
   * - The supply-order start-up needs several hundred nanoseconds after vdd for the laser swing, set by vcas
       charging its decoupling, which the datasheet did not state.
     - ``make startup`` (run F of the datasheet: 1.14 to 1.75 us from vdd at 90%); the datasheet states it.
   * - The headroom bench read M1's gate at the limiter output, ahead of its 440 ohm resistor.
     - The resistor is gone, so M1's gate is the limiter output.
