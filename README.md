# conserve-span: fast-reset charge-sensitive channel

conserve-span is a charge-sensitive front-end channel for silicon-strip readout ASICs in IHP SG13G2. Its
charge-sensitive preamplifier (CSP) saturates near 1 pC. Beyond that a fast reset drains the input at a
fixed current while a time-to-amplitude converter integrates a matched current, so the flat-top on aux_out
carries the event's charge Q1 from 2 to 20 pC and no term of the pre-event baseline Q0. The technique
follows S. Capra, G. Secci, A. Pullia, "An Innovative Analog Circuit to Retrieve Energy Information from
Signals of Deeply Saturated Pre-Amplifiers Connected to Semiconductor Detectors", section II.

```
 cal_in ──┤├ 1 pF (calinj)
           │
 strip ── in ─┬──┬───────────── csp ─────────────┬──────────────────────────────── csp_out
              │  │ PMOS input 600 uA ──► fold ◄── NMOS half (gate via 15.9 pF, bias via 50 Mohm)
              │  │ R_F 2 Mohm via SW_F, C_F 1 pF │
              │  └┤├ C_S 10.8 pF ── switch ── x ◄┤ clamp on fco at vcl; lift 15 uA on x
              │         └── keeper 24 Mohm ───┘  │
              │                                  ├── schmitt (V_th1, V_th2, V_th3, vcl) ── rst, slow
           sink 1 (core) ◄── rst, slow           │
                                                 ├── lpf: RC chain ──── C_LPF (core) ──┐ sum
                                                 └── lpf: arm comparator (own RC copy)  │
                        sink 2 + trim[3:0] (core) ◄── rst, slow ───────────────────────┤
                                                                       integrator (C_AUX, SW_AUX) ── aux_out
                                                                                        │
                                                              hold (two C_hold, StrongARM) ── cmp_out
                    ctrl: sink enables, SW_F, SW_AUX from arm and rst, read strobe, timers, level shifters
```

A large event drives csp_out down to the clamp level, 0.13 to 0.18 V under V_th1. There a clamp device on
the folded cascode's output conducts by itself and steers the amplifier's current out of node x, which a
15 uA lift otherwise holds at avdd. The far plate of the saturation capacitor C_S follows x through a
switch that closes at the arm, so the charge beyond C_F's share moves onto C_S and the input stays a
virtual ground: from 100 ns after a 20 pC event's start, in stays within 10 mV of rest. As sink 1 drains,
x climbs back to avdd, C_S returns to the charge it joined with, and csp_out ramps up from the clamp. The
switch opens in the slow phase of the reset, so both of its charge steps land inside the reset. Between
events a 24 Mohm keeper holds the far plate at x's rest level against leakage, so no event finds C_S
with a charge of its own. While the event's 0.8 mA peak reaches C_S, the input PMOS gives up its current
and an NMOS half, whose gate follows in through a coupling capacitor, draws more, both into the folded
cascode: the struck input rises about 70 mV, so that a neighbouring strip in an array takes too little
charge to reset.

A reset drains both sinks at 10 uA until csp_out climbs past V_th3, 330 mV below V_th2. From there a tenth
of each sink runs until csp_out reaches V_th2, just below the resting level, so the stop no longer depends
on how far a 10 to 40 pF strip makes the CSP lag the ramp. The arm comparator opens SW_AUX when csp_out
falls 50 mV below an RC copy of itself, which closing SW_AUX cannot disturb, so each event gives exactly
one busy pulse.

## Blocks

| Cell | Contents | avdd current at tt, ibias from 10 uA with 1 Mohm in parallel | with an ideal 10 uA into ibias |
|---|---|---|---|
| csp | PMOS input (960/1 um, 600 uA) with a PMOS cascode, NMOS half on the fold node (2000/0.5 um, 300 uA, gate AC-coupled to in by 15.9 pF and biased from a replica through 50 Mohm), NMOS folded cascode with a 0.6 pF dominant pole, PMOS cascode load, PMOS follower in weak inversion, R_F 2 Mohm rhigh through SW_F (two NMOS in isolated p-wells), filtered bias mirrors; the saturation path: clamp (NMOS on fco), lift (15 uA from its own low-overdrive bias, only while the clamp draws), far plate switch with dummies and its latch, C_S 10.8 pF cap_cmim, a 24 Mohm keeper from the far plate to x | 0.849 mA | 0.936 mA |
| schmitt | replicas of the CSP input (at its current density), follower and floor, one rhigh ladder from V_REP to avss for V_th2, V_th3 (0.888 V_REP), V_th1 (0.535 V_REP) and the clamp gate vcl (0.457 V_REP), three comparators and a latch | 191 uA | 210 uA |
| core (drawn) | C_F and C_LPF (four 0.25 pF cap_cmim units each), sink 1 and sink 2 as nine-tenths and one-tenth devices with switching cascodes, 4-bit trim on sink 2 | 0 (20 uA in reset) | 0 |
| sink_bias | the sinks' gate and cascode bias, the gate switching for both rates and the trim bits, sink 1's second cascode (body on source, kept out of the drawn core) | 20.9 uA | 23.0 uA |
| lpf | three rppd-cap_cmim sections (9.5 ns in sum at tt) into C_LPF, arm comparator 50 mV below an 8.4 ns RC copy of csp_out | 50.2 uA | 55.1 uA |
| integrator | two-stage op-amp with PMOS inputs at V_AUX0 = 0.64 V, C_AUX 14 pF, SW_AUX | 206 uA | 226 uA |
| hold | two 2 pF hold capacitors behind T-switches, StrongARM with PMOS inputs (400 um2 each), set-reset latch | 11.7 uA | 12.8 uA |
| bias | seven 10 uA NMOS mirror outputs from ibias, 5.4 pF on their shared gate line | 0 | 0 |
| ctrl | sink enables, SW_F and SW_AUX control, arm time-out (35 ns), read strobe (0.6 us after the reset), SW_AUX closing (1.0 us), dvdd level shifters | 9.3 uA | 10.2 uA |
| calinj | 1 pF cap_cmim from cal_in to in | 0 | 0 |

The currents in the Contents column are design values for 10 uA into ibias. The last two columns come
from scratch runs of the power bench at tt on commit 01269b7, with a 0 V source in each cell's avdd lead:
the specification's bias source, 10 uA with 1 Mohm in parallel, delivers 9.10 uA at ibias's 0.90 V, and
the cells then draw 1.339 mA in sum (4.42 mW); an ideal 10 uA makes it 1.472 mA (4.86 mW).

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/netlist/. The channel
above them is netlist/channel.spice. Its pins are those of the architecture: avdd, avss, dvdd, ibias, in,
cal_in, csp_out, aux_out, trim[3:0], hold_en, cmp_en, cmp_out and busy.

## Layout

The core is drawn by layout/core.tcl in Magic (`make layout`, into build/layout/core.gds). Its source
row holds, from left to right, an end dummy, sink 1 and sink 2 fingers as ABBA, the trim units and the two
tenth-size devices mirrored about the row's centre, ABBA again and an end dummy. The cascodes sit in a
second row above their drains. C_F and C_LPF are four units each in ABBA/BAAB rows inside a ring of dummy
units. Sink 1's second cascode stays in sink_bias, because its body sits on its source and would need an
isolated p-well. doc/core_layout.png is made from the GDS by doc/plot_core_layout.py
(`make doc/core_layout.png`).

![core layout](doc/core_layout.png)

Every channel bench simulates the core as Magic extracts it from this layout (signoff/channel.toml gives
the core its layout), and signoff/core.toml signs the core off alone: DRC, LVS, extraction and the trim
row core_trim at the three corners. The other cells are simulated from their schematics with estimated
wire loads.

## Model and calibration logic

model/ holds a real-number SystemVerilog model of the channel, one file a block: the CSP as a charge
integrator with C_F, R_F, SW_F, C_S joining at the clamp level with the input held, its floor and top,
the thresholds, the two sinks with the trim table, the
chain into C_LPF with the arm on its RC copy, the integrator on C_AUX with its follower while SW_AUX is
closed, the ctrl timers, and the hold with its offset and droop. It reads its parameters from a file that
benches/parameters.py writes from runs of the whole channel netlist at the same corner and mismatch
sample, with the block under test set by sources added after the channel. One transient with SW_AUX held
open gives C_F as charge over the csp_out step, R_F from its decay, C_AUX, C_LPF, C_CAL, the chain's
delay, and then, from a 20 pC event, the clamp level, C_S (from a test capacitor of its drawn size) and
the far plate's room. A second transient walks the sinks through eleven states with the trim lines
forced, each held until it has settled. I_res2 at every code is the code-0 current plus the steps of its
set bits, which the run checks at code 15. A third run reads the hold's leakage and capacitance and
bisects its comparator's offset with both held nodes forced at the calibration's level. The threshold
taps come from the operating point at rest, whose node voltages seed every later run, with the trim
level shifters set for that run's code. The model runs in Icarus.

rtl/cal_search.sv is the start-up calibration search on dvdd at 10 MHz (clk, rst_n, start, done, trim[3:0],
hold_en, cmp_en, cmp_out, cal_base, cal_fire). From the MSB it sets each bit, injects 2 pC on a zero
baseline with hold_en, waits out cal_in's 50 us fall, injects 2 pC 0.1 us after a 1 pC baseline with
cmp_en, and clears the bit when cmp_out says that the second flat-top is higher. flow/run.py takes it
through the kit's stock OpenROAD flow at the slow and fast library corners (`make flow`).

V_th1 is a fraction of V_REP, so the charge that reaches it follows V_Q and no longer grows with the
supply as fast as V_Q does: the calibration's 2 V step through C_CAL, 1.80 pC at bcs, crosses it on a
40 pF strip at 3.6 V early enough that the reset starts before the arm's time-out. benches/calibration.sp
holds this at every corner: on a 40 pF strip it drives the calibration's 2 V step with hold_en, then
2 pC from the strip, then the calibration's 1 V baseline step, whose arm times out, and prints the busy
pulses of each, the step's flat-top against its charge on the slope of the 2 pC event, and the time by
which each reset precedes the time-out.

The benches that use them are command benches in signoff/channel.toml: `model` compares the model's 10 pC
flat-top with the transistors' at each corner, `logic` runs the search around the model at the parameter
sets in tests/cases/model_*.txt against an exhaustive sweep of every code, with a start during a search
and a reset in the middle of one, and an Icarus reset test, and `flow` prints the flow's violations and
slacks. The rejection bench runs the search on the model at each corner and mismatch sample and checks
the transistors at the code it finds. The model's parameters come from 10 pF runs, so with a 40 pF strip
rejection_40p runs the search on the transistors: at each trial code the two injections of the
calibration run from rest through cal_in, and the sign of the difference of their aux_out levels at the
read strobe stands for the hold comparator's decision. It then reads a 1 pC baseline 0.1 us old at the
code found (row rejection_40p_cal). The hold's own errors are left out there. The whole search with the
real logic and the hold, from power-up, is a record outside CI (doc/startup_search.rst): it ends one code
lower at each corner, where the rejection still holds (design notes, The calibration's step on a 40 pF
strip). doc/datasheet.rst is the channel's
reference manual.

## Array strip model

benches/array.inc places three channels on three strips side by side, each of capacitance C (10 or 40 pF)
with 0.4 C to each neighbour and 0.2 C to the backplane, the outer strips' far sides to ground, each with
its own bias source and bench surroundings. benches/xtalk.sp strikes the middle strip with 20 pC and
counts the neighbours' resets, read strobes and busy pulses over 5 us, then reads each neighbour's
csp_out and far plate 5 us after the event against their levels at rest, in one run for each strip
capacitance (10 and 40 pF, the row's condition cstrip).
benches/xtalk_shared.sp reads a neighbour's flat-top for 10 pC at the instant of 20 pC on the middle strip
against its 10 pC alone, at 10 pF.

## Results

All figures come from the signoff run of .ci/run on a clean clone of commit 7a4fed3 (CI run 9), with the
core extracted from its layout and every other cell simulated from its schematic. The corners are the
specification's conditions: tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, wcs passives) and ff_hot (3.6 V,
85 C, bcs passives). Mismatch rows use 10 fixed seeds at tt. Rows marked project are the project's own.
The model rows compare the real-number model with the transistors, and the logic and flow rows come from
Icarus and the stock OpenROAD flow, which no corner changes. The xtalk rows come from the array strip
model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical: flat-top error at 10 pC | at most 10% | 5.77% |  |  | met |
| function | at most 10% | 5.77% | 5.84% | 5.73% | met |
| inl, 2 to 20 pC | at most 1% FS | 0.028% | 0.021% | 0.042% | met |
| rejection, 1 pC under 10 pC, at the model's code | at least 95% | 98.76% | 97.89% | 99.34% | met |
| rejection_untrimmed (code 8) | printed | 98.76% | 96.79% | 99.50% |  |
| csp_nonlinearity, 0 to 0.8 pC | at most 1% | 0.250% | 0.260% | 0.227% | met |
| enc, 10 pF, CR-RC2 1 us | at most 1000 e | 678 e | 546 e | 869 e | met |
| return after 20 pC | at most 5 us | 3.56 us | 3.64 us | 3.46 us | met |
| csp_phase_margin, 40 pF | at least 55 deg | 73.9 deg | 74.2 deg | 73.7 deg | met |
| csp_phase_margin_10p | at least 45 deg | 54.7 deg | 53.6 deg | 55.6 deg | met |
| integrator_phase_margin | at least 45 deg | 59.3 deg | 63.5 deg | 54.4 deg | met |
| power, idle, ibias from 10 uA with 1 Mohm in parallel | at most 6 mW | 4.42 mW |  |  | met |
| startup, idle after a 10 us ramp of avdd and dvdd from zero | at most 50 us | 8.6 us | 16.4 us | 5.6 us | met |
| model_agreement, model against transistors at 10 pC | at most 2% | 0.40% | 0.43% | 0.48% | met |
| logic_bench, failed checks | 0 | 0 |  |  | met |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | met |
| flow_violations | 0 | 0 |  |  | met |
| flow_slack_slow, 5% derate | at least 0 ns | 0.373 ns |  |  | met |
| flow_slack_fast, 5% derate | at least 0 ns | 0.128 ns |  |  | met |
| busy_pulses per event (project) | exactly 1 | 1 | 1 | 1 | met |
| return_40p, 40 pF strip (project) | at most 5 us | 3.56 us | 3.65 us | 3.48 us | met |
| rejection_40p, baseline 1 us old, own search (project) | at least 95% | 99.72% | 99.52% | 99.42% | met |
| rejection_40p_recent, baseline 0.1 us old (project, stretch) | at least 95% | 99.34% | 97.49% | 99.96% | met |
| rejection_40p_cal, baseline 0.1 us old, at the search on the transistors (project) | at least 95% | 99.34% | 97.49% | 98.71% | met |
| calibration_busy_pulses, the calibration's 2 V step, 40 pF (project) | exactly 1 | 1 | 1 | 1 | met |
| calibration_flat_top, the step against its charge on the 2 pC slope (project) | at most 5% | 2.36% | 1.33% | 2.80% | met |
| calibration_reset_margin, reset of the step before the time-out (project) | at least 5 ns | 16.3 ns | 19.9 ns | 10.4 ns | met |
| strip_2pc_busy_pulses, 2 pC from a 40 pF strip (project) | exactly 1 | 1 | 1 | 1 | met |
| strip_2pc_reset_margin, its reset before the time-out (project) | at least 5 ns | 9.1 ns | 11.2 ns | 7.4 ns | met |
| calibration_baseline_resets, the calibration's 1 V step (project) | 0 | 0 | 0 | 0 | met |
| input_stress (project) | at most 3.6 V | 2.74 V | 2.42 V | 3.06 V | met |
| hold_droop over 120 us, both capacitors tracking from rest, no comparison before (project) | at most 0.2 mV | 0.0033 mV | 0.0017 mV | 0.0486 mV | met |
| arm_timeout (project) | 28 to 45 ns | 35.8 ns | 36.7 ns | 34.8 ns | met |
| chain_settling (project) | at most 25 ns | 9.7 ns | 11.6 ns | 8.0 ns | met |
| in_hold, 20 pC, 10 pF (project) | at most 20 mV | 3.8 mV | 3.3 mV | 4.6 mV | met |
| csp_phase_margin_cs, C_S held, worse of 10 and 40 pF (project) | at least 45 deg | 51.7 deg | 60.5 deg | 52.9 deg | met |
| return_rate, 20 pC 10 us after 20 pC (project) | at most 5 us | 3.56 us | 3.65 us | 3.46 us | met |
| return_rate_flat_top, against the first (project) | at most 0.2% | 0.027% | 0.016% | 0.052% | met |
| xtalk_shared, 10 pC beside 20 pC, 10 pF (project) | at most 1% | 0.033% | 0.019% | 0.057% | met |
| far_plate_rest, far plate from x at the operating point (project) | at most 0.25 mV | 0.16 mV | 0.20 mV | 0.11 mV | met |
| power_budget, idle, the same bias source (project) | at most 4.5 mW | 4.42 mW |  |  | met |
| xtalk_resets, neighbours of 20 pC, resets and strobes (project) | 0 | 0 at 10 pF, 0 at 40 pF | 0 at 10 pF, 0 at 40 pF | 0 at 10 pF, 0 at 40 pF | met |
| xtalk_after, neighbour's csp_out 5 us after (project) | at most 10 mV | 1.6 mV at 10 pF, 6.9 mV at 40 pF | 1.4 mV at 10 pF, 6.4 mV at 40 pF | 1.0 mV at 10 pF, 4.2 mV at 40 pF | met |
| xtalk_after_plate, neighbour's far plate 5 us after (project) | at most 1 mV | 0.50 mV at 10 pF, 0.84 mV at 40 pF | 0.38 mV at 10 pF, 0.89 mV at 40 pF | 0.72 mV at 10 pF, 0.71 mV at 40 pF | met |
| rejection_mismatch, 10 samples, at the model's code | at least 95% | 97.39% to 99.50% | | | met |
| return_mismatch, 10 samples | at most 5 us | 3.50 us to 3.65 us | | | met |
| core_trim, extracted core alone | at most 0.6% | 0.39% | 0.39% | 0.21% | met |
| core_area (stretch) | reported | 12,250 um2 | | | |

Three rows hold only under their conditions, and cases outside them were seen to fail (scratch runs at
tt on commit 01269b7, outside CI; datasheet, Operating conditions and Results). With an ideal 10 uA into
ibias the idle power is 4.86 mW, over the 4.5 mW budget. A 30 us ramp of avdd, dvdd and ibias misses the
start-up row (csp_out 81 mV under rest 50 us after the ramp's end), and a 100 us ramp leaves the reset
on for good. After a comparison the held values drift -2.71 and -2.69 mV over 120 us, against the
0.2 mV of hold_droop. Start-up also needs the supplies to start from zero with the start-up timer run
down: a dropout of 20 us leaves the channel off its rest, so that a 10 pC event reads 166% high 50 us
after the return.

The channel's configuration and the core's both end in SIGNOFF PASS (the core: DRC, LVS, extraction,
core_trim and the planted layout fault). signoff/pending lists the pile-up pin as not built yet, the
stretch rejection at ss_cold as unmet, the held values' drift after a comparison as unmet, and two
cases of the crossings outside CI as unmet (2 pC from a 40 pF strip at ff_hot_wcs resets 1.0 ns before
the time-out, and the neighbours of a 40 pF strip reset at ff_hot_3v0). Only a run whose last line reads SIGNOFF PASS is signed off. The five planted faults
of the channel are caught: the CSP's pole capacitor by csp_phase_margin_10p, a slip in C_AUX by function,
a reversed decision in the search by logic_bench, a 5 um gate on the clamp by csp_phase_margin_cs, and a
keeper ten times too long by far_plate_rest.

The model's flat-top at 10 pC is 0.676, 0.615 and 0.752 V at tt, ss_cold and ff_hot, against 0.674, 0.612
and 0.749 V from the transistors; at code 8 it lies 5.8% under (C_LPF/C_F)(Q1/C_AUX), because sink 2 is
drawn so that the Q0 term's null sits in the middle of the trim range, where I_res2/I_res1 is about 0.94.
The calibration search on the model ends at codes 8, 9 and 7, where the channel's own null of the 10 pC
Q0 term lies at 9.2, 10.9 and 7.6 and the model's own at 8.7, 8.3 and 9.8, and at codes 5 to 10 over the
10 mismatch samples, whose own nulls lie at 7.4 to 10.7. With a 40 pF strip the null lies at 6.2, 7.4
and 4.5 (baseline 1 us old) and 6.7, 9.5 and 4.0 (0.1 us old), and the search on the transistors ends
at codes 6, 7 and 5, where the calibration's own difference crosses zero at 6.7, 7.7 and 5.3. Every null
lies between codes 4.0 and 10.9, with at least 2 codes to spare at each end of the range. The 98%
stretch of rejection is met at tt and ff_hot and missed at ss_cold (97.89%), where the model's null lies
2.6 codes under the channel's; signoff/pending lists it. On aux_out's level above its quiet value the
trimmed rejection is 98.2%, 98.6% and 97.9%, and C_AUX holds -0.4, +0.4 and -1.1 mV at the event.

On a 40 pF strip the calibration's 2 V step through C_CAL (2.00, 2.20 and 1.80 pC) starts its reset
22.0, 19.9 and 26.4 ns after the arm, and 2 pC from the strip 29.2, 28.6 and 29.4 ns after it, while
the calibration's 1 V baseline step closes SW_AUX 38.4, 39.8 and 36.9 ns after its arm. With the whole
search from power-up on the transistors (doc/startup_search.rst) the code is one lower at each corner
(5, 6 and 4), where the 1 pC baseline 0.1 us old is still rejected by 98.13%, 96.34% and 99.96%.

While 20 pC arrives the struck input rises 77, 74 and 89 mV with 10 pF strips and 70, 67 and 80 mV with
40 pF, and from 100 ns after the event's start it stays within 3.8, 3.3 and 4.6 mV of rest (10 pF). The
neighbours of a 40 pF strip fall 1.12, 1.01 and 1.33 V, short of their V_th1 (1.45, 1.32 and 1.58 V
under V_Q); each arms once (one busy pulse) and neither resets nor strobes. The ENC is dominated by R_F;
the keeper and the NMOS half's bias resistor add about 160 and 170 e in quadrature at tt (enc bench's
parts). The start-up figure is set by the start-up timer, which closes the far plate switch and releases
it 13 to 26 us after power-up. The return is set by a kick of csp_out when SW_AUX closes, 1 us after the
reset.

Every whole-channel bench sets a 1 Tohm shunt on each node and a starting guess for the two held nodes
of the hold. No bench sets C_S's far plate: the keeper holds it, and each event bench prints its distance
from x at the operating point. The bias source, 10 uA with 1 Mohm in parallel, is written as 10 V behind
1 Mohm, the same source, because with the ideal current source ngspice stopped some runs with a time
step too small at ibias. The power and startup benches hold it at 10 V from the start while avdd and
dvdd ramp; with it ramped too, the startup bench gave 8.6, 16.4 and 5.4 us (scratch run, commit
01269b7). The 1 Tohm shunts also hold the StrongARM's tail between comparisons, which hides most of the
held values' drift after a comparison. The loop-gain benches break the CSP loop at the input gate (the NMOS half's
coupling capacitor is on the amplifier's side) and the integrator's at the op-amp's inverting input,
which is why csp and integrator have their own amp_in pins.

The crossings (doc/crossings.rst, made by `make crossings WORKERS=6` on commit 4d06ce4, the present
circuits) ran every block's shortest bench at ss 85 C 3.0 V, ff -20 C 3.6 V, ff 85 C 3.0 V, ss with bcs
passives and ff with wcs passives: 35 runs, every row met. The calibration bench, run at the same
crossings on commit 78d0eb7 outside that page, met its rows there except the 2 pC reset at ff_hot_wcs,
and xtalk at ff_hot_3v0 found the neighbours of a 40 pF strip resetting; both are listed in
signoff/pending and described in the design notes.

## Set-up

On a machine with ngspice, xschem, Magic, the IHP SG13G2 kit under `PDK_ROOT` and the `signoff` command:

    make netlist    # the leaf cells from xschem into build/netlist/
    make layout     # the core from layout/core.tcl into build/layout/core.gds
    make event      # one 10 pC event at typical, prints the flat-top (ft_v) and its error
    make test       # the measurement code's tests

`bash .ci/run` builds the netlists and the core, runs the tests and then `signoff run` on every
configuration in signoff/. One bench at one corner runs with `make bench BENCH=recovery CORNER=ss_cold`.
`make crossings` runs each block's shortest bench at the five crossings of the specification's ranges,
outside CI, and writes doc/crossings.rst. `make doc/core_layout.png` redraws the layout picture.
`make flow` takes the calibration logic through the stock flow alone. `make model-linearity` and
`make model-calibration` make the model's records (the flat-top from 2 to 20 pC in 0.25 pC steps, and a
whole calibration with the sweep of every code) from tests/cases/model_typical.txt, or from the set named
by MODEL_PARAMETERS. `make datasheet` runs the benches behind the datasheet's curves at the three corners
and draws them. `make startup-search` runs the whole start-up search, rtl/cal_search.sv in Icarus inside
ngspice against the transistor channel with a 40 pF strip, from power-up at the three corners, and
writes doc/startup_search.rst (about 20 minutes a corner).

## Tools

The project needs ngspice (45), xschem, Magic, the IHP SG13G2 kit (0.3.0), Icarus Verilog (13.0) for the
model and the logic's benches, the OpenROAD flow scripts at `FLOW_HOME` with Yosys, OpenROAD, OpenSTA and
KLayout for the logic's flow, matplotlib for the datasheet's curves, and `signoff`, the sign-off command
installed on the design machines. `signoff run signoff/channel.toml` runs every bench at every
corner with the core extracted and judges it against the locked limits in signoff/channel.limits.toml.
`signoff run signoff/core.toml` signs off the drawn core against signoff/core.limits.toml. What is not
met or not built yet is listed in signoff/pending, which CI prints. Only a run whose last line reads
SIGNOFF PASS is signed off.

## Run time

CI run 10 (a clean clone of commit d241a04, whose circuits and benches are those of CI run 9) took
1,308 s and 9,188 s of CPU with an empty HOME, exit 0, both configurations SIGNOFF PASS and every
worst figure of the channel's report as in CI run 9; .ci/run prints both figures (ci_seconds and
ci_cpu_seconds). Its time is within the aim of 1,500 s on 8 cores and its CPU over the 8,000 s aim.
CI run 9 (a clean clone of commit 7a4fed3) took 1,582 s and 11,255 s of CPU, each configuration ending in
SIGNOFF PASS. A fresh clone of commit e8c2348,
which changes only documents after 7a4fed3, ran .ci/run with exit 0 in 1,585 s and 11,364 s of CPU, both
configurations SIGNOFF PASS and every figure as in CI run 9. The same machine ran .ci/run
on a clean clone of commit ea0925c, the channel before the calibration bench, the search on the
transistors and the threshold change, in 1,296 s and 8,476 s of CPU right after it, where CI run 7 of
the same circuits had taken 1,052 s and 7,100 s on the design machine. Both figures of CI run 9 missed
the aims; the CPU of CI run 10 still does, and signoff/pending lists it. The added benches account
for about 1,500 s of the CPU: rejection_40p's start-up search runs eight channel runs of 1.3 us at each
corner, and the calibration bench one of 4.2 us. doc/design_notes.rst (Sign-off CPU) gives each bench's
CPU at each corner of earlier runs.
