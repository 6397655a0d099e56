import argparse
import datetime
import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("startup_search/startup_search.toml")
CHANNEL = Path("signoff/channel.toml")
OUT = Path("build/startup_search")
PAGE = Path("doc/startup_search.rst")
CORNERS = ["tt", "ss_cold", "ff_hot"]
SEARCH = "startup_search"
STEP_CHECK = "startup_search_step"
STEP_CORNER = "tt"
REJECTION = "rejection_40p"
BITS = [3, 2, 1, 0]
STEP_LIMIT_MV = 0.05
STEP_FIGURES = {"held1_before_v": "held1 before", "held2_before_v": "held2 before",
                "held1_v": "held1 at the decision", "held2_v": "held2 at the decision"}
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


def git(*args):
    result = subprocess.run(["git", "--no-optional-locks", *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"git {' '.join(args)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def revision():
    dirty = bool(git("status", "--porcelain"))
    return git("rev-parse", "--short", "HEAD") + (" with uncommitted changes" if dirty else "")


def simulate(config, bench, corner):
    folder = OUT / bench / corner
    log = OUT / bench / f"{corner}.log"
    shutil.rmtree(folder, ignore_errors=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)]
    record = {"bench": bench, "corner": corner, "commit": revision(),
              "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    start = time.monotonic()
    with log.open("w") as handle:
        code = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    print(f"{bench} at {corner}: exit {code}, {seconds:.0f} s", flush=True)
    return record | {"exit": code, "seconds": round(seconds, 1)}


def run(search_only):
    kept = []
    if search_only and (OUT / "runs.json").exists():
        kept = [result for result in json.loads((OUT / "runs.json").read_text())["runs"]
                if result["bench"] != SEARCH]
    # the three corners at once, then the step check beside the rejection bench, one corner at a time
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        runs = list(pool.map(lambda corner: simulate(CONFIG, SEARCH, corner), CORNERS))
    if not search_only:
        with ThreadPoolExecutor(2) as pool:
            check = pool.submit(simulate, CONFIG, STEP_CHECK, STEP_CORNER)
            runs += [simulate(CHANNEL, REJECTION, corner) for corner in CORNERS]
            runs.append(check.result())
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "runs.json").write_text(json.dumps({"runs": runs + kept}, indent=1) + "\n")


def figures(bench, corner):
    """The figures that a command bench printed, or the reason that there are none."""
    log = OUT / bench / corner / "spec" / bench / corner / "command.log"
    if not log.exists():
        return {}, f"no log {log}"
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    problem = None
    summary = OUT / bench / f"{corner}.log"
    if summary.exists():
        for line in summary.read_text(errors="replace").splitlines():
            if line.startswith(f"{bench} {corner}: ") and "=" not in line.split(": ", 1)[1].split(",")[0]:
                problem = line.split(": ", 1)[1]
    if not found and problem is None:
        problem = f"no figures in {log}"
    return found, problem


def number(value, digits=2):
    return "" if value is None else f"{value:.{digits}f}"


def table(header, body):
    def cell(text):
        return '"' + str(text).replace('"', '""') + '"'

    lines = [".. csv-table::", "   :header: " + ", ".join(cell(text) for text in header), ""]
    lines += ["   " + ", ".join(cell(text) for text in row) for row in body]
    return lines + [""]


def join(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def page():
    if not (OUT / "runs.json").exists():
        raise SystemExit(f"no run in {OUT}: run make startup-search first")
    record = json.loads((OUT / "runs.json").read_text())
    results = {(result["bench"], result["corner"]): result for result in record["runs"]}
    search, rejection, failures = {}, {}, []
    for corner in CORNERS:
        search[corner], problem = figures(SEARCH, corner)
        if problem or results.get((SEARCH, corner), {}).get("exit", 1) != 0:
            failures.append(f"The search at {corner} failed: {problem or 'signoff sim exited non-zero'}.")
        rejection[corner], problem = figures(REJECTION, corner)
        if problem:
            failures.append(f"The rejection bench at {corner} gave no figures ({problem}).")
    check, problem = figures(STEP_CHECK, STEP_CORNER)
    if problem:
        failures.append(f"The step check at {STEP_CORNER} failed: {problem}.")

    steps = {found.get("largest_step_ns") for found in search.values()} - {None}
    step = number(steps.pop(), 0) if len(steps) == 1 else "(not printed)"
    commits = sorted({result["commit"] for result in record["runs"]})
    out = [
        ".. generated by startup_search/run.py from the runs in build/startup_search; do not edit",
        "",
        "Start-up search on the transistors",
        "==================================",
        "",
        "The start-up calibration search, as the datasheet's section Calibration logic describes it, sets "
        "each trim bit from the MSB, holds the flat-top of 2 pC through cal_in on the first hold capacitor, "
        "waits out cal_in's 50 us fall, holds the flat-top of 2 pC 0.1 us after a 1 pC baseline on the "
        "second, and clears the bit when the StrongARM's cmp_out says that the second is higher. Here the "
        "search's RTL runs in Icarus "
        "Verilog inside ngspice, through the d_cosim code model, against the whole channel netlist with "
        "the core extracted from its layout and the other cells from their schematics, from power-up and "
        "with a 40 pF strip, at tt, ss_cold and ff_hot.",
        "",
        "Bench",
        "-----",
        "",
        "avdd, dvdd and the bias source rise together from zero in 10 us, where the startup bench holds "
        "its bias source at 10 V from the start. The bias is 10 uA with 1 Mohm "
        "in parallel, written as 10 V behind 1 Mohm, and the strip is 40 pF with 20 ohm in series. The "
        "logic is in reset from the start, rst_n is released at 40 us and a 0.5 us start pulse follows at "
        "41 us. Its 10 MHz clock runs inside the Verilog, and its outputs reach the bench 20 ns after the "
        "clock edge that sets them. trim[3:0], hold_en and cmp_en are driven at dvdd levels through "
        "100 ohm with 1 ns edges, and cal_in through 50 ohm from a pulser that gives 1 V for cal_base and "
        "2 V more for cal_fire, with 25 ns rising edges and 50 us falls. These are XSPICE bridges and "
        "summing sources outside the channel. csp_out and aux_out carry 1 pF, cmp_out and busy 10 fF, "
        "and the logic reads cmp_out at dvdd/2. The channel's nodes have the 1 Tohm shunts and the "
        "starting guess for the held nodes of the other channel benches, and nothing else. The transient "
        f"uses gear with reltol=1e-4 and a largest step of {step} ns.",
        "",
        "Each bit's figures are read at two instants. The first lies 5 ns before the hold's sample2 rises "
        "after cmp_en, just before the compared injection's sampling begins, and the second 5 ns before the "
        "hold's compare clock rises, just before the decision. The kick is held1's change from the first "
        "instant to the second, positive when held1 rises, and the difference is held2 less held1 at the "
        "second. The aux_out difference is aux_out where sample2 falls less aux_out where sample1 fell, "
        "the two levels that the hold capacitors take. cmp_out is read two and a half clocks before cmp_en "
        "falls, as the logic's synchroniser takes it, and the run fails if the logic's own record of its "
        "decision disagrees.",
        "",
        "Running",
        "-------",
        "",
        "``make startup-search`` builds the netlists and the core, runs the search at the three corners "
        "at once with ``signoff sim`` (each in its own folder under build/startup_search), then the "
        f"rejection_40p bench one corner at a time beside a check of the first decision at {STEP_CORNER} "
        "with a 2 ns largest step, and rewrites this page. ``python3 startup_search/run.py --page`` "
        "rewrites the page from the last runs, and ``--search-only`` runs the three corners of the search "
        "alone and keeps the other runs.",
        "",
        "Last run",
        "--------",
        "",
        (f"Every run below was made on commit {commits[0]}." if len(commits) == 1 else
         f"The runs below were made on commits {join(commits)}."),
        "",
    ]
    out += table(["Run", "Corner", "Started", "Commit", "Exit", "Wall time (s)"],
                 [[result["bench"], result["corner"], result["date"], result["commit"], result["exit"],
                   f"{result['seconds']:.0f}"] for result in record["runs"]])
    out += failures + ([""] if failures else ["Every run finished and gave its figures.", ""])

    out += ["Decisions", "~~~~~~~~~", "",
            "Levels in V, the kick, the differences and the tail's change in mV. A cmp_out of 1 clears "
            "the bit. The rejection bench's aux_out difference is that of the same trial code where that "
            "bench ran it, each injection from rest.", ""]
    body = []
    for corner in CORNERS:
        found, other = search[corner], differences_by_code(rejection[corner])
        for bit in BITS:
            key = f"b{bit}_"
            if key + "trial" not in found:
                body.append([corner, bit, "failed"] + [""] * 9)
                continue
            trial = int(found[key + "trial"])
            body.append([corner, bit, trial, number(found[key + "held1_before_v"], 4),
                         number(found[key + "held2_before_v"], 4), number(found[key + "kick_mv"]),
                         number(found[key + "difference_mv"]), number(found[key + "aux_difference_mv"]),
                         number(other.get(trial)),
                         number(1e3 * (found[key + "tail_v"] - found[key + "tail_before_v"]), 1),
                         int(found[key + "cmp_out"]), int(found[key + "code"])])
    out += table(["Corner", "Bit", "Trial code", "held1 before", "held2 before", "Kick on held1",
                  "held2 - held1 at the decision", "aux_out difference", "aux_out difference, rejection bench",
                  "Tail's change", "cmp_out", "Code after the bit"], body)

    out += ["Codes", "~~~~~", "",
            "The search on the transistors against the same search with each decision taken from the "
            "sign of the two injections' aux_out levels alone (cal_code of the rejection_40p bench, each "
            "injection from rest at its trial code), with that bench's differences in mV.", ""]
    body = []
    for corner in CORNERS:
        differences = differences_by_code(rejection[corner])
        body.append([corner, int(search[corner]["code"]) if "code" in search[corner] else "failed",
                     int(rejection[corner]["cal_code"]) if "cal_code" in rejection[corner] else "failed",
                     ", ".join(f"{value:+.2f} at {code}" for code, value in sorted(differences.items()))])
    out += table(["Corner", "Search on the transistors", "Search on aux_out levels",
                  "aux_out differences by trial code"], body)

    out += ["Step check", "~~~~~~~~~~", "",
            f"The first decision at {STEP_CORNER} with a 2 ns largest step against the search's run with "
            f"{step} ns. The check holds when every held level agrees within {STEP_LIMIT_MV} mV.", ""]
    step_rows, step_worst = [], None
    base = search.get(STEP_CORNER, {})
    for name, label in STEP_FIGURES.items():
        key = f"b3_{name}"
        if key in check and key in base:
            change = 1e3 * (check[key] - base[key])
            step_worst = abs(change) if step_worst is None else max(step_worst, abs(change))
            step_rows.append([label, number(check[key], 5), number(base[key], 5),
                              number(change, 3)])
    out += table(["Level", "2 ns (V)", f"{step} ns (V)", "Change (mV)"], step_rows) if step_rows else [
        "The step check has no figures.", ""]

    out += ["Findings", "~~~~~~~~", ""] + findings(search, rejection, step_worst, step)
    PAGE.write_text("\n".join(out).rstrip() + "\n")
    return failures


def differences_by_code(found):
    return {int(name[len("cal_difference_c"):-len("_mv")]): value
            for name, value in found.items() if name.startswith("cal_difference_c")}


def per_code(differences):
    """The aux_out difference's change per trim code over the codes that the rejection bench ran."""
    if len(differences) < 2:
        return None
    low, high = min(differences), max(differences)
    return (differences[high] - differences[low]) / (high - low)


def findings(search, rejection, step_worst, step):
    lines = []
    finished = [corner for corner in CORNERS if "code" in search[corner]]
    if not finished:
        return ["No search finished.", ""]
    own = {corner: differences_by_code(rejection[corner]) for corner in finished}

    text = []
    for corner in finished:
        found = search[corner]
        trial, high = int(found["b3_trial"]), int(found["b3_cmp_out"])
        aux = found["b3_aux_difference_mv"]
        sentence = (f"At {corner} the first decision {'cleared' if high else 'kept'} bit 3 with the held "
                    f"nodes {found['b3_difference_mv']:+.2f} mV apart, ")
        agrees = high == int(aux > 0)
        sentence += f"{'as' if agrees else 'against'} the run's own aux_out difference of {aux:+.2f} mV"
        if trial in own[corner]:
            agrees = high == int(own[corner][trial] > 0)
            sentence += (f" and {'as' if agrees else 'against'} the rejection bench's "
                         f"{own[corner][trial]:+.2f} mV at code {trial}")
        text.append(sentence + ".")
    lines += [" ".join(text), ""]

    steps = [1e3 * (search[corner]["b3_held2_v"] - search[corner]["b3_held2_before_v"]) for corner in finished]
    tails = [1e3 * (search[corner]["b3_tail_v"] - search[corner]["b3_tail_before_v"]) for corner in finished]
    kicks = [search[corner]["b3_kick_mv"] for corner in finished]
    later = [search[corner][f"b{bit}_kick_mv"] for corner in finished for bit in BITS[1:]]
    text = (f"At the first comparison held2 moved by {join(f'{value:+.0f}' for value in steps)} mV "
            f"({join(finished)}) from the level that it took at power-up to the flat-top, the StrongARM's "
            f"tail by {join(f'{value:+.1f}' for value in tails)} mV, and held1 by "
            f"{join(f'{value:+.2f}' for value in kicks)} mV, "
            f"{join(f'{1e3 * kick / move:.1f}' for kick, move in zip(kicks, steps) if move)} mV for each "
            "volt of held2's step.")
    codes = [(corner, search[corner]["b3_kick_mv"] / per_code(own[corner]))
             for corner in finished if per_code(own[corner])]
    if codes:
        text += (" On the aux_out difference's change per code in the rejection bench that is "
                 + join(f"{abs(value):.1f} codes at {corner}" for corner, value in codes) + ".")
    text += (f" At the later bits, where held2 starts from the last flat-top, held1 moved by "
             f"{min(later):+.2f} to {max(later):+.2f} mV.")
    lines += [text, ""]

    for corner in finished:
        found, other = search[corner], rejection[corner]
        text = f"At {corner} the search ended at code {int(found['code'])}"
        if "cal_code" in other:
            text += (", the code that the search on aux_out levels alone finds."
                     if int(other["cal_code"]) == int(found["code"]) else
                     f", where the search on aux_out levels alone ends at code {int(other['cal_code'])}.")
        else:
            text += "."
        against = [bit for bit in BITS
                   if int(found[f"b{bit}_cmp_out"]) != int(found[f"b{bit}_aux_difference_mv"] > 0)]
        if not against:
            text += " Every decision followed the sign of the run's own aux_out difference."
        for bit in against:
            held, aux, kick = (found[f"b{bit}_difference_mv"], found[f"b{bit}_aux_difference_mv"],
                               found[f"b{bit}_kick_mv"])
            text += (f" The decision on bit {bit} (trial code {int(found[f'b{bit}_trial'])}) went against the "
                     f"run's own aux_out difference of {aux:+.2f} mV, with the held nodes {held:+.2f} mV apart. "
                     f"The kick accounts for {-kick:+.2f} mV of the {held - aux:+.2f} mV between the two.")
        for bit in BITS:
            trial = int(found[f"b{bit}_trial"])
            if trial in own[corner] and int(found[f"b{bit}_cmp_out"]) != int(own[corner][trial] > 0):
                text += (f" The decision on bit {bit} went against the rejection bench's aux_out difference at "
                         f"code {trial} ({own[corner][trial]:+.2f} mV), where the run's own was "
                         f"{found[f'b{bit}_aux_difference_mv']:+.2f} mV.")
        lines += [text, ""]

    offsets = [search[corner][f"b{bit}_difference_mv"] - search[corner][f"b{bit}_aux_difference_mv"]
               + search[corner][f"b{bit}_kick_mv"] for corner in finished for bit in BITS]
    apart = [search[corner][f"b{bit}_aux_difference_mv"] - own[corner][int(search[corner][f"b{bit}_trial"])]
             for corner in finished for bit in BITS if int(search[corner][f"b{bit}_trial"]) in own[corner]]
    text = (f"With the kick taken out, held2 - held1 differed from the aux_out difference by {min(offsets):+.2f} "
            f"to {max(offsets):+.2f} mV over every bit, which is what the two held nodes' sampling and holding "
            "add to the levels that aux_out gave them.")
    if apart:
        text += (f" The run's own aux_out differences lay {min(apart):+.2f} to {max(apart):+.2f} mV from the "
                 "rejection bench's at the same trial codes.")
    drifts = [search[corner]["rest_drift_mv"] for corner in finished]
    text += (f" Over the 5 us before the start, csp_out stayed within {1e3 * max(drifts):.0f} uV of its "
             "level at the start.")
    lines += [text, ""]
    if step_worst is not None:
        held = "held" if step_worst <= STEP_LIMIT_MV else "did not hold"
        lines += [f"The step check {held}. The largest change of a held level between the {step} ns and the "
                  f"2 ns largest step was {step_worst:.3f} mV.", ""]
    return lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--page", action="store_true", help="rewrite the page from the last runs")
    parser.add_argument("--search-only", action="store_true", help="run the search alone, keep the other runs")
    arguments = parser.parse_args()
    if not arguments.page:
        run(arguments.search_only)
    failures = page()
    print(f"wrote {PAGE}")
    if failures:
        for failure in failures:
            print(f"FAILED {failure}")
        sys.exit(1)


if __name__ == "__main__":
    main()
