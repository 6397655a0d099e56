import glob
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waves import MeasureError  # noqa: E402
from channel_runs import environment, figure, report  # noqa: E402
from icarus import compile_bench, simulate  # noqa: E402

CASES = "tests/cases/model_*.txt"
SEARCH = ["benches/model/pulser.sv", "rtl/cal_search.sv", "benches/logic/search_tb.sv"]
RESET = ["rtl/cal_search.sv", "benches/logic/reset_tb.sv"]


def check_case(image, folder, path):
    name = os.path.splitext(os.path.basename(path))[0]
    output = simulate(image, f"parameters={path}", "mode=check", log=os.path.join(folder, name + ".log"))
    for line in output.splitlines():
        if line.startswith("failed:"):
            print(f"{name}: {line}")
    return name, figure(output, "failures", name), figure(output, "best_code", name), figure(
        output, "search_code", name)


def main():
    folder = environment("SIGNOFF_DIR")
    cases = sorted(glob.glob(os.path.join(ROOT, CASES)))
    if not cases:
        raise MeasureError(f"no parameter sets {CASES}")

    search = compile_bench(os.path.join(folder, "search_tb.vvp"), SEARCH, "search_tb")
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda path: check_case(search, folder, path), cases))

    failures = 0
    for name, count, best, found in results:
        label = re.sub(r"^model_", "", name)
        report(f"{label}_best_code", best)
        report(f"{label}_search_code", found)
        report(f"{label}_failures", count)
        failures += count
    report("failures", failures)

    image = compile_bench(os.path.join(folder, "reset_tb.vvp"), RESET, "reset_tb", model=False)
    output = simulate(image, log=os.path.join(folder, "reset_tb.log"))
    report("reset_unknowns", figure(output, "reset_unknowns", "reset_tb"))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
