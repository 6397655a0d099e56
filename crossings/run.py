import argparse
import datetime
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("crossings/crossings.toml")
OUT = Path("build/crossings")
PAGE = Path("doc/crossings.rst")
WORKERS = 2

# shortest bench of each block; bias is exercised by csp_loop
BLOCKS = [
    ("csp and bias", "csp_loop"),
    ("integrator", "integrator_loop"),
    ("schmitt", "thresholds"),
    ("core", "sinks"),
    ("lpf", "chain"),
    ("hold", "hold_block"),
    ("ctrl", "ctrl_block"),
]

FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+)$")
PRINTED = re.compile(r"([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
ROW = re.compile(r"row (\w+), ([^:]+): (.*)$")


def corners():
    with CONFIG.open("rb") as handle:
        return tomllib.load(handle)["corner"]


def git(*args):
    result = subprocess.run(["git", "--no-optional-locks", *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def simulate(bench, corner):
    folder = OUT / bench / corner
    log = OUT / bench / f"{corner}.log"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(folder)]
    start = time.monotonic()
    with log.open("w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    print(f"{bench} at {corner}: exit {code}, {seconds:.0f} s", flush=True)
    return {"bench": bench, "corner": corner, "exit": code, "seconds": round(seconds, 1)}


def run(workers):
    names = [corner["name"] for corner in corners()]
    if OUT.exists():
        shutil.rmtree(OUT)
    for _, bench in BLOCKS:
        (OUT / bench).mkdir(parents=True)

    record = {
        "commit": git("rev-parse", "--short", "HEAD"),
        "dirty": bool(git("status", "--porcelain")),
        "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "workers": workers,
    }
    start = time.monotonic()
    jobs = [(bench, corner) for _, bench in BLOCKS for corner in names]
    with ThreadPoolExecutor(workers) as pool:
        record["runs"] = list(pool.map(lambda job: simulate(*job), jobs))
    record["seconds"] = round(time.monotonic() - start, 1)
    (OUT / "runs.json").write_text(json.dumps(record, indent=1) + "\n")


def read(bench, corner):
    # rows and failures as signoff sim reported them; figures as the bench printed them in its
    # ngspice log, because signoff's summary line shortens a long list
    log = OUT / bench / f"{corner}.log"
    if not log.exists():
        return {}, f"no log {log}", []
    problem, rows = None, []
    head = f"{bench} {corner}: "
    for line in log.read_text().splitlines():
        if line.startswith(head) and not FIGURE.match(line[len(head):].split(", ")[0]):
            problem = line[len(head):]
        match = ROW.match(line)
        if match:
            rows.append((match.group(1), match.group(2), match.group(3).removesuffix(f" at {corner}")))

    printed = {}
    spice = OUT / bench / corner / "spec" / bench / corner / "run.log"
    if spice.exists():
        for line in spice.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                printed.setdefault(match.group(1), []).append(match.group(2))
    elif problem is None:
        problem = f"no simulation log {spice}"
    figures = {}
    for name, values in printed.items():
        numbers = sorted(values, key=float)
        low, high = float(numbers[0]), float(numbers[-1])
        # a measure and its echo print one value to different digits
        if high - low <= 1e-5 * max(abs(low), abs(high)):
            figures[name] = values[-1]
        else:
            figures[name] = f"{numbers[0]}..{numbers[-1]}"
    if not figures and problem is None:
        problem = f"no figures in {spice}"
    return figures, problem, rows


def table(header, body):
    def cell(text):
        return '"' + str(text).replace('"', '""') + '"'

    lines = [".. csv-table::", "   :header: " + ", ".join(cell(text) for text in header), ""]
    lines += ["   " + ", ".join(cell(text) for text in row) for row in body]
    return lines + [""]


def page():
    if not (OUT / "runs.json").exists():
        raise SystemExit(f"no run in {OUT}: run make crossings first")
    record = json.loads((OUT / "runs.json").read_text())
    crossing = corners()
    names = [corner["name"] for corner in crossing]
    results = {(result["bench"], result["corner"]): result for result in record["runs"]}

    failures, failed = [], set()
    figures, rows, limits = {}, {}, {}
    for _, bench in BLOCKS:
        for name in names:
            result = results.get((bench, name))
            figures[bench, name], problem, found = read(bench, name)
            unmeasured = [row for row, status, _ in found if status == "not measured"]
            if result is None or problem:
                failed.add((bench, name))
            if result is None:
                failures.append((bench, name, "not run"))
            elif problem:
                text = f"the run failed ({problem})."
                if unmeasured:
                    text += f" Its rows {', '.join(unmeasured)} were not measured."
                failures.append((bench, name, text))
            elif result["exit"] != 0 and all(status.startswith("met") for _, status, _ in found):
                failures.append((bench, name, f"signoff sim exited with {result['exit']}"))
            for row, status, detail in found:
                value = detail.split(" (")[0]
                bound = re.search(r"\(([^)]*)\)", detail)
                if bound:
                    limits.setdefault(row, bound.group(1))
                entry = rows.setdefault(row, {"bench": bench})
                entry[name] = status if status == "not measured" else f"{value}, {status}"
                if not status.startswith("met") and not (problem and status == "not measured"):
                    failures.append((bench, name, f"row {row} {status}: {detail}"))

    commit = record["commit"] + (" with uncommitted changes" if record["dirty"] else "")
    out = [
        ".. generated by crossings/run.py from the logs in build/crossings; do not edit",
        "",
        "Crossings",
        "=========",
        "",
        "CI holds the channel at three corners (tt, ss_cold and ff_hot). The specification's ranges of "
        "process, supply, temperature and passives also allow the crossings below, at which the shortest "
        "bench of each block runs once, outside CI, before the corners count as closed. dvdd is 1.08 V "
        "with a 3.0 V avdd and 1.32 V with 3.6 V, as in the CI corners. The HBT corner follows the "
        "transistors, although the channel has no HBT.",
        "",
    ]
    out += table(
        ["Crossing", "Transistors", "avdd (V)", "dvdd (V)", "Temperature (C)", "Passives"],
        [[c["name"], c["process"], c["vdd"], c["params"]["vdd_dig"], c["temp"], c["res"]] for c in crossing],
    )
    out += [
        "The benches, the rows held on them and the views of the cells (a drawn cell as extracted from its "
        "layout, the others as schematics) are those of signoff/channel.toml. crossings/crossings.toml "
        "adds the crossings and a row for each function of a block that a bench flags and no channel row "
        "holds at block level: the range of the trim, the hold's decisions and the ctrl sequence and "
        "levels. The thresholds bench has no row of its own and is read from its figures. The bias cell "
        "is exercised by csp_loop, whose CSP it biases.",
        "",
    ]
    out += table(["Block", "Bench"], [[block, bench] for block, bench in BLOCKS])
    out += [
        "Running",
        "-------",
        "",
        "``make crossings`` builds the netlists, runs every bench at every crossing with ``signoff sim``, "
        f"{WORKERS} at a time unless WORKERS is given, each in its own folder under build/crossings, "
        "rewrites this page and "
        "fails if any run failed or missed a row. ``python3 crossings/run.py --page`` rewrites the page "
        "from the last run's logs.",
        "",
        "Last run",
        "--------",
        "",
        f"The run below was made on commit {commit}, on {record['date']}. Its "
        f"{len(record['runs'])} simulations took {record['seconds']:.0f} s of wall time, "
        f"{record['workers']} at a time.",
        "",
    ]
    if failures:
        out += ["These failed:", ""]
        out += [f"- {bench} at {name}: {reason}" for bench, name, reason in failures]
    else:
        out += ["No run failed and every row was met."]
    out += ["", "Rows", "~~~~", "", "Each row as ``signoff sim`` judged it at each crossing.", ""]
    out += table(
        ["Row", "Bench", "Limit"] + names,
        [[row, entry["bench"], limits.get(row, "")] + [entry.get(name, "not run") for name in names]
         for row, entry in rows.items()],
    )
    out += ["Figures", "~~~~~~~", "", "Every figure that each bench printed in its ngspice log. "
            "A range (a..b) is a figure printed more than once in one run, such as a measure in a loop.", ""]
    for block, bench in BLOCKS:
        keys = []
        for name in names:
            keys += [key for key in figures[bench, name] if key not in keys]
        out += [f"**{bench}** ({block})", ""]
        if keys:
            out += table(["Figure"] + names,
                         [[key] + [figures[bench, name].get(key, "failed" if (bench, name) in failed else "")
                                   for name in names] for key in keys])
        else:
            out += ["No figures.", ""]
    out += ["Run times", "~~~~~~~~~", "", "Wall time of each simulation in seconds.", ""]
    out += table(["Bench"] + names,
                 [[bench] + [results[bench, name]["seconds"] if (bench, name) in results else "" for name in names]
                  for _, bench in BLOCKS])
    PAGE.write_text("\n".join(out).rstrip() + "\n")
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--page", action="store_true", help="rewrite the page from the last run")
    parser.add_argument("--workers", type=int, default=WORKERS, help="simulations at once, one run folder each")
    arguments = parser.parse_args()
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    if not arguments.page:
        run(arguments.workers)
    failures = page()
    print(f"wrote {PAGE}")
    if failures:
        for bench, name, reason in failures:
            print(f"FAILED {bench} at {name}: {reason}")
        sys.exit(1)


if __name__ == "__main__":
    main()
