import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.linearity import fit_line, inl_pct  # noqa: E402
from measure.rejection import search_code  # noqa: E402
from measure.waves import MeasureError  # noqa: E402
from channel_runs import figure, report  # noqa: E402
from icarus import compile_bench, simulate  # noqa: E402

SEARCH = ["benches/model/pulser.sv", "rtl/cal_search.sv", "benches/logic/search_tb.sv"]


def linearity(folder, parameters, step):
    """Flat-top from 2 to 20 pC in fine steps on the model, at code 8 on a zero baseline."""
    image = compile_bench(os.path.join(folder, "event_tb.vvp"),
                          ["benches/model/strip.sv", "benches/model/event_tb.sv"], "event_tb")
    count = int(round(18.0 / step))
    charges = [2.0 + step * index for index in range(count + 1)]

    def flat_top(charge):
        output = simulate(image, f"parameters={parameters}", f"q1={charge:g}")
        return figure(output, "ft_v", f"q1={charge:g}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        heights = list(pool.map(flat_top, charges))
    slope, offset = fit_line(charges, heights)
    for charge, height in zip(charges, heights):
        residual = 100.0 * (height - (slope * charge + offset)) / heights[-1]
        print(f"q1 {charge:6.2f} pC   ft {height:.6f} V   residual {residual:+.4f} %")
    report("charges", len(charges))
    report("slope_mv_per_pc", slope * 1e3)
    report("inl_pct", inl_pct(charges, heights))


def calibration(folder, parameters):
    """One whole search on the model, with each comparison, and the sweep of every code."""
    image = compile_bench(os.path.join(folder, "search_tb.vvp"), SEARCH, "search_tb")
    output = simulate(image, f"parameters={parameters}", "mode=search", "record")
    print(output, end="")
    report("calibrated_code", search_code(output))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "calibration"])
    parser.add_argument("parameters")
    parser.add_argument("--step", type=float, default=0.25, help="charge step in pC")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "records"))
    arguments = parser.parse_args()
    os.makedirs(arguments.folder, exist_ok=True)
    parameters = os.path.abspath(arguments.parameters)
    if not os.path.exists(parameters):
        raise MeasureError(f"no parameters {parameters}")
    if arguments.record == "linearity":
        linearity(arguments.folder, parameters, arguments.step)
    else:
        calibration(arguments.folder, parameters)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
