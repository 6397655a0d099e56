conserve-span fast-reset charge-sensitive channel
=================================================

The channel reads one silicon strip of 10 to 40 pF in IHP SG13G2. A charge-sensitive preamplifier (CSP)
integrates the strip's charge on C_F = 1 pF and saturates near 1 pC. A larger event starts a fast reset:
sink 1 drains the input at a fixed current I_res1 while sink 2 draws I_res2 from the summing node of an
integrator on C_AUX, and C_LPF, driven from csp_out through an RC chain, returns the charge that csp_out
gives back as it ramps up. Once the reset has ended, aux_out holds the flat-top

    V_FT = (C_LPF / C_F) (Q1 / C_AUX)

from 2 to 20 pC, and the charge Q0 that a pre-event baseline left on C_F cancels because C_LPF equals C_F
and I_res2 equals I_res1. A 4-bit trim on I_res2 removes what mismatch leaves, and a calibration search at
start-up finds its code from two flat-tops held on matched capacitors and compared by a StrongARM
comparator.

Function
--------

An event first trips the arm comparator, which opens SW_AUX across C_AUX when csp_out falls 50 mV below
aref, an 8.4 ns RC copy of itself. When csp_out crosses V_th1 the reset starts: both sinks run at about
9.3 uA, and SW_F takes R_F out of the loop. Above V_th3, 330 mV under V_th2, a tenth of each sink runs
alone, so the reset ends at V_th2, just below the resting level V_Q, whatever the strip's capacitance. The
read strobe comes 0.6 us after the reset ends, and SW_AUX closes 1.0 us after it. An arm that no reset
follows closes SW_AUX again after 35 ns, so a baseline 0.1 us before an event leaves C_AUX empty.

The thresholds are taps of one ladder from V_REP, a replica of V_Q, to avss: V_th1 at 0.535 V_REP,
V_th3 at 0.888 V_REP and the clamp gate at 0.457 V_REP. V_Q - V_th1 is 1.45, 1.32 and 1.58 V at tt,
ss_cold and ff_hot. The calibration's 2 pC and 2 pC from a 40 pF strip cross V_th1 early enough that
their reset starts at least 5 ns before the arm's time-out at every corner, while a 1 pC baseline and
the neighbours of a struck strip stay above it.

.. list-table:: One 10 pC event at tt, 10 pF strip (a scratch transistor run of benches/harness.inc with the core extracted, on the circuits of commit 4869357, outside CI and not kept as a bench)
   :header-rows: 1

   * - Instant after the event starts
     - Time
   * - arm, SW_AUX opens
     - 10 ns
   * - far plate switch closes
     - 11 ns
   * - csp_out crosses V_th1
     - 17 ns
   * - reset starts, sinks on, SW_F open
     - 22 ns
   * - slow end of the reset (csp_out above V_th3)
     - 1.06 us
   * - reset ends (csp_out at V_th2)
     - 1.35 us
   * - read strobe
     - 1.99 us
   * - SW_AUX closes
     - about 2.42 us

Beyond about 1.7 pC csp_out reaches the clamp level, 0.13 to 0.18 V under V_th1, where a clamp on the
folded cascode's output conducts by itself and steers the amplifier's current out of node x. The far plate
of the saturation capacitor C_S (10.8 pF) follows x through a switch that closes at the arm, so the charge
beyond C_F's share moves onto C_S while the input stays a virtual ground. As sink 1 drains, x returns to
avdd, C_S gives its charge back, and csp_out ramps up from the clamp. The switch opens in the slow end of
the reset, so both of its charge steps fall inside the reset and are drained with the event. Between events
a keeper (rhigh, 24 Mohm at tt) from the far plate to x holds the plate at x's rest level, within 0.25 mV
against leakage, so that every event finds C_S with the charge of its rest; above 0.6 kHz the keeper acts
on the input as a 24 Mohm resistor to a quiet node, a twelfth of R_F's noise current squared. A lift of
15 uA, biased at a 0.15 V overdrive from a diode of its own, brings x back to avdd before the switch
opens.

While the event's charge arrives, the whole current that C_S takes flows through the clamp into the
folded cascode. The input PMOS (600 uA) gives up its current as in rises, and an NMOS half beside the
fold sink (300 uA at rest), whose gate follows in through a 15.9 pF capacitor and is biased from a
one-fiftieth replica through 50 Mohm, draws more, so the amplifier's output current is not capped at the
fold sink's. 20 pC on a 40 pF strip lifts the struck input about 70 mV during the event's rise, and
from 100 ns after the event's start the input stays within a few mV of rest until the reset ends.

The trim sets I_res2 = I_res1 (1 + 0.01 (code - 7.5)) nominally. Inside the channel at tt the ratio runs
from 0.857 at code 0 to 1.006 at code 15 in steps of 0.99 to 1.03%: sink 2 is drawn so that the Q0
term's null, near a ratio of 0.94, lies in the middle of the range.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - digital pin levels
   * - ibias
     - input
     - avdd
     - 10 uA from a source with 1 Mohm in parallel
   * - in
     - input
     -
     - strip, whose positive charge drives csp_out down
   * - cal_in
     - input
     - 0 to 3 V
     - 1 pF calibration capacitor to in, driven by the pulser that follows cal_base and cal_fire
   * - csp_out
     - output
     -
     - CSP output, V_Q at rest
   * - aux_out
     - output
     -
     - flat-top output, V_AUX0 at rest
   * - trim[3:0]
     - input
     - dvdd
     - I_res2 trim code
   * - hold_en
     - input
     - dvdd
     - the next flat-top is held on the first hold capacitor
   * - cmp_en
     - input
     - dvdd
     - the next flat-top is held on the second hold capacitor and compared with the first
   * - cmp_out
     - output
     - dvdd
     - high when the second held flat-top lies above the first, valid from a read strobe to the next
   * - busy
     - output
     - dvdd
     - high from the arm until SW_AUX closes

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - avdd
     - 3.0 to 3.6 V, nominal 3.3 V
   * - dvdd
     - 1.08 to 1.32 V, nominal 1.2 V
   * - Temperature
     - -20 to 85 C
   * - Strip
     - 10 to 40 pF from in to avss, with 20 ohm in series
   * - Signal
     - positive charge as a current triangle of 25 ns rise and 25 ns fall
   * - Bias
     - 10 uA from a source with 1 Mohm in parallel, into ibias
   * - Supplies at start-up
     - avdd, dvdd and ibias rise together from zero within 10 us, from a start with the start-up timer
       run down
   * - cal_in
     - driven through 50 ohm with 25 ns rising edges, every fall over 50 us
   * - Loads
     - csp_out and aux_out 1 pF each, digital outputs 10 fF
   * - Digital inputs
     - dvdd levels through 100 ohm with 1 ns edges

The corners are tt (3.3 V, 27 C, typical passives), ss_cold (3.0 V, -20 C, wcs passives) and ff_hot
(3.6 V, 85 C, bcs passives).

Start-up needs the supplies to start from zero with the start-up timer run down. The timer is an RC on
avdd of about 20 us, and its pulse closes the far plate switch and shorts R_F and the resistors of the
bias filters. A dropout of 20 us leaves the channel off its rest (failing): with avdd, dvdd and ibias
brought to zero in 1 us, held off for 20 us and brought back in 1 us, the timer's pulse rose no higher
than 0.21 V (tt) and 0.07 V (ss_cold) after the return, the far plate stayed 1.53 V and 1.34 V under x,
held by the keeper, and 50 us after the return csp_out lay 277 mV and 160 mV under rest; a 10 pC event
then read 166% and 159% higher than the same event before the dropout. After 200 us off (tt) the channel
started normally: csp_out within 0.2 mV of rest and the same event within 0.04%. These are scratch runs
of the channel harness on commit 01269b7, outside CI.

In an array
-----------

On a strip detector most of a strip's capacitance is to its neighbours, and each neighbour's CSP takes
that capacitance times the struck input's movement. The benches model three strips side by side, each of
capacitance C (10 or 40 pF), with 0.4 C to each neighbour and 0.2 C to the backplane, each on its own
channel (benches/array.inc). Because C_S holds the struck input, the neighbours see only its movement
during the event's rise, about 70 mV with 40 pF strips, and the few mV by which it stands above rest
while C_S holds the charge, which it gives back at the reset's end. Each neighbour of a struck strip arms
once (one busy pulse of 35 ns) and neither resets nor strobes, with 10 or 40 pF strips at every corner;
5 us after the event its csp_out and far plate are back near rest. The figures are in the results below
(xtalk_resets, xtalk_after, xtalk_after_plate, xtalk_shared).

Calibration logic
-----------------

The calibration search (rtl/cal_search.sv) runs on dvdd from a 10 MHz clock. A rising edge of start
begins a search, and a start during a search is ignored. From the most significant bit down, the logic
sets the bit, injects 2 pC on a zero baseline with hold_en, waits for cal_in's fall, injects 2 pC on a
1 pC baseline with cmp_en and clears the bit if cmp_out is high. After bit 0, trim holds the code and done
rises. rst_n clears every register at once and is released on the clock after two edges.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 10 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, after which trim is 8
   * - start
     - input
     - a rising edge starts a search (synchronised)
   * - cmp_out
     - input
     - the channel's comparison (synchronised)
   * - done
     - output
     - low during a search, high after it until the next start
   * - trim[3:0]
     - output
     - code 8 after reset, the found code after a search
   * - hold_en, cmp_en
     - output
     - to the channel's pins of the same name
   * - cal_base
     - output
     - the pulser drives cal_in to 1 V (1 pC)
   * - cal_fire
     - output
     - the pulser drives cal_in 2 V higher (2 pC)

.. list-table:: Sequence of one bit, in 0.1 us clocks
   :header-rows: 1

   * - Step
     - Clocks
   * - trim set, its bias settles (the first bit also waits a whole fall)
     - 20
   * - hold_en, then cal_fire one clock later, both held through the reset, strobe and SW_AUX closing
     - 31
   * - cal_in falls
     - 600
   * - cmp_en, cal_base one clock later, cal_fire one clock after that (0.1 us spacing)
     - 32
   * - cmp_out read at the end of the event window, then cal_in falls
     - 600

A whole search takes about 0.58 ms. The baseline comes one clock (0.1 us) before the calibration charge,
the spacing of the rejection row, so that the residue of R_F's decay and the chain's lag behind it are
trimmed as the row sees them.

With a 40 pF strip the search was run on the transistors from power-up, the logic in Icarus against the
whole channel (doc/startup_search.rst). It ends at codes 5, 6 and 4 at tt, ss_cold and ff_hot, where a
1 pC baseline 0.1 us old is rejected by 98.13%, 96.34% and 99.96%. The first comparison's kick on the
first held value, from the second's step away from its power-up level, is 0.47, 0.94 and -0.34 mV, and
the first decision is right at every corner.

Results
-------

Every figure below comes from the signoff run of the project's CI on a clean clone of commit 7a4fed3
(CI run 9), with the core extracted from its layout and the other cells simulated from their schematics,
except where the source column says otherwise. The logic's figures do not depend on a process corner and
stand under tt. The curves below were drawn from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 13 13 13 13 18

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Flat-top at 10 pC, V_FT
     - 
     - 0.674 V
     - 0.612 V
     - 0.749 V
     - transistors, core extracted
   * - Flat-top error against (C_LPF/C_F)(Q1/C_AUX)
     - at most 10%
     - 5.77%
     - 5.84%
     - 5.73%
     - transistors, core extracted
   * - INL, 2 to 20 pC
     - at most 1% FS
     - 0.028%
     - 0.021%
     - 0.042%
     - transistors, core extracted
   * - Rejection of 1 pC under 10 pC, at the model's code
     - at least 95%
     - 98.76%
     - 97.89%
     - 99.34%
     - transistors at the model's code
   * - Rejection under mismatch, 10 samples
     - at least 95%
     - 97.39% to 99.50%
     - 
     - 
     - transistors at each sample's model code
   * - Rejection at code 8
     - printed
     - 98.76%
     - 96.79%
     - 99.50%
     - transistors, core extracted
   * - Rejection on aux_out's level above its quiet value
     - printed
     - 98.17%
     - 98.59%
     - 97.86%
     - transistors at the model's code
   * - CSP gain nonlinearity, 0 to 0.8 pC
     - at most 1%
     - 0.250%
     - 0.260%
     - 0.227%
     - transistors, core extracted
   * - ENC, 10 pF, CR-RC2 with 1 us
     - at most 1000 e
     - 678 e
     - 546 e
     - 869 e
     - transistors, .noise estimate
   * - Return after 20 pC
     - at most 5 us
     - 3.56 us
     - 3.64 us
     - 3.46 us
     - transistors, core extracted
   * - Return under mismatch, 10 samples
     - at most 5 us
     - 3.50 us to 3.65 us
     - 
     - 
     - transistors, core extracted
   * - Return after 20 pC, 40 pF strip
     - at most 5 us
     - 3.56 us
     - 3.65 us
     - 3.48 us
     - transistors, core extracted
   * - Return of 20 pC 10 us after 20 pC
     - at most 5 us
     - 3.56 us
     - 3.65 us
     - 3.46 us
     - transistors, core extracted
   * - Flat-top of 20 pC 10 us after 20 pC, against the first
     - at most 0.2%
     - 0.027%
     - 0.016%
     - 0.052%
     - transistors, core extracted
   * - Input from 100 ns after a 20 pC event's start to the reset's end
     - at most 20 mV
     - 3.8 mV
     - 3.3 mV
     - 4.6 mV
     - transistors, core extracted
   * - CSP phase margin, 40 pF
     - at least 55 deg
     - 73.9 deg
     - 74.2 deg
     - 73.7 deg
     - transistors, loop gain
   * - CSP phase margin, 10 pF
     - at least 45 deg
     - 54.7 deg
     - 53.6 deg
     - 55.6 deg
     - transistors, loop gain
   * - CSP phase margin with C_S held, worse of 10 and 40 pF
     - at least 45 deg
     - 51.7 deg
     - 60.5 deg
     - 52.9 deg
     - transistors, loop gain
   * - Integrator phase margin, worse of SW_AUX open and closed
     - at least 45 deg
     - 59.3 deg
     - 63.5 deg
     - 54.4 deg
     - transistors, loop gain
   * - Supply power, idle, ibias from 10 uA with 1 Mohm in parallel
     - at most 6 mW
     - 4.42 mW
     - 
     - 
     - transistors, transient
   * - Idle after a 10 us supply ramp from zero
     - at most 50 us
     - 8.6 us
     - 16.4 us
     - 5.6 us
     - transistors, core extracted
   * - Rejection, 40 pF, baseline 1 us old, own search
     - at least 95%
     - 99.72%
     - 99.52%
     - 99.42%
     - transistors, core extracted
   * - Rejection, 40 pF, baseline 0.1 us old
     - 95% (stretch)
     - 99.34%
     - 97.49%
     - 99.96%
     - transistors, core extracted
   * - Rejection, 40 pF, baseline 0.1 us old, at the code of the search on the transistors
     - at least 95%
     - 99.34%
     - 97.49%
     - 98.71%
     - transistors, core extracted
   * - busy pulses of the calibration's 2 V step, 40 pF
     - exactly 1
     - 1
     - 1
     - 1
     - transistors, core extracted
   * - The step's flat-top against its charge on the slope of 2 pC, 40 pF
     - at most 5%
     - 2.36%
     - 1.33%
     - 2.80%
     - transistors, core extracted
   * - The step's reset before the time-out, 40 pF
     - at least 5 ns
     - 16.3 ns
     - 19.9 ns
     - 10.4 ns
     - transistors, core extracted
   * - busy pulses of 2 pC, 40 pF
     - exactly 1
     - 1
     - 1
     - 1
     - transistors, core extracted
   * - Reset of 2 pC before the time-out, 40 pF
     - at least 5 ns
     - 9.1 ns
     - 11.2 ns
     - 7.4 ns
     - transistors, core extracted
   * - Resets from the calibration's 1 V step, 40 pF
     - 0
     - 0
     - 0
     - 0
     - transistors, core extracted
   * - busy pulses per event
     - exactly 1
     - 1
     - 1
     - 1
     - transistors, core extracted
   * - Input stress during 20 pC
     - at most 3.6 V
     - 2.74 V
     - 2.42 V
     - 3.06 V
     - transistors, core extracted
   * - Neighbours' resets and strobes, 20 pC on the middle strip, 10 and 40 pF
     - 0
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - array strip model, three channels
   * - Neighbour's flat-top for 10 pC beside 20 pC, 10 pF
     - at most 1%
     - 0.033%
     - 0.019%
     - 0.057%
     - array strip model, three channels
   * - Neighbours' csp_out 5 us after 20 pC on the middle strip, 10 and 40 pF
     - at most 10 mV
     - 1.6 and 6.9 mV
     - 1.4 and 6.4 mV
     - 1.0 and 4.2 mV
     - array strip model, three channels
   * - Neighbours' far plate 5 us after 20 pC on the middle strip, 10 and 40 pF
     - at most 1 mV
     - 0.50 and 0.84 mV
     - 0.38 and 0.89 mV
     - 0.72 and 0.71 mV
     - array strip model, three channels
   * - Far plate from x at the operating point
     - at most 0.25 mV
     - 0.16 mV
     - 0.20 mV
     - 0.11 mV
     - transistors, operating point
   * - Supply power, idle, project budget, ibias from 10 uA with 1 Mohm in parallel
     - at most 4.5 mW
     - 4.42 mW
     - 
     - 
     - transistors, transient
   * - Held flat-top drift over 120 us, both capacitors tracking from rest, no comparison before
     - at most 0.2 mV
     - 0.0033 mV
     - 0.0017 mV
     - 0.0486 mV
     - hold block, schematic
   * - Arm time-out
     - 28 to 45 ns
     - 35.8 ns
     - 36.7 ns
     - 34.8 ns
     - ctrl block, schematic
   * - Chain time constants in sum
     - at most 25 ns
     - 9.7 ns
     - 11.6 ns
     - 8.0 ns
     - lpf block, schematic
   * - Trim accuracy of the drawn core
     - at most 0.6%
     - 0.39%
     - 0.39%
     - 0.21%
     - core extracted alone
   * - Model flat-top at 10 pC
     - 
     - 0.676 V
     - 0.615 V
     - 0.752 V
     - model, parameters from the channel
   * - Model against transistors at 10 pC
     - at most 2%
     - 0.40%
     - 0.43%
     - 0.48%
     - model and transistors
   * - Calibration bench failures
     - 0
     - 0
     - 
     - 
     - RTL and model, Icarus
   * - Unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - RTL, Icarus
   * - Flow violations (routing, antenna, DRC)
     - 0
     - 0
     - 
     - 
     - stock flow
   * - Slack, slow library, 5% derate
     - at least 0
     - 0.373 ns
     - 
     - 
     - stock flow, OpenSTA
   * - Slack, fast library, 5% derate
     - at least 0
     - 0.128 ns
     - 
     - 
     - stock flow, OpenSTA
   * - Core area
     - reported
     - 12,250 um2
     - 
     - 
     - layout

The two power rows are for the specification's bias source, 10 uA with 1 Mohm in parallel, which
delivers 9.10 uA at ibias's 0.90 V at tt; every current of the channel scales with it. With an ideal
10 uA into ibias the idle power is 4.86 mW at tt, over the 4.5 mW budget (failing).

The start-up row is for a 10 us ramp from zero. Its bench ramps avdd and dvdd with the bias source at
10 V from the start; with ibias ramped together with them the same bench gives 8.6, 16.4 and 5.4 us. A
30 us ramp at tt misses the row (failing): 50 us after the ramp's end csp_out still lay 81 mV under rest
and the far plate 8.6 mV under x. A 100 us ramp at tt leaves the reset on for good (failing): the
timer's pulse rose to only 1.14 V, 36 us into the ramp with avdd at 1.18 V, and 50 us after the ramp's
end the reset was on, in sat at 0.87 V and busy was high; a 10 pC event then gave no read strobe and
no flat-top.

The drift row holds with both capacitors tracking from rest and no comparison before. After a
comparison the held values drift by more than 0.2 mV over 120 us (failing): with a comparison just after
sampling, held1 and held2 drifted -2.71 and -2.69 mV over the next 120 us at tt, as the StrongARM's
floating tail, left 0.30 V above its rest, relaxed. signoff/pending lists it.

The figures of these three paragraphs are scratch runs on commit 01269b7, outside CI: the power bench
with each source, the startup bench with ibias ramped, the channel harness with a slower ramp and a
10 pC event, and the hold block bench with a comparison after sampling.

The calibration search on the model ends at codes 8, 9 and 7 at tt, ss_cold and ff_hot, where the
channel's own null of the 10 pC Q0 term lies at 9.2, 10.9 and 7.6, and at codes 5 to 10 over the
mismatch samples, whose nulls lie at 7.4 to 10.7. With a 40 pF strip the null lies at 6.2, 7.4 and 4.5
(baseline 1 us old) and 6.7, 9.5 and 4.0 (0.1 us old), and the search on the transistors ends at codes
6, 7 and 5. The flat-top at code 8 lies 5.8% under
(C_LPF/C_F)(Q1/C_AUX), because I_res2/I_res1 is 0.937 there. The logic is unchanged since the CI run of commit 3dc064f, in whose flow the
synthesised logic held 184 cells of the kit's standard library, 43 of them flip-flops, in 3,478 um2.

Model
-----

The real-number model in model/ follows the design's equations block by block and runs in Icarus. Its
parameters come from runs of the whole channel netlist at the corner and mismatch sample in question,
with the block under test set by sources added after the channel (benches/parameters.py): C_F as charge
over the csp_out step, R_F, C_LPF, C_AUX, C_CAL, the chain's delay, the clamp level, C_S and the far
plate's room from one run, I_res1 and I_res2 from one walk through the sink states (I_res2 at every code
as the code-0 current plus the steps of its set bits, checked at code 15), V_Q and the thresholds at rest,
and the hold's offset and droop at the calibration's level. The integrator's
follower while SW_AUX is closed (5 ns response, 0.5 pF on sum, 100 ohm switch), the comparator and gate
delays and the ctrl timings are design values.

.. list-table:: Model parameters from the channel netlist (model bench, same CI runs)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - C_F, charge over the csp_out step
     - 1.070 pF
     - 1.167 pF
     - 0.972 pF
   * - C_LPF
     - 1.004 pF
     - 1.105 pF
     - 0.904 pF
   * - C_AUX
     - 13.82 pF
     - 15.22 pF
     - 12.42 pF
   * - R_F
     - 2.049 Mohm
     - 2.870 Mohm
     - 1.343 Mohm
   * - I_res1
     - 9.297 uA
     - 9.166 uA
     - 9.425 uA
   * - I_res2/I_res1 at code 8
     - 0.9369
     - 0.9368
     - 0.9374
   * - V_Q, V_th1, V_th2, V_th3
     - 3.108, 1.659, 3.099, 2.754 V
     - 2.831, 1.511, 2.823, 2.508 V
     - 3.380, 1.803, 3.368, 2.993 V
   * - V_AUX0
     - 0.643 V
     - 0.691 V
     - 0.595 V
   * - Chain delay
     - 9.8 ns
     - 11.7 ns
     - 8.0 ns
   * - Hold offset
     - -0.039 mV
     - 0.039 mV
     - 0.039 mV
   * - Held-node drift
     - -0.094 mV/100 us
     - -0.090 mV/100 us
     - -0.055 mV/100 us

The hold's offset is found by bisection to 0.08 mV with both held nodes forced at the calibration's
level, so the sampling switches' charge is left out; in scratch runs at tt and three mismatch samples it
agreed with a bisection through the switches within 0.06 mV. The held-node drift is read from an operating point of
the channel, so it includes the 1 Tohm node shunts that the channel's operating point needs (about a third
of it at tt) and ngspice's gmin across the junctions. It is not an upper bound for the values that the
search compares: the StrongARM's tail floats between comparisons and, after one, relaxes for hundreds of
us, and its relaxation reaches both held nodes through the input devices (see the held flat-top drift in
Results). A first held value sampled 65 us after a comparison drifted -0.24 mV in the 63 us to the next
comparison at tt, against -0.06 mV from the model's drift and 0.0001 mV with no comparison before
(scratch runs of the hold block on commit 01269b7). The model's own null of the 10 pC Q0 term
lies at 8.7, 8.3 and 9.8 (CI run 9), against the channel's 9.2, 10.9 and 7.6: 2.6 codes under it at
ss_cold and 2.2 above it at ff_hot. An earlier run traced about 3% of Q0 at ff_hot to a tail of C_AUX's
emptying that the channel's aux_out holds at the event and the model's does not; the rest was not
traced. The calibration's 2 pC on cal_in lands within 2 codes of the channel's null at each corner.

Outside CI, `make model-linearity` sweeps the flat-top from 2 to 20 pC in 0.25 pC steps and
`make model-calibration` records a whole calibration with the sweep of every code, both on
tests/cases/model_typical.txt unless MODEL_PARAMETERS names another set; the records below use the sets
that the model bench of CI run 9 wrote at each corner.

.. list-table:: Records on the model (benches/model_records.py, as make model-linearity and make model-calibration run it, with the parameter sets of CI run 9, commit 7a4fed3)
   :header-rows: 1

   * - Parameter set
     - INL, 2 to 20 pC in 0.25 pC steps
     - Slope
     - Difference at codes 7, 8, 9 (2 pC on 1 pC less on 0)
     - Best code
     - Search
   * - tt
     - 0.033% FS
     - 67.78 mV/pC
     - -0.89, -0.17, +0.52 mV
     - 8
     - 8
   * - ss_cold
     - 0.033% FS
     - 61.56 mV/pC
     - -1.49, -0.77, -0.09 mV
     - 9
     - 9
   * - ff_hot
     - 0.037% FS
     - 75.44 mV/pC
     - -0.42, +0.26, +0.96 mV
     - 8
     - 7

Every record ran to its end, with no failure. At ff_hot the search ends one code below the best code of
the sweep, as a binary search does when the difference at the best code is positive. The logic bench
allows one step.

Curves
------

.. figure:: flat_top.png

   Flat-top against charge at the three corners, with the residuals from each corner's least-squares
   line (transistors, core extracted).

.. figure:: q0_trim.png

   Q0 term of the flat-top against trim code, 10 pF strip with the baseline 0.1 us before the event and
   40 pF strip with the baseline 1 us and 0.1 us before it, at the codes that the rejection benches ran,
   with the model's term at every code.

.. figure:: return.png

   csp_out after a 20 pC event on a 10 pF strip, and its distance from the pre-event level.

.. figure:: noise.png

   Output noise density of the CSP from .noise, with the ENC of each corner (an estimate from .noise,
   CR-RC2 shaping with both time constants 1 us).

.. figure:: core_layout.png

   The drawn core: sinks with their trim in one row with end dummies, C_F and C_LPF in a common-centroid
   square inside a dummy ring.

doc/plot_datasheet.py drew the four curves from the folder of CI run 9, a clean clone of commit 7a4fed3
(`python3 doc/plot_datasheet.py --signoff-run build/signoff/channel --commit 7a4fed3`), and
doc/plot_core_layout.py drew the layout. `make datasheet` runs the same benches at the three corners
outside CI and draws the curves from them.
