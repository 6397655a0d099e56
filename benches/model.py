import os
import sys
from concurrent.futures import Future, ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.rejection import agreement_pct, closest_null, leak_pct, slope_per_pc  # noqa: E402
from measure.waves import MeasureError  # noqa: E402
from channel_runs import environment, figure, report, run  # noqa: E402
from icarus import compile_bench, simulate  # noqa: E402
from parameters import OPTIONS, measure_parameters, rest, write_parameters  # noqa: E402

EVENT_PC = 10.0
UNTRIMMED = 8
CODES = range(16)

EVENT_TIME = 0.15e-6


def transistors(seed):
    """Transistor run at 10 pC and code 8, from rest, to the read strobe."""
    return f"""
.include {ROOT}/benches/harness.inc
.param code={UNTRIMMED} q1={EVENT_PC}p tev={EVENT_TIME:.6g}
{seed}vtrip trip 0 {{0.75*vdd}}
.csparam half={{vdd/2}}
{OPTIONS}
.control
save v(aux_out) v(xchan.strobe) v(trip)
stop when v(xchan.strobe) > trip
tran 2n {EVENT_TIME + 2.5e-6:.6g}
meas tran vbase find v(aux_out) at={EVENT_TIME - 2e-9:.6g}
meas tran tstrobe when v(xchan.strobe)=half rise=1
meas tran vtop find v(aux_out) at=tstrobe
let height = vtop - vbase
echo "height = $&height"
.endc
"""


class Model:
    """Event runs of the model in Icarus with this run's parameters."""

    def __init__(self, folder, parameters):
        self.folder = folder
        self.parameters = parameters
        self.image = compile_bench(os.path.join(folder, "event_tb.vvp"),
                                   ["benches/model/strip.sv", "benches/model/event_tb.sv"], "event_tb")
        self.count = 0

    def event(self, code, q1=EVENT_PC, q0=0.0):
        self.count += 1
        name = f"model_c{code}_q{q1:g}_b{q0:.4f}"
        output = simulate(self.image, f"parameters={self.parameters}", f"code={code}", f"q1={q1:g}",
                          f"q0={q0:.6f}", log=os.path.join(self.folder, name + ".log"))
        return figure(output, "ft_v", name), figure(output, "q0_c", name)


def q0_terms(model, pool=None, codes=CODES):
    """Signed Q0 term of the model's 10 pC flat-top at each code, its baseline sized to 1.0 pC at the event.
    Without a pool the runs are made one after another."""
    def later(*args):
        if pool:
            return pool.submit(model.event, *args)
        done = Future()
        done.set_result(model.event(*args))
        return done

    q0_left = model.event(UNTRIMMED, q0=1.0)[1] * 1e12
    q0_injected = 1.0 / q0_left
    events = {code: later(code) for code in codes}
    plus = {code: later(code, EVENT_PC + 1.0) for code in codes}
    baselines = {code: later(code, EVENT_PC, q0_injected) for code in codes}
    leaks = {}
    for code in codes:
        event = events[code].result()[0]
        slope = slope_per_pc(event, plus[code].result()[0])
        flat_top, q0 = baselines[code].result()
        leaks[code] = leak_pct(flat_top - event, q0 * 1e12, slope)
    return leaks


def main():
    folder = environment("SIGNOFF_DIR")
    parameters = os.path.join(folder, "model_parameters.txt")
    resting = rest()
    values = measure_parameters(resting)
    write_parameters(values, parameters)

    with ThreadPoolExecutor(max_workers=2) as pool:
        channel = pool.submit(run, "transistors_10pc", transistors(resting.seed), "model agreement")
        model = Model(folder, parameters)
        ft_model = model.event(UNTRIMMED)[0]
        leaks = q0_terms(model, pool)
        ft_transistors = figure(channel.result(), "height", "transistors_10pc")

    report("ft_model_v", ft_model)
    report("ft_transistor_v", ft_transistors)
    report("agreement_pct", agreement_pct(ft_model, ft_transistors))

    report("c_f_pf", values["c_f"] * 1e12)
    report("c_lpf_pf", values["c_lpf"] * 1e12)
    report("c_aux_pf", values["c_aux"] * 1e12)
    report("i_res1_ua", values["i_res1"] * 1e6)
    report("ratio_c8", values["i_res2_c8"] / values["i_res1"])
    report("hold_offset_mv", values["hold_offset"] * 1e3)

    report("model_null_code", closest_null(leaks))
    for code in CODES:
        report(f"model_leak_c{code}_pct", leaks[code])
    report("model_runs", model.count)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
