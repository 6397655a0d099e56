import re
from bisect import bisect_left

from .waves import MeasureError, column, finite_number

DECISION = re.compile(r"^search decision trial code (\d+) code (\d+) at (\S+) ns$", re.MULTILINE)
DONE = re.compile(r"^search done code (\d+) at (\S+) ns$", re.MULTILINE)
TRIM = ["v(trim0_on)", "v(trim1_on)", "v(trim2_on)", "v(trim3_on)"]
# the held levels are read this long before the edge that ends them
LEAD = 5e-9
# the logic reads cmp_out through two flip-flops, so its value two clocks before cmp_en falls is the one used
READ_LEAD = 250e-9


def logic_record(text):
    """The logic's decisions as (trial, code after it) and the code that it ended at, or None."""
    decisions = [(int(trial), int(code)) for trial, code, _ in DECISION.findall(text)]
    done = [int(code) for code, _ in DONE.findall(text)]
    if len(done) > 1:
        raise MeasureError(f"the logic finished {len(done)} searches")
    return decisions, (done[0] if done else None)


def crossings(times, values, level, rising, after=0.0):
    """Times at which values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        low, high = values[index - 1], values[index]
        if (rising and low < level <= high) or (not rising and low >= level > high):
            found.append(times[index - 1] + (level - low) / (high - low) * (times[index] - times[index - 1]))
    return found


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.6g} s lies outside the run (0 to {times[-1]:.6g} s)")
    index = bisect_left(times, when)
    if times[index] == when:
        return values[index]
    share = (when - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def edges(table, name, level, rising, after, count):
    found = crossings(column(table, "time"), column(table, name), level, rising, after)
    if len(found) < count:
        raise MeasureError(f"{name}: {len(found)} {'rising' if rising else 'falling'} edges, expected {count}")
    return found[:count]


def code_at(table, when):
    times = column(table, "time")
    return sum(1 << bit for bit, name in enumerate(TRIM) if value_at(times, column(table, name), when) > 0.5)


def search_bits(table, text, avdd, dvdd, start, bits=4):
    """Each bit of the search from the run's waves and the logic's record, from the MSB."""
    avdd = finite_number(avdd, "avdd")
    dvdd = finite_number(dvdd, "dvdd")
    decisions, _ = logic_record(text)
    if len(decisions) < bits:
        raise MeasureError(f"the logic took {len(decisions)} decisions, expected {bits}")
    times = column(table, "time")
    held1 = column(table, "v(xchan.xhold.held1)")
    held2 = column(table, "v(xchan.xhold.held2)")
    tail = column(table, "v(xchan.xhold.tail)")
    aux = column(table, "v(aux_out)")
    cmp_out = column(table, "v(cmp_out)")

    first_held = edges(table, "v(xchan.sample1)", avdd / 2, False, start, bits)
    second_on = edges(table, "v(xchan.sample2)", avdd / 2, True, start, bits)
    second_held = edges(table, "v(xchan.sample2)", avdd / 2, False, start, bits)
    compares = edges(table, "v(xchan.compare)", avdd / 2, True, start, bits)
    reads = edges(table, "v(compare_on)", 0.5, False, start, bits)

    result = []
    for index in range(bits):
        before, decided = second_on[index] - LEAD, compares[index] - LEAD
        if not first_held[index] < second_on[index] < second_held[index] < compares[index] < reads[index]:
            raise MeasureError(f"bit {3 - index}: hold, sample, compare and read out of order")
        trial = code_at(table, decided)
        logic_trial, logic_code = decisions[index]
        if trial != logic_trial:
            raise MeasureError(f"bit {3 - index}: trim pins at code {trial}, the logic at {logic_trial}")
        high = value_at(times, cmp_out, reads[index] - READ_LEAD) > dvdd / 2
        if high == bool(logic_code & (1 << (3 - index))):
            raise MeasureError(f"bit {3 - index}: the logic's decision does not follow cmp_out")
        result.append({
            "bit": 3 - index,
            "trial": trial,
            "held1_before_v": value_at(times, held1, before),
            "held2_before_v": value_at(times, held2, before),
            "tail_before_v": value_at(times, tail, before),
            "held1_v": value_at(times, held1, decided),
            "held2_v": value_at(times, held2, decided),
            "tail_v": value_at(times, tail, decided),
            "kick_mv": 1e3 * (value_at(times, held1, decided) - value_at(times, held1, before)),
            "difference_mv": 1e3 * (value_at(times, held2, decided) - value_at(times, held1, decided)),
            "aux_difference_mv": 1e3 * (value_at(times, aux, second_held[index])
                                        - value_at(times, aux, first_held[index])),
            "cmp_out": int(high),
            "code": logic_code,
        })
    return result


def final_code(table, text):
    """The code on the trim pins at the end of the run, which must be the one that the logic finished with."""
    _, done = logic_record(text)
    if done is None:
        raise MeasureError("the search did not finish")
    times = column(table, "time")
    if value_at(times, column(table, "v(done_on)"), times[-1]) < 0.5:
        raise MeasureError("done is low at the end of the run")
    code = code_at(table, times[-1])
    if code != done:
        raise MeasureError(f"trim pins at code {code}, the logic finished at {done}")
    return code


def rest_drift_mv(table, start, span=5e-6):
    """Largest distance of csp_out from its level at the start over the span before it."""
    times = column(table, "time")
    csp = column(table, "v(csp_out)")
    if start - span < times[0] or start > times[-1]:
        raise MeasureError("the run does not cover the rest before the start")
    level = value_at(times, csp, start)
    inside = [abs(value - level) for time, value in zip(times, csp) if start - span <= time <= start]
    return 1e3 * max(inside)
