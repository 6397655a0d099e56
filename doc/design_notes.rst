Design notes
============

Each entry records a design failure met while building the channel, its cause and its fix, or a check
whose result changed the design.

rhigh noise and temperature coefficient
---------------------------------------

Before the ENC figures were trusted, a 0.5 um by 600 um rhigh was simulated alone in .noise with a
1 uA bias at -20, 27 and 85 C (typical passives), in a scratch deck that is not kept as a bench. Its
output noise density squared over 4kT equalled its resistance at each temperature to within 0.01%, so
the kit's rhigh makes 4kT/R noise in .noise. The resistance was 2.162, 1.943 and 1.698 Mohm, a
temperature coefficient of about -0.12%/K, which the kit's model applies in .noise and .op alike. No excess (1/f) noise was seen at 1 kHz with that bias.

Where the circuit departs from the plan
---------------------------------------

The first-cut targets of the architecture (Fast-reset charge-sensitive channel: architecture, sections
Blocks and Budgets) were the starting point. These could not be met as written, and the
circuit takes the values below.

.. list-table::
   :header-rows: 1

   * - Item
     - Plan
     - As built, and why
   * - CSP input overdrive
     - about 0.3 V at 600 uA, gm at least 4 mS
     - 0.2 V. At 0.3 V this kit's hv PMOS gives only about 3.6 mS at 600 uA. gm is 4.3, 4.7 and
       4.0 mS at tt, ss_cold and ff_hot.
   * - csp_out floor
     - about 1.3 V
     - 0.53 to 0.78 V. The follower's gate goes down to the fold cascode's saturation level, so the
       saturated output lies lower than planned and V_th1 is placed from the floor replica.
   * - V_th1
     - floor + 0.15 V
     - floor + 0.35 (V_REP - floor), 1.47 V at tt (1.58 V below V_Q). This keeps V_Q - V_th1 inside
       the window between a 1 pC baseline's peak and a 2 pC pulse at every corner.
   * - CSP series noise
     - under 300 e with 14 pF
     - about 340 e at tt and 425 e at ff_hot, from block runs. The total ENC still meets its row.
   * - Chain time constants
     - 30 to 45 ns in sum
     - about 9.5 ns at tt, so that a baseline 0.1 us old has settled with a 40 pF strip too.
   * - Arm threshold
     - 100 mV below the chain's first node
     - 50 mV below aref, an RC copy of csp_out (8.4 ns) apart from the chain, so that a slow 1 pC
       baseline arms about 25 ns after it starts and closing SW_AUX cannot trip it.
   * - End of the reset
     - one rate, with a two-rate end as the fallback
     - two rates. Below V_th3 both sinks run at 10 uA, above it a tenth of each, and V_th2 lies 2 mV
       below V_REP.
   * - Time-out of an arm without a reset
     - 0.2 us
     - 35 ns, so that SW_AUX is closed and C_AUX empty before an event 0.1 us after a baseline.
   * - C_AUX empty after SW_AUX closes
     - about 30 ns
     - about 60 ns to 1 mV, set by the op-amp's slew (80 uA tail). The integrator draws 220 uA.

Design failures
---------------

**Whole-channel operating point.** The DC operating point of the whole channel did not converge
(gmin and source stepping, then the transient operating point, ended in NaN). Each block converged
alone, and the channel converged without the hold. The two held nodes of the hold have no DC path but
off devices. A 1 Tohm shunt on every node (rshunt) and a node-set of 0.8 V on the held nodes make it
converge. The shunts add at most 3.6 pA to any node.

**Baseline arms the channel.** The first rejection run at tt gave -16%. A 1 pC baseline armed the
channel 31 ns after it started, and the 60 ns time-out closed SW_AUX just as the event arrived, so
aux_out just before the event still held the baseline's charge. The arm threshold was lowered to 50 mV,
the time-out cut to 35 ns, and V_th1 raised to 0.35 of the swing above the floor so that a 2 pC event
still starts its reset within the time-out. Rejection at tt became 96.2% trimmed and 97.6% untrimmed.

**Bias noise in the CSP.** With plain mirrors the ENC was about 2700 e at tt, because the mirrors
multiply the reference noise by their ratios (35 and 10). Each mirror gate now has a 15 Mohm rhigh and
20 to 25 pF filter, with cascode gates filtered by 2 Mohm. A local RC timer bypasses the filters for the
first 13 to 26 us after power-up.

**Filter nodes and DC convergence.** Gigaohm pseudo-resistors in the first filters left nodes without
a usable DC path and the operating point failed. Finite rhigh resistors replaced them.

**Slow start-up.** The input charged only through R_F, which took about 40 us and left 15 mV of error
on the held fold-sink gate. An NMOS across R_F, driven by the same timer, speeds it up.

**Input device in triode at ff_hot.** The input cascode was too small and raised the input's drain.
It was widened to 480 um and its bias lowered.

**Schmitt threshold switching.** Switching one comparator between two ladder taps chattered and moved
V_th2 by 23 mV. Two comparators, always on, now feed a set-reset latch.

**Replica error.** V_REP differed from V_Q by up to 16 mV, from length modulation in the mirrors and
the replica's drain voltage. NMOS mirrors at 4 um and a cascoded input replica bring it to -4, -1 and
-10 mV at tt, ss_cold and ff_hot.

**Reset stop.** With V_th2 192 mV below V_Q the reset ended 43 mV low and the return took 5.15 us. The
top ladder resistor was shortened to place V_th2 about 150 mV below V_REP.

**SW_F gate overshoot.** The fast fb_on edges pushed SW_F's gate to 3.89 V. Small capacitors on the gate
and on fb_off hold it below 3.6 V.

**Trim units.** The small trim units were off by up to 25% from the narrow-width effect. The 1% unit was
made 0.56/6 um and the others were resized, for steps of 1.00 to 1.02% on the schematic at tt. Extracted,
the step from code 7 to 8 was 1.12%, and widths alone left the steps at 0.81 to 1.19% at ss_cold,
because 3 um units track the wide main fingers badly across corners. The units were characterised
against sink 1 and given longer gates (0.465/5, 0.75/4, 1.81/5 and 4.105/6 um). The extracted core's
steps are 0.98 to 1.02% at all three corners.

**Sink switching charge.** The turn-off charge was 13.3 fC from the capacitance between the cascodes.
Shorter (0.5 um) switching cascode, dummy and second cascode cut it to 7 fC. With the two-rate end the
last turn-off is that of the 0.6 um minor cascode alone, so the dummy was dropped.

**Arm comparator headroom.** A PMOS-mirror load put the input pair in triode at 2.7 V common mode and
3.0 V supply. The comparator is now folded, with its cascode gate from a resistor in series with the
ib diode.

**Integrator reset speed.** C_AUX emptied in 100 ns, limited by 40 uA of slew current into the load.
An 80 uA tail and a 1.5 pF Miller capacitor bring it to about 60 ns, at the cost of phase margin
(56 deg at ff_hot) and 20 uA.

**Hold operating point.** The operating point failed with the floating held node on the drain pin of
the held-side NMOS. It converges with the held node on the source pin.

**Hold coupling.** With the StrongARM's input bodies on its tail, held 1 followed held 2 by about 6%
and a compare moved the held values by 78 mV. With the bodies on avdd the shift is about 1 mV.

**Hold droop.** A 1 um held-side PMOS leaked 0.167 mV over 120 us at ff_hot from its well. A 0.3 um
device gives 0.049 mV.

**Comparator offset.** A bare switch as the StrongARM's tail gave 4 to 7 mV of offset sigma. A 20 uA
current tail brings it to 0.3 to 0.5 mV.

**Comparator kick at ib.** One mismatch sample stopped with a time step too small at the compare edge.
0.25 pF from ib to avdd removed it.

**Arm pulse in ctrl.** The arm pulse through five minimum inverters was too short to set the busy
latch. 2 um gate lengths in that chain fixed it.

**Strobe width.** An rhigh one-shot gave a strobe of 16 to 39 ns across corners. Current ramps from ib
give about 20 ns at every corner.

**Timer trips in ctrl.** Two of ten mismatch samples of the recovery bench stopped with a time step
too small just as the SW_AUX closing timer tripped. The ramps rise at about 1.5 mV/ns, so the plain
inverter that detected each threshold crossed it slowly, and the edge through close and clear_b was
slow enough for Newton to fail. Each ramp now ends in a CMOS Schmitt trigger (rising threshold about
0.48 avdd, falling about 0.33 avdd), and the timing capacitors were shrunk to keep the timings. The
read and close timers now spread by about +4.5% at ss_cold and -5% at ff_hot. A Schmitt sizing that
tracked the corners better added about 4 ns of trip delay, too much for the 35 ns time-out.

**Arm fired by SW_AUX closing.** When SW_AUX closed at the end of a hold, C_AUX's charge lifted sum by
0.5 V, lpf_end followed through C_LPF and the chain's first node moved 0.1 V, so the arm tripped 10 ns
later and busy pulsed twice for every event. The arm comparator now compares csp_out with its own RC
copy (8.4 kohm, 1 pF, node aref), which hangs on csp_out alone and so cannot be kicked from sum. The
dead time is zero. In a scratch run at tt busy rose once and stayed low after the close.

**Baseline still settling at 0.1 us on 40 pF.** With a 40 pF strip a baseline's csp_out still fell
1.6 mV/ns when the event came and lpf_end lagged it by 86 mV, so about 0.1 pC of the baseline reached
C_LPF after the event had opened SW_AUX. With SW_AUX closed the integrator is a follower, and the chain's
current into sum held aux_out 3 mV above its quiet level at the event, which is the residue that set the
level and the height apart. The chain resistors were halved (time constants 9.5 ns in sum) and the CSP's
dominant-pole capacitor was cut from 2 pF to 0.6 pF, which took the 40 pF loop from 6 to 14 MHz at a phase
margin of 75 deg (59 deg with 10 pF). In the rejection bench run on scratch netlists at tt, the residue
at the event fell to 0.64 mV with 40 pF and -0.72 mV with 10 pF, and the nulls of the Q0 term came to
codes 5.3 (10 pF, 0.1 us), 5.5 (40 pF, 1 us) and 6.8 (40 pF, 0.1 us), where they had been 10.7 and
about 2.

**Soft closing of SW_AUX.** Closing SW_AUX kicks csp_out through C_LPF and the chain by 15 to 43 mV for
about 60 ns, more since the chain was made faster. A weak pull-up and 0.3 pF on the switch gate removed the
kick but left 28 to 48 mV on C_AUX 0.1 us after a baseline, so it was dropped. The kick comes 1 us after a
reset ends and decays well before the return row's 5 us.

**Reset stop with a 40 pF strip.** With 40 pF the CSP lagged the 10 mV/ns reset ramp, and the reset stopped
134 mV above V_Q at tt, for a return of 5.5 us. With the faster CSP the stop moved from -48 mV (10 pF) to
+8 mV (40 pF), still too wide for the 23 mV that ss_cold allows. The reset now ends in two rates. A third
comparator in the schmitt cell raises slow once csp_out is above V_th3, 330 mV under V_th2, and from then
on only a tenth of each sink runs (the minor devices M1SM and M2SM, equal so that the slow end keeps
I_res2/I_res1). V_th2 moved from 150 mV to 2 mV below V_REP. In scratch runs the csp_out error 50 ns after
the reset ended was -3.8 and +1.9 mV at tt, -1.5 and +3.7 mV at ss_cold, -8.1 and -1.3 mV at ff_hot for
10 and 40 pF. The reset lasts about 0.28 us longer.

**Second cascode in the drawn core.** M1K has its body on its source because in reaches 4.4 V at
ff_hot, and drawn it would need an isolated p-well that the kit's Magic rules and LVS must recognise. It
stays outside the drawn core, in sink_bias, and the core's LVS covers what is drawn.

**ctrl operating point at a crossing.** At ss transistors with bcs passives (3.0 V, -20 C) the ctrl
block bench stopped with a failed operating point (timestep too small at ib), because the latches and
Schmitt triggers have no dc path but off devices. The bench now sets the same 1 Tohm shunts as the
channel harness, and the crossing gives an arm time-out of 31.3 ns with the sequence and levels right.

**A baseline 1 us old at ff_hot.** The 40 pF bench first sized its old baseline, as the rejection row
sizes one 0.1 us old, to leave 1.0 pC of deflection at the event. At ff_hot R_F C_F is 1.18 us, so that
took about 2.3 pC, which crossed V_th1 and started a reset of its own, and the first CI run failed there.
The old baseline is now injected as 1.0 pC and Q0 is what is left of it at the event (0.45 to 0.72 pC).

**Thresholds ramp at low supply.** Once V_th2 moved to 2 mV below V_REP, the thresholds bench's csp_out
ramp, which topped out 0.25 V below avdd, no longer reached V_th2 at 3.0 V, so the reset never ended in
that bench. The ramp now tops out 0.1 V below avdd.

**Recovery sample with the first drawn core.** With the first extracted core, mismatch sample 2 of the
recovery bench failed its operating point at tt (timestep too small at ibias), while the schematic core
converged. The extra dummy devices renumber the mismatch draws of the whole channel. After the core was
redrawn for the two-rate end, all 10 samples converged in CI and no bench aid was added.

**Trim steps in the block bench.** A code change kicks vcas by about 36 mV, which settles with a time
constant near 0.12 us, so readings 0.5 us apart spread the steps to 0.92 to 1.07%. The sinks block bench
holds each code 1 us.

**Trim null off centre.** After the changes above the Q0 term's null sat near code 5.3 to 6.8 for 10 to
40 pF. Sink 2's main device was narrowed from 23.44 to 22.9 um to bring the nulls to the middle of the trim
range.

Array strip model on the channel without C_S
--------------------------------------------

The array strip model (benches/array.inc) places three strips side by side, each on its own channel
with the surroundings of a single-channel bench: 10 uA bias with 1 Mohm, cal_in at rest through
50 ohm, digital inputs at dvdd levels through 100 ohm, trim code 8, 1 pF on csp_out and aux_out,
10 fF on cmp_out and busy, and the hold's nodesets and 1 Tohm shunts for each channel. Every strip
has a capacitance C in all and reaches its channel's input through 20 ohm.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Value
   * - strip to each neighbour
     - 0.4 C
   * - strip to the backplane (avss)
     - 0.2 C
   * - far side of an outer strip to avss
     - 0.4 C

Each strip has its own triangle source (25 ns rise, 25 ns fall), and all three start at the same
instant. The testbench xtalk strikes the middle strip with 20 pC at C = 10 pF and at C = 40 pF. Each
run stops at the middle channel's read strobe, and the rising edges of each neighbour's rst, strobe
and busy are counted over the whole run. The testbench xtalk_shared reads the left channel's
flat-top for 10 pC alone and for 10 pC at the instant of 20 pC on the middle strip (C = 10 pF), each
run stopped at the left channel's read strobe, and gives shared_pct as 100 times the magnitude of
the difference over the flat-top alone. The flat-top is aux_out at the channel's own read strobe
less aux_out 2 ns before the event.

The idle operating point of the three channels held csp_out, aux_out and in within 10 nV over
0.5 us, so the events start at 50 ns. The left channel's flat-top for 10 pC alone was 0.710641 V
with the event at 0.4 us and at 50 ns alike (tt).

Results
~~~~~~~

The figures below come from `signoff sim` of xtalk and xtalk_shared on the circuit of commit
0337a26, the channel without C_S, with the core extracted from its layout and every other cell
simulated from its schematic. The tt runs were made in the working tree before C_S was merged. The
ss_cold and ff_hot runs were made in an export of commit 0337a26 with its netlists and core rebuilt
(make netlist layout) and the testbenches of commit ad8eec5, less the initial condition on C_S's far
plates, which this circuit does not have. Those testbenches also print resets_strobes, the sum of
resets and strobes, which the tt runs did not yet print. The figures of the two neighbours were
equal at every corner, so one row serves both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Name
     - tt
     - ss_cold
     - ff_hot
   * - resets of each neighbour, 10 pF
     - resets_left_10p, resets_right_10p
     - 1
     - 1
     - 1
   * - read strobes of each neighbour, 10 pF
     - strobes_left_10p, strobes_right_10p
     - 1
     - 1
     - 1
   * - busy pulses of each neighbour, 10 pF
     - busy_left_10p, busy_right_10p
     - 1
     - 1
     - 1
   * - largest fall of a neighbour's csp_out, 10 pF
     - fall_left_v_10p, fall_right_v_10p
     - 2.369 V
     - 1.995 V
     - 2.750 V
   * - rise of the struck input above rest, 10 pF
     - in_rise_v_10p
     - 1.400 V
     - 1.409 V
     - 1.397 V
   * - middle channel's read strobe after the event's start, 10 pF
     - mid_strobe_us_10p
     - 3.079 us
     - 3.112 us
     - 3.025 us
   * - resets of each neighbour, 40 pF
     - resets_left_40p, resets_right_40p
     - 1
     - 1
     - 1
   * - read strobes of each neighbour, 40 pF
     - strobes_left_40p, strobes_right_40p
     - 1
     - 1
     - 1
   * - busy pulses of each neighbour, 40 pF
     - busy_left_40p, busy_right_40p
     - 1
     - 1
     - 1
   * - largest fall of a neighbour's csp_out, 40 pF
     - fall_left_v_40p, fall_right_v_40p
     - 2.337 V
     - 1.968 V
     - 2.713 V
   * - rise of the struck input above rest, 40 pF
     - in_rise_v_40p
     - 0.479 V
     - 0.487 V
     - 0.475 V
   * - middle channel's read strobe after the event's start, 40 pF
     - mid_strobe_us_40p
     - 3.209 us
     - 3.188 us
     - 3.233 us
   * - resets and read strobes of both neighbours, each strip
     - resets, strobes, resets_strobes
     - 2, 2
     - 2, 2, 4
     - 2, 2, 4
   * - flat-top of 10 pC alone
     - ft_alone_v
     - 0.7106 V
     - 0.6462 V
     - 0.7884 V
   * - flat-top of 10 pC with 20 pC on the middle strip
     - ft_shared_v
     - 0.8029 V
     - 0.7335 V
     - 0.8886 V
   * - flat-top error of the shared case
     - shared_pct
     - 12.99%
     - 13.51%
     - 12.71%
   * - run time of xtalk
     -
     - 11.9 min
     - 14.0 min
     - 12.6 min
   * - run time of xtalk_shared
     -
     - 10.7 min
     - 12.8 min
     - 11.7 min

The run times are wall times, each testbench on one core and the two in parallel, while other
simulations shared the 8 cores (load average 5 to 8 at tt and 10 to 19 at ss_cold and ff_hot). They
come to 110 to 130 s of one core per microsecond of channel time for xtalk and 160 to 190 s for
xtalk_shared.

Neither row of the array holds on this circuit. While the struck channel's CSP sits on its floor,
its input rises by 1.40 V at 10 pF and 0.48 V at 40 pF (at ff_hot with 10 pF it reaches 4.22 V,
0.62 V above avdd), and the coupling capacitance (4 pF and 16 pF) moves up to 5.6 and 7.7 pC into
each neighbour's input. That charge has the polarity of a real event and is several times what a
neighbour's C_F can take, so each neighbour's csp_out falls to its floor, the arm fires, the reset
starts at V_th1 and the read strobe follows, once for each neighbour. Both neighbours read a false
event of their own (xtalk_resets, limit 0, gives 2 resets and 2 strobes at each strip and every
corner). A neighbour struck with 10 pC at the same instant reads about 1.3 pC of the middle strip's
charge on top of its own (xtalk_shared, limit 1%, gives 12.7 to 13.5% over the three corners). The
repair is to keep the CSP's loop closed through the event with the saturation capacitor C_S
(Fast-reset charge-sensitive channel: architecture, section Beyond the specification: the channel in
an array). These testbenches were not run on the channel with C_S here.

Design failures and tool traps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

False events in both neighbours of a 20 pC strip
    The CSP's loop is open while csp_out sits on its floor, so the struck input rises by 0.5 to
    1.4 V and drives both neighbours through 0.4 C each. The fix is C_S in the CSP's feedback, as
    planned. The figures above are those of the circuit without it.

Shared charge misread by 13%
    The same input rise adds about 1.3 pC to a neighbour's own 10 pC before the neighbour's read
    strobe. The fix is again C_S.

KLU stalls at ss_cold
    With `.option klu` the three-channel runs took a quarter less time and gave the same flat-top
    to 1 uV at tt, but at ss_cold the 10 pF run stopped at 1.679 us with "Timestep too small" on
    ibias_left, 10 ns before the left neighbour's aux_rst rose. The default solver passes the same
    point, so the testbenches keep the default solver.

A 10 ns largest step stalls at ss_cold
    With `tran 2n 6u 0 10n` the default solver stopped at ss_cold with "Timestep too small" at
    1.744 us (40 pF, on ibias_left) and at 1.718 us (shared case, on xright.xctrl.arm_4). itl4=100
    changed nothing. With the largest step at 2 ns (tran 2n, as in the other benches) both points
    pass. At tt the 10 ns step saved only 6% of the iterations and moved the flat-top by 31 uV.

`stop when` ignores a vector that is not saved
    A `stop when v(node) > x` on a node outside the save list never triggers, and the run goes on
    to its stop time without a word. Every stop node is saved. `delete all`, which removes the stop
    before the next run, also clears the save list, so each run sets its own saves.

The stop prints a convergence message
    In these decks a met stop condition is followed by "doAnalyses: Too many iterations without
    convergence" and "tran simulation interrupted", where a small test deck prints "pause
    requested". The data end at the first step past the condition, so the strobe and the values
    at it are read from complete data. signoff does not count the message as an error. A real
    failure before the strobe leaves the strobe unfound, and signoff then fails the run (checked
    with runs cut at 0.2 us, which exit 1 and name the failed measure).

Control-language details
    A variable inside a node name needs braces, v(x{$side}.rst), because v(x$side.rst) reads a
    variable named side.rst. There is no sum() (the count is mean times length), and the extremes
    are vecmax and vecmin. A measure is unlet before it is remade in the loop, so that a failed one
    cannot reuse the previous strip's value.

Run time two to three times the estimate
    At 110 to 190 s of one core per microsecond of channel time on the shared machine, the four
    runs (about 10.4 us of channel time) took 21 minutes in one deck at tt. They are split by row
    into xtalk (the two counting runs, 6.4 us) and xtalk_shared (the two flat-top runs, 4.1 us),
    which run in parallel in 11 to 14 minutes each.

The input through saturation
----------------------------

**Saturation capacitor C_S.** The CSP's loop now stays closed through an event. An NMOS clamp (MC)
with its gate on the schmitt ladder's tap vcl and its source on fco conducts by itself once fco falls
to vcl less its V_GS, so csp_out stops about 0.13 to 0.18 V under V_th1. The amplifier's output current
then flows out of node x, which a 30 uA lift (MX) holds at avdd while nothing draws on it. x falls as
far as the charge needs, and a switch (MKN, MKP) joins x to the far plate of C_S (10.8 pF, top plate on
in), so the input stays a virtual ground. As sink 1 drains, the lift brings x back to avdd and C_S
back to the charge it joined with, and the clamp lets csp_out ramp up. The far plate has x's swing from
avdd down to about 0.8 V, not csp_out's, so C_S is sized from x: 19 pC over the 1.5 V that x falls at
ss_cold and 3.0 V. The loop through C_S has one high-impedance node (x), with fco held low by the
clamp's source, and its margin with C_S held in the loop is 74 deg with 10 pF and 90 deg with 40 pF at
all three corners without a zero. The series resistance of the switch stays far below the pole that it
would make with x's capacitance.

**Far plate floating at the operating point.** The first runs started with the far plate where the
operating point left it, 0.44 V (the 1 Tohm shunts against the off switch's leakage), and the first
event dumped 31 pC into in when the switch closed. In the chip the far plate stands at avdd after
start-up (the start-up timer closes the switch) and after every event. The channel harness sets
.ic of the far plate to avdd, the level that those leave. (Replaced by the keeper: see "The far plate
held, and the neighbours of a 40 pF strip".)

**Switch closed too late.** With the switch closed while csp_out lay under V_th3 (slow low), the
V_th3 comparator's 4 to 5 ns delay closed it just as the clamp engaged on 20 pC. The switch now closes
at the arm (busy), 3 ns earlier, and a latch set in the reset's slow phase (rst and slow) opens it
there, so that its closing and opening steps both land inside the reset and sink 1 drains them. The
latch clears when busy ends, so the switch does not close again after the reset.

**Charge of the switch as it opens.** Opening at the slow phase left the far plate 9 mV above x (97 fC
on C_S), because nearly all of the PMOS's channel charge goes to C_S. The benches start from the far
plate at avdd, so the first event after the operating point differs from every later one by that
charge. Dummies on the far plate (PMOS 16 um, NMOS 5 um, gates on the opposite phase) leave about
-0.4 to +1 mV at tt.

**Clamp too close to V_th1.** With the clamp gate at 0.38 of the ladder's swing, the clamp's soft
onset held a 2 pC event at 1.46 V, 20 mV under V_th1, so its reset started after the arm's time-out
had closed SW_AUX and the 2 pC flat-top came out at a third of its height (INL 3.66% FS at tt). The
tap moved to 0.30 of the swing, which holds 2 pC at 1.32 V at all three corners, between V_th1 and the
deepest point that 2 pC reaches without C_S (1.12 to 1.23 V).

**Loop-gain operating point with C_S held.** A 1 MH inductor across C_S, meant to set the clamp's dc
point, made the transient operating point ring and fail at tt. A 1 Gohm resistor in its place sets
the same point (x equals in at dc), is open at the loop's frequencies, and converges at all corners.

**Struck input during the event.** With the 600 uA input the struck input still rose 0.41 V during
the 25 ns rise of 20 pC (in the array strip model at tt, 10 pF), because the event's 0.8 mA peak turns
the input device off and the amplifier's output current stops at 600 uA. Through 0.4 C to each side
that moved each neighbour's csp_out down 1.56 V, within 20 mV of its V_th1. The input device now runs
at 900 uA (960/1 um, same current density) and the fold sink at 1000 uA, so that the clamp loop's
current covers the peak: the struck input rises 0.24 V and the neighbours fall 0.97 V. The idle power
rose from 4.4 to 5.4 mW and the ENC at ff_hot fell from 862 to 850 e (schematic runs at tt and ff_hot).
(The input runs at 600 uA again beside an NMOS half: see "The far plate held, and the neighbours of a
40 pF strip".)

**Neighbours of a 40 pF strip.** In the array strip model (benches/xtalk.sp, scratch runs at tt) 20 pC
on the middle strip left both neighbours without a reset at 10 pF but reset each of them once, with a
read strobe, at 40 pF, where 0.4 C is 16 pF. A neighbour resets once its csp_out falls past V_th1, about
1.58 pC of coupled charge at tt and 1.33 pC at ss_cold, so the struck input must stay within about
0.1 V during the event's rise.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Struck input's rise, 40 pF
     - Neighbour's fall, 40 pF
     - Resets and strobes of each neighbour, 10 pF and 40 pF
   * - C_S with the 600 uA input
     - 0.196 V
     - 1.78 V, to its clamp
     - none at 10 pF, one reset and one strobe at 40 pF
   * - C_S with the 900 uA input
     - 0.147 V
     - 1.76 V, to its clamp
     - none at 10 pF, one reset and one strobe at 40 pF

The input's rise during the rise of the event is about I/gm of the input device plus the loop's lag, so
0.1 V at 40 pF needs about twice the input's transconductance, four times its current in strong
inversion, which the 6 mW power row does not leave. Both 40 pF runs, made with a 10 ns largest step,
then stopped with a time step too small at about 1.2 us, during the neighbours' resets (the bench now
keeps the 2 ns step, see above). The row xtalk_resets stays in signoff/pending with these two attempts
recorded.

**recovery_40p at ss_cold with C_S.** With its event at 0.15 us and a largest step of 10 ns, the
40 pF return run stopped at ss_cold with a time step too small on ibias, 3.5 us after the event, in the
first CI run of the channel with C_S. It stopped at the same point with the 2 ns step. A largest step of
1 ns, reltol=1e-5, or the event at 0.4 us, where it started before, each passed with the same return to
1 ns (3.569 us). The bench starts its event at 0.4 us again, the cheapest of the three (205 s).

The far plate held, and the neighbours of a 40 pF strip
-------------------------------------------------------

The figures of this section come from `signoff sim` of one bench at one corner on the working tree of
commit 7962667 and the commits after it, or from scratch runs of single-channel decks cut from those
benches (named as such). CI run 7 (in the README) gives the figures of the finished circuit.

**The far plate at rest.** C_S's far plate floated between events, and every bench set it to avdd with
an initial condition. A keeper, rhigh from the far plate to x, now holds it: x rests within 0.1 uV of
avdd, held by the lift in triode, and while the switch is closed the keeper is shorted and carries
nothing. The keeper must win against the largest leakage on the plate, the benches' 1 Tohm shunts
(3.0 to 3.6 pA), so that the plate rests within 0.25 mV of x, and it must stay far above R_F so that its
noise is a small part of R_F's: at frequencies above 1/(2 pi R_K C_S), 0.6 kHz, it acts on in as a
resistor R_K to a quiet node. A first keeper of 30 Mohm (15 R_F) left the plate 0.20, 0.25 and 0.14 mV
from x at tt, ss_cold and ff_hot (operating points of the channel, scratch decks): no margin at
ss_cold, where rhigh is at its highest. The keeper is 24 Mohm at tt (7400 um, 12 R_F, as R_F it tracks
the corners): 0.16, 0.20 and 0.11 mV in the function bench, and 162 e of the 678 e at tt in the enc
bench. All initial conditions on the far plate are gone from benches/harness.inc, benches/array.inc and
the decks; every event bench prints far_plate_mv from its operating point, and the row far_plate_rest
holds the function bench's at 0.25 mV. The loop-gain bench's dc path across C_S is 1 Mohm in its held
state; in its idle state the keeper holds the plate and no path is added.

**Neighbours of a 40 pF strip, third attempt: the NMOS half.** The struck input rises while the event's
0.8 mA peak reaches C_S, because the whole peak flows through the clamp into fco and the amplifier must
sink it through the fold cascode: the class-A input has to turn almost off to hand its current over.
An NMOS (MNH) now sits beside the fold sink on the fold node, its gate fed from the input through a
coupling capacitor (CCN) and biased from a one-fiftieth replica (MRN, 6 uA) through 50 Mohm (RBN). As in
rises, the input PMOS gives up current and the NMOS half draws more, both into the fold cascode, so the
amplifier's output current is no longer capped at the fold sink's. A start-up switch shorts RBN while
the start-up timer runs. The input device runs at 600 uA again (960/1 um) and the fold node at 700 uA,
300 uA of it in the half, so the idle power is 4.41 mW at tt (from 5.36 mW). The schmitt cell's input
replica follows the input's current density (20 uA in 32 um).

.. list-table:: Struck input's rise, single-channel decks cut from recovery_40p (20 pC on 40 pF) and
   recovery (10 pF), tt unless named
   :header-rows: 1

   * - Circuit
     - 40 pF
     - 10 pF
   * - half 1000/0.5 um at 200 uA, 8 pF coupling, fold cascode 50 um
     - 98 mV
     - 117 mV
   * - the same at 300 uA
     - 89 mV
     - 105 mV
   * - half 2000 um at 300 uA, 12.7 pF coupling
     - 83 mV
     - 95 mV
   * - the same with the fold cascode at 200 um
     - 76 mV (70 at ss_cold, 86 at ff_hot)
     - 83 mV
   * - and 19.8 pF coupling
     - 69 mV
     - 75 mV
   * - half with 1 um gates
     - 83 mV
     -
   * - input PMOS 1440 um
     - 73 mV
     - 80 mV

At the event's peak the fold cascode carried 0.9 mA and pulled the fold node down to 0.1 V, where the
half and the fold sink lost their headroom; at 200 um it keeps the fold node above 0.2 V. The half
follows in with about 0.7 of its swing at the peak, where its gate capacitance has grown. The circuit
keeps the half at 2000/0.5 um and 300 uA, the fold cascode at 200 um and a 15.9 pF coupling capacitor
(over six times the half's gate): in the array strip model the struck input rises 71 mV at tt with
40 pF, each neighbour falls 1.12 V (its V_th1 lies 1.58 V down at tt), and no neighbour resets or
strobes at any corner with 10 or 40 pF. The margins are 73.9, 54.7 and 51.8 deg at tt (40 pF, 10 pF,
C_S held) and the ENC 678 e at tt.

**Failure: the coupling capacitor on the wrong side of the loop break.** The first NMOS half had its
coupling capacitor on in, and the loop-gain bench, which breaks the loop between amp_in (the amplifier's
input) and in, then read margins of 122, 100 and 124 deg (40 pF, 10 pF, C_S held): the half's path ran
round the break, so the bench measured a loop that the half closed by itself. The capacitor belongs to
the amplifier's input and sits on amp_in, which the channel ties to in; the bench then read 72.8, 54.2
and 63.5 deg for that circuit.

**Failure: the reset ended 51 mV short.** With the input back at 600 uA the first recovery run at tt
ended its reset with csp_out 51 mV under its rest and missed the return row (still outside the band at
5.1 us). The schmitt cell's replica of the input still ran at the 900 uA input's current density, so
V_REP, and V_th2 with it, lay 51 mV low. The replica sink now runs 20 uA; the residue 3.1 us after the
event is under 2 mV, and the return at tt is 3.53 us.

**Failure: a neighbour's csp_out 5 us after the event.** The struck input stays about 5 mV above its rest
while C_S holds the charge (the clamp's current and the fold cascode near triode), and returns at the
end of its reset. Through 16 pF that step puts about 80 fC into each neighbour of a 40 pF strip, which
then decays with R_F C_F: 10.9 mV 5 us after the event at tt, against the 10 mV of xtalk_after, and the
longer R_F C_F at ss_cold would leave more. Each uA of lift current that the clamp passes lifts the held
input by about 0.1 mV, and the lift needs only what sink 1 drains while C_S gives back. With a 15 uA lift
the held input sits 3.1 mV above rest (single-channel deck, 40 pF, tt), and the neighbours read 7.0, 6.0
and 4.4 mV at tt, ss_cold and ff_hot.

**Failure: the far plate left low after the event.** With the 15 uA lift drawn as half the old device,
x still lay 2.7 to 4.7 mV under avdd when the reset's slow phase opened the switch, because its last
approach to avdd runs through the lift's triode resistance with C_S on x: after 20 pC the far plate
rested 2.7, 3.8 and 1.9 mV below its level (tt, ss_cold, ff_hot, single-channel decks), which C_S would
hand to the next event within the keeper's 260 us. A PMOS pulling x to avdd whenever slow is high was
tried and dropped: its channel charge as slow fell on an arm without a reset left the plate 4.5 to 8.3
mV high. The lift now has its own bias diode (MXD, 80/2 um at 10 uA, four times the ib diode's W/L), so
that a 120/2 um lift carries 15 uA at an overdrive of 0.15 V: it stays a current source until x is
near avdd and has the old lift's triode resistance. The plate then rests 1.4, 0.8 and 2.1 mV above its
level after 20 pC (with the PMOS dummy at 10 um).

**Dummies resized.** The neighbours of a struck strip arm once each, and their switch closes and opens
within the 35 ns time-out while x stays at rest. With the PMOS dummy at 16 um that left a neighbour's
plate 1.31, 0.96 and 1.76 mV low (single-channel decks, 0.6 pC, which arms without a reset), and the
first three-channel runs read 1.15 and 1.22 mV at ff_hot against the 1 mV of xtalk_after_plate. At 10 um
the same decks give -0.01, +0.04 and -0.10 mV; the dummy is 11 um, and the three-channel runs read 0.37
to 0.90 mV over the corners and strips.

**Failure: sink states still moving in two mismatch samples.** The parameter run of the sinks forces in
and sum, so the CSP runs open loop; with the NMOS half and the wider fold cascode its output wandered by
about 50 uV from step to step, and C_F and the chain turned that into 1 to 6 nA spikes on the forced
nodes. Two rejection samples at tt failed the 0.2 nA settling check of their first sink state. The run
now holds csp_out at its rest level as well; the same sample then settles within 0.11 nA in every state.

**Time step too small.** With the first NMOS half (1000 um, fold cascode 50 um) the 40 pF xtalk run at
tt stopped at 183 ns with a time step too small at a neighbour's d1, as that neighbour's arm fired a
second time on its csp_out's return through its rest; a 0.5 ns largest step passed. With the 15 uA lift
drawn as half the old device, the 40 pF run at ss_cold stopped at 2.48 us at ibias_left during the
struck channel's slow phase. On the final circuit one rejection sample at tt (sample 7, the baseline run
at code 1) stopped at 2.30 us at ibias, on the edge of the read timer's trigger. The same deck passed
with 2 pF on ibias, with reltol=1e-4 or with a 1.5 ns largest step, but not with gmin=1e-10: the stops
follow the time grid more than any one node. The bias cell now holds its gate line, which the seven
mirrors share, with 5.4 pF: a chip needs it anyway, so that one block's edges, coupled through a
mirror's drain overlap, do not move the other blocks' currents. The rejection bench then passed at tt
and all ten samples. The 40 pF xtalk run at ss_cold then stopped at 3.64 us at xleft.ib_csp. Its deck
passed with reltol=1e-4 (173 s of CPU) and with a 1.5 ns largest step (171 s), and once with its own
settings and every node saved (132 s). The xtalk bench, whose three channels make the longest runs of
the sign-off, now takes reltol=1e-4. CI run 3 (a clean clone of commit 28d466f) then stopped the inl
bench's 2 pC run at ss_cold at 0.68 us, on ibias again, just as the schmitt cell's V_th2 comparator
flipped its latch at the reset's end. That run passed with reltol=1e-4 (140 s of CPU for the seven
charges) and with 5 fF on the latch's and comparators' output nodes (122 s). The schmitt cell, drawn
from its schematic, had no wire load on those nodes; it now has 5 fF on each (set, clr, q, qb, above3,
slow_b). CI run 4 (a clean clone of commit 619a555) then lost two runs: the parameter run of the
hold in rejection sample 9 at tt stopped at 75 ns on ibias (that deck passed with reltol=1e-4, with
chgtol=1e-16, without the bias cell's 5.4 pF, or with the NMOS half's gate tied to its replica through
100 kohm: again the grid more than any node), and the loop-gain bench's operating point with C_S held
failed at ss_cold, where the fallback transient settled the far plate switch's latch with the switch
open, so that no crossing was found. In the held state that latch has two stable states; the circuit is
in the one that busy's end left. A first repair held the latch clear with a 1 ohm resistor in the held
state, which gives the circuit a help that a chip lacks, and was replaced: the bench's starting guesses
now name the latch's state and both of its outputs, and x and the far plate at in's level, and the
operating point converges directly at every corner with the same margins. Every event bench and parameter run is back at reltol=1e-4, the tolerance that signoff
sets, at the cost of CPU that CI run 5 gives.
CI run 6 (a clean clone of commit 1123719) lost the parameter run of the hold in rejection sample 8,
which stopped at 87 ns on ibias as the comparator regenerated, with a largest step of 5 ns. That deck
stopped in each of ten reruns and passed in each of three with a 1 ns largest step, and so did the deck
of CI run 4's sample 9. The hold's comparisons now take 1 ns; every other row of CI run 6 was met.

The null re-centred, and V_th1 raised
-------------------------------------

**Failure: a failed calibration search read as code 0.** In CI runs 3 to 5 the search on the model at
ff_hot printed "failed: 0 held and 4 compared flat-tops": the calibration's 2 pC, injected through C_CAL
from the 2 V ramp, is 1.80 pC at ff_hot with bcs capacitors, and it no longer reached V_th1, so the
held half of the search never strobed. The search still printed code 0, and the rejection bench took
that code, so the ff_hot rejection of those runs (97.4 to 97.5%) is a figure at code 0, not at a
searched code. The rejection bench and the model's records now take a search's code only with its
failure count, which the search bench prints in its search mode too, at zero, and fail otherwise.

**V_th1 at 0.40 of the swing.** The channel's rest level V_Q rose by 55 mV at ff_hot when the input went
back to 600 uA (a smaller V_SG), and V_th1, at 0.35 of the swing above the floor, rose by only 19 mV: a
charge of 1.81 pC was needed to cross it at ff_hot, against 1.78 pC before, and the calibration's
1.80 pC fell short. Before the NMOS half the margin had been 20 fC. The ladder now places V_th1 at 0.40
of the swing (RC2 187 um, RB 861.2 um, the taps of V_th3 and vcl unchanged), so 1.67 pC crosses it at
ff_hot. A 1 pC baseline stays about 0.6 V above it at every corner, and the clamp, at 0.30 of the swing,
stays under it.

**Sink 2's untrimmed ratio.** With the NMOS half the nulls of the 10 pC Q0 term lay at 3.6, 5.3 and 2.1
(10 pF, tt, ss_cold, ff_hot), at 0.7, 1.8 and -1.1 with 40 pF (baseline 1 us old), at 1.0, 3.8 and
-1.8 for a 40 pF baseline 0.1 us old, and at 1.8 to 5.5 over the ten mismatch samples (CI run 5): from
-1.8 to 5.5, centred on 1.8. Each code is 0.092 uA of I_res2 at tt, and sink 2's main and minor devices
carry 0.330 uA per um. Sink 2's main device (M2S) is drawn 21.36 um wide (four 5.34 um fingers) in place
of 22.9 um, 0.51 uA less, about 5.5 codes. The 40 pF nulls then lay at 6.2, 7.4 and 4.4 and the recent
ones at 6.7, 9.5 and 4.0 (rejection_40p at each corner, before V_th1 was moved).

After both changes (rejection and rejection_40p at each corner, scratch runs of the working tree) the
nulls lie at 9.2, 11.0 and 7.6 with 10 pF, 6.2, 7.4 and 4.4 with 40 pF and 6.7, 9.5 and 4.0 for the
recent 40 pF baseline: from 4.0 to 11.0, centred on 7.5, with 2 codes to spare at the top at ss_cold.
The price is the flat-top's scale at code 8: I_res2/I_res1 there is 0.937, so the function bench's
flat-top lies 5.7% under (C_LPF/C_F)(Q1/C_AUX) at ff_hot, within the row's 10%. The trim sets the
null of the Q0 term, where the ratio lies near 0.94 at every corner, and not the scale.

**Stretch rejection at ss_cold, unmet.** The 98% stretch of rejection at the model's code was missed at
ss_cold in three recorded runs: 97.41% in CI run 5 (code 3 against the channel's null at 5.3), 97.85%
with sink 2 re-centred (code 9 against 11.0, scratch run) and 97.88% with V_th1 at 0.40 as well (CI
run 7, code 9 against 11.0). At tt and ff_hot it is met (98.75% and 99.35% in CI run 7). The search on
the model stops where the model's own null lies, 8.4 at ss_cold, 2.6 codes under the channel's, and the
Q0 term falls by about 0.7% of Q0 a code. Closing it needs the model to carry the Q0 term that it
misses (design review finding 28); signoff/pending lists the row as unmet with this figure.

The calibration's step on a 40 pF strip
---------------------------------------

**Failure: the calibration's step reset after the time-out.** With a 40 pF strip at ff_hot the
calibration's 2 V step through cal_in (1.80 pC through C_CAL at bcs) took csp_out only 12 to 15 mV past
V_th1, which then lay 1.71 V under V_Q. At that overdrive the V_th1 comparator took 18 ns, so the reset
started 46.6 ns after the arm, while the arm's time-out had closed SW_AUX at 36.8 ns. busy pulsed twice,
C_AUX was emptied for 10 ns at the start of the reset, and the flat-top was 7.5 mV where the step's
charge on the slope of 2 pC from the strip gives 134 mV. The second injection of each bit, which follows
a 1 V baseline, read normally, so the start-up search saw its second level 127 to 132 mV above the first
at every trial and ended at code 0, where the 1 pC baseline 0.1 us old is rejected by 94.82%. 2 pC from
the strip reset 2.9 ns before the time-out. These figures come from benches/calibration.sp and
rejection_40p with the start-up search on the transistors, run with `signoff sim` at each corner on
commit 789e74f. The benches had passed because the search ran only on the model, whose parameters come
from 10 pF runs and which has no race between the time-out and the reset, and because the 40 pF rows
took their code from a search on the 10 pC term.

**Cause.** V_th1 was tapped at 0.40 of the span between V_REP and the floor replica, and the two ends
move against each other, so V_th1 stood near 1.6 V at every corner (1.62, 1.57 and 1.65 V) while V_Q
follows avdd. V_Q - V_th1 was 1.48, 1.25 and 1.71 V at tt, ss_cold and ff_hot: the charge that reaches
V_th1 grew with the supply. The step's charge scales with C_F, because C_CAL is a cap_cmim as C_F is,
so on a 40 pF strip it takes csp_out about 1.73 V under V_Q at every corner.

**What V_th1 must lie between.** Measured under V_Q, the calibration's step reaches about 1.73 V on a
40 pF strip and 2 pC from the strip about 1.75 V (wcs) to 2.1 V (bcs), and both must cross V_th1 early
enough that the reset starts before the time-out, about 30 ns after the arm for a triangle's last
charge. A 1 pC baseline reaches about 1.1 to 1.2 V (bcs) and the neighbours of a 40 pF strip struck
with 20 pC fall 1.12, 0.98 and 1.34 V at tt, ss_cold and ff_hot (CI run 7), and neither may cross. A V_Q - V_th1 near 1.45 V at every supply would serve
every case, but the channel has no reference of that kind: the bias current times a resistor follows
the passives' corner in the same direction as C_F, so its spread in charge is twice the capacitors'. A
longer time-out would leave the charge of a 1 pC baseline on C_AUX at an event 0.1 us later, and a
faster comparator gains a few ns where the step stops 15 mV past the threshold.

**Fix.** The ladder now runs from V_REP to avss (RA 1.6 um, RD 263 um, RB 833.8 um, RC2 184.2 um, RC
1079.4 um), with V_th1 at 0.535 V_REP, the clamp gate vcl at 0.457 V_REP and V_th3 at 0.888 V_REP.
V_Q - V_th1 becomes 1.45, 1.32 and 1.58 V (thresholds bench at each corner, commit 78d0eb7): the supply
moves it by 0.47 V per V instead of about 0.84. V_th1 stays 0.21 to 0.26 V above vcl, so the clamp still
holds csp_out 0.13 to 0.18 V under V_th1. The floor replica's source is 20 um wide, so that it keeps its
10 uA without the ladder's current, which now comes from V_REP's follower as before.

.. list-table:: Calibration bench and the start-up search on the transistors, 40 pF strip, before (789e74f) and after (78d0eb7) the fix, `signoff sim` at each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Reset of the step after the arm, ns
     - 22.6, 22.0
     - 19.0, 19.9
     - 46.6, 26.4
   * - Time-out less that delay, ns
     - 15.7, 16.3
     - 20.8, 19.9
     - -9.7, 10.4
   * - Time-out less the delay of 2 pC from the strip, ns
     - 8.2, 9.1
     - 13.0, 11.2
     - 2.9, 7.4
   * - busy pulses of the step
     - 1, 1
     - 1, 1
     - 2, 1
   * - Flat-top of the step against its charge on the slope, %
     - 2.6, 2.4
     - 2.0, 1.3
     - 94.4, 2.8
   * - Code of the start-up search on the transistors
     - 6, 6
     - 7, 7
     - 0, 5
   * - Rejection of 1 pC 0.1 us old at that code, %
     - 99.34, 99.34
     - 97.50, 97.49
     - 94.82, 98.71

With a 10 pF strip (the same bench with cstrip=10p, commit 78d0eb7) the step resets 20.1, 18.4 and
21.9 ns after the arm, 18.3, 21.4 and 14.9 ns before the time-out, and 2 pC from the strip 11.3, 13.0
and 10.1 ns before it. The rejection of the 10 pF strip at the model's code (98.76, 97.89 and 99.34%),
the flat-top error at 10 pC, the start-up times and the CSP's phase margins were rerun at each corner
on the same commit and moved by no more than their last digit, except the margin with C_S held at
ss_cold (52.0 to 60.5 deg), where vcl moved down by 90 mV.

**Crossings.** The same bench at the five crossings (commit 78d0eb7) resets the step 10.4 to 20.4 ns
before the time-out everywhere. 2 pC from a 40 pF strip resets 6.5 to 12.0 ns before it at ss_hot,
ff_cold, ff_hot_3v0 and ss_cold_bcs, but only 1.0 ns before it at ff_hot_wcs (3.6 V with wcs passives),
where C_F is largest and V_Q - V_th1 as well (1.58 V), so 2 pC crosses it at 90% of its charge. Before
the fix 2 pC from a 40 pF strip did not reach V_th1 at all at ff_hot_wcs (1.72 V under V_Q). With V_Q -
V_th1 proportional to V_REP no single tap serves both ff_hot_wcs and ff_hot_3v0, where a 1 pC baseline
at bcs must stay above it at 3.0 V; the case is listed in signoff/pending.

The fix costs a crossing as well. At ff_hot_3v0 (ff, 3.0 V, 85 C, bcs) V_Q - V_th1 is now 1.30 V, and
the neighbours of a 40 pF strip struck with 20 pC fall 1.35 V, so each resets and strobes once
(xtalk at that crossing, commit 78d0eb7; resets_strobes 4). Before the fix they fell 1.37 V against
1.36 V and neither reset (the same run on commit 789e74f), with nothing to spare. A 1 pC baseline on a
10 pF strip does not reach V_th1 there (rejection at that crossing, 99.62%). Keeping those neighbours
quiet needs V_Q - V_th1 of at least 1.37 V at 3.0 V, which with a tap of V_REP puts it at 1.66 V at
3.6 V, back at the calibration's failure. Both crossings need a threshold that the supply does not move,
or a struck input that rises less at fast and hot; the case is listed in signoff/pending.

**The whole search from power-up.** `make startup-search` runs rtl/cal_search.sv in Icarus inside
ngspice (d_cosim) against the transistor channel with a 40 pF strip, from a 10 us ramp of avdd, dvdd
and the bias source, with the pulser and the digital pins as the operating conditions give them
(doc/startup_search.rst, circuits of commit 0eae48a). The search ends at codes 5, 6 and 4 at tt,
ss_cold and ff_hot, one code under the search that takes each decision from two injections run from
rest (6, 7 and 5 in rejection_40p). The 1 pC baseline 0.1 us old is rejected by 98.13% and 96.34% at
codes 5 and 6 (scratch runs of the rejection_40p runs at a given code, tt and ss_cold) and by 99.96%
at code 4 at ff_hot (rejection_40p_recent), so the row's 95% holds at the codes that the chip's own
search finds. The first decision is right at every corner. held2 steps 129, 309 and -74 mV from its
power-up level at the first comparison and kicks held1 by 0.47, 0.94 and -0.34 mV, 0.5 to 1.4 codes;
at ss_cold the held difference at code 8 was 0.44 mV, so the first decision there has the least to
spare. Two terms that the rows do not see move the decisions. The held difference lies 0.05 to 0.67 mV
above the aux_out difference at every bit, which pushes the search toward lower codes, and the aux_out
differences within the sequence lie 0.38 to 3.92 mV above those of injections from rest at ff_hot,
most at the first bit, where csp_out was still moving by 0.2 mV over the 5 us before the start.
Neither was traced further.

Conditions of the bias, the hold and start-up
---------------------------------------------

Four statements of the README and the datasheet held only under a condition that they did not name.
The figures below come from scratch runs in build/ on the circuits of commit 01269b7, outside CI and not
kept as benches: the power bench, the channel harness with its supplies and bias source ramped or
dropped, and the hold block bench.

**Bias source.** Every bench feeds ibias from 10 V behind 1 Mohm, the specification's 10 uA with 1 Mohm
in parallel, which delivers 9.10 uA at ibias's 0.90 V at tt. The power bench gives 4.418 mW with it and
4.859 mW with an ideal 10 uA, over the project's 4.5 mW budget. A 0 V source in each cell's avdd lead
gave 849, 191, 20.9, 50.2, 206, 11.7 and 9.3 uA (csp, schmitt, sink_bias, lpf, integrator, hold, ctrl),
1.339 mA in sum, and 936, 210, 23.0, 55.1, 226, 12.8 and 10.2 uA with the ideal source. The README's
block table had given design values for 10 uA (1.44 mA in sum), which matched neither; it now gives both
runs. The docs name the source beside the power rows; the budget is not met with an ideal 10 uA.

**Held value after a comparison.** The hold block bench tracks both capacitors from the operating point
and compares only at its end, so the StrongARM's tail, which floats between comparisons, starts at its
rest (1.57 V at tt). A comparison leaves it 0.30 V higher, and it relaxes over hundreds of us; through
the input devices its relaxation moves both held nodes. With a comparison 0.2 us after the second
sample, held1 and held2 drifted -2.71 and -2.69 mV over the next 120 us (-2.48 mV in the first 63 us),
against hold_droop's 0.2 mV. In the search each bit samples held1 about 65 us after the previous
comparison and compares it 63 us later with a fresh held2: held1 then drifted -0.24 mV, against
0.0001 mV with no comparison before, so the comparison sees the second flat-top 0.24 mV higher than it
is, which pushes the search toward lower codes. The channel benches' 1 Tohm node shunts hold the tail
and hide most of this; in the power-up search the held difference lay 0.05 to 0.67 mV above the aux_out
difference, the same sign, which was not traced further. The datasheet's drift row now names its
condition, the model's drift is no longer called pessimistic, and signoff/pending lists the drift after a
comparison. A fix (a tail that is held between comparisons, or inputs that do not couple it to the
held nodes) was not tried.

**Supply ramp.** The startup bench ramps avdd and dvdd in 10 us, as the specification's idle_us
defines, with the bias source at 10 V from the start; with the bias source ramped with them it gave
8.6, 16.4 and 5.4 us at tt, ss_cold and ff_hot, against 8.6, 16.4 and 5.6 us (CI run 9). The start-up timer is an RC on avdd of about
20 us. With avdd, dvdd and the bias source ramped together from zero at tt and a 10 pC event 50 us after
the ramp's end: a 10 us ramp left csp_out at 3.1076 V and read 672.8 mV with one busy pulse; a 30 us
ramp left csp_out 81 mV under that and the far plate 8.6 mV under x, so it misses the 50 us start-up
row; a 100 us ramp raised the timer's pulse to only 1.14 V, 36 us into the ramp with avdd at 1.18 V, and
left the reset on for good (in at 0.87 V, busy high, aux_out at 3.30 V, no read strobe for the event).
The datasheet now gives the ramp as an operating condition.

**Restart after a dropout.** With avdd, dvdd and the bias source brought to zero in 1 us at 80 us,
held off for 20 us and brought back in 1 us, the timer had not run down: its pulse rose no higher than
0.21 V (tt) and 0.07 V (ss_cold) after the return. The far plate stayed 1.53 V and 1.34 V under x, held
by the keeper, and 50 us after the return csp_out lay 277 mV and 160 mV under rest. A 10 pC event then
read 1,791 mV against 673 mV before the dropout at tt (+166%) and 1,586 mV against 612 mV at ss_cold
(+159%). After 200 us off at tt the channel came back to within 0.2 mV of rest and read the event within
0.04%. The datasheet's operating conditions now ask for a start from zero with the timer run down. A
supply monitor that discharges the timer was not built.

**Time step at ibias on slow ramps.** With a 100 ns largest step every one of these channel runs
stopped with a time step too small (at ibias, ib_lpf or in ctrl), in a ramp or within 2.5 us of an
event. With 10 ns the 10 us ramp and both dropouts at tt ran, while the 30 us and 100 us ramps and the
dropout at ss_cold stopped at ibias; with 5 ns every one ran.

Bench run time
--------------

The benches were cut to the channel time that their figures need (events from the operating point at
0.15 us, runs stopped at their figure, one operating point at rest seeding every later run of a command
bench, only the measured nodes saved). The table gives the wall time in seconds of `signoff sim` of one
bench at one corner, on a machine shared with other simulations (load 5 to 19). Both were made on the channel without C_S:
before on commit 0337a26, after on commit 7e3e054, which changes the benches alone. The table compares
the benches only to within the spread of a shared machine (up to 25% between two runs of one deck). The
after CPU time of the changed benches at all corners came to 6134 s against 8748 s before, and one
rejection mismatch sample took 53,149 ngspice iterations against 69,109.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, before and after
     - ss_cold, before and after
     - ff_hot, before and after
   * - csp_linearity
     - 251, 126
     - 328, 182
     - 225, 269
   * - function
     - 70, 69
     - 70, 102
     - 73, 98
   * - inl
     - 562, 305
     - 562, 538
     - 507, 445
   * - model
     - 223, 196
     - 259, 189
     - 223, 201
   * - recovery_40p
     - 105, 64
     - 116, 104
     - 100, 86
   * - rejection
     - 253, 158
     - 342, 264
     - 431, 306
   * - rejection_40p
     - 465, 418
     - not measured before, 321
     - not measured before, 290

In CI run 1 (commit 4869357) every bench ran at once on the 8 cores with other simulations beside it, so
each run took two to three times its time alone. Its runs took, in seconds at tt, ss_cold and ff_hot:
inl 1401, 1590, 1343; rejection 1141, 1170, 1033 (samples 828 to 1123); xtalk 1321, 1281, 1201;
xtalk_shared 932, 894, 948; rejection_40p 863, 742, 624; model 484, 501, 453; recovery_rate 455, 465,
482; recovery 433, 421, 448 (samples 388 to 424); csp_linearity 316, 321, 291; function 277, 270, 287;
startup 255, 263, 261; enc 192, 190, 161; flow 370; logic 176; the other benches under 150. The channel's
sign-off took 5411 s and the whole of .ci/run 5743 s, against the 1,500 s aim, which is not met. The
three-channel benches, inl (seven events in one process) and rejection with its samples are the longest
runs.

Bench run time: failures and surprises
--------------------------------------

Each entry records what was met while the channel's benches were cut down to the channel time that
their figures need, its cause and what was done.

**Operating point of every run.** The operating point of the whole channel converges only by dynamic
gmin stepping, 3075 iterations or 11 to 20 s, which is as much as the first 0.4 us of a 10 pC event.
Every transient pays it again: in one ngspice process a second ``op`` took the same 3075 iterations,
and so does every ``reset`` and ``tran`` of a deck's loop. ``gminfactor`` of 3 or 100 brought it to
about 2000 iterations, ``gminsteps=20`` and source stepping failed, and ``itl1=1000`` only added the
failed direct iterations. A run that starts from the node voltages of the channel at rest, given as
``.nodeset`` lines, converges in about 20 iterations. The command benches (rejection, rejection_40p,
model) now make one operating point at rest and seed every later run with it, including the chain run
and the walk of the parameter set, which used to make their own. csp_linearity became a command bench
for the same reason (benches/channel_runs.py runs its deck after one operating point at rest). inl
stays a deck with seven operating points, because the datasheet's plotting script reads the log of
its post script, which a command bench does not have.

**The channel at rest.** Over 0.6 us of a quiet run from the operating point, csp_out moved by 10 nV and
aux_out by 0.1 nV at tt, and over 1.3 us with a 40 pF strip no node moved by more than 0.2 uV. Events
now start at 0.15 us and baselines at 0.05 us, where they started at 0.4 and 0.3 us.

**Where an event run spends its time.** A 10 pC event run at tt took 6622 iterations to its read strobe:
100 before the event, 1715 in the 50 ns of the event and the start of the reset, 2400 in the 1.1 us of
the reset ramp, 775 in the slow end and 900 in the 0.5 us to the strobe. The run now ends at the strobe
(``stop when v(xchan.strobe) > trip``). A maximum step of 5 ns in place of 2 ns saved only 18% of the
iterations of the function bench and made its C_AUX test structure read 0.25% low, because the
trapezoidal integral of its 10 ns ramp current was sampled coarsely (ft_error_pct 0.406% in place of
0.168%). Event runs keep the 2 ns maximum step. recovery_40p, whose last 2 us are settling, takes 10 ns
and gave the same return to 0.1 ns.

**stop and resume in batch runs.** ``stop when`` takes a number or a node on its right side. A node
must be saved, otherwise every time point prints "no such node" and the run goes on to its end, and a
vector or .csparam is not accepted. ``reset`` clears the breakpoints, so a loop sets them after it.
After a stop, ``delete all``, a new ``stop when`` and ``resume`` go on in the same transient, which the
function bench uses to run on to 0.1 us past the closing of SW_AUX. With KLU as the solver (8% less
time per iteration) ``resume`` did not continue the transient, so the benches keep Sparse.

**Larger steps at power-up.** startup and power with a maximum step of 50 or 100 ns stopped with
"timestep too small" on ibias at 4.3 us of the supply ramp at tt. Both keep 10 ns.

**Sink states in fewer runs.** Three ways to make the 20 sink-state operating points in one process were
tried and dropped. ``alter`` of the trim sources and ``op`` for each state, with the nodes of code 8 as
nodesets, converged in about a second for codes 0 to 6 and took about a minute for code 7. A dc sweep
through the states (the trim pins or the level shifters' outputs forced by B sources along the sweep)
needed gmin stepping at 8 points in the first 90 s. A walk that holds each state for 1 us with a 50 ns
maximum step settled the on states to within 1e-5 of the operating points, but left 0.35 to 0.7 nA on
the off states, above the 0.1 nA to which the two off states must agree. The walk and the operating
points seeded from its node voltages stay. The walk now starts from the nodes at rest, without gmin
stepping.

**Hold bisection timeline.** A run with every phase of the bisection cut to about 40 ns never saw a
decision. The StrongARM decides 70 to 80 ns after the compare edge when the difference is near the
offset, so the read stays 100 ns after the compare edge. Both capacitors now track the calibration's
level from the operating point on, which removes the first sampling edge and the level's ramp (about
330 of the 2381 iterations of a step), and the seven steps run in one process with ``alter`` of the
level source in place of ``alterparam`` and ``reset``. The decisions were the same at tt (the flip
between -78 uV and 0).

**Numerical spread of a flat-top.** The flat-top of one event depends on the time grid at the 0.03 to 0.1%
level, at reltol=1e-4. The 10 pC event alone at code 8 and ff_hot gave 0.788361 V with the event at 0.15,
0.2, 0.5 and 1.0 us, and 0.788600 V at 0.25 to 0.4 us, with nothing else changed and the channel at rest
before it. With a 40 pF strip at tt the same event gave 0.710448 V at 0.15 and 0.6 us and 0.711277 V at
1.3 us, and with reltol=1e-5 0.710475 and 0.710581 V. The rejection figures move with it: at ff_hot the
10 pF trimmed rejection came to 97.84% where the old bench gave 98.13%, and the 40 pF null moved from
code 8.4 to 6.5, with the baseline runs equal to 1 uV in both versions and the events alone 0.24 mV
(10 pF, ff_hot) and 0.83 mV (40 pF, tt) lower. The same moves come from the old benches when only the
time of their event is changed. INL's heights at 14 to 20 pC moved by up to 1.1 mV at ff_hot for the
same reason.

**Run time under load.** The machine was shared with other simulations, and the wall time of one deck
varied by up to 25% between runs (csp_linearity at tt: 126 and 153 s for nearly the same deck). User
time grows with the load as well. Iteration counts do not, and were used to compare versions.

Sign-off CPU
------------

The CPU of a sign-off run is counted per simulator process (user and system time of every ngspice run,
summed by bench and corner) in two runs of .ci/run on clean clones on the same 8-core machine with
nothing else running: before on commit 37ccb90, after on commit 3099539, the run that the README's results
name. The whole of .ci/run took 1,379 s and 9,827 s of CPU before, and 1,029 s and 6,989 s after; the
rest of the CPU is the flow, the logic's benches, Python and the build. function and csp_loop include the
reruns of the planted faults. Every row, corner and mismatch sample is kept. An earlier run of 37ccb90 on
the same machine, while other simulations shared it, took 2,203 s and 15,693 s of CPU, so CPU time grows
by half again under load.

.. list-table:: CPU seconds of the ngspice runs, before and after (37ccb90 and 3099539, .ci/run on clean clones, 8 cores, nothing else running)
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - 10 samples at tt
     - all
   * - rejection
     - 256, 195
     - 267, 193
     - 235, 187
     - 2165, 1244
     - 2924, 1819
   * - recovery
     - 91, 39
     - 88, 38
     - 90, 41
     - 870, 370
     - 1139, 488
   * - xtalk
     - 350, 302
     - 323, 283
     - 340, 310
     - 
     - 1012, 895
   * - xtalk_shared
     - 272, 246
     - 260, 218
     - 279, 242
     - 
     - 811, 706
   * - rejection_40p
     - 311, 189
     - 273, 149
     - 216, 145
     - 
     - 800, 483
   * - inl
     - 187, 171
     - 196, 167
     - 179, 170
     - 
     - 562, 508
   * - model
     - 177, 70
     - 182, 68
     - 170, 72
     - 
     - 529, 211
   * - recovery_rate
     - 100, 124
     - 102, 121
     - 97, 124
     - 
     - 299, 370
   * - csp_linearity
     - 76, 64
     - 79, 67
     - 73, 71
     - 
     - 229, 202
   * - function
     - 70, 71
     - 70, 73
     - 64, 76
     - 
     - 204, 220
   * - startup
     - 59, 49
     - 65, 52
     - 71, 53
     - 
     - 195, 154
   * - csp_loop
     - 57, 52
     - 69, 65
     - 65, 62
     - 
     - 191, 178
   * - recovery_40p
     - 50, 44
     - 53, 43
     - 47, 46
     - 
     - 150, 132
   * - ctrl_block
     - 33, 23
     - 31, 23
     - 36, 24
     - 
     - 99, 70
   * - enc
     - 19, 26
     - 22, 17
     - 15, 15
     - 
     - 57, 58
   * - integrator_loop
     - 13, 13
     - 15, 13
     - 13, 13
     - 
     - 41, 39
   * - chain
     - 16, 11
     - 12, 9
     - 11, 9
     - 
     - 39, 29
   * - hold_block
     - 10, 9
     - 13, 8
     - 14, 8
     - 
     - 37, 25
   * - power
     - 26, 25
     - 
     - 
     - 
     - 26, 25
   * - sinks
     - 1, 1
     - 1, 1
     - 1, 1
     - 
     - 2, 2
   * - all benches
     - 
     - 
     - 
     - 
     - 9347, 6613

**The calibration bench and the search on the transistors.** CI run 9 (a clean clone of commit 7a4fed3)
took 1,582 s and 11,255 s of CPU. A clean clone of commit ea0925c, the channel before these benches and
the threshold change, ran right after it on the same machine in 1,296 s and 8,476 s, where CI run 7 of
the same circuits had taken 1,052 s and 7,100 s, so the machine ran about 19% slower that day. Summed
over each bench's runs, the wall times of rejection_40p grew from 442 s to 1,096 s (two runs at a time)
and the calibration bench added 271 s; the other benches took 5 to 50% longer in CI run 9 than in the
run of ea0925c, with the load that the new runs add beside them. Each of the search's channel runs takes
about 40 s of CPU at tt, as much as a 10 pC event, because the reset and the read strobe of 2 pC cover
most of its 1.3 us. Stopping those runs 0.2 us after the reset, where aux_out's level agreed with the
read strobe's within 0.07 mV in both runs of a pair and their difference within 0.001 mV, made a run
slower (67 s against 41 s), because the stop and resume of the control language cut the time step; it
was not kept. Both aims are missed and listed in signoff/pending.

**Model parameters.** One run gives C_F, R_F, C_AUX, C_LPF, the chain's delay, C_CAL, the clamp level,
C_S and the far plate's room: the 20 pC event that the clamp holds now follows the strip event and the
calibration step in the chain run. The sink currents come from one transient through eleven sink states
with the trim lines, sink_en and slow forced, each state held 1.5 us, where there were a walk and twenty
operating points in processes of their own (about 40 s of the 85 s were process start-up). Inside the
channel the trim units sit in parallel on one cascode node, so I_res2 at every code is the code-0
current plus the step of each set bit. In a scratch run at tt the sixteen operating points agreed with
that sum to 0.015 nA, and the bench checks it at code 15 (1 nA) in every run. A reading 0.5 us before
the end of a hold must agree with the end within 0.2 nA. The hold's offset is bisected in six steps over
2.5 mV either side with both held nodes forced, and the comparator alone fired. With the sampling
switches left out the bisection agreed with the sampled one within 0.06 mV at tt and three samples
(scratch runs). The leakage and capacitance of hold 1 are read in the same process.

**Baseline sizing.** The baseline of the 10 pF rejection runs is sized from the decay that the parameter
runs measure (R_F C_F) and checked at the event as before, so the sizing run is gone. The first sizing
by the decay alone left Q0 at 0.958 pC, 4% low and outside its 3%: Q0 is read on the drawn C_F (four
units, from a test capacitor), while the loop shows 1.042 pF at tt. The injection now carries the ratio
of the two. The 40 pF bench keeps its sizing run, because it has no parameter runs.

**Runs at other codes than the one at rest.** The operating point of a run seeded with the channel's
node voltages at rest converges directly only at code 8, the code at rest. At any other code the
latches of the trim level shifters start in the wrong state, and every such run fell back to dynamic
gmin stepping (about 2,450 iterations, 9 s). The nodesets of a run at another code now put each flipped
bit's level shifter, trim line and gate inverter on the other rail, and the operating point at code 6
took 10 iterations.

**The model's own null.** The rejection bench finds the model's null from its Q0 term at three codes
around its search's code (10 model runs), where it swept all sixteen (49 runs). The term is a straight
line in the code. The model bench still prints the term at every code.

**Cut runs.** The recovery bench no longer runs the pile-up pair, which no row reads, at all thirteen
points. The pair now follows the rate run in recovery_rate at the three corners, which prints
pile_strobe_us and pile_ft_v as before. The 40 pF trim search takes the secant through code 8 and the
code that one trim step predicts, and runs the nearest code if it is a third. The recent baseline's null
is one trim step from the code. inl became a command bench, so its seven charges start from one
operating point at rest. The xtalk bench runs each strip capacitance as a run of its own (the row's
condition cstrip), so the two three-channel runs go side by side.

**Time steps and tolerances.** (Reversed on the circuit with the NMOS half: the benches are back at
reltol=1e-4, see "Time step too small" above.) The event benches took reltol=2e-4 where they took 1e-4 from the
configuration, and keep their 2 ns largest step. A CI run with 5 ns steps (commit 3f13803, scratch)
took 8,714 s of CPU but lost six runs to a time step too small at ibias: two recovery samples, the
recovery_rate run at ff_hot, the 40 pF xtalk run at tt and two runs of the C_AUX fault's function bench.
The rejection runs, which kept 2 ns, lost none of about 60. With 5 ns a rejection baseline's flat-top
also came out 0.28 mV higher at tt and 0.41 mV at ff_hot, and its Q0 0.3% larger, where 1 and 2 ns
agreed within 0.12 mV (scratch runs of the bench's decks). trtol=14 cut a 10 pC run at tt from 9,746 to
6,870 transient iterations, but it stopped 2 of 16 rejection runs at ff_hot with a time step too small,
and the hold's bisection once, so it was dropped. The trapezoidal method took 40% fewer iterations but
stopped with a time step too small at ss_cold and put 0.1 V more on input_stress at tt, so the benches
keep gear. The parameter runs, where nothing fast happens between their few edges, take 5 ns (the chain
run and the hold) and 20 ns (the sink states).

**Time step too small at ibias.** With the looser tolerances several runs stopped with a time step too
small and "trouble with node ibias": a 10 pC event at tt at SW_AUX's closing, rejection baselines at
their time-out, 40 pF rejection runs, and the hold's bisection; one recovery_rate run at ff_hot stopped on
ib_csp. A 1 pF capacitor on the gate line inside the bias cell did not remove it (tried and dropped).
The benches' bias source, 10 uA with 1 Mohm in parallel, is now written as 10 V behind 1 Mohm, which is
the same source. Of 16 rejection runs at ff_hot with reltol=2e-4 and a 5 ns step, none stopped with the
source so written and one with the ideal current source; with the configuration's settings none stopped.
The six stops of the 5 ns CI run above came with the source so written, so it makes the stops rarer and
does not remove them; the 2 ns step does, in CI run 2 and in the clean-clone run after it.

**Hold runs in one process.** The first merged hold run fired the comparator 5 ns into the transient
that reads hold 1's capacitance, so the forced held node took the comparator's kickback and the charge of
the 10 mV step came out as -0.36 pC, which gives no capacitance. The comparator now stays in reset until
the droop has been read, and its compare edge is switched on for the bisection. The supply level of that
edge comes from the corner's vdd, because a vector made after the operating point is gone once the next
transient runs.

**Test structures.** A capacitor that a voltage ramp charges reads wrong when the ramp's current is
integrated over the simulator's steps (0.6% low on C_S with 5 ns). The 2 ns steps of the old function bench read
C_AUX's test structure 0.43% high at tt (14.048 pF, where the kit's area and edge terms give 13.984 pF),
which took ft_error_pct from about 0.5% down to 0.12%. The test capacitors of C_AUX (function), C_F and C_S
(rejection and the parameter runs) now take a known charge from a current triangle, and their voltage
after it gives the capacitance.

**CPU of each bench with the keeper, the NMOS half and the re-centred sink 2.** The table gives the CPU
in seconds (user and system) of every ngspice process of each bench at each corner, before (commit
3099539, the after of the table above) and after (CI run 7, a clean clone of commit f2055bb,
counted through a wrapper that timed each ngspice process; the design machine had nothing else running).
ngspice took 6,613 s before and 6,736 s after; .ci/run's own count, which adds the flow, Icarus and
Magic, is 7,100 s for CI run 7. xtalk grew with its runs to 5 us and reltol=1e-4, function and csp_loop
with reltol=1e-4 and the loop-gain bench's held state. rejection and inl took less; why was not
traced.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, before and after
     - ss_cold, before and after
     - ff_hot, before and after
     - 10 mismatch samples, before and after
     - all, before and after
   * - rejection
     - 195, 125
     - 193, 168
     - 187, 172
     - 1244, 1229
     - 1819, 1694
   * - xtalk
     - 302, 330
     - 283, 365
     - 310, 361
     - 
     - 895, 1056
   * - xtalk_shared
     - 246, 217
     - 218, 246
     - 242, 221
     - 
     - 706, 684
   * - inl
     - 171, 146
     - 167, 149
     - 170, 148
     - 
     - 508, 442
   * - recovery
     - 39, 42
     - 38, 43
     - 41, 40
     - 370, 422
     - 488, 547
   * - rejection_40p
     - 189, 154
     - 149, 156
     - 145, 154
     - 
     - 483, 463
   * - recovery_rate
     - 124, 132
     - 121, 134
     - 124, 134
     - 
     - 370, 401
   * - function
     - 71, 92
     - 73, 100
     - 76, 96
     - 
     - 220, 288
   * - model
     - 70, 77
     - 68, 77
     - 72, 78
     - 
     - 211, 233
   * - csp_linearity
     - 64, 69
     - 67, 66
     - 71, 67
     - 
     - 202, 202
   * - csp_loop
     - 52, 76
     - 65, 85
     - 62, 60
     - 
     - 178, 221
   * - startup
     - 49, 52
     - 52, 52
     - 53, 46
     - 
     - 154, 150
   * - recovery_40p
     - 44, 44
     - 43, 44
     - 46, 40
     - 
     - 132, 128
   * - ctrl_block
     - 23, 21
     - 23, 21
     - 24, 21
     - 
     - 70, 63
   * - enc
     - 26, 14
     - 17, 14
     - 15, 10
     - 
     - 58, 39
   * - integrator_loop
     - 13, 13
     - 13, 15
     - 13, 14
     - 
     - 39, 43
   * - chain
     - 11, 9
     - 9, 9
     - 9, 9
     - 
     - 29, 26
   * - hold_block
     - 9, 8
     - 8, 8
     - 8, 8
     - 
     - 25, 24
   * - power
     - 25, 29
     - -, -
     - -, -
     - 
     - 25, 29
   * - sinks
     - 1, 1
     - 1, 1
     - 1, 1
     - 
     - 2, 2

Model and calibration logic
---------------------------

**Baseline spacing of the calibration.** The search injects its 1 pC baseline 0.1 us (one clock) before
the 2 pC calibration charge, the spacing of the rejection row. Before the review's repairs the spacing
had to be long enough for the chain to settle and short enough to keep the arm's time-out from cutting
into the event. With the arm on aref, the 35 ns time-out, C_AUX empty about 60 ns after it closes and the
chain's 9.5 ns, a baseline 0.1 us old has armed, closed and settled before the charge arrives. The level
that the hold compares then equals the height that the rejection row measures, and the residue of R_F's
decay and the chain's lag behind it are the same in the calibration as in the row, so the trim cancels
them too. A longer spacing would trim a smaller residue than the row sees.

**Charge of a model step.** The first model gave a Q0 term of -19% of Q0 at code 8, against about 0% from
its own equations. After a quiet stretch of 20 ns steps, the step that a strip current woke charged the
input with the new current over the whole 20 ns just ended, and so added up to 0.3 pC at the start of
an event. Each step now charges the input with the current of the interval just ended.

**Model run time.** A calibration search on the model took 4.7 minutes, because the model stepped finely
through every 50 us fall of cal_in. Its blocks called themselves unsettled while the chain lagged csp_out
by more than 50 uV, which a slow ramp always does. The chain is stepped by backward Euler and SW_AUX's
emptying by its exact exponential, so long steps stay accurate on slow ramps, and a block now counts as
settled once its fast parts have caught up (1 to 2 mV). A search takes about 4 s and a whole parameter
set of the logic bench about 30 s.

**Integrator follower in the model.** The first model's flat-top at 10 pC lay 1.5% under the transistors
at tt and 1.8 to 2.1% under the ideal at every corner. A transistor run at tt showed why. While SW_AUX is
still closed, the op-amp cannot follow C_LPF's current as the chain falls, so sum had dropped 83 mV below
V_AUX0 when SW_AUX opened 10.6 ns after the event began (and 375 mV a few ns later). The charge that
brings sum back after the opening flows through C_AUX and stays in the flat-top, as does the 3.8 mV across
the closed switch. The model's integrator now answers with a 5 ns follower, counts sum's own capacitance
(0.5 pF) and the switch's 100 ohm, and the agreement at tt became 0.55%. These three values are design
estimates checked against that one run, not block-run measurements.

**Q0 term of the model.** The model's null of the 10 pC Q0 term lies at code 8.6, 7.6 and 10.3 at tt,
ss_cold and ff_hot (model bench, scratch runs on this commit's parameters), where the channel's own lay at
7.1, 8.8 and 5.2 in CI. A transistor pair at ff_hot with a 1 pC baseline shows two causes. The channel's
aux_out lies 1.5 mV below its quiet level at the event, a tail of C_AUX's emptying after the baseline's
time-out, while the model's lies 1.0 mV above, its follower's error under the baseline's slow decay.
In the height that is about 3.3% of Q0. The rest, about 2%, was not traced. Two versions of the model's
follower that learn a steady load (a proportional-integral one and a high-pass one) left 7 mV at the
event instead, because the current learned while SW_AUX was open unwound after it closed, and were
dropped. The calibration on the model still ends within two codes of the channel's null, which the
rejection rows check on the transistors at every corner and sample.

**Sink current inside the channel.** Inside the channel the sinks run at 9.30 uA at tt, not the 10.08 uA
of the sinks block bench, because the channel's own bias mirror feeds sink_bias. The model takes the
value from the channel netlist.

**Operating points of the sink runs.** An operating point of the whole channel with the sink nodes forced
needed gmin stepping and took about 12 s, and one seeded from another state did not converge. One
transient now walks through every sink state, and each state's own operating point starts from that
walk's node voltages, which converges directly in about 2.5 s. The walk's own currents are not used,
because the sink bias settles over hundreds of ns after a trim step.

**Reset during an injection.** A reset of the logic in the middle of an injection leaves cal_in falling
for up to 50 us, so the next search could start on a moving input. The search's first bit now waits out
a whole fall before it injects, and the logic bench starts a search right after such a reset.

**Flow writing into its own tree.** The stock flow, run with make -C in its own folder, writes files
there. flow/run.py runs its Makefile from build/flow with WORK_HOME there.

**Density rules on a block.** The kit's KLayout deck gave 15 violations on the routed logic, all of them
global density rules that hold for a die after its fill. The flow script runs the deck with the density
rules off, and the routed logic has no other violation.

**Unconstrained synchroniser inputs.** OpenSTA left the first flops of the start and cmp_out
synchronisers untimed while their inputs had only a max-delay bound. The three asynchronous inputs now
have an input delay of zero on clk, the 10 ns bound and no hold check.

Tool traps met
--------------

**d_cosim outputs inside a time step.** In the power-up search bench (benches/startup_search.py) a 50 ns
largest step stopped with a time step too small in the supply ramp, and a 10 ns one at hold_en's first
rise with d_cosim's default 1 ns output delay, and at its fall even with 20 ns. The logic's outputs now
reach ngspice 20 ns after their clock edge and the largest step is 5 ns; a 2 ns step changed no held
level by more than 0.007 mV at tt.

**The search's trial register is a bit, not a code.** The power-up search bench's first run printed
cal_search.sv's trial register as the trial code and failed its own check against the trim pins ("trim
pins at code 6, the logic at 2"). The wrapper now prints the code on the trim pins, and the page comes
from the rerun.

**Events of the calibration bench too close.** At the ff_hot_wcs crossing SW_AUX closed after the
calibration's step at 1.9 us, when the 2 pC event was due, so busy never fell between them and the
bench's counts and time-out read wrong. The 2 pC event now comes at 2.1 us and the 1 V step at 4.05 us.

**Magic command hidden by a procedure.** A Tcl procedure named snap in the layout script hid Magic's own
snap command, and the drawing went off grid. It is named on_grid.

**Minimum metal area on the core.** Via pads left on the dummy fingers broke Metal2's minimum area, and
the narrow contacts of the 0.465 um trim unit broke Metal1's (M1.d). The dummies have no pads, and the
finger procedure stretches Metal1 over narrow contacts.

**Long subckt lines.** xschem wraps a long .subckt line with a commented continuation, so ctrl's
netlist lost its last ports. The Makefile uncomments continuation lines between .subckt and the first
pin comment.

**Bench parameter names.** A bench parameter named hold, the name of a cell, was reported undefined by
ngspice. The harness names its parameters hold_on and compare_on.

**Ignored test cases.** A .raw pattern in .gitignore kept the noise test cases out of the first commit,
and the tests failed on a clean clone. The pattern was removed; build outputs stay under build/.
