import pytest

from measure.startup_search import crossings, final_code, logic_record, rest_drift_mv, search_bits
from measure.waves import MeasureError

AVDD = 3.3
DVDD = 1.2
START = 1e-6


def steps(*points):
    """A wave that holds each level from its time on: (time, level), ..."""
    def level(time):
        value = points[0][1]
        for at, new in points:
            if time >= at:
                value = new
        return value
    return level


def run(kick=2e-3, high=False, trial=8):
    # one bit: held1 samples 0.780 V, then held2 samples 0.7815 V and held1 moves by kick
    pulse = lambda on, off: steps((0, 0.0), (on, AVDD), (off, 0.0))  # noqa: E731
    waves = {
        "v(xchan.xhold.held1)": steps((0, 0.3), (2e-6, 0.780), (6e-6, 0.780 + kick)),
        "v(xchan.xhold.held2)": steps((0, 0.5), (6e-6, 0.7815)),
        "v(xchan.xhold.tail)": steps((0, 1.9), (6e-6, 1.95)),
        "v(aux_out)": steps((0, 0.64), (2e-6, 0.780), (3e-6, 0.64), (6e-6, 0.7815), (7e-6, 0.64)),
        "v(cmp_out)": steps((0, 0.0), (7.2e-6, DVDD if high else 0.0)),
        "v(csp_out)": steps((0, 3.1)),
        "v(xchan.sample1)": pulse(2e-6, 2.5e-6),
        "v(xchan.sample2)": pulse(5e-6, 6.5e-6),
        "v(xchan.compare)": pulse(7e-6, 7.1e-6),
        "v(compare_on)": steps((0, 0.0), (4.9e-6, 1.0), (8e-6, 0.0)),
        "v(done_on)": steps((0, 0.0), (9e-6, 1.0)),
    }
    for bit in range(4):
        waves[f"v(trim{bit}_on)"] = steps((0, float(bool(trial & (1 << bit)))))
    times = [index * 1e-8 for index in range(1001)]
    table = {"time": times}
    for name, wave in waves.items():
        table[name] = [wave(time) for time in times]
    return table


def text(trial=8, code=8, done=None):
    lines = [f"search decision trial code {trial} code {code} at 8000.0 ns"]
    if done is not None:
        lines.append(f"search done code {done} at 9000.0 ns")
    return "\n".join(lines) + "\n"


def test_known_bit():
    bit = search_bits(run(), text(), AVDD, DVDD, START, bits=1)[0]
    assert bit["bit"] == 3 and bit["trial"] == 8 and bit["code"] == 8 and bit["cmp_out"] == 0
    assert bit["held1_before_v"] == pytest.approx(0.780)
    assert bit["held2_before_v"] == pytest.approx(0.5)
    assert bit["kick_mv"] == pytest.approx(2.0)
    assert bit["difference_mv"] == pytest.approx(-0.5)
    assert bit["aux_difference_mv"] == pytest.approx(1.5)
    assert bit["tail_v"] - bit["tail_before_v"] == pytest.approx(0.05)


def test_kick_down_turns_the_difference():
    bit = search_bits(run(kick=-2e-3, high=True), text(code=0), AVDD, DVDD, START, bits=1)[0]
    assert bit["kick_mv"] == pytest.approx(-2.0)
    assert bit["difference_mv"] == pytest.approx(3.5)
    assert bit["cmp_out"] == 1 and bit["code"] == 0


def test_decision_against_cmp_out_fails():
    with pytest.raises(MeasureError):
        search_bits(run(high=True), text(code=8), AVDD, DVDD, START, bits=1)


def test_trial_against_trim_pins_fails():
    with pytest.raises(MeasureError):
        search_bits(run(trial=4), text(trial=8), AVDD, DVDD, START, bits=1)


def test_missing_wave_or_decision_fails():
    table = run()
    del table["v(xchan.xhold.tail)"]
    with pytest.raises(MeasureError):
        search_bits(table, text(), AVDD, DVDD, START, bits=1)
    with pytest.raises(MeasureError):
        search_bits(run(), "", AVDD, DVDD, START, bits=1)
    with pytest.raises(MeasureError):
        search_bits(run(), text(), AVDD, DVDD, START, bits=2)


def test_final_code():
    assert final_code(run(), text(done=8)) == 8
    with pytest.raises(MeasureError):
        final_code(run(), text())
    with pytest.raises(MeasureError):
        final_code(run(), text(done=9))
    with pytest.raises(MeasureError):
        logic_record(text(done=8) + text(done=8))


def test_crossings_and_drift():
    assert crossings([0, 1, 2, 3], [0, 2, 0, 2], 1, True) == [0.5, 2.5]
    assert crossings([0, 1, 2, 3], [0, 2, 0, 2], 1, False) == [1.5]
    table = {"time": [0, 1e-6, 2e-6, 6e-6], "v(csp_out)": [3.0, 3.1, 3.102, 3.1]}
    assert rest_drift_mv(table, 6e-6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        rest_drift_mv(table, 4e-6)
