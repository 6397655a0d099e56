import argparse
import os
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.parameters import baseline_injection  # noqa: E402
from measure.rejection import (best_code, calibration_search, closest_null, leak_pct, near_codes, next_code, null_code,  # noqa: E402
                               rejection_pct, search_code, slope_per_pc, step_null, trim_code)
from measure.waves import MeasureError  # noqa: E402
from channel_runs import environment, figure, report, run  # noqa: E402
from icarus import compile_bench, simulate  # noqa: E402
from model import Model, q0_terms  # noqa: E402
from parameters import (C_F_UNIT, C_F_UNITS, OPTIONS, UNIT_CHARGE, measure_parameters, rest,  # noqa: E402
                        seed_at_code, write_parameters)

EVENT = 10e-12
TARGET_Q0 = 1.0e-12
UNTRIMMED = 8
TRIM_STEP = 0.01
BASELINE_START = 0.05e-6
RECENT_AGE = 0.1e-6
OLD_AGE = 1.0e-6
QUIET_LEAD = 10e-9
DIP_LEAD = 2e-9
# a baseline triangle's charge arrives, on average, this long after it starts
CENTROID = 25e-9
STROBE_LIMIT = 2.5e-6
# the calibration pulser: 1 V for the baseline, 0.1 us later 2 V more, each through 50 ohm in 25 ns
CAL_BASELINE = 1.0
CAL_STEP = 2.0
SEARCH = ["benches/model/pulser.sv", "rtl/cal_search.sv", "benches/logic/search_tb.sv"]


@dataclass
class FlatTop:
    height: float
    level: float
    residue: float
    q0: float


class Channel:
    """Whole-channel runs of one corner and sample, two at a time, each run once."""

    def __init__(self, strip, resting):
        self.strip = strip
        self.resting = resting
        self.seeds = {}
        self.lock = threading.Lock()
        self.pool = ThreadPoolExecutor(max_workers=2)
        self.futures = {}

    def seed(self, code):
        with self.lock:
            if code not in self.seeds:
                self.seeds[code] = seed_at_code(self.resting, code)
            return self.seeds[code]

    def close(self):
        self.pool.shutdown(cancel_futures=True)

    @property
    def count(self):
        return len(self.futures)

    def submit(self, name, function, *args):
        if name not in self.futures:
            self.futures[name] = self.pool.submit(function, name, *args)
        return self.futures[name]

    # every run starts from rest, so an event alone comes as early as a baseline's event
    def event(self, code, charge=EVENT):
        name = f"event_c{code}" if charge == EVENT else f"event_{charge * 1e12:.0f}pc_c{code}"
        return self.submit(name, self.flat_top, code, charge, 0.0, RECENT_AGE)

    def baseline(self, label, code, q0, age, sized):
        return self.submit(f"{label}_c{code}", self.flat_top, code, EVENT, q0, age, sized)

    def calibration(self, code, baseline):
        """aux_out's level at the read strobe after the calibration's 2 V step, alone with hold_en or
        0.1 us after its 1 V baseline with cmp_en, as the hold compares them."""
        name = f"cal_{'base' if baseline else 'zero'}_c{code}"
        return self.submit(name, self.calibration_level, code, baseline)

    def sizing(self, label, age):
        return self.submit(f"{label}_sizing", self.baseline_charge, age)

    # A 2 ns largest step: with 5 ns a baseline's flat-top came out 0.28 mV higher and its Q0 0.3%
    # larger, where 1 and 2 ns agreed within 0.12 mV.
    def deck(self, code, q1, q0, age):
        baseline_time = BASELINE_START
        event_time = BASELINE_START + age
        quiet = baseline_time - QUIET_LEAD
        dip = event_time - DIP_LEAD
        if q1 > 0:
            # the run ends at the read strobe, or fails at the limit without one
            stop = f"stop when v(xchan.strobe) > trip\ntran 2n {event_time + STROBE_LIMIT:.6g}"
        else:
            stop = f"tran 2n {event_time:.6g}"
        return f"""
.include {ROOT}/benches/harness.inc
.param code={code} q1={q1:.6g} q0={q0:.6g} cstrip={self.strip:.6g}
.param tev={event_time:.6g} tbl={baseline_time:.6g}
{self.seed(code)}icref 0 cref pwl(0 0 5n 0 15n {2 * UNIT_CHARGE / 20e-9:.6g} 25n 0)
xcref cref 0 cap_cmim {C_F_UNIT}
vtrip trip 0 {{0.75*vdd}}
.csparam half={{vdd/2}}
{OPTIONS}
.control
save v(aux_out) v(csp_out) v(xchan.strobe) v(xchan.rst) v(cref) v(trip)
{stop}
meas tran vunit find v(cref) at={quiet:.6g}
meas tran vrest find v(csp_out) at={quiet:.6g}
meas tran vdip find v(csp_out) at={dip:.6g}
let cf = {UNIT_CHARGE:.6g}/vunit*{C_F_UNITS}
let q0_measured = cf*(vrest - vdip)
echo "q0_measured = $&q0_measured"
if {1 if q1 > 0 else 0}
  meas tran vbase find v(aux_out) at={dip:.6g}
  meas tran vquiet find v(aux_out) at={quiet:.6g}
  meas tran treset when v(xchan.rst)=half rise=1
  meas tran tstrobe when v(xchan.strobe)=half rise=1
  meas tran vtop find v(aux_out) at=tstrobe
  let height = vtop - vbase
  let level = vtop - vquiet
  let residue = vbase - vquiet
  echo "treset = $&treset"
  echo "height = $&height"
  echo "level = $&level"
  echo "residue = $&residue"
end
.endc
"""

    def calibration_deck(self, code, baseline):
        event_time = BASELINE_START + RECENT_AGE
        quiet = BASELINE_START - QUIET_LEAD
        if baseline:
            steps = (f".param compare_on=1 tcal={BASELINE_START:.6g} vcal={CAL_BASELINE} "
                     f"tcal2={event_time:.6g} vcal2={CAL_STEP}")
        else:
            steps = f".param hold_on=1 tcal={event_time:.6g} vcal={CAL_STEP}"
        return f"""
.include {ROOT}/benches/harness.inc
.param code={code} q1=0 cstrip={self.strip:.6g} tev={event_time:.6g}
{steps}
{self.seed(code)}vtrip trip 0 {{0.75*vdd}}
.csparam half={{vdd/2}}
{OPTIONS}
.control
save v(aux_out) v(xchan.strobe) v(xchan.rst) v(trip)
stop when v(xchan.strobe) > trip
tran 2n {event_time + STROBE_LIMIT:.6g}
meas tran vquiet find v(aux_out) at={quiet:.6g}
meas tran treset when v(xchan.rst)=half rise=1
meas tran tstrobe when v(xchan.strobe)=half rise=1
meas tran vtop find v(aux_out) at=tstrobe
let level = vtop - vquiet
echo "treset = $&treset"
echo "level = $&level"
.endc
"""

    def calibration_level(self, name, code, baseline):
        output = run(name, self.calibration_deck(code, baseline))
        if figure(output, "treset", name) < BASELINE_START + RECENT_AGE - 5e-9:
            raise MeasureError(f"run {name}: a reset started before the calibration step")
        return figure(output, "level", name)

    def flat_top(self, name, code, q1, q0, age, sized=True):
        output = run(name, self.deck(code, q1, q0, age))
        if figure(output, "treset", name) < BASELINE_START + age - 5e-9:
            raise MeasureError(f"run {name}: a reset started before the event")
        measured = figure(output, "q0_measured", name)
        if q0 > 0 and measured <= 0:
            raise MeasureError(f"run {name}: no baseline left at the event")
        if q0 > 0 and sized and abs(measured - TARGET_Q0) > 0.03 * TARGET_Q0:
            raise MeasureError(f"run {name}: Q0 = {measured * 1e12:.3f} pC, not 1.0 pC within 3%")
        return FlatTop(figure(output, "height", name), figure(output, "level", name),
                       figure(output, "residue", name), measured)

    def baseline_charge(self, name, age):
        # the csp is linear at a baseline's size, so one run scales the injected charge
        output = run(name, self.deck(UNTRIMMED, 0, TARGET_Q0, age))
        measured = figure(output, "q0_measured", name)
        if measured <= 0:
            raise MeasureError(f"run {name}: the baseline did not move csp_out")
        return TARGET_Q0 * TARGET_Q0 / measured


class Calibration:
    """The start-up search on the transistors: at each trial code the two injections run from rest, and
    the sign of their level difference stands for the hold comparator's decision."""

    def __init__(self, channel):
        self.channel = channel
        self.differences = {}

    def difference(self, code):
        zero = self.channel.calibration(code, baseline=False)
        base = self.channel.calibration(code, baseline=True)
        self.differences[code] = base.result() - zero.result()
        return self.differences[code]

    def search(self):
        return calibration_search(self.difference)


class Search:
    """Flat-top differences D(code) for one baseline age."""

    def __init__(self, channel, label, age, injected=None, sized=True):
        """injected: the baseline's charge, or None to size it with a run of its own."""
        self.channel = channel
        self.label = label
        self.age = age
        self.sized = sized
        if injected is None:
            self.q0 = channel.sizing(label, age)
        else:
            self.q0 = Future()
            self.q0.set_result(injected)
        self.differences = {}
        self.baselines = {}

    def measure(self, *codes):
        pending = {}
        for code in codes:
            if code not in self.differences and code not in pending:
                pending[code] = (self.channel.event(code),
                                 self.channel.baseline(self.label, code, self.q0.result(), self.age, self.sized))
        for code, (event, baseline) in pending.items():
            self.baselines[code] = baseline.result()
            self.differences[code] = self.baselines[code].height - event.result().height

    def step(self, code):
        # one code moves I_res2 by 1%, and so the Q0 term by about 1% of Q0
        slope = self.channel.event(code).result().height / (EVENT * 1e12)
        return TRIM_STEP * self.baselines[code].q0 * 1e12 * slope

    def second_code(self, code):
        return next_code(code, self.differences[code], self.step(code))

    def null(self):
        return closest_null(self.differences)

    def trim(self, start=UNTRIMMED):
        # D(code) is a straight line, so the secant through the first code and the code that the trim
        # step predicts gives the null; its nearest code is run as well when it is a third code
        self.measure(start)
        second = self.second_code(start)
        self.measure(second)
        nearest = trim_code(null_code(start, self.differences[start], second, self.differences[second]))
        self.measure(nearest)
        return best_code(self.differences)

    def leaks(self, slope):
        return {code: leak_pct(self.differences[code], self.baselines[code].q0 * 1e12, slope)
                for code in sorted(self.differences)}


def model_code(folder, parameters):
    """Code that the calibration search finds on the model with this run's parameters."""
    image = compile_bench(os.path.join(folder, "search_tb.vvp"), SEARCH, "search_tb")
    output = simulate(image, f"parameters={parameters}", "mode=search",
                      log=os.path.join(folder, "search_tb.log"))
    return search_code(output)


def strip_10p():
    # a mismatch sample runs only the trimmed code, a corner code 8 beside it
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    folder = environment("SIGNOFF_DIR")
    parameters = os.path.join(folder, "model_parameters.txt")
    resting = rest()
    values = measure_parameters(resting)
    write_parameters(values, parameters)
    code = model_code(folder, parameters)

    # the model's own null from the codes around its search's, in Icarus while the channel runs
    background = ThreadPoolExecutor(max_workers=1)
    model_terms = background.submit(lambda: q0_terms(Model(folder, parameters), codes=near_codes(code)))

    # the baseline is sized from the decay that the parameter runs measured, and checked at the event.
    # Q0 is read on the drawn C_F, which is smaller than the one that the loop shows.
    target = TARGET_Q0 * values["c_f"] / values["c_f_drawn"]
    injected = baseline_injection(target, RECENT_AGE - DIP_LEAD - CENTROID, values["r_f"] * values["c_f"])
    channel = Channel(10e-12, resting)
    try:
        search = Search(channel, "baseline", RECENT_AGE, injected)
        plus = channel.event(code, EVENT + 1e-12)
        search.measure(code) if sample else search.measure(code, UNTRIMMED)
        model_null = closest_null(model_terms.result())
        event = channel.event(code).result()
        slope = slope_per_pc(event.height, plus.result().height)
        trimmed = search.baselines[code]

        # the channel's own null: through code 8 and the model's code, or one trim step from the latter
        if sample or code == UNTRIMMED:
            null = step_null(code, search.differences[code], search.step(code))
        else:
            null = search.null()
        leaks = search.leaks(slope)
    finally:
        channel.close()
        background.shutdown(cancel_futures=True)

    report("code", code)
    report("model_null_code", model_null)
    report("channel_code", trim_code(null))
    report("channel_null_code", null)
    report("q0_pc", trimmed.q0 * 1e12)
    report("slope_mv_per_pc", slope * 1e3)
    report("trimmed_pct", rejection_pct(event.height, trimmed.height, trimmed.q0 * 1e12, slope))
    # the same figure on aux_out's level above its quiet value, which a baseline left on C_AUX
    # just before the event would spoil even where V_FT does not
    report("trimmed_level_pct", rejection_pct(event.level, trimmed.level, trimmed.q0 * 1e12, slope))
    if not sample:
        # code 8 takes the slope of the model's code, within about 1% per code of its own
        untrimmed = search.baselines[UNTRIMMED]
        untrimmed_event = channel.event(UNTRIMMED).result()
        report("untrimmed_pct", rejection_pct(untrimmed_event.height, untrimmed.height, untrimmed.q0 * 1e12,
                                              slope))
    report("residue_mv", trimmed.residue * 1e3)
    for leak_code, leak in leaks.items():
        report(f"leak_c{leak_code}_pct", leak)
    report("runs", channel.count)
    report("far_plate_mv", channel.resting.levels["far_plate_mv"])


def strip_40p():
    # The start-up search runs on the transistors, and a baseline 0.1 us old is read at its code. A
    # baseline 1.0 us old sets a code of its own, and the 0.1 us one is read at that code too. The old
    # one is injected at 1.0 pC and Q0 is what is left of it at the event, because a charge sized to
    # leave 1.0 pC after R_F's decay (about 2.3 pC at ff_hot) would start a reset of its own.
    channel = Channel(40e-12, rest())
    try:
        recent = Search(channel, "recent", RECENT_AGE)
        old = Search(channel, "baseline", OLD_AGE, TARGET_Q0, sized=False)
        calibration = Calibration(channel)
        cal_code = calibration.search()
        # the old baseline's secant starts at the search's code, next to the null, and shares its runs
        code = old.trim(cal_code)
        plus = channel.event(code, EVENT + 1e-12)
        recent.measure(code)
        event = channel.event(code).result()
        slope = slope_per_pc(event.height, plus.result().height)
        null = old.null()
        null_recent = step_null(code, recent.differences[code], recent.step(code))
        leaks = old.leaks(slope)
        leaks_recent = recent.leaks(slope)

        cal_plus = channel.event(cal_code, EVENT + 1e-12)
        recent.measure(cal_code)
        cal_event = channel.event(cal_code).result()
        cal_slope = slope_per_pc(cal_event.height, cal_plus.result().height)
        cal_trimmed = recent.baselines[cal_code]
    finally:
        channel.close()

    trimmed = old.baselines[code]
    trimmed_recent = recent.baselines[code]
    report("code", code)
    report("null_code", null)
    report("null_code_recent", null_recent)
    report("q0_pc", trimmed.q0 * 1e12)
    report("q0_recent_pc", trimmed_recent.q0 * 1e12)
    report("slope_mv_per_pc", slope * 1e3)
    report("trimmed_pct", rejection_pct(event.height, trimmed.height, trimmed.q0 * 1e12, slope))
    report("recent_pct", rejection_pct(event.height, trimmed_recent.height, trimmed_recent.q0 * 1e12, slope))
    report("residue_mv", trimmed.residue * 1e3)
    report("residue_recent_mv", trimmed_recent.residue * 1e3)
    for leak_code, leak in leaks.items():
        report(f"leak_c{leak_code}_pct", leak)
    for leak_code, leak in leaks_recent.items():
        report(f"leak_recent_c{leak_code}_pct", leak)
    report("cal_code", cal_code)
    report("cal_null_code", closest_null(calibration.differences))
    report("cal_q0_pc", cal_trimmed.q0 * 1e12)
    report("cal_trimmed_pct", rejection_pct(cal_event.height, cal_trimmed.height, cal_trimmed.q0 * 1e12, cal_slope))
    for trial, difference in sorted(calibration.differences.items()):
        report(f"cal_difference_c{trial}_mv", difference * 1e3)
    report("runs", channel.count)
    report("far_plate_mv", channel.resting.levels["far_plate_mv"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--strip", choices=["10p", "40p"], default="10p")
    arguments = parser.parse_args()
    if arguments.strip == "40p":
        strip_40p()
    else:
        strip_10p()


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        sys.exit(1)
