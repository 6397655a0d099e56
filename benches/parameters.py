import bisect
import os
import re
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.parameters import (CODES, NAMES, capacitance, common_current, coupled_capacitance,  # noqa: E402
                                decay, decaying_step, decision, elmore_delay, flip_point,
                                format_parameters, mean_and_spread, sink_current, value_at)
from measure.waves import MeasureError, column, read_table  # noqa: E402
from channel_runs import environment, figure, report, run  # noqa: E402

UNTRIMMED = 8

# chain run: SW_AUX opens, a test charge leaves sum, then the strip event and the calibration step
SWITCH_OPEN = 20e-9
AUX_CHARGE = 1e-12
AUX_PULSE = (100e-9, 200e-9)
STRIP_CHARGE = 0.5e-12
STRIP_TIME = 450e-9
STRIP_CENTROID = STRIP_TIME + 25e-9
STRIP_READS = (STRIP_TIME + 100e-9, STRIP_TIME + 290e-9)
CAL_TIME = STRIP_TIME + 300e-9
CAL_STEP = 0.5
CAL_READS = (CAL_TIME + 100e-9, CAL_TIME + 300e-9)
BEFORE = 5e-9
EDGE = 1e-9
AUX_READS = (AUX_PULSE[0] - BEFORE, STRIP_TIME - BEFORE)

# sink runs. An operating point of the channel with the sink nodes forced does not converge directly
# from another state's node voltages, so each state's operating point starts from those that a walk
# through all states leaves. The walk's own currents are not used, because the sink bias settles
# over hundreds of ns after a trim step.
State = namedtuple("State", "name code enable slow time")
WALK_START = 10e-9
WALK_SETTLE = 90e-9
WALK_STEP = 30e-9
WALK_HOLD = 60e-9
OFF_AGREEMENT = 0.1e-9

# hold runs at the calibration's level. Both capacitors track it from the operating point on, so the
# first edge of a run is the first one held.
CALIBRATION_CHARGE = 2e-12
SEARCH_SPAN = 5e-3
SEARCH_STEPS = 7
HOLD_FIRST = 30e-9
HOLD_MOVE = 60e-9
HOLD_SECOND = 160e-9
HOLD_FIRE = 190e-9
HOLD_READ = 290e-9
HELD_STEP = 10e-3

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
print v_q v_in v_aux0 v_th1 v_th2 v_th3 v_floor
.endc
"""
    name, output = simulate("rest", body)
    levels = {key: figure(output, key, name) for key in ("v_q", "v_in", "v_aux0", "v_th1", "v_th2", "v_th3",
                                                          "v_floor")}
    with open(folder_file("parameters_rest_nodes.txt")) as handle:
        listed = [(node, value) for node, value in NODE.findall(handle.read()) if not node.startswith("n.")]
    try:
        nodes = {node: float(value) for node, value in listed}
    except ValueError:
        raise MeasureError(f"run {name}: a node voltage is not a number") from None
    if "csp_out" not in nodes or "xchan.xhold.held1" not in nodes:
        raise MeasureError(f"run {name} listed no node voltages")
    return Rest(levels, nodes, nodesets(nodes, "parameters_rest.inc"))


def chain(seed):
    """C_AUX, C_F, R_F, C_LPF, the chain's delay and C_CAL from one run."""
    peak = 2 * AUX_CHARGE / (AUX_PULSE[1] - AUX_PULSE[0])
    middle = sum(AUX_PULSE) / 2
    stop = CAL_READS[1] + BEFORE
    probes = "v(csp_out) v(xchan.lpf_end) v(aux_out) v(xchan.sum) v(cal_in)"
    # aux_rst starts at avdd, where ctrl holds it at rest
    switch = pwl(steps("{vdd}", [(SWITCH_OPEN, 0)]))
    test_charge = pwl([(0.0, 0), (AUX_PULSE[0], 0), (middle, peak), (AUX_PULSE[1], 0)])
    body = harness(seed + f"""
.param q1={STRIP_CHARGE:.6g} tev={STRIP_TIME:.6g}
vfrst xchan.aux_rst 0 pwl({switch})
iaux xchan.sum 0 pwl({test_charge})
.option method=gear
""") + f"""
.control
alter @vcal[pwl] = [ {pwl(steps(0.0, [(CAL_TIME, CAL_STEP)]))} ]
save {probes}
tran 0.5n {stop:.6g} 0 2n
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
    return {"c_f": c_f, "r_f": tau / c_f, "c_aux": c_aux, "c_lpf": c_lpf, "chain_tau": chain_tau,
            "c_cal": capacitance(c_f * cal_fall, cal_rise)}


def states():
    """Sink states in the walk's order, each with the instant at which the walk leaves it."""
    found = [State("off_c0", 0, 0, 0, 0.0), State("on_c0", 0, 1, 0, WALK_SETTLE)]
    time = WALK_SETTLE
    for code in CODES[1:]:
        time += WALK_STEP
        found.append(State(f"on_c{code}", code, 1, 0, time - EDGE))
    last = CODES[-1]
    found.append(State(f"off_c{last}", last, 0, 0, time + WALK_HOLD - EDGE))
    found.append(State("slow_off", last, 0, 1, time + 2 * WALK_HOLD - EDGE))
    found.append(State("slow_on", last, 1, 1, time + 3 * WALK_HOLD - EDGE))
    return found


def forced_sinks(levels):
    return f"""vfin in 0 {levels['v_in']:.10g}
vfsum xchan.sum 0 {levels['v_aux0']:.10g}
vfrst xchan.aux_rst 0 0
"""


def walk(resting):
    """A transient through every sink state, which leaves each state's node voltages."""
    levels, nodes, seed = resting
    vdd_dig = float(environment("SIGNOFF_VDD_DIG"))
    visited = states()
    changes = {"en": [], "slow": [], **{bit: [] for bit in range(4)}}
    for before, state in zip(visited, visited[1:]):
        start = before.time + EDGE if before.time > 0 else WALK_START
        if state.enable != before.enable:
            changes["en"].append((start, f"{{vdd*{state.enable}}}"))
        if state.slow != before.slow:
            changes["slow"].append((start, f"{{vdd*{state.slow}}}"))
        for bit in range(4):
            level = (state.code >> bit) & 1
            if level != (before.code >> bit) & 1:
                changes[bit].append((start, vdd_dig * level))
    stop = visited[-1].time + EDGE
    probes = " ".join(f"v({node})" for node in nodes)
    trims = "\n".join(f"alter @vtrim{bit}[pwl] = [ {pwl(steps(0.0, changes[bit]))} ]" for bit in range(4))
    body = harness(".param code=0\n" + seed + forced_sinks(levels)
                   + f"""vfslow xchan.slow 0 pwl({pwl(steps(0.0, changes['slow']))})
vfen xchan.sink_en 0 pwl({pwl(steps(0.0, changes['en']))})
.option method=gear
""") + f"""
.control
{trims}
save {probes}
tran 0.5n {stop:.6g} 0 5n
set wr_singlescale
set wr_vecnames
wrdata parameters_walk.txt {probes}
.endc
"""
    simulate("walk", body)
    table = read_table(folder_file("parameters_walk.txt"))
    times = column(table, "time")
    if times[-1] < stop - EDGE:
        raise MeasureError("the walk through the sink states ended early")
    waves = {node: column(table, f"v({node})") for node in nodes}
    rows = {state.name: max(bisect.bisect_right(times, state.time) - 1, 0) for state in visited}
    return {name: {node: wave[row] for node, wave in waves.items()} for name, row in rows.items()}


def sink_state(levels, state, snapshot):
    body = harness(f".param code={state.code}\n" + nodesets(snapshot, f"parameters_{state.name}.inc")
                   + forced_sinks(levels) + f"vfslow xchan.slow 0 {{vdd*{state.slow}}}\n"
                   + f"vfen xchan.sink_en 0 {{vdd*{state.enable}}}\n") + """
.control
op
let i_in = i(vfin)
let i_sum = i(vfsum)
print i_in i_sum
.endc
"""
    name, output = simulate(f"sink_{state.name}", body)
    return figure(output, "i_in", name), figure(output, "i_sum", name)


def hold(levels, seed, c_aux):
    """Bisection of the second held level against the first, with cmp as the judge."""
    level = levels["v_aux0"] + CALIBRATION_CHARGE / c_aux
    moves = pwl([(0.0, level), (HOLD_MOVE, level)])
    body = harness(seed + f"""
vfaux aux_out 0 pwl({moves} {HOLD_MOVE + 10e-9:.6g} {level:.10g})
vfs1 xchan.sample1 0 pwl(0 {{vdd}} {HOLD_FIRST:.6g} {{vdd}} {HOLD_FIRST + EDGE:.6g} 0)
vfs2 xchan.sample2 0 pwl(0 {{vdd}} {HOLD_SECOND:.6g} {{vdd}} {HOLD_SECOND + EDGE:.6g} 0)
vfcmp xchan.compare 0 pwl(0 0 {HOLD_FIRE:.6g} 0 {HOLD_FIRE + EDGE:.6g} {{vdd}})
.csparam half={{vdd/2}}
.option method=gear
""") + f"""
.control
save v(xchan.cmp) v(avdd)
set low = {-SEARCH_SPAN:g}
set high = {SEARCH_SPAN:g}
repeat {SEARCH_STEPS}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  let second = {level:.10g} + middle
  alter @vfaux[pwl] = [ {moves} {HOLD_MOVE + 10e-9:.6g} $&second ]
  tran 1n {HOLD_READ + 2e-9:.6g} 0 5n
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
    found = re.findall(r"^decision (\S+) (\S+) (\S+)\s*$", output, re.MULTILINE)
    if len(found) != SEARCH_STEPS:
        raise MeasureError(f"run {name}: {len(found)} decisions for {SEARCH_STEPS} steps")
    try:
        decisions = [(float(delta), decision(float(cmp), float(supply))) for delta, cmp, supply in found]
    except ValueError:
        raise MeasureError(f"run {name}: a decision is not a number") from None
    return flip_point(decisions)


def droop(levels, seed, c_aux):
    """Held capacitor 1 in hold at the calibration's level: its leakage, then its capacitance."""
    level = levels["v_aux0"] + CALIBRATION_CHARGE / c_aux
    body = harness(seed + f"""
vfheld xchan.xhold.held1 0 pwl(0 {level:.10g} 20n {level:.10g} 30n {level + HELD_STEP:.10g})
vfs1 xchan.sample1 0 0
.option method=gear
""") + """
.control
op
let leak = i(vfheld)
print leak
tran 0.2n 100n 0 1n
meas tran drawn integ i(vfheld) from=10n to=100n
let charge = -drawn
print charge
.endc
"""
    name, output = simulate("droop", body)
    c_hold = capacitance(figure(output, "charge", name), HELD_STEP)
    # the source takes what leaks into the node, so a positive current is a rising held level
    return c_hold, figure(output, "leak", name) / c_hold


# clamp run: 20 pC, read while C_S holds charge, with a test capacitor of C_S's drawn size
CLAMP_EVENT = 20e-12
CLAMP_START = 150e-9
CLAMP_READ = CLAMP_START + 150e-9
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


def clamp(seed):
    """The clamp level, C_S and the far plate's room, from one 20 pC event."""
    width, length = saturation_capacitor()
    body = harness(seed + f"""
.param q1={CLAMP_EVENT:.6g} tev={CLAMP_START:.6g}
vcsref csref 0 pwl(0 0 5n 0 10n 1)
xcsref csref 0 cap_cmim w={width} l={length}
.option method=gear
.control
save v(csp_out) v(xchan.xcsp.x) v(xchan.xcsp.fco) i(vcsref)
tran 1n {CLAMP_READ:.6g}
meas tran charge integ i(vcsref) from=0 to={CLAMP_START:.6g}
meas tran v_clamp find v(csp_out) at={CLAMP_READ:.6g}
meas tran x_rest find v(xchan.xcsp.x) at={CLAMP_START - 2e-9:.6g}
meas tran fco_clamp find v(xchan.xcsp.fco) at={CLAMP_READ:.6g}
let c_s = -charge
let s_room = x_rest - fco_clamp
print v_clamp c_s s_room
.endc
""")
    name, output = simulate("clamp", body)
    return {key: figure(output, key, name) for key in ("v_clamp", "c_s", "s_room")}


def measure_parameters(resting=None, workers=2):
    """The model's parameters from runs of the whole channel at this corner and sample. Every run
    after the one at rest starts from its node voltages."""
    resting = resting or rest()
    levels, _, seed = resting
    values = dict(levels)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        chained = pool.submit(chain, seed)
        walked = pool.submit(walk, resting)
        clamped = pool.submit(clamp, seed)
        values.update(chained.result())
        values.update(clamped.result())
        held = pool.submit(hold, levels, seed, values["c_aux"])
        drooped = pool.submit(droop, levels, seed, values["c_aux"])
        snapshots = walked.result()
        currents = {state.name: pool.submit(sink_state, levels, state, snapshots[state.name])
                    for state in states()}
        currents = {state: future.result() for state, future in currents.items()}
        values["hold_offset"] = held.result()
        values["c_hold"], values["hold_droop_rate"] = drooped.result()

    # a disabled sink has every gate grounded whatever the code, so the off state is read at the
    # two end codes only and must agree there
    last = CODES[-1]
    off_in = common_current([currents["off_c0"][0], currents[f"off_c{last}"][0]], OFF_AGREEMENT)
    off_sum = common_current([currents["off_c0"][1], currents[f"off_c{last}"][1]], OFF_AGREEMENT)
    sink1 = [sink_current(off_in, currents[f"on_c{code}"][0]) for code in CODES]
    values["i_res1"], spread = mean_and_spread(sink1)
    for code in CODES:
        values[f"i_res2_c{code}"] = sink_current(off_sum, currents[f"on_c{code}"][1])
    values["i_res1_slow"] = sink_current(currents["slow_off"][0], currents["slow_on"][0])
    values["i_res2_slow"] = sink_current(currents["slow_off"][1], currents["slow_on"][1])
    values["i_res1_spread"] = spread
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
