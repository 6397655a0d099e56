import math
import random

import pytest

from measure.parameters import (NAMES, baseline_injection, binary_weighted, capacitance, common_current,
                                coupled_capacitance, decay, decaying_step, decision,
                                elmore_delay, flip_point, format_parameters, integral, mean_and_spread,
                                nodes_at_code, settled_current, sink_current, time_constant, value_at)
from measure.waves import MeasureError

TAU = 2.05e-6
CENTROID = 475e-9


def excursion(t, step=0.488, tau=TAU):
    return step * math.exp(-(t - CENTROID) / tau)


def lagged(tau, count=4001, spacing=0.1e-9, edge=5e-9, start=20e-9):
    """A falling ramp and its exact first-order lag."""
    times = [k * spacing for k in range(count)]
    source, delayed = [], []
    level = 3.0
    for t in times:
        ramp = min(max((t - start) / edge, 0.0), 1.0)
        source.append(3.0 - 0.5 * ramp)
    for index, t in enumerate(times):
        if index:
            step = times[index] - times[index - 1]
            # exact for a source that is linear over each interval
            a = math.exp(-step / tau)
            slope = (source[index] - source[index - 1]) / step
            level = source[index] - slope * tau + (level - source[index - 1] + slope * tau) * a
        delayed.append(level)
    return times, source, delayed


def test_value_between_samples():
    assert value_at([0.0, 1.0, 2.0], [0.0, 2.0, 6.0], 1.5) == pytest.approx(4.0)


@pytest.mark.parametrize("times, values, instant", [([0.0, 1.0], [0.0, 1.0], 1.5),
                                                    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 0.5),
                                                    ([0.0, 1.0], [0.0, "x"], 0.5),
                                                    ([0.0, 1.0], [0.0, math.nan], 0.5),
                                                    ([0.0], [0.0], 0.0)])
def test_garbled_waveform_fails(times, values, instant):
    with pytest.raises(MeasureError):
        value_at(times, values, instant)


def test_integral_of_a_triangle():
    assert integral([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.5, 2.0) == pytest.approx(2.0 - 0.25)


def test_time_constant_of_an_exponential():
    assert time_constant(550e-9, excursion(550e-9), 740e-9, excursion(740e-9)) == pytest.approx(TAU)


def test_faster_decay_gives_half_the_time_constant():
    fast = time_constant(550e-9, excursion(550e-9, tau=TAU / 2), 740e-9, excursion(740e-9, tau=TAU / 2))
    assert fast == pytest.approx(TAU / 2)


@pytest.mark.parametrize("args", [(740e-9, excursion(740e-9), 550e-9, excursion(550e-9)),
                                  (550e-9, excursion(740e-9), 740e-9, excursion(550e-9)),
                                  (550e-9, 0.4, 740e-9, -0.3),
                                  (550e-9, 0.0, 740e-9, 0.0)])
def test_swapped_or_growing_readings_fail(args):
    with pytest.raises(MeasureError):
        time_constant(*args)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_at_the_centroid_either_sign(sign):
    step, tau = decaying_step(CENTROID, 550e-9, sign * excursion(550e-9), 740e-9, sign * excursion(740e-9))
    assert step == pytest.approx(sign * 0.488)
    assert tau == pytest.approx(TAU)


def test_reading_before_the_step_fails():
    with pytest.raises(MeasureError):
        decaying_step(600e-9, 550e-9, excursion(550e-9), 740e-9, excursion(740e-9))


def test_tail_of_a_step():
    assert decay(0.5, 0.0, 1e-6, 1e-6) == pytest.approx(0.5 / math.e)


def test_injection_leaves_the_target_after_its_decay():
    injected = baseline_injection(1.0e-12, 73e-9, TAU)
    assert injected == pytest.approx(1.0e-12 * math.exp(73e-9 / TAU))
    assert decay(injected, 0.0, TAU, 73e-9) == pytest.approx(1.0e-12)


def test_twice_as_old_a_baseline_needs_the_square_of_the_factor():
    once = baseline_injection(1.0, 73e-9, TAU)
    assert baseline_injection(1.0, 146e-9, TAU) == pytest.approx(once ** 2)


@pytest.mark.parametrize("args", [(0.0, 73e-9, TAU), (1e-12, 73e-9, 0.0), (1e-12, 73e-9, "2 us")])
def test_injection_without_a_target_or_decay_fails(args):
    with pytest.raises(MeasureError):
        baseline_injection(*args)


def test_capacitance_from_charge_and_step():
    assert capacitance(0.5e-12, 0.488) == pytest.approx(1.0246e-12, rel=1e-4)


@pytest.mark.parametrize("charge, step", [(0.5e-12, -0.488), (0.5e-12, 0.0), (-1e-12, 0.07), ("pC", 0.07)])
def test_capacitance_needs_matching_signs(charge, step):
    with pytest.raises(MeasureError):
        capacitance(charge, step)


def test_capacitor_into_a_virtual_ground():
    assert coupled_capacitance(14e-12, 0.0357, -0.4998) == pytest.approx(1.0e-12, rel=1e-3)


def test_output_moving_with_its_input_fails():
    with pytest.raises(MeasureError):
        coupled_capacitance(14e-12, 0.0357, 0.4998)


def test_elmore_delay_of_a_first_order_lag():
    times, source, delayed = lagged(10e-9)
    assert elmore_delay(times, source, delayed, 10e-9, 300e-9) == pytest.approx(10e-9, rel=1e-3)


def test_slower_chain_has_twice_the_delay():
    times, source, delayed = lagged(20e-9)
    assert elmore_delay(times, source, delayed, 10e-9, 300e-9) == pytest.approx(20e-9, rel=1e-3)


def test_swapped_chain_ends_fail():
    times, source, delayed = lagged(10e-9)
    with pytest.raises(MeasureError):
        elmore_delay(times, delayed, source, 10e-9, 300e-9)


def test_still_source_fails():
    times, source, _ = lagged(10e-9)
    with pytest.raises(MeasureError):
        elmore_delay(times, [3.0] * len(times), source, 10e-9, 300e-9)


def test_window_past_the_run_fails():
    times, source, delayed = lagged(10e-9)
    with pytest.raises(MeasureError):
        elmore_delay(times, source, delayed, 10e-9, 500e-9)


def test_sink_current_from_the_forcing_source():
    assert sink_current(1.1e-9, -9.2954e-6) == pytest.approx(9.2965e-6)


def test_sink_current_with_swapped_states_fails():
    with pytest.raises(MeasureError):
        sink_current(-9.2954e-6, 1.1e-9)


def test_equal_off_currents_average():
    assert common_current([1.10e-9, 1.12e-9], 1e-10) == pytest.approx(1.11e-9)


@pytest.mark.parametrize("readings", [[1.1e-9, 5e-9], [5e-9, 1.1e-9], [], [1e-9, "off"]])
def test_unequal_or_missing_off_currents_fail(readings):
    with pytest.raises(MeasureError):
        common_current(readings, 1e-10)


@pytest.mark.parametrize("early, late", [(-9.22379e-6, -9.22377e-6), (-9.22377e-6, -9.22379e-6)])
def test_settled_current_is_the_later_reading(early, late):
    assert settled_current(early, late, 0.2e-9) == late


@pytest.mark.parametrize("early, late", [(-9.2280e-6, -9.2238e-6), (-9.2238e-6, -9.2280e-6), (math.nan, -9.2e-6),
                                         (-9.2e-6, "settled")])
def test_moving_or_garbled_current_fails(early, late):
    with pytest.raises(MeasureError):
        settled_current(early, late, 0.2e-9)


# sink 2 as a tenth-weighted trim: 8.483 uA at code 0 and 92 nA per code
def trim_value(code):
    return 8.483e-6 + 92e-9 * code


def test_every_code_from_the_single_bits():
    values = binary_weighted(trim_value(0), {weight: trim_value(weight) for weight in (1, 2, 4, 8)})
    assert sorted(values) == list(range(16))
    assert values[15] == pytest.approx(trim_value(15))
    assert values[6] == pytest.approx(trim_value(6))
    assert values[6] - values[5] == pytest.approx(92e-9)


def test_unequal_bits_stay_their_own():
    values = binary_weighted(1.0, {1: 1.1, 2: 1.3, 4: 1.0, 8: 0.2})
    assert values[3] == pytest.approx(1.4)
    assert values[9] == pytest.approx(0.3)
    assert values[12] == pytest.approx(0.2)


@pytest.mark.parametrize("weights", [{1: 1.0, 2: 1.1, 8: 1.3}, {}, {1: 1.0, 2: "x", 4: 1.2, 8: 1.3}])
def test_missing_or_garbled_bits_fail(weights):
    with pytest.raises(MeasureError):
        binary_weighted(0.9, weights)


@pytest.mark.parametrize("values", [[9.29e-6, 9.31e-6, 9.30e-6], [9.30e-6, 9.31e-6, 9.29e-6]])
def test_mean_and_spread_in_any_order(values):
    mean, spread = mean_and_spread(values)
    assert mean == pytest.approx(9.30e-6)
    assert spread == pytest.approx(0.02e-6)


def test_no_values_fail():
    with pytest.raises(MeasureError):
        mean_and_spread([])


@pytest.mark.parametrize("level, high", [(3.3, True), (2.8, True), (0.0, False), (0.5, False)])
def test_decision_near_a_rail(level, high):
    assert decision(level, 3.3) is high


@pytest.mark.parametrize("level", [1.65, "3.3V", math.nan])
def test_undecided_or_garbled_cmp_fails(level):
    with pytest.raises(MeasureError):
        decision(level, 3.3)


def bisection(offset, span=5e-3, steps=7):
    low, high = -span, span
    found = []
    for _ in range(steps):
        middle = (low + high) / 2
        found.append((middle, middle > offset))
        if middle > offset:
            high = middle
        else:
            low = middle
    return found


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3, -3.3e-3])
def test_flip_point_of_a_bisection(offset):
    assert flip_point(bisection(offset)) == pytest.approx(offset, abs=10e-3 / 2 ** 7)


def test_flip_point_does_not_depend_on_order():
    decisions = bisection(1.2e-3)
    shuffled = decisions[:]
    random.Random(3).shuffle(shuffled)
    assert flip_point(shuffled) == flip_point(list(reversed(decisions))) == flip_point(decisions)


@pytest.mark.parametrize("decisions", [[(0.0, True), (-2.5e-3, True)],
                                       [(0.0, False), (2.5e-3, False)],
                                       [(0.0, True), (1e-3, False)],
                                       [(0.0, True), ("mV", False)],
                                       []])
def test_search_without_a_clean_flip_fails(decisions):
    with pytest.raises(MeasureError):
        flip_point(decisions)


def complete():
    return {name: (index + 1) * 1e-6 for index, name in enumerate(NAMES)}


def test_parameter_file_order_and_format():
    lines = format_parameters(dict(reversed(list(complete().items())))).splitlines()
    assert [line.split()[0] for line in lines] == list(NAMES)
    assert lines[0] == "v_q 1.000000000e-06"
    assert lines[NAMES.index("i_res2_c15")].split()[0] == "i_res2_c15"
    assert len(NAMES) == 38


@pytest.mark.parametrize("change", ["missing", "unknown", "nan", "text"])
def test_incomplete_or_garbled_parameters_fail(change):
    values = complete()
    if change == "missing":
        del values["c_lpf"]
    elif change == "unknown":
        values["c_lfp"] = 1e-12
    elif change == "nan":
        values["r_f"] = math.nan
    else:
        values["r_f"] = "2 Mohm"
    with pytest.raises(MeasureError):
        format_parameters(values)


def rest_at_code_8():
    """Trim nodes at rest with the pins at code 8 (only bit 3 set), 3.3 V and 1.2 V supplies."""
    nodes = {"csp_out": 3.05}
    for bit in range(4):
        high = bit == 3
        nodes[f"trim{bit}"] = nodes[f"trim{bit}_src"] = 1.2 if high else 0.0
        nodes[f"xchan.xctrl.trim{bit}_low_b"] = 0.0 if high else 1.2
        nodes[f"xchan.xctrl.trim{bit}_ls"] = 3.3 if high else 0.0
        nodes[f"xchan.xctrl.trim{bit}_ls_b"] = 0.0 if high else 3.3
        nodes[f"xchan.t{bit}"] = 3.3 if high else 0.0
        nodes[f"xchan.xsinkbias.tb{bit}"] = 0.0 if high else 3.3
    return nodes


def test_bits_that_differ_go_to_the_other_rail():
    moved = nodes_at_code(rest_at_code_8(), 8, 6, 3.3, 1.2)
    assert moved["xchan.t3"] == pytest.approx(0.0)
    assert moved["xchan.t1"] == pytest.approx(3.3) and moved["xchan.t2"] == pytest.approx(3.3)
    assert moved["xchan.t0"] == pytest.approx(0.0)
    assert moved["trim1_src"] == pytest.approx(1.2) and moved["xchan.xctrl.trim1_low_b"] == pytest.approx(0.0)
    assert moved["xchan.xsinkbias.tb3"] == pytest.approx(3.3)
    assert moved["csp_out"] == 3.05


def test_the_same_code_and_the_way_back_leave_the_nodes():
    nodes = rest_at_code_8()
    assert nodes_at_code(nodes, 8, 8, 3.3, 1.2) == nodes
    there = nodes_at_code(nodes, 8, 1, 3.3, 1.2)
    assert nodes_at_code(there, 1, 8, 3.3, 1.2) == pytest.approx(nodes)


@pytest.mark.parametrize("code", [16, -1, 6.0, "6"])
def test_impossible_code_fails(code):
    with pytest.raises(MeasureError):
        nodes_at_code(rest_at_code_8(), 8, code, 3.3, 1.2)


def test_missing_trim_node_fails():
    nodes = rest_at_code_8()
    del nodes["xchan.t1"]
    with pytest.raises(MeasureError):
        nodes_at_code(nodes, 8, 6, 3.3, 1.2)
