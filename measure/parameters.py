import math

from .waves import MeasureError, finite_number

CODES = range(16)

NAMES = (("v_q", "v_in", "v_aux0", "c_f", "r_f", "c_aux", "c_lpf", "chain_tau", "c_cal",
          "v_th1", "v_th2", "v_th3", "v_floor", "v_clamp", "c_s", "s_room", "i_res1")
         + tuple(f"i_res2_c{code}" for code in CODES)
         + ("i_res1_slow", "i_res2_slow", "hold_offset", "c_hold", "hold_droop_rate"))

# a decision is read only when cmp lies this close to a rail, as a fraction of the supply
DECIDED = 0.2


def _samples(times, values):
    times = [finite_number(t, "time") for t in times]
    values = [finite_number(v, "sample") for v in values]
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform too short or columns of unequal length")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("times do not rise")
    return times, values


def value_at(times, values, instant):
    """Linear interpolation of a sampled waveform."""
    times, values = _samples(times, values)
    instant = finite_number(instant, "instant")
    if not times[0] <= instant <= times[-1]:
        raise MeasureError(f"instant {instant:.4g} s outside the waveform")
    for index in range(1, len(times)):
        if instant <= times[index]:
            fraction = (instant - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def integral(times, values, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    times, values = _samples(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("integration window outside the waveform or empty")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    return sum(0.5 * (v0 + v1) * (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:]))


def time_constant(first_time, first_excursion, second_time, second_excursion):
    """Time constant of an exponential return, from two excursions from the final level."""
    first_time = finite_number(first_time, "first reading time")
    second_time = finite_number(second_time, "second reading time")
    first = finite_number(first_excursion, "first excursion")
    second = finite_number(second_excursion, "second excursion")
    if second_time <= first_time:
        raise MeasureError("the second reading does not follow the first")
    if first == 0 or second == 0 or (first > 0) != (second > 0):
        raise MeasureError("the two excursions are not on the same side of the final level")
    if abs(second) >= abs(first):
        raise MeasureError("the excursion does not decay")
    return (second_time - first_time) / math.log(first / second)


def decay(step, instant, tau, time):
    """What is left at time of a step made at instant that decays with tau."""
    tau = finite_number(tau, "time constant")
    if tau <= 0:
        raise MeasureError("time constant not positive")
    return finite_number(step, "step") * math.exp(-(finite_number(time, "time") - finite_number(instant, "instant")) / tau)


def decaying_step(instant, first_time, first_excursion, second_time, second_excursion):
    """(step, tau): a step made at instant, from two readings of its exponential return."""
    if finite_number(first_time, "first reading time") < finite_number(instant, "instant"):
        raise MeasureError("a reading precedes the step")
    tau = time_constant(first_time, first_excursion, second_time, second_excursion)
    return decay(first_excursion, first_time, tau, instant), tau


def baseline_injection(target, elapsed, tau):
    """Charge to inject so that target is left after elapsed, decaying with tau."""
    target = finite_number(target, "target charge")
    if target <= 0:
        raise MeasureError("target charge not positive")
    return target / (decay(1.0, 0.0, tau, elapsed))


def capacitance(charge, step):
    """Charge over the voltage step that it makes; both of one sign."""
    charge = finite_number(charge, "charge")
    step = finite_number(step, "step")
    if step == 0 or charge / step <= 0:
        raise MeasureError(f"charge {charge:.4g} C and step {step:.4g} V give no capacitance")
    return charge / step


def coupled_capacitance(reference, output_step, input_step):
    """Capacitor from an input into a virtual ground, from the step of the integrator's
    output across reference, which moves against the input."""
    reference = finite_number(reference, "reference capacitor")
    if reference <= 0:
        raise MeasureError("reference capacitor not positive")
    return capacitance(-reference * finite_number(output_step, "output step"), finite_number(input_step, "input step"))


def elmore_delay(times, source, delayed, start, stop):
    """First moment of the lag of delayed behind source over a window that starts at rest."""
    times, source = _samples(times, source)
    _, delayed = _samples(times, delayed)
    change = value_at(times, source, stop) - value_at(times, source, start)
    if change == 0:
        raise MeasureError("the source does not move in the window")
    lag = [s - d for s, d in zip(source, delayed)]
    delay = integral(times, lag, start, stop) / change
    if delay <= 0:
        raise MeasureError("the delayed signal leads its source")
    return delay


def sink_current(off, on):
    """Current that a sink draws from a forced node: the forcing source's current off less on."""
    current = finite_number(off, "current with the sink off") - finite_number(on, "current with the sink on")
    if current <= 0:
        raise MeasureError("the sink draws no current")
    return current


def common_current(readings, tolerance):
    """Mean of currents that must agree within tolerance."""
    readings = [finite_number(reading, "current") for reading in readings]
    if not readings:
        raise MeasureError("no currents")
    if max(readings) - min(readings) > tolerance:
        raise MeasureError(f"currents differ by {max(readings) - min(readings):.3g} A")
    return sum(readings) / len(readings)


def settled_current(early, late, tolerance):
    """The later of two readings of one held state, which must agree within tolerance."""
    early = finite_number(early, "early current")
    late = finite_number(late, "late current")
    if abs(late - early) > tolerance:
        raise MeasureError(f"current still moving by {abs(late - early):.3g} A")
    return late


def binary_weighted(base, weights):
    """Value at every code of a binary-weighted trim: the code-0 value plus each set bit's own step.
    weights maps each bit's weight (1, 2, 4, 8) to the value at that code alone."""
    base = finite_number(base, "value at code 0")
    if sorted(weights) != [1 << bit for bit in range(len(weights))] or not weights:
        raise MeasureError(f"trim bits {sorted(weights)} are not 1, 2, 4, ...")
    steps = {weight: finite_number(value, f"value at code {weight}") - base for weight, value in weights.items()}
    return {code: base + sum(step for weight, step in steps.items() if code & weight)
            for code in range(2 * max(steps))}


def mean_and_spread(values):
    values = [finite_number(value, "value") for value in values]
    if not values:
        raise MeasureError("no values")
    return sum(values) / len(values), max(values) - min(values)


def decision(level, supply):
    """True for cmp high, False for low; a level between the rails is no decision."""
    level = finite_number(level, "cmp level")
    supply = finite_number(supply, "supply")
    if supply <= 0:
        raise MeasureError("supply not positive")
    if level > (1 - DECIDED) * supply:
        return True
    if level < DECIDED * supply:
        return False
    raise MeasureError(f"cmp at {level:.3f} V has not decided")


def flip_point(decisions):
    """Offset from (difference, decided high) pairs: halfway between the highest difference
    decided low and the lowest decided high, which must lie above every low one."""
    checked = [(finite_number(delta, "difference"), bool(high)) for delta, high in decisions]
    lows = [delta for delta, high in checked if not high]
    highs = [delta for delta, high in checked if high]
    if not lows or not highs:
        raise MeasureError("the decision never flips over the search range")
    if max(lows) >= min(highs):
        raise MeasureError("decisions do not rise with the difference")
    return 0.5 * (max(lows) + min(highs))


# nodes of each trim bit's level shifter and gate switch, and the supply that each swings to
TRIM_NODES = (("trim{bit}", "dvdd"), ("trim{bit}_src", "dvdd"), ("xchan.xctrl.trim{bit}_low_b", "dvdd"),
              ("xchan.xctrl.trim{bit}_ls", "avdd"), ("xchan.xctrl.trim{bit}_ls_b", "avdd"), ("xchan.t{bit}", "avdd"),
              ("xchan.xsinkbias.tb{bit}", "avdd"))


def nodes_at_code(nodes, rest_code, code, avdd, dvdd):
    """Node voltages at rest with the trim pins at code, from those at rest_code: every node of a bit
    that differs goes to the other rail. The latches of the level shifters keep a run that starts from
    the wrong state out of a direct operating point."""
    supplies = {"avdd": finite_number(avdd, "avdd"), "dvdd": finite_number(dvdd, "dvdd")}
    moved = dict(nodes)
    for bit in range(4):
        if (_trim_code(rest_code) >> bit) & 1 == (_trim_code(code) >> bit) & 1:
            continue
        for pattern, supply in TRIM_NODES:
            node = pattern.format(bit=bit)
            if node not in moved:
                raise MeasureError(f"no node {node} at rest")
            moved[node] = supplies[supply] - finite_number(moved[node], node)
    return moved


def _trim_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise MeasureError(f"trim code {code!r} is not 0 to 15")
    return code


def format_parameters(values):
    """The model's parameter file: one 'name value' line each, SI units, in NAMES order."""
    missing = [name for name in NAMES if name not in values]
    unknown = [name for name in values if name not in NAMES]
    if missing or unknown:
        raise MeasureError(f"parameters missing {missing}, unknown {unknown}")
    return "".join(f"{name} {finite_number(values[name], name):.9e}\n" for name in NAMES)
