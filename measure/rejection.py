import math

from .waves import MeasureError, finite_number

LOWEST_CODE = 0
HIGHEST_CODE = 15


def slope_per_pc(ft_event, ft_event_plus, step_pc=1.0):
    slope = (ft_event_plus - ft_event) / step_pc
    if slope <= 0:
        raise MeasureError("flat-top does not rise with charge")
    return slope


def rejection_pct(ft_event, ft_event_on_baseline, q0_pc, slope):
    """Baseline rejection: 100 (1 - |V_FT(Q1 on Q0) - V_FT(Q1 on 0)| / (Q0 slope))."""
    if q0_pc <= 0:
        raise MeasureError("baseline charge not positive")
    if slope <= 0:
        raise MeasureError("flat-top slope not positive")
    return 100.0 * (1.0 - abs(ft_event_on_baseline - ft_event) / (q0_pc * slope))


def leak_pct(difference, q0_pc, slope):
    """Signed Q0 term of the flat-top, in percent of Q0."""
    if q0_pc <= 0:
        raise MeasureError("baseline charge not positive")
    if slope <= 0:
        raise MeasureError("flat-top slope not positive")
    return 100.0 * difference / (q0_pc * slope)


def _code(value):
    if isinstance(value, bool) or not isinstance(value, int):
        raise MeasureError(f"trim code is not an integer: {value!r}")
    if not LOWEST_CODE <= value <= HIGHEST_CODE:
        raise MeasureError(f"trim code {value} outside {LOWEST_CODE} to {HIGHEST_CODE}")
    return value


def null_code(code_a, difference_a, code_b, difference_b):
    """Fractional code where the line through two (code, D) points crosses zero, unclipped."""
    code_a, code_b = _code(code_a), _code(code_b)
    difference_a = finite_number(difference_a, "flat-top difference")
    difference_b = finite_number(difference_b, "flat-top difference")
    if code_a == code_b:
        raise MeasureError(f"two differences at the same code {code_a}")
    step = (difference_b - difference_a) / (code_b - code_a)
    if step == 0:
        raise MeasureError(f"equal differences at codes {code_a} and {code_b}")
    return code_a - difference_a / step


def closest_null(terms):
    """Fractional null of {code: signed term} through the two codes of smallest magnitude, the lower
    code first on a tie."""
    checked = {_code(code): finite_number(value, f"term at code {code}") for code, value in terms.items()}
    closest = sorted(checked, key=lambda code: (abs(checked[code]), code))[:2]
    if len(closest) < 2:
        raise MeasureError("a null needs terms at two codes")
    first, second = closest
    return null_code(first, checked[first], second, checked[second])


def trim_code(null):
    """Nearest code to a fractional null, held to the trim range."""
    null = finite_number(null, "null code")
    return max(LOWEST_CODE, min(HIGHEST_CODE, int(math.floor(null + 0.5))))


def next_code(code, difference, step):
    """Code to try after one pair: the null that a step of D per code predicts, never the code itself."""
    guess = trim_code(step_null(code, difference, step))
    if guess != code:
        return guess
    toward = 1 if (difference < 0) == (step > 0) else -1
    if not LOWEST_CODE <= code + toward <= HIGHEST_CODE:
        toward = -toward
    return code + toward


def near_codes(code, count=3):
    """count neighbouring codes centred on code, shifted to stay in the trim range."""
    code = _code(code)
    first = min(max(code - count // 2, LOWEST_CODE), HIGHEST_CODE - count + 1)
    return list(range(first, first + count))


def best_code(differences):
    """Code of the smallest |D| among {code: D}, the lower code on a tie."""
    if not differences:
        raise MeasureError("no flat-top differences")
    checked = {_code(code): finite_number(value, f"flat-top difference at code {code}")
               for code, value in differences.items()}
    return min(checked, key=lambda code: (abs(checked[code]), code))


def step_null(code, difference, step):
    """Fractional null that one point and a known D per code predict, unclipped."""
    code = _code(code)
    difference = finite_number(difference, "flat-top difference")
    step = finite_number(step, "difference per code")
    if step == 0:
        raise MeasureError("zero difference per code")
    return code - difference / step


def calibration_search(difference_at):
    """Code that the start-up search ends at: from the MSB, each bit is set and kept unless the second
    flat-top (2 pC 0.1 us after a 1 pC baseline) is above the first (2 pC alone). difference_at(code)
    gives the second less the first at the trial code."""
    code = LOWEST_CODE
    bit = (HIGHEST_CODE + 1) // 2
    while bit:
        trial = code | bit
        if finite_number(difference_at(trial), f"calibration difference at code {trial}") <= 0:
            code = trial
        bit //= 2
    return code


def agreement_pct(model, transistors):
    """100 |model - transistors| / transistors, for flat-tops of one event."""
    model = finite_number(model, "model flat-top")
    transistors = finite_number(transistors, "transistor flat-top")
    if transistors <= 0:
        raise MeasureError("transistor flat-top not positive")
    return 100.0 * abs(model - transistors) / transistors


def search_code(output):
    """The code that one calibration search printed, which counts only if the search's own checks
    (its injection sequence and enables) all passed: 'code = N' and 'failures = 0', once each."""
    import re
    codes = re.findall(r"^code = (\S+)\s*$", output, re.MULTILINE)
    failures = re.findall(r"^failures = (\S+)\s*$", output, re.MULTILINE)
    if len(codes) != 1 or len(failures) != 1:
        raise MeasureError("the search printed no single code and failure count")
    if failures[0] != "0":
        failed = [line for line in output.splitlines() if line.startswith("failed:")]
        raise MeasureError(f"the search failed {failures[0]} of its checks: {'; '.join(failed)[:300]}")
    try:
        return _code(int(codes[0]))
    except ValueError:
        raise MeasureError(f"the search's code is not a number: {codes[0]!r}") from None

