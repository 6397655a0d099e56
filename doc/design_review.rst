Design review
=============

The plan was reviewed twice by reading, before any circuit existed, and the first-cut channel once more
from its netlists and waveforms. Each finding below names the case that failed, how serious it was, what
the design does about it, and the run that covers it. Findings R1 to R13 come from the first review, S1 to
S5 from the second, whose cases were then checked against the circuit as built, 14 to 19 from the
review of the first cut, 20 to 28 from the review of the signed-off channel and of the plan for the
channel in an array, 29 to 37 from the review of the channel with C_S, and 38 from a run of the calibration on a 40 pF strip. A run named as pending is listed in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 30 19

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A passive chain that stays still until SW_AUX opens at V_th1 cannot also settle a baseline
       step 0.2 us old, so 2 to 18% of Q0 leaked into the flat-top.
     - serious
     - An arm comparator opens SW_AUX 100 mV below the chain's first node, and the baseline comes
       0.1 us before the event in the row and in calibration alike.
     - rejection; chain bench (movement at the arm for Q0 of 0 and 1 pC)
   * - R2
     - At fast, hot, low supply with bcs capacitors a 1 pC baseline peaks below a V_th1 taken as a
       fixed fraction of V_REP, so the baseline itself starts a reset.
     - serious
     - V_th1 follows a replica of the csp_out floor.
     - thresholds bench; rejection checks that no reset precedes the event
   * - R3
     - While the CSP is saturated by 20 pC on 10 pF the input rises to about 4.4 V at ff_hot, beyond a
       PMOS switch's junctions and the input device's gate-drain rating.
     - serious
     - Only NMOS drains and the input gate touch in; SW_F is two NMOS with bodies on their sources and a
       biased middle node; sink 1 and the input device are cascoded.
     - recovery bench, stress_v held at 3.6 V by the row input_stress
   * - R4
     - ENC at ff_hot near 1000 e once the fold sink and cascode load noise are counted.
     - serious
     - Every CSP branch has a noise budget; the fold sink runs at large overdrive and area.
     - enc at every corner
   * - R5
     - At ss_cold the reset must stop within 26 mV of V_Q; delays, switching charge and offsets left it
       28 to 37 mV away, for a return of 5.2 to 6 us.
     - serious
     - V_th2 is placed for the whole ss_cold delay; a two-rate end of the reset (see S2) makes the
       delay cost a tenth as much.
     - return at every corner, return_mismatch
   * - R6
     - The rejection budget missed: the search ends on the floor of the null, offset at wcs C_AUX, chain
       residue nulled at 2 pC, follower gain seen twice.
     - serious
     - Trim table offset by half a step, StrongARM offset sigma at most 0.5 mV, C_F and the chain both
       take csp_out.
     - rejection_mismatch at the model's code; the model takes the hold's offset and droop from
       block runs inside the channel; hold bench
   * - R7
     - A held flat-top must survive the slow cal_in fall of 50 to 100 us; pedestal and kickback land on
       one side only.
     - serious
     - Both flat-tops are held on matched capacitors behind T-switches and compared by the StrongARM.
     - hold bench (droop over 120 us, pedestal)
   * - R8
     - With C_AUX at bcs a 20 pC flat-top drove aux_out past the op-amp's 2.5 V at 3.0 V supply.
     - serious
     - C_AUX of 14 pF and V_AUX0 of 0.7 V.
     - inl at 20 pC at every corner
   * - R9
     - CI time past the limit on two cores.
     - serious
     - Fewer transients: only the trimmed pair under mismatch, seven INL charges, recovery to 5.5 us.
     - the whole CI run, timed in the README
   * - R10
     - The calibration logic had no way to inject charge.
     - serious
     - The logic drives cal_base and cal_fire for the pulser behind cal_in.
     - logic bench (row logic_bench), which checks the injection sequence on the model
   * - R11
     - A second event during the hold time stacks on the held charge with undefined timers.
     - minor
     - A new reset restarts the strobe and SW_AUX timers; busy stays high.
     - recovery_rate bench, pile-up pair after the rate run at every corner (pile_strobe_us, printed)
   * - R12
     - Three equal chain sections cannot be both still and fast.
     - minor
     - Superseded by R1.
     - chain bench
   * - R13
     - A 2 pC triangle crosses V_th1 at about 28 ns, not 20 ns.
     - minor
     - Event table corrected.
     - function bench
   * - S1
     - A 1 pC baseline 0.1 us before the event arms the channel and holds SW_AUX open until the event,
       so Q0 stays in the flat-top and the search ends at code 0.
     - serious
     - Held for the plan. Fixed: the arm trips 50 mV below the chain's first node and an arm with no
       reset closes SW_AUX 35 ns later, so C_AUX is empty before the event. The first run with a 60 ns
       time-out read -16% at tt.
     - rejection (also on aux_out's level, trimmed_level_pct); row arm_timeout
   * - S2
     - A 40 pF strip lags the reset ramp, so the reset stops well above V_Q and the return takes about
       11 us.
     - serious
     - Held for the plan. Fixed: above V_th3, 330 mV under V_th2, only a tenth of each sink runs, and
       V_th2 lies 2 mV below V_REP, so the stop no longer depends on the strip.
     - row return_40p at every corner; thresholds bench (vth3_v, slow_window_mv)
   * - S3
     - A 45 ns chain still misses 5.5% of the baseline step when SW_AUX opens, which the trim then
       cancels in place of the sink mismatch.
     - serious
     - Held for the plan. Fixed in the chain: its time constants sum to about 9.5 ns. The calibration's
       baseline comes 0.1 us before its charge, as in the rejection row.
     - row chain_settling; row rejection_40p (baseline 1 us old); logic bench
   * - S4
     - At ff_hot V_th1 lies 2.15 V below V_Q, so a 2 pC calibration pulse never starts a reset.
     - serious
     - Does not apply to the circuit as built. V_th1 is a ladder tap at 0.35 of the swing above the
       floor replica, 1.33, 1.58 and 1.83 V below V_Q at ss_cold, tt and ff_hot, inside the window
       between a 1 pC baseline's peak and a 2 pC pulse at each corner.
     - thresholds bench; inl at 2 pC on every corner
   * - S5
     - Block decks draw different mismatch than the channel deck for the same seed, so the trim code
       is found for other devices.
     - serious
     - Held for the plan. Every model parameter comes from runs of the whole channel netlist, with the
       block under test set by sources added after it, in the same run folder and sample as the
       rejection bench's transistor runs.
     - rejection_mismatch at the model's code; model_agreement
   * - 14
     - At the end of a hold, closing SW_AUX lifts sum by 0.5 V, lpf_end follows through C_LPF, the arm
       trips 10 ns later and busy pulses twice for every event.
     - serious
     - The arm compares csp_out with its own RC copy, which sum cannot reach. No dead time.
     - function bench counts busy's rising edges, held at exactly one by the row busy_pulses at every
       corner
   * - 15
     - The trim code from the sinks alone is further from the Q0 term's null than code 8, and under
       mismatch it belongs to other devices. The null lay near code 10 with 10 pF and near code 2 with
       40 pF.
     - serious
     - The rejection bench searches the code on the channel's own flat-tops at the same corner and
       sample. After the repairs of 16 the nulls for 10 and 40 pF lie within about 1.5 codes, and sink 2
       was resized to centre them.
     - rejection and rejection_mismatch at that code; null_code (10 pF) and null_code, null_code_recent
       (40 pF) printed at every corner
   * - 16
     - With 40 pF the baseline's arm, time-out and the emptying of C_AUX ran past 0.1 us, the Q0 term
       depended on the baseline's age, and C_AUX still held 2.5 to 3 mV at the event.
     - serious
     - A faster chain (9.5 ns) and CSP (0.6 pF compensation), so that the baseline and the chain have
       settled and the integrator is quiet at the event.
     - row rejection_40p (baseline 1 us old, own trim); stretch row rejection_40p_recent (0.1 us);
       residue_mv printed by both rejection benches
   * - 17
     - V_FT subtracts aux_out just before the event, which a self-triggered readout cannot sample.
     - minor
     - None to the definition.
     - rejection bench prints trimmed_level_pct beside trimmed_pct
   * - 18
     - Sink 1's second cascode has its body on its source and would need an isolated p-well when drawn.
     - minor
     - M1K stays outside the drawn core, in sink_bias.
     - LVS of the core (signoff/core.toml)
   * - 19
     - The leaf schematics placed devices on a grid with labels and no wires.
     - minor
     - core, sink_bias and csp are drawn in signal flow, supplies at top and bottom.
     - read at the next review
   * - 20
     - Two channels, 10 pF strips with 3 pF between them, 10 pC on one, tt: the struck input rose
       0.52 V while its CSP sat on its floor, and the neighbour's csp_out fell 1.55 V, armed, missed
       its reset by 30 mV and ended 0.22 V above rest.
     - serious
     - The saturation capacitor C_S keeps the loop closed through the event (csp cell, clamp MC, lift
       MX, far plate switch). The struck input stays within the in_hold row's 20 mV from 100 ns after
       the event's start.
     - xtalk and xtalk_40p (array strip model, rows xtalk_resets and xtalk_shared); recovery (row
       in_hold)
   * - 21
     - Two 10 pC events 1.5 us apart give one strobe, one busy pulse and a flat-top of both charges,
       with nothing that marks it.
     - serious
     - A pileup pin, which comes with the array's pins.
     - pending (pileup, not built yet)
   * - 22
     - A far plate that follows csp_out down from below V_th1 has 0.71 V at ss_cold and would need
       about 27 pF.
     - serious
     - The far plate follows node x, which the amplifier's own current drives from avdd down to about
       0.8 V once the clamp holds fco, so C_S is 10.8 pF, sized from x's 1.5 V at ss_cold for 20 pC.
     - inl at 20 pC at every corner; recovery (row in_hold); the far plate's room, s_room, printed by
       the model bench
   * - 23
     - A clamp that conducts by itself never turns fully off, and its weak-inversion tail into the
       far plate would hold csp_out off rest through R_F.
     - serious
     - The clamp's tail flows from x, which the lift holds at avdd, not from C_S, and the far plate
       switch opens in the slow phase of the reset, a fixed point of every reset; the far plate is
       left at x's level, avdd.
     - return and return_mismatch; recovery_rate (rows return_rate and return_rate_flat_top); enc
   * - 24
     - With C_S in the feedback the loop's feedback factor rises 7 to 9 times and the margin falls to
       25 to 35 deg if C_S is driven from the follower.
     - serious
     - C_S is driven from x, the loop's one high-impedance node while the clamp holds fco, so the loop
       with C_S held is a single integrator. No series zero is needed; the switch's resistance stays
       far below the pole it would make with x.
     - csp_loop (row csp_phase_margin_cs, 10 and 40 pF, every corner)
   * - 25
     - A 2 pC calibration charge on a zero baseline might not reach the clamp, so that only the
       1 pC-baseline half would use C_S.
     - serious
     - The clamp gate sits at 0.30 of the ladder's swing, which holds 2 pC at 1.32 V, between V_th1
       and the 1.12 to 1.23 V that 2 pC reaches without C_S, at every corner. C_S's cycle closes at
       avdd in both halves.
     - rejection and rejection_mismatch at the model's code
   * - 26
     - While C_S drains, csp_out stands at the clamp level and the arm cannot see a second event.
     - serious
     - The pileup detection takes the second event from the clamp branch; it comes with the pileup
       pin.
     - pending (pileup, not built yet)
   * - 27
     - CI took 2878 s on 8 cores and would not leave room for a second polarity and an array on 2
       cores.
     - serious
     - Every bench's channel time cut to its figure, one operating point and one block run serving
       several parameters; the parameter runs cut from seven kinds of run to four, runs at other codes
       seeded without gmin stepping, the pile-up pair out of the recovery samples, the two strips of
       xtalk run side by side. Not closed: CI run 2 took 1029 s and 6,989 s of CPU on the design
       machine, which took 1379 s and 9,827 s for the channel before these changes, where the CI
       machine took 4078 s and 28,400 s.
     - ci_seconds and ci_cpu_seconds printed by .ci/run, and the README's run time
   * - 28
     - The model's own null of the 10 pC Q0 term lay at codes 8.6, 7.6 and 10.3 against the channel's
       7.1, 8.9 and 5.3.
     - minor
     - Not closed. The rejection bench prints the model's own null beside the model's code and the
       channel's null at every corner and sample; with C_S the model's null lies 2 codes above the
       channel's at tt and under mismatch and 5 codes above at ff_hot, and the term that moves it is
       not yet carried by the model.
     - rejection and rejection_mismatch (model_null_code printed)
   * - 29
     - C_S's far plate floated at rest and every bench set it to avdd with an initial condition; 10 pC
       read +1.09% with the plate 10 mV lower, and leakage sets that level over an idle second.
     - serious
     - A keeper (rhigh, 24 Mohm at tt, 12 R_F) from the far plate to x holds it within 0.16, 0.20 and
       0.11 mV of x at the operating points of tt, ss_cold and ff_hot. No bench sets the plate.
     - every event bench prints far_plate_mv from its operating point; row far_plate_rest (function,
       every corner); planted fault tests/faults/keeper_length.patch
   * - 30
     - Array strip model, 40 pF, 20 pC on the middle strip: the struck input rose 0.147 V and each
       neighbour reset and strobed once (xtalk_resets 4 at every corner).
     - serious
     - The input's large-signal transconductance: an NMOS half on the fold node, its gate AC-coupled to
       in (15.9 pF) and biased from a replica through 50 Mohm, and a fold cascode wide enough for the
       peak. The struck input rises 71 mV at tt; no neighbour resets or strobes at 10 or 40 pF at any
       corner. The qualified reset was weighed and not built (design notes).
     - xtalk (rows xtalk_resets, xtalk_after, xtalk_after_plate, 10 and 40 pF, every corner)
   * - 31
     - With C_S the Q0 null moved about 2 codes down, out of the range at ff_hot with 40 pF.
     - serious
     - Sink 2's main device is 21.36 um (from 22.9 um), about 5.5 codes less of I_res2: the nulls of
       10 and 40 pF, baselines 1 us and 0.1 us old, lie from code 4.0 to 11.0 at the three corners
       and from 7.4 to 10.7 over the mismatch samples (CI run 7). The stretch rejection of 98% stays
       missed at ss_cold (97.9%), where the model's code lies about 2.6 codes under the channel's null
       (finding 28).
     - rejection and rejection_40p print the nulls at every corner and sample
   * - 32
     - The input ran at 900 uA for the clamp loop's peak: idle power 5.36 mW of the 6 mW row.
     - minor
     - The NMOS half carries the peak, and the input runs at 600 uA: 4.41 mW at tt.
     - power (rows power and power_budget)
   * - 33
     - CI took 4078 s on 8 cores and 28,400 s of CPU on the CI machine.
     - serious
     - The cuts of finding 27; the CI machine passed the channel of commit ec1eac6 in 883 s. On the
       design machine CI run 7 took 1052 s and 7,100 s of CPU, with the three-channel runs reaching
       5 us and every bench at reltol=1e-4.
     - ci_seconds and ci_cpu_seconds printed by .ci/run; each bench's CPU at each corner in the design
       notes
   * - 34
     - A keeper sized for the kit's junction leakage loses to the benches' 1 Tohm shunts; a 1 Gohm
       keeper would leave the plate 3.3 mV low.
     - serious
     - The keeper is linear (rhigh) at 24 Mohm, between 10 R_F and about 70 Mohm; the loop-gain bench's
       dc path across C_S is 1 Mohm in its held state.
     - far_plate_rest; enc (the keeper's part is printed); csp_loop
   * - 35
     - A qualified reset's cancel would open the far-plate switch while C_S still held a neighbour's
       clamp charge, stranding it for the next event.
     - serious
     - No qualified reset was built; the neighbours of a 40 pF strip stay above their V_th1 and off
       their clamp, so their switch opens at the arm's time-out with x at rest. The PMOS dummy was
       resized so that such an opening leaves the plate within 0.2 mV (single-channel runs).
     - xtalk reads each neighbour 5 us after the event (xtalk_after: csp_out within 10 mV;
       xtalk_after_plate: far plate within 1 mV)
   * - 36
     - A complementary input with both gates on in and sources on the rails has nothing to set its
       current.
     - serious
     - The NMOS half's gate is AC-coupled (15.9 pF, over 6 C_gs) and biased from a replica through
       50 Mohm, with a start-up short across the resistor; its drain is on the fold node, so it takes
       its 300 uA from the fold sink's budget. Its capacitance, noise and bias resistor are in the ENC
       (678 e at tt, 869 e at ff_hot in a run before the lift's change); the 10 pF loop keeps 54 deg.
     - enc; csp_loop (csp_phase_margin_10p); power
   * - 37
     - The CPU of one polarity leaves nothing for the next steps.
     - serious
     - This channel's sign-off is held to 8,000 s of CPU on the design machine (7,100 s in CI run 7), which .ci/run prints;
       the opposite polarity's configuration and the array's eight-channel runs are planned with them
       (later work, not built).
     - ci_cpu_seconds printed by .ci/run
   * - 38
     - 40 pF strip at ff_hot: the calibration's 1.80 pC stopped 12 mV past V_th1, reset after the
       time-out, and the search ended at code 0.
     - serious
     - V_th1 and vcl tapped from V_REP to avss.
     - calibration bench; rejection_40p_cal
   * - 39
     - Ideal 10 uA bias: 4.86 mW idle. 100 us ramp: reset stuck. 20 us dropout: 10 pC reads 166% high.
       Held1 drifts 0.24 mV after a comparison.
     - serious
     - Datasheet names the conditions; drift pending.
     - scratch runs (design notes)
