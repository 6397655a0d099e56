import os
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.parameters import (NAMES, binary_weighted, capacitance, common_current,  # noqa: E402
                                coupled_capacitance, decay, decaying_step, decision, elmore_delay, flip_point,
                                format_parameters, mean_and_spread, nodes_at_code, settled_current, sink_current,
                                value_at)
from measure.waves import MeasureError, column, read_table  # noqa: E402
from channel_runs import environment, figure, report, run  # noqa: E402

UNTRIMMED = 8

# accuracy of the parameter runs, the same as the event benches'; a largest step of 5 ns leaves the
# edges to the truncation error control, except in the hold's comparisons (1 ns), where the comparator
# regenerates
OPTIONS = ".option method=gear reltol=1e-4"

# chain and clamp run: SW_AUX opens, a test charge leaves sum, then the strip event, the calibration
# step and last a 20 pC event that the clamp holds, read while C_S holds its charge
SWITCH_OPEN = 10e-9
AUX_CHARGE = 1e-12
AUX_PULSE = (80e-9, 130e-9)
STRIP_CHARGE = 0.5e-12
STRIP_TIME = 220e-9
STRIP_CENTROID = STRIP_TIME + 25e-9
STRIP_READS = (STRIP_TIME + 100e-9, STRIP_TIME + 290e-9)
CAL_TIME = STRIP_TIME + 300e-9
CAL_STEP = 0.5
CAL_READS = (CAL_TIME + 100e-9, CAL_TIME + 300e-9)
CLAMP_EVENT = 20e-12
CLAMP_START = CAL_READS[1] + 50e-9
CLAMP_READ = CLAMP_START + 150e-9
BEFORE = 5e-9
EDGE = 1e-9
AUX_READS = (AUX_PULSE[0] - BEFORE, STRIP_TIME - BEFORE)
# test capacitors of C_S's drawn size and of one C_F unit take known charges, and their voltages give
# C_S and the drawn C_F
TEST_CHARGE = 1e-12
UNIT_CHARGE = 0.1e-12
TEST_PULSE = (20e-9, 120e-9)
TEST_READ = 200e-9
C_F_UNITS = 4
C_F_UNIT = "w=12.9u l=12.9u"

# sink states, visited in this order by one transient with the trim lines, sink_en and slow forced and
# in and sum held at rest. The disabled states come first, so that no sink's turn-off tail reaches
# them, and each state is held until the sink bias has settled from its step.
Sink = namedtuple("Sink", "name code enable slow")
SINK_STATES = (Sink("off_c8", 8, 0, 0), Sink("off_c0", 0, 0, 0), Sink("off_c15", 15, 0, 0),
               Sink("slow_off", 15, 0, 1), Sink("slow_on", 15, 1, 1), Sink("on_c15", 15, 1, 0),
               Sink("on_c8", 8, 1, 0), Sink("on_c4", 4, 1, 0), Sink("on_c2", 2, 1, 0), Sink("on_c1", 1, 1, 0),
               Sink("on_c0", 0, 1, 0))
SINK_HOLD = 1.5e-6
SINK_EARLY = 2 / 3
SETTLED = 0.2e-9
OFF_AGREEMENT = 0.1e-9
# the trim units sit in parallel on one cascode node, so code 15 must be the sum of the single bits
SUPERPOSITION = 1e-9

# hold runs at the calibration's level: both held nodes forced, the comparator clocked once a run
CALIBRATION_CHARGE = 2e-12
SEARCH_SPAN = 2.5e-3
SEARCH_STEPS = 6
COMPARE_EDGE = 5e-9
HOLD_READ = COMPARE_EDGE + 100e-9
HELD_STEP = 10e-3
DROOP_STEP = (20e-9, 30e-9)
DROOP_END = 100e-9

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|[Tt]imestep too small|simulation\(s\) aborted|"
                     r"could not be simulated", re.MULTILINE)
NODE = re.compile(r"^([A-Za-z0-9_.]+) = (\S+)\s*$", re.MULTILINE)


def simulate(name, body):
    name = "parameters_" + name
    output = run(name, body, "model parameters")
    with open(folder_file(name + ".log")) as handle:
        failure = FAILURE.search(handle.read())
    if failure:
        raise MeasureError(f"run {name}: {failure.group(0).strip()}")
    return name, output


def folder_file(name):
    return os.path.join(environment("SIGNOFF_DIR"), name)


# Every run is the whole channel, first, as the benches place it. What is added comes after it and
# draws no random numbers (plain sources and nodesets), so each run sees the same sample's devices.
def harness(extra=""):
    return f".include {ROOT}/benches/harness.inc\n.param q1=0 code={UNTRIMMED}\n{extra}"


def nodesets(levels, name):
    path = folder_file(name)
    with open(path, "w") as handle:
        handle.write("".join(f".nodeset v({node})={value:.10e}\n" for node, value in levels.items()))
    return f".include {path}\n"


def pwl(points):
    """pwl pairs; a level may be a number or a deck expression such as {vdd}."""
    for (earlier, _), (later, _) in zip(points, points[1:]):
        if later <= earlier:
            raise MeasureError("pwl times do not rise")
    return " ".join(f"{time:.9g} {value if isinstance(value, str) else format(value, '.6g')}"
                    for time, value in points)


def triangle(charge, pulse):
    """pwl points of a current triangle that carries charge over pulse (start, end)."""
    start, end = pulse
    return [(0.0, 0), (start, 0), ((start + end) / 2, 2 * charge / (end - start)), (end, 0)]


def steps(start, changes, edge=EDGE):
    """pwl points of a level that starts at start and changes at each (time, level)."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        points += [(time, level), (time + edge, new)]
        level = new
    return points


Rest = namedtuple("Rest", "levels nodes seed")


def rest():
    """Levels at rest, and a nodeset file of every node that later runs start from."""
    body = harness() + """
.control
op
print all > parameters_rest_nodes.txt
let v_q = v(csp_out)
let v_in = v(in)
let v_aux0 = v(aux_out)
let v_th1 = v(xchan.xschmitt.th1)
let v_th2 = v(xchan.xschmitt.th2)
let v_th3 = v(xchan.xschmitt.th3)
let v_floor = v(xchan.xschmitt.vfl)
let far_plate_mv = 1e3*abs(v(xchan.xcsp.fs) - v(xchan.xcsp.x))
print v_q v_in v_aux0 v_th1 v_th2 v_th3 v_floor far_plate_mv
.endc
"""
    name, output = simulate("rest", body)
    levels = {key: figure(output, key, name) for key in ("v_q", "v_in", "v_aux0", "v_th1", "v_th2", "v_th3",
                                                          "v_floor", "far_plate_mv")}
    with open(folder_file("parameters_rest_nodes.txt")) as handle:
        listed = [(node, value) for node, value in NODE.findall(handle.read()) if not node.startswith("n.")]
    try:
        nodes = {node: float(value) for node, value in listed}
    except ValueError:
        raise MeasureError(f"run {name}: a node voltage is not a number") from None
    if "csp_out" not in nodes or "xchan.xhold.held1" not in nodes:
        raise MeasureError(f"run {name} listed no node voltages")
    return Rest(levels, nodes, nodesets(nodes, "parameters_rest.inc"))


def seed_at_code(resting, code):
    """Nodesets of the channel at rest with the trim pins at code, so that a run at another code than the
    one at rest also starts without gmin stepping."""
    if code == UNTRIMMED:
        return resting.seed
    nodes = nodes_at_code(resting.nodes, UNTRIMMED, code, float(environment("SIGNOFF_VDD")),
                          float(environment("SIGNOFF_VDD_DIG")))
    return nodesets(nodes, f"parameters_rest_c{code}.inc")


def chain(seed):
    """C_AUX, C_F, R_F, C_LPF, the chain's delay, C_CAL, the clamp level, C_S and the far plate's room,
    from one run."""
    width, length = saturation_capacitor()
    stop = CLAMP_READ + BEFORE
    probes = ("v(csp_out) v(xchan.lpf_end) v(aux_out) v(xchan.sum) v(cal_in) v(xchan.xcsp.x) v(xchan.xcsp.fco) "
              "v(csref) v(cfref)")
    # aux_rst starts at avdd, where ctrl holds it at rest
    switch = pwl(steps("{vdd}", [(SWITCH_OPEN, 0)]))
    test_charge = pwl(triangle(AUX_CHARGE, AUX_PULSE))
    events = pwl([(0.0, 0), (STRIP_TIME, 0), (STRIP_TIME + 25e-9, STRIP_CHARGE / 25e-9), (STRIP_TIME + 50e-9, 0),
                  (CLAMP_START, 0), (CLAMP_START + 25e-9, CLAMP_EVENT / 25e-9), (CLAMP_START + 50e-9, 0)])
    body = harness(seed + f"""
vfrst xchan.aux_rst 0 pwl({switch})
iaux xchan.sum 0 pwl({test_charge})
istrip 0 det pwl({events})
icsref 0 csref pwl({pwl(triangle(TEST_CHARGE, TEST_PULSE))})
xcsref csref 0 cap_cmim w={width} l={length}
icfref 0 cfref pwl({pwl(triangle(UNIT_CHARGE, TEST_PULSE))})
xcfref cfref 0 cap_cmim {C_F_UNIT}
{OPTIONS}
""") + f"""
.control
alter @vcal[pwl] = [ {pwl(steps(0.0, [(CAL_TIME, CAL_STEP)]))} ]
save {probes}
tran 0.5n {stop:.6g} 0 5n
set wr_singlescale
set wr_vecnames
wrdata parameters_chain.txt {probes}
.endc
"""
    simulate("chain", body)
    return chain_figures(read_table(folder_file("parameters_chain.txt")))


def chain_figures(table):
    times = column(table, "time")
    csp = column(table, "v(csp_out)")
    lpf = column(table, "v(xchan.lpf_end)")
    aux = column(table, "v(aux_out)")
    total = column(table, "v(xchan.sum)")
    cal = column(table, "v(cal_in)")

    # C_AUX's charge is read across it, so the virtual ground's own error drops out
    across = [a - s for a, s in zip(aux, total)]
    c_aux = capacitance(AUX_CHARGE, value_at(times, across, AUX_READS[1]) - value_at(times, across, AUX_READS[0]))

    base_time = STRIP_TIME - BEFORE
    base = value_at(times, csp, base_time)
    fall = [base - value for value in csp]
    first, second = STRIP_READS
    step, tau = decaying_step(STRIP_CENTROID, first, value_at(times, fall, first),
                              second, value_at(times, fall, second))
    c_f = capacitance(STRIP_CHARGE, step)

    # C_LPF's charge, likewise read across it, ends on C_AUX
    chain_input = [v - s for v, s in zip(lpf, total)]
    c_lpf = coupled_capacitance(c_aux, value_at(times, across, second) - value_at(times, across, base_time),
                                value_at(times, chain_input, second) - value_at(times, chain_input, base_time))
    chain_tau = elmore_delay(times, csp, lpf, base_time, second)

    # the strip event's tail, extrapolated along its own decay, is taken off the calibration step
    left = [f - decay(step, STRIP_CENTROID, tau, t) for t, f in zip(times, fall)]
    third, fourth = CAL_READS
    cal_fall, _ = decaying_step(CAL_TIME + EDGE / 2, third, value_at(times, left, third),
                                fourth, value_at(times, left, fourth))
    cal_rise = value_at(times, cal, third) - value_at(times, cal, CAL_TIME - BEFORE)

    # the clamp: csp_out and fco while C_S holds the 20 pC event, and C_S from a test charge
    c_s = capacitance(TEST_CHARGE, value_at(times, column(table, "v(csref)"), TEST_READ))
    c_f_drawn = C_F_UNITS * capacitance(UNIT_CHARGE, value_at(times, column(table, "v(cfref)"), TEST_READ))
    x_rest = value_at(times, column(table, "v(xchan.xcsp.x)"), CLAMP_START - 2e-9)
    fco = value_at(times, column(table, "v(xchan.xcsp.fco)"), CLAMP_READ)
    return {"c_f": c_f, "r_f": tau / c_f, "c_aux": c_aux, "c_lpf": c_lpf, "chain_tau": chain_tau,
            "c_cal": capacitance(c_f * cal_fall, cal_rise), "v_clamp": value_at(times, csp, CLAMP_READ),
            "c_s": c_s, "s_room": x_rest - fco, "c_f_drawn": c_f_drawn}


def sink_sources():
    """pwl sources that walk the sink states, and the instant at which each state ends."""
    ends = [SINK_HOLD * (index + 1) for index in range(len(SINK_STATES))]
    lines = []
    for node, level in (("sink_en", lambda state: state.enable), ("slow", lambda state: state.slow),
                        *((f"t{bit}", lambda state, bit=bit: (state.code >> bit) & 1) for bit in range(4))):
        changes = [(end, f"{{vdd*{level(after)}}}") for end, before, after in zip(ends, SINK_STATES, SINK_STATES[1:])
                   if level(after) != level(before)]
        start = f"{{vdd*{level(SINK_STATES[0])}}}"
        lines.append(f"vf{node} xchan.{node} 0 pwl({pwl(steps(start, changes))})")
    return "\n".join(lines) + "\n", ends


def sinks(levels, seed):
    """Sink currents of every state, each read at the end of its hold once it has settled."""
    sources, ends = sink_sources()
    probes = "i(vfin) i(vfsum)"
    # csp_out is held too: with in forced the CSP runs open loop, and its output wanders by tens of
    # microvolts from step to step, which C_F and the chain would add to the currents at in and sum
    body = harness(seed + f"""vfin in 0 {levels['v_in']:.10g}
vfsum xchan.sum 0 {levels['v_aux0']:.10g}
vfcsp csp_out 0 {levels['v_q']:.10g}
vfaux_rst xchan.aux_rst 0 0
{sources}{OPTIONS}
""") + f"""
.control
save {probes}
tran 1n {ends[-1]:.6g} 0 20n
set wr_singlescale
set wr_vecnames
wrdata parameters_sinks.txt {probes}
.endc
"""
    simulate("sinks", body)
    table = read_table(folder_file("parameters_sinks.txt"))
    times = column(table, "time")
    if times[-1] < ends[-1] - EDGE:
        raise MeasureError("the walk through the sink states ended early")
    currents = {}
    for state, end in zip(SINK_STATES, ends):
        early = end - (1 - SINK_EARLY) * SINK_HOLD
        late = end - 2 * EDGE
        try:
            currents[state.name] = tuple(
                settled_current(value_at(times, column(table, probe), early),
                                value_at(times, column(table, probe), late), SETTLED)
                for probe in ("i(vfin)", "i(vfsum)"))
        except MeasureError as error:
            raise MeasureError(f"sink state {state.name}: {error}") from None
    return currents


def sink_values(currents):
    """I_res1, I_res2 at every code and both slow currents from the sink states' currents."""
    off_in = common_current([currents[name][0] for name in ("off_c8", "off_c0", "off_c15")], OFF_AGREEMENT)
    off_sum = common_current([currents[name][1] for name in ("off_c8", "off_c0", "off_c15")], OFF_AGREEMENT)
    bits = {weight: sink_current(off_sum, currents[f"on_c{weight}"][1]) for weight in (1, 2, 4, 8)}
    sink2 = binary_weighted(sink_current(off_sum, currents["on_c0"][1]), bits)
    measured = sink_current(off_sum, currents["on_c15"][1])
    if abs(sink2[15] - measured) > SUPERPOSITION:
        raise MeasureError(f"I_res2 at code 15 is {measured * 1e9:.3f} nA, the single bits add to "
                           f"{sink2[15] * 1e9:.3f} nA")
    values = {f"i_res2_c{code}": current for code, current in sink2.items()}
    sink1 = [sink_current(off_in, currents[f"on_c{code}"][0]) for code in (0, 1, 2, 4, 8, 15)]
    values["i_res1"], values["i_res1_spread"] = mean_and_spread(sink1)
    values["i_res1_slow"] = sink_current(currents["slow_off"][0], currents["slow_on"][0])
    values["i_res2_slow"] = sink_current(currents["slow_off"][1], currents["slow_on"][1])
    return values


def hold(levels, seed, c_aux):
    """Hold 1's leakage and capacitance, then a bisection of the comparator's offset with both held
    nodes forced at the calibration's level."""
    level = levels["v_aux0"] + CALIBRATION_CHARGE / c_aux
    supply = float(environment("SIGNOFF_VDD"))
    droop_steps = pwl(steps(level, [(DROOP_STEP[0], level + HELD_STEP)], DROOP_STEP[1] - DROOP_STEP[0]))
    body = harness(seed + f"""
vfheld1 xchan.xhold.held1 0 pwl({droop_steps})
vfheld2 xchan.xhold.held2 0 {level:.10g}
vfs1 xchan.sample1 0 0
vfs2 xchan.sample2 0 0
vfcmp xchan.compare 0 pwl(0 0 1 0)
.csparam half={{vdd/2}}
{OPTIONS}
""") + f"""
.control
save v(xchan.cmp) v(avdd) i(vfheld1)
op
let leak = i(vfheld1)
print leak
tran 0.2n {DROOP_END:.6g} 0 1n
meas tran drawn integ i(vfheld1) from={DROOP_STEP[0] - 10e-9:.6g} to={DROOP_END:.6g}
let charge = -drawn
print charge
alter @vfheld1[pwl] = [ 0 {level:.10g} 1 {level:.10g} ]
* the comparator stays in reset while the droop is read, then fires once in every step
alter @vfcmp[pwl] = [ 0 0 {COMPARE_EDGE:.6g} 0 {COMPARE_EDGE + EDGE:.6g} {supply:.6g} ]
set low = {-SEARCH_SPAN:g}
set high = {SEARCH_SPAN:g}
repeat {SEARCH_STEPS}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let second = {level:.10g} + middle
  alter vfheld2 dc = $&second
  tran 1n {HOLD_READ + 1e-9:.6g} 0 1n
  meas tran cmp_level find v(xchan.cmp) at={HOLD_READ:.6g}
  meas tran supply find v(avdd) at={HOLD_READ:.6g}
  echo "decision $middle $&cmp_level $&supply"
  if cmp_level gt half
    set high = $middle
  else
    set low = $middle
  end
end
.endc
"""
    name, output = simulate("hold", body)
    c_hold = capacitance(figure(output, "charge", name), HELD_STEP)
    # the source takes what leaks into the node, so a positive current is a rising held level
    droop_rate = figure(output, "leak", name) / c_hold
    found = re.findall(r"^decision (\S+) (\S+) (\S+)\s*$", output, re.MULTILINE)
    if len(found) != SEARCH_STEPS:
        raise MeasureError(f"run {name}: {len(found)} decisions for {SEARCH_STEPS} steps")
    try:
        decisions = [(float(delta), decision(float(cmp), float(supply))) for delta, cmp, supply in found]
    except ValueError:
        raise MeasureError(f"run {name}: a decision is not a number") from None
    return flip_point(decisions), c_hold, droop_rate


CAPACITOR = re.compile(r"^XCS in fs cap_cmim w=(\S+) l=(\S+)", re.MULTILINE | re.IGNORECASE)


def saturation_capacitor():
    """C_S's width and length as the netlist of this run draws it."""
    with open(environment("SIGNOFF_NETLIST")) as handle:
        text = handle.read()
    start = text.lower().find(".subckt csp ")
    end = text.lower().find(".ends", start)
    match = CAPACITOR.search(text, start, end) if start >= 0 else None
    if not match:
        raise MeasureError("no C_S (XCS in fs) in the csp netlist")
    return match.group(1), match.group(2)


def measure_parameters(resting=None, workers=2):
    """The model's parameters from runs of the whole channel at this corner and sample. Every run
    after the one at rest starts from its node voltages."""
    resting = resting or rest()
    levels, _, seed = resting
    values = dict(levels)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        chained = pool.submit(chain, seed)
        walked = pool.submit(sinks, levels, seed)
        values.update(chained.result())
        held = pool.submit(hold, levels, seed, values["c_aux"])
        values.update(sink_values(walked.result()))
        values["hold_offset"], values["c_hold"], values["hold_droop_rate"] = held.result()
    return values


def write_parameters(values, path):
    text = format_parameters({name: values[name] for name in NAMES if name in values})
    with open(path, "w") as handle:
        handle.write(text)


SCALES = {"v_": ("_v", 1.0), "c_": ("_pf", 1e12), "i_": ("_ua", 1e6)}
SPECIAL = {"r_f": ("r_f_mohm", 1e-6), "s_room": ("s_room_v", 1.0), "chain_tau": ("chain_tau_ns", 1e9), "hold_offset": ("hold_offset_mv", 1e3),
           "hold_droop_rate": ("hold_droop_mv_per_100us", 1e3 * 100e-6)}


def printed(name):
    if name in SPECIAL:
        return SPECIAL[name]
    suffix, scale = SCALES[name[:2]]
    return name + suffix, scale


def main():
    values = measure_parameters()
    write_parameters(values, folder_file("model_parameters.txt"))
    for name in NAMES:
        label, scale = printed(name)
        report(label, values[name] * scale)
        if name == "i_res1":
            report("i_res1_spread_na", values["i_res1_spread"] * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"parameters: {error}", file=sys.stderr)
        sys.exit(1)
