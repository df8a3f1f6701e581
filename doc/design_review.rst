Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and a second
reading of the plan and the specification followed. After the first whole circuit, its netlists
were run at the crossings and under mismatch, and a further reading covered the parts not built
yet. The table keeps each fault that could be shown, in our words, with what the circuit does
about it and the run that covers it. Rows of ``signoff run signoff/flareg.toml`` run with the
core, the pass array and the divider extracted (before the pass array and divider were drawn,
on the extracted core with those two as schematics). Runs marked "make review",
"make mismatch" or "make crossings" keep their output in doc/review, and say when they ran on
the schematic.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Main-loop margin at 0.1 and 1 mA. The divider halves the boost, so Gm is
       gm1 (1 + A0/2), and a GATE-only crossover follows gmP from 3 mS to 0.2 S.
     - serious
     - A 29 pF Miller capacitor from VOUT to GATE with a mirror gain K = 0.5, and 50 kohm
       with 1 pF damping VC (case 13). An Ahuja capacitor into a common-gate node was tried
       and gave less margin (doc/failures.rst).
     - Row phase_margin at every corner. make review: loop at tt and ff_hot (loop.txt),
       hand table below.
   * - 2
     - Systematic offset drifting with temperature and corner, about 0.3 V of VC at
       ss_cold and 0.4 V at ff_hot against an NMOS-load balance point.
     - serious
     - The amplifier's load is a diode replica of M1 sourced from VOUT, so its balanced output
       is VOUT - Vsg1 at every corner. M1 and the pair were sized to keep the output device
       saturated at ff_hot.
     - Row vout_dc (30 samples at each corner, both supplies). make review: vout at -40, 27 and 125 C
       (dc_temperature.txt) and at the five corners and both supplies (dc_corners.txt), without
       mismatch.
   * - 3
     - Load-step budget used a droop formula that lets the pass current catch up at once.
     - serious
     - The budget is 95 mV per ns of tracking delay. The slew boost and a pull-down that acts
       while I1 is low move the gate charge within a few ns, and a release boost beside M1 does
       the same on a falling load.
     - Rows undershoot, overshoot, recovery_up and recovery_down at every corner. make
       review: loadstep_trace.txt.
   * - 4
     - Slew boost with no fixed sign and too little current (under 100 uA at ff_hot).
     - serious
     - Ct1 into the source of a common-gate NMOS on GATE, and Ct2 into a PMOS mirror that
       lifts its gate through a 15 kohm resistor (gain near 9).
     - make review: slew block alone with 59 mV in 5 ns at tt and ff_hot (slew_block.txt),
       and the sink current in the load step (loadstep_trace.txt).
   * - 5
     - Enable start-up runs VOUT through 1.2 V with the loop open, 0.4 to 0.8 V over.
     - serious
     - A soft start on the amplifier's copy of VREF (1 us) keeps the loop closed. While EN is
       low the ramp follows VFB, so it starts from zero on a cold start (case 17). We did not
       use a replica hold on VC (see case 10).
     - Rows startup_time and startup_peak, and the project rows startup_noload_*,
       startup_60ohm_* and restart_* at every corner. make review: startup_loads.txt,
       startup_corners.txt.
   * - 6
     - CI time underestimated; vout at 30 s a run would take 11 minutes alone.
     - moderate
     - DC benches start from the operating point and settle for 4 us. With the extracted core
       a load step takes 25 s of CPU and a vout run 7 s.
     - CPU table in the README, with the wall time of the whole CI run.
   * - 7
     - The divider's 30 kohm and the amplifier input (0.35 pF) form a 15 MHz pole.
     - moderate
     - 0.4 pF across the top string. 0.2 pF would make the ratio flat; the larger value leaves
       a lead that adds margin at 0.1 mA.
     - make review: V(VFB)/V(VOUT) at ss_cold (divider_ac.txt).
   * - 8
     - The boost loop cannot be cut once the core is extracted.
     - moderate
     - flareg_core brings out VC_AMP and VC_M1, joined in flareg.spice.
     - Row aux_phase_margin, whose bench cuts between the two pins of the extracted core, at
       every corner. make review: auxloop at ff_hot (auxloop_ff_hot.txt).
   * - 9
     - The deviation rows ignored the rebound: after an edge, a swing to the other side of
       the final value was not counted.
     - serious
     - The load-step measure takes the larger of the excursions above and below the final
       value after each edge.
     - tests/measure.test, cases with the dip larger than the rebound and the reverse.
   * - 10
     - A replica hold on VC would give K I1 = Ib at any VOUT and stall the start-up near
       0.85 V into 60 ohm.
     - serious
     - There is no hold: with the soft start the amplifier drives VC up whenever VOUT lags, so
       the pass device keeps charging the output.
     - Project rows startup_60ohm_time and startup_60ohm_peak at every corner.
   * - 11
     - READY can stay high while the regulator is off (EN low, a short PD pulse, reset with
       PD low).
     - serious
     - The controller (rtl/flareg_ctrl.sv) follows the rule: the core enable follows EN and
       PD, READY and its counter clear asynchronously while the enable is low or reset is
       asserted, and count only from the release of both.
     - Rows logic_bench and logic_reset (0 failures, signoff run). Faults
       ctrl_ready_sync_clear, ctrl_ready_sync_clear_reset and ctrl_count_reset_only.
   * - 12
     - Amplifier out of headroom at fs, 1.62 V, 125 C, high passives: tail at 0.97 V, VC at
       0.80 V, 0.17 V on the output-side pair device. Boost gain 6.7 dB; overshoot 209 mV,
       recovery_up 986 ns, recovery_down 385 ns, psr_10k 26.7 dB, function 23.7 mV.
     - serious
     - The pair runs into lvt NMOS diodes near 0.52 V, folded onto VC by an NMOS copy and a
       PMOS mirror from VOUT, with the pair's wells on the tail. The pair and the tail device
       keep 0.28 V at their worst corners (fs_hot and sf, -40 C).
     - Every row at fs_hot: overshoot 163.1 mV, recovery_up 179.2 ns, recovery_down 164.9 ns,
       psr_10k 47.7 dB, function 6.0 mV (signoff run). make crossings: fs_hot_nominal.
   * - 13
     - Main-loop margin at 1 mA at ss, 1.62 V, 125 C, low passives (40.4 degrees) and at sf,
       1.62 V, 125 C (41.9 and 44.1 degrees).
     - serious
     - 50 kohm and 1 pF from VC to VSS (9 degrees at the same Miller capacitor), a PMOS
       mirror of 20 um and an NMOS mirror of L = 0.35 um in the FVF stage, 16 Miller units.
     - Rows phase_margin and core_phase_margin at ss_hot: 56.2 and 56.5 degrees extracted at
       1 mA (signoff run), 55.4 on the schematic (make review, loop_schematic.txt). make
       crossings: 62.1 degrees at sf_hot, 56.8 at worst (ff, 1.98 V, 125 C, high passives).
   * - 14
     - recovery_up at ff, 1.62 V, 125 C with high and nominal passives (787 and 349 ns).
     - serious
     - The slew block's standing sink is cut for about 600 ns after a rising step. The low-I1
       pull-down's threshold is two thirds of the standing I1 (29 uA), so it stands in for the
       cut sink, at 5 times the shortfall.
     - Row recovery_up (69.5 ns at ff_hot, signoff run). make crossings: 158.8 ns at
       ff_hot_1v62_passives_high.
   * - 15
     - psr_10k at sf, 1.62 V, -40 C (39.9 dB), with the tail device at 0.20 V.
     - moderate
     - The tail device keeps 0.28 V (case 12), and the folding mirror runs from VOUT: from
       VIN its drain-source change cost 13 to 17 dB.
     - Row psr_10k (44.7 dB worst, ss_cold, signoff run). make crossings: 42.9 dB at sf_cold.
   * - 16
     - Mismatch at tt: iq 177 to 263 uA, margin at 1 mA 47.4 to 52.0 degrees, overshoot 149
       to 172 mV over 30 samples.
     - moderate
     - iq is a datasheet maximum, so the project row iq_mismatch holds all 30 samples.
       vout_dc has its 30 samples in the specification's own row (its lower limit is 3.0
       sigma from the mean since the trim's switch tree was added). No other figure's spread
       comes within three sigma of its limit, so none has a short mismatch row.
     - Row iq_mismatch (185.3 to 256.4 uA, signoff run). make mismatch: spreads below.
   * - 17
     - Re-enable after 1 us with a charged output drags VOUT from 1.22 to 0.81 V, because the
       soft start restarts from 0 V.
     - serious
     - While EN is low the ramp follows VFB, and D2 is held at VSS so that M1 draws nothing
       from VIN. In the hold state the Miller capacitor's GATE plate is cut, so GATE's
       return to VIN no longer drags VOUT (case 26), and VC keeps its regulated value
       (case 42).
     - Project row reenable_drop, with DISCH low, met at every corner with no load and with
       0.1 mA, at most 14.8 mV (ss_cold, no load, signoff run).
   * - 18
     - With EN low the soft-start switch shorted the amplifier's copy of VREF to VSS, so the
       VREF pin sank 3.4 uA.
     - moderate
     - A switch opens the string while EN is low, and the ramp follows VFB instead.
     - Project row vref_disabled: at most 2.0 nA at every corner (signoff run).
   * - 19
     - MIM capacitors larger than the kit's generator draws (30 um a side), and netgen merges
       parallel MIMs only with equal sizes.
     - serious
     - Every core MIM is repeated units of 30 um (the damping capacitor is one 14 um unit).
       The layout script stops on any generator message.
     - lvs on signoff/flareg_core.toml, a match.
   * - 20
     - VC rang at about 10 MHz for about 1 us during the soft start at tt.
     - moderate
     - The boost loop rings: 2 pF on VC stopped it, and removing the pull-down, the slew sink,
       the release boost or the kick did not. The margins at fixed points along the ramp stay
       above 45 degrees (table below), so the ringing is a large-signal effect. The damping on
       VC (case 13) and a pull-down of 5 times the shortfall stop it on the extracted core.
     - make review: ramp_margins.txt. Rows startup_time and startup_peak.
   * - 21
     - The release boost is held off only by Vsg below a regular PMOS threshold.
     - moderate
     - Its current at the operating point is 0.06 to 22 uA over the corners and crossings
       (table below). VOUT falls by about 0.55 mV for each uA added, so vout_dc loses 5 mV
       at about 10 uA above the present figure. The loop gain does not suffer: load regulation
       improves as the device conducts more. At sf_cold the regulator loses its output at 70
       times the device (below the table).
     - make review: release_corners.txt and release_crossings.txt, on the schematic.
   * - 22
     - Extracted overshoot at fs_hot 217 mV against 190 mV on the schematic.
     - serious
     - VC is the most sensitive net (12 mV for its 97 fF), because the VFB and VC_AMP port
       columns ran side by side. They are now apart and the VC columns stop with their blocks.
     - Row overshoot on the extracted core (163.1 mV at fs_hot, signoff run).
   * - 23
     - A free-running 50 MHz clock in power-down draws about 1 uA a flip-flop at 1.8 V by the
       kit's tt Liberty, about 17 uA for the controller, and a d_cosim model draws no supply
       current, so the power-down figure would not see it.
     - serious
     - The controller's clock passes the kit's integrated clock gate, enabled by the core
       enable (or a trim write), so its 16 flip-flops see no clock in power-down. The
       power-down figure adds the controller's power from the tt Liberty (OpenSTA on the
       Yosys netlist, clock running at its input): 0.737 uA, nearly all of it the gate's own
       clock pin. The clock pin's input capacitance is charged by whatever drives the clock,
       outside the IP, and is not counted.
     - Row powerdown_current: 0.840 uA at tt (0.103 uA analog pins, 0.737 uA controller,
       signoff run).
       Bench ctrl_power prints both modes.
   * - 24
     - A model slew sink written as a function of the dip alone still gives about 1 mA at
       the bottom of the dip, where the circuit sinks almost nothing because Ct1's charge
       has lifted the sink's source by about 0.3 V. That moves the undershoot by about
       20 mV, the whole model_undershoot budget.
     - serious
     - The model's sink has three states of its own: the source node S on Ct1, the Ct2
       mirror's diode P, and the sink's gate G1 with its lag. Their devices come from DC
       sweeps with the nodes held, their capacitances from an .ac run, and G1's lag is fitted
       at 4 and 16 mV/ns and checked at 8 mV/ns (error 16.7 % of the peak at the fitting
       ramps, 10.8 % at the check, tt, make model). The low-I1 pull-down and the 1 ohm supply feed are in the
       model too.
     - Row model_undershoot: 4.8 mV at tt on the extracted blocks (model bench, signoff run);
       make model misses 20 mV at ss_hot (31.1 mV) and fs_hot (30.7 mV).
   * - 25
     - Power-down current measured at the VIN pin alone misses the reference, the enable,
       the trim pins and the output.
     - moderate
     - The powerdown bench sums the magnitude of every analog pin's current (VIN, VREF, EN,
       TRIM0 to TRIM3, VOUT) in a settled transient, 1 ms after EN falls, and adds the
       controller's share.
     - Row powerdown_current. Pass-array leakage at every corner: make review
       (pass_leak.txt).
   * - 26
     - Output undefined while disabled. At the disable edge GATE returned to VIN through the
       Miller capacitor and lifted a charged output by 102 mV at ss_cold, then M1, its gate
       at VFB, drained it at up to 46 uA (ff_hot), so 20 us later VOUT was anywhere from 0.68
       to 1.10 V. The power-down bench read its currents after 0.9 ms and counted none of it.
     - serious
     - A DISCH pin chooses the off state. Discharge: an NMOS switch from VOUT to VSS, 57 ohm at tt.
       Hold: a transmission gate cuts the Miller capacitor's GATE plate, M1's cascode gate
       goes to VIN, the release boost's gate to VOUT, the replica is cut and the divider is
       open. The controller drives DISCH from a register that resets to 1, and the power-down
       bench counts the DISCH pin and runs in both states in make review. The switch's PMOS
       is regular-threshold, so the cut plate keeps its charge (case 27), and the hold state
       has no bleed (datasheet, Off state).
     - Rows disable_lift_discharge (at most 1.6 mV), discharge_time (0.11 to 0.19 us),
       discharge_hold, off_core_current (at most 0.07 uA, at fs_hot), wakeup_hold_error
       and wakeup_hold_time; disable_lift_hold met at every corner (15.8 mV at
       worst, ss_cold). Fault cascode_gate_vss fails off_core_current. make review:
       offstate_corners.txt.
   * - 27
     - The re-enable record named three attempts, of which the second was the unchanged
       circuit and the third was dropped with no reason given.
     - moderate
     - Five attempts, each aimed at the cause and recorded with its runs, figures and why it
       was kept or dropped: the defined hold state (kept, meets the row with 0.1 mA at every
       corner and with no load at tt, ss_cold and ss_hot), a bleed that tracks the pass
       array's leakage (dropped, it drew 47 uA from the held output), a longer pass
       channel (dropped, the lift stayed above 30 mV and the re-enable got worse at fs_hot)
       and the same channel after a trace of the disable edge (kept, the leakage falls 50
       times). The trace put what is left on the Miller capacitor's cut GATE plate, which
       leaks towards VIN through its open switch and returns about 7 pC into a held output
       within 2 us, and is joined to the falling GATE at the next enable. The fifth made the
       switch's PMOS regular-threshold and 160 um wide (kept): disable_lift_hold is met, and
       reenable_drop fell to 27.5 mV at ff_hot. The amplifier's start change of case 42
       took it to 2.4 mV there.
     - Rows disable_lift_hold and reenable_drop, met.
       doc/review/offstate_attempt_1.txt to offstate_attempt_5.txt, disable_trace.txt and
       disable_blocks.txt.
   * - 28
     - vout_dc ran its mismatch samples at tt alone, so mismatch and the other corners never
       met. Run together they gave 1.1760 to 1.2118 V, 6 mV above the lower limit at ss_hot.
     - moderate
     - The row's samples now run at the five corners: 30 samples at each, at both supplies,
       300 runs. No design change was needed.
     - Row vout_dc: 1.1794 to 1.2205 V over the 300 runs, 9.4 mV inside the lower limit at tt and 9.5 mV
       inside the upper at ss_cold (signoff run).
   * - 29
     - The model turned to NaN on a supply ramp: VIN from 0 to 1.8 V in 10 us with EN high
       gave NaN from 1 us on, and a fixed 1.0 V gave NaN after 2.5 us. GATE was unbounded, the
       supply's drop followed the pass current without limit and the bias rose at any VIN.
     - serious
     - GATE and VC are held between VSS and VIN and the slew block's nodes within half a
       volt of the rails; the bias follows a logistic of VIN over the core's headroom and the
       amplifier's slew scales with it; VIN moves half way to its target each step, which keeps
       the supply feed stable, and never goes below VSS. benches/brownout.sp runs the transistors through a 10 us dip of VIN to
       1.0 V in one plain deck, and the model runs the same dip.
     - Rows model_nonfinite (no NaN or infinity in the ramp, the dip, a fixed 1.0 V or any
       other case) and model_brownout (0.004 mV at tt, model bench, signoff run); make model holds
       both at the five corners (model_corners.txt).
   * - 30
     - The model counted its supply current twice: the no-load operating point's total already
       held the current that feeds M1, the replica and the divider, and the model added the
       pass current to it: 315.5 uA against the transistors' 228.6 uA at tt.
     - serious
     - I_CORE is the core's own supply current beside the pass array (the no-load total less
       the pass array's share at the operating point), and the model adds its pass current
       once.
     - The model bench prints model_iq_ua beside the iq bench's own deck: 219.8 against 224.8 uA at tt;
       131.5 against 146.2 uA at ss_cold and 347.1 against 354.7 uA at ff_hot (make model).
   * - 31
     - The model's slew sink was fitted while the slew block ran and then subtracted again, so
       the settled model sat at 1.2035 V against 1.1979 V at tt, 1 mA, with M1 at 53.5 against
       41.3 uA.
     - serious
     - The standing sink on GATE (Ib and the bias sinks, SINK_BIAS) is fitted with the slew
       sink taken out, and M1's threshold is placed at the operating point.
     - Row model_dc_error: 0.20 mV at tt (model bench, signoff run); at most 1.7 mV at the five corners
       (make model). The bench prints the model's VOUT and M1 current beside the operating
       point's.
   * - 32
     - Lesser: X on EN or TRIM took one branch or code 0 silently; the model bench fitted at tt
       while the README said each corner; LIFT_I0 sat on the edge of its search with
       LIFT_RATIO fixed at 3.0; the datasheet's flareg column beside the plain FVF had no
       source run; a controller check read READY 0.1 ns after PD rose, which could not fail,
       and its PD pulse came after READY; the loop measure printed a 999 dB gain margin where
       the phase never crosses -180 degrees.
     - minor
     - X on EN, DISCH or TRIM gives NaN at every output of the model until it is known
       (model case); X on PD reaches it through the controller's core enable, EN and not PD.
       make model runs the bench at the five corners and writes model/params. LIFT_I0 and
       LIFT_RATIO come from a block run of the lift under a load and a fast step (9.71 uA and
       2.97 at tt). make baseline makes the flareg column. The controller check now pulses PD
       inside the 400-clock count and requires READY low until a whole count has passed. The
       loop measure prints that there is no crossing and leaves the gain margin out.
     - Model bench rows model_cases (0 misses); doc/review/model_corners.txt,
       baseline_flareg.txt; fault ctrl_count_reset_only fails logic_bench; tests/plots.test
       for the loop table.
   * - 33
     - The divider's strings were res_high_po of W = 1 um, which the kit's Magic generator
       cannot draw (it draws 0.35, 0.69, 1.41, 2.85 and 5.73 um), so no drawn divider could
       match the schematic.
     - serious
     - Both strings are 1.41 um wide and 39.93 um long, which keeps the simulated segment at
       9.47 kohm and takes the strings' 3-sigma share of VFB from 2.2 to 1.5 mV. The divider,
       feedforward, trim, mismatch and model runs were repeated before and after.
     - doc/review/divider_width.txt; the divider's LVS in signoff/flareg_divider.toml;
       trim_residual and vout_dc on the extracted divider (signoff run).
   * - 34
     - The schematic top held ideal wire loads (CWG, CWO, CWF), which LVS of a drawn top
       refuses, and the loop benches and the model fit kept copies of them.
     - serious
     - cells/flareg.spice holds its three instances only, the loop, auxloop and baseline
       benches lost their copies, and the model fit no longer looks for them. The route
       capacitance comes from the whole IP's extraction: 35.9 fF on GATE, 62.8 fF on VOUT and
       10.2 fF on VFB, against the 200, 500 and 30 fF estimated.
     - The whole IP's LVS in signoff/flareg_ip.toml; make routes (doc/review/route_caps.txt).
   * - 35
     - The trim bench probed junctions inside the series strings (b1, b5, t1, t5), which LVS
       merges away once the divider is drawn.
     - serious
     - The divider's layout labels every string junction with its schematic name, and the
       extracted netlist keeps those names.
     - trim_residual with the divider extracted (signoff run).
   * - 36
     - A VOUT strap of about 1.5 ohm along the pass array would put up to 30 mV at 20 mA
       inside the loop if the divider or M1 took VOUT away from the pin.
     - serious
     - The pass array's straps are 12 um of metal 3 and metal 4 each, about 0.24 ohm end to
       end, worked out by hand beside them. The core's VIN and the VOUT that M1 and the divider
       sense are taken on stubs at the pin end of the straps.
     - layout/pass.tcl and layout/flareg.tcl, read; load_regulation on the extracted blocks
       (signoff run).
   * - 37
     - Once the blocks are joined inside the flat IP no Tian probe fits, so the loop cannot
       be measured on the whole extracted IP.
     - minor
     - The loop rows run with the three blocks extracted in signoff/flareg.toml, the divider's
       margin also on its own configuration, and the whole IP's load step sees the routes
       between the blocks; its bench prints the undershoot and both recoveries beside
       ip_overshoot.
     - divider_phase_margin, phase_margin and core_phase_margin; ip_overshoot
       (signoff/flareg_ip.toml).
   * - 38
     - EN drove PMOS switch gates whose sources sit at VIN, so a logic high at 1.62 V from a
       controller on its own rail, with VIN at 1.98 V, left them partly on: VOUT settled at
       1.331 V with no load at ff_hot. DISCH or TRIM high at 1.62 V added 6 to 11 uA.
     - serious
     - Every logic input enters through a buffer on VIN whose first stage has a high-threshold
       PMOS of 1 um length, and the blocks take the buffered levels only. VIL 0.54 V and VIH
       0.99 V over the five corners and both supplies; a 1.62 V high with VIN at 1.98 V draws
       at most 0.25 nA from VIN.
     - Project rows logic_vout_dc, poweron_peak and poweron_time; fault en_unbuffered fails
       logic_vout_dc; make review: inbuf at five corners (logic_inputs.txt).
   * - 39
     - Enabled from a discharged output, VOUT fell to -43 mV at tt and -92 mV at ss_cold before
       it rose. GATE fell from VIN through the 29 pF Miller capacitor while the discharge switch
       had already let go of VOUT.
     - serious
     - The discharge switch stays on after the enable until TRACK falls (0.55 to 1.04 us), and
       it is 12 um wide (57 ohm at tt), because the Miller current through it sets the dip.
       Lowest VOUT -6.0 mV at worst (ss_hot, 0.1 mA). Cutting the Miller plate was not taken,
       because the plate would keep VIN against VOUT at VSS and give the same charge at the join.
     - Project row startup_lowest at every corner; doc/review/startup_dip.txt.
   * - 40
     - A held output with no load rose 13.8 mV within 200 ns of the disable edge at ff_hot,
       and then the pass array's leakage charged it at 53 to 62 mV/us, which made the
       hold-state lift 127.4 mV and the re-enable drop 74.5 mV.
     - serious
     - The pass array's channel is 0.18 um (12 units of 115 um), which cuts its leakage into
       a held output from 16.3 to 0.32 uA at ff_hot for a third more gate charge and 4 degrees
       of margin. A trace of the edge put the rest on the Miller capacitor's cut plate, which
       the lvt switch PMOS leaked to VIN; that PMOS is now regular-threshold and 160 um wide.
       Recorded as the fourth and fifth attempts at both rows.
     - Row disable_lift_hold, met (15.8 mV at worst); row reenable_drop, met since case 42.
       doc/review/offstate_attempt_4.txt, offstate_attempt_5.txt,
       disable_trace.txt, pass_charge.txt; the loop, load step and supply rejection at five
       corners and the loop at 1 mA with 30 samples in those records.
   * - 41
     - The README's results table stood after four paragraphs of description, and make
       crossings had not run since the off state was added, so its loop record predated the
       loop measure's repair.
     - minor
     - The README opens with what the IP is, its block diagram and its results. make
       crossings ran again on the final circuit with the three blocks extracted, and
       doc/crossings.rst gives its figures.
     - README; doc/review/crossings.txt, crossings_loop.txt and crossings_divider.txt.
   * - 42
     - A held output's re-enable rose up to 307 mV, as DL, loaded by the kick capacitor,
       started 200 ns after DR.
     - serious
     - VC keeps its level through a hold, and DR carries one kick unit during TRACK.
     - Rows reenable_peak, wakeup_hold_peak.

Main loop, hand against simulated
---------------------------------
This table belongs to the first circuit (a 30 pF Miller capacitor and the unfolded amplifier
with A0/2 = 7.6), and we have not redone the hand model for the present one. The hand model has
two nodes, GATE (1.4 pF) and VOUT (200 pF), joined by the Miller capacitor, with a transconductance K Gm from VOUT into GATE and gmP from GATE into VOUT:

    T(s) = gmP (K Gm + s Cm) / [(Gout + s (CL + Cm)) (gG + s (CG + Cm)) - s Cm (K Gm + s Cm)]

gm1 and gmP are taken from the operating point at tt, A0/2 = 7.6 from the auxiliary loop's
low-frequency gain, and gG from the simulated DC loop gain. The output pole column is gmP/(2 pi CL).
The model leaves out the amplifier's own pole and the mirror poles, which is why it is
optimistic at 1 mA. Simulated figures are from make review's loop run on that first circuit;
doc/review/loop.txt now holds the present circuit's run, given below the table.

.. list-table::
   :header-rows: 1

   * - Load
     - gmP (mS)
     - Output pole (MHz)
     - Crossover, hand (MHz)
     - Crossover, sim (MHz)
     - Margin, hand (deg)
     - Margin, sim (deg)
   * - 0.1 mA
     - 2.4
     - 1.9
     - 3.8
     - 5.0
     - 48
     - 60
   * - 1 mA
     - 15.5
     - 12
     - 13
     - 15
     - 73
     - 50
   * - 20 mA
     - 119
     - 94
     - 89
     - 70
     - 95
     - 91

For the present circuit with the three blocks extracted, make review gives 79.6, 64.0 and 82.3
degrees at tt and 72.1, 55.6 and 74.6 degrees at ff_hot (loop.txt), and the sign-off run gives
55.6 degrees at ff_hot, 1 mA, the worst case. 1 mA is still the worst load, as the plan
expected. The same loop bench on the schematic of the circuit before the start balance unit
and the mirror's source switch gives the same 54.6 degrees at ff_hot, 1 mA, as the present
schematic. The earlier records' 62 degrees came from runs before several later changes, among
them the pass array at L = 0.18 um and the wider Miller switch; which of them moved the margin
was not traced.

DC output over temperature
--------------------------
make review, vout at tt without mismatch with the three blocks extracted
(doc/review/dc_temperature.txt).

.. list-table::
   :header-rows: 1

   * - Temperature
     - VOUT (V)
     - VFB (V)
     - VC (V)
   * - -40 C
     - 1.1960
     - 0.5978
     - 0.468
   * - 27 C
     - 1.1966
     - 0.5982
     - 0.551
   * - 125 C
     - 1.1953
     - 0.5975
     - 0.686

VC moves by 218 mV over the range, following Vsg1, while VOUT moves by 1.3 mV. Over the five
corners and both supplies VOUT lies between 1.1945 and 1.1983 V (dc_corners.txt). The row
vout_dc holds 1.180 to 1.211 V over 30 mismatch samples at tt and both supplies (signoff run).
That spread (sigma about 8 mV) is wider than the plan's offset budget (5 mV at VFB, three sigma),
because the folded amplifier adds two NMOS copies and a PMOS mirror to the pair and its diodes.
The trim takes it out: after the trim search the 30 samples lie within 2.3 mV of 1.2 V (row
trim_residual).

Slew boost and load step
------------------------
- The slew block alone, with VOUT falling 59 mV in 5 ns and GATE held at 0.5 V, sinks 1045 uA at
  tt and 651 uA at ff_hot, reaching 500 uA 4.0 and 4.8 ns after the ramp starts
  (slew_block.txt, schematic).
- In the regulator's load step the common-gate sink peaks at 0.64 mA at tt, 0.82 mA at
  ss_cold, 0.82 mA at ff_hot, 0.51 mA at fs_hot and 0.41 mA at ss_hot, and the low-I1 pull-down
  at 53, 37, 73, 53 and 75 uA. GATE falls from 0.973 to 0.668 V at tt and settles at 0.671 V
  (loadstep_trace.txt, schematic, since it reads device currents by name).
- On the release the common-gate sink turns off while VOUT rises, so it does not work against
  the pull-up.

Start-up
--------
No enable start-up at 1 mA, with no load, into 60 ohm or after EN is held low for 200 ns rises
more than 0.01 mV above its final value. The settling takes 4.0 to 6.7 us, the longest at
ss_cold and fs_hot (startup_corners.txt). VC's peak through the start-up stays within 10 mV of
its settled value at 1 mA (dc_corners.txt) at every corner.
GATE peaks at VIN, where the disable switch holds it before the edge. From a discharged output
the discharge switch stays on until TRACK falls, so GATE's fall through the Miller capacitor
does not take VOUT below VSS. Row startup_lowest gives -8.7 mV at worst (ss_hot, 0.1 mA,
signoff run; -8.4 mV in the sign-off before the start balance unit), against -92 mV at
ss_cold before the discharge switch was held (signoff sim on the extracted blocks,
startup_dip.txt).

Along the soft start the loops keep their margin at fixed points (make review, ramp_margins.txt,
VREF stepped from 0.3 to 0.55 V at tt and 1 mA):

.. list-table::
   :header-rows: 1

   * - VREF (V)
     - Main loop (deg)
     - Boost loop (deg)
   * - 0.30
     - 70.6
     - loop gain below one
   * - 0.40
     - 68.6
     - loop gain below one
   * - 0.45
     - 66.4
     - 95.6
   * - 0.50
     - 65.0
     - 85.4
   * - 0.55
     - 64.3
     - 83.4

At 0.3 and 0.4 V the boost loop's gain stays below one at every frequency, so its measure
reports no crossover and the run's exit status is 1.

Divider
-------
At ss_cold, V(VFB)/V(VOUT) is -5.90 dB at 1 MHz and -3.80 dB at 40 MHz, with 5.7 degrees of lead
at 10 MHz (divider_ac.txt, the drawn divider), through the trim's switch tree. No pole is left in the loop's band.

Mismatch
--------
make mismatch, 30 fixed-seed samples at tt with the three blocks extracted
(doc/review/mismatch.txt and mismatch_loop.txt). Every figure's spread stays more than three
sigma from its limit, apart from iq, which has its own row over 30 samples, and vout_dc, whose
row holds 30 samples itself. The phase margin has 29 samples: in sample 28 the loop gain, cut at
the pass gate, keeps 65 dB to about 300 kHz and then falls at 40 dB a decade while its phase
rises through +180 degrees, to +229 degrees where it crosses 1 at 16 MHz. That is a pair of
right-half-plane poles in the cut circuit, so no Bode margin can be read, and the loop measure
fails there (exit status 1 in mismatch_loop.txt). The same sample's load step recovers within
12 mV in 69 and 110 ns (104.9 and 140.5 mV, the largest overshoot of the 30), and its supply
rejection (20.7 dB at 1 MHz, the highest) and iq (188.6 uA, the lowest) runs complete
(mismatch.txt), so its closed loop settles in the transient runs; what the cut circuit's poles
belong to was not traced.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Samples
     - Sigma
     - Limit
   * - undershoot (mV)
     - 102.9
     - 100.2 to 105.7
     - 1.5
     - 200
   * - overshoot (mV)
     - 131.8
     - 122.3 to 140.5
     - 4.9
     - 200
   * - recovery_up (ns)
     - 66.8
     - 60.5 to 74.2
     - 4.0
     - 300
   * - recovery_down (ns)
     - 111.7
     - 102.9 to 118.6
     - 4.3
     - 300
   * - phase margin at 1 mA (deg)
     - 64.0
     - 63.0 to 64.9 (29 samples)
     - 0.5
     - 45
   * - psr_10k (dB)
     - 50.8
     - 49.0 to 54.2
     - 1.2
     - 40
   * - iq (uA)
     - 224.8
     - 188.6 to 254.7
     - 15.5
     - 300

The spread of iq is set by the beta multiplier. Over 30 samples of the schematic, its unit
current varies by 7.6 % (sigma) and correlates with iq at 0.96, and every branch that mirrors it
follows: the FVF stage's PMOS mirror (0.98), the slew block's PMOS mirror (0.97), Ib (0.96), the
amplifier tail (0.95). The beta multiplier's NMOS pair (XMN1 against XMN2A to XMN2D) and its PMOS
pair (XMP1, XMP2) set that unit current, so larger devices there would narrow iq.

Release boost leakage
---------------------
make review, the release bench on the schematic at the five corners (release_corners.txt) and
the crossings (release_crossings.txt). It reads the release boost's current at 1 mA, then raises
the device's multiplier to 3, 10, 30 and 100 to see what more leakage would do.

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage (uA)
     - M1 (uA)
     - VOUT change, x3 (mV)
     - VOUT change, x10 (mV)
     - Load regulation, x1 and x10 (mV/mA)
   * - tt
     - 2.3
     - 36.5
     - -1.8
     - -5.4
     - 0.138, 0.093
   * - ss_cold
     - 0.7
     - 25.1
     - -0.8
     - -2.9
     - 0.146, 0.117
   * - ff_hot
     - 9.6
     - 49.9
     - -4.4
     - -11.1
     - 0.150, 0.094
   * - fs_hot
     - 3.2
     - 35.3
     - -3.0
     - -8.7
     - 0.200, 0.149
   * - ss_hot
     - 21.5
     - 40.9
     - -5.9
     - -12.7
     - 0.111, 0.059
   * - sf_hot
     - 22.2
     - 36.5
     - -6.2
     - -13.0
     - 0.109, 0.058
   * - sf_cold
     - 1.3
     - 27.1
     - -1.3
     - -4.4
     - 0.150, 0.110
   * - fs_cold
     - 0.06
     - 28.8
     - -0.1
     - -0.3
     - 0.116, 0.112

The other crossings lie between these. The loop takes the leakage out of M1's share of I1, so
VOUT falls by about 0.55 mV for each microampere added while the boost holds it. vout_dc would
lose 5 mV at about 10 uA above the present leakage, and the loop gain rises rather than falls.

At 30 times VOUT is 1 to 19 mV low everywhere, and at 100 times 2 to 31 mV low except at
sf_cold, where it sits at 0.83 V. There the operating point of the same deck holds at 60 times
and falls to 0.87 V at 70 times (ngspice op at 40 to 90 times, one deck each). In that state VC
is at 0.03 V, so the boost is on hard and takes M1's current, and the amplifier cannot lift VC
because the mirror's source switch, a regular PMOS driven from VOUT with its gate at VSS, has
lost its overdrive at -40 C: PS is 0.16 V below VOUT. With the switch shorted in a trial copy
the same deck holds at 100, 150, 200 and 300 times, as the circuit before the switch did
(1.184 V at 100 times). At the device's own size no second state showed: at sf_cold a current
drawn from VOUT into M1's drain node, raised to 40 uA over 10 us and held for 8 us, pulled VOUT
to -0.25 V, and 1 us after its removal VOUT was back at 1.194 V (1.195 V after 10 us, 1.198 V
before). The switch therefore costs leakage margin only at a
multiple the kit's corners do not reach (the most leakage at x1 is 22 uA, at sf_hot).
