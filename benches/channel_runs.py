import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.waves import MeasureError  # noqa: E402


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    return value


def deck_head():
    """Models, corner and cells of this run, then the channel netlist."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    with open(header) as handle:
        text = handle.read()
    return (text + f".param vdd_dig={environment('SIGNOFF_VDD_DIG')}\n"
            + f".include {netlist}\n.include {ROOT}/netlist/channel.spice\n")


def run(name, body, title="channel run"):
    """One ngspice run of the channel in this run's folder; its output."""
    folder = environment("SIGNOFF_DIR")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(f"* {title} {name}\n" + deck_head() + body + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in run {name}")
    return result.stdout


def figure(output, name, run_name):
    """The number printed as 'name = number' by a run."""
    match = re.search(rf"^{name} = (\S+)\s*$", output, re.MULTILINE)
    if not match:
        raise MeasureError(f"run {run_name} printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"run {run_name}: {name} is not a number") from None


def report(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    """Runs a deck body after the channel, from the channel's operating point at rest, and prints the
    figures of its data files: python3 benches/channel_runs.py DECK FIGURE"""
    from measure.post import FIGURES
    from parameters import rest

    if len(argv) != 3 or argv[2] not in FIGURES:
        print(f"usage: python3 benches/channel_runs.py DECK {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(ROOT, argv[1])) as handle:
            body = handle.read().replace("$ROOT", ROOT)
        name = os.path.splitext(os.path.basename(argv[1]))[0]
        resting = rest()
        run(name, resting.seed + body, name)
        figures = FIGURES[argv[2]]()
        # the far plate's distance from x at the operating point, where the keeper alone holds it
        figures["far_plate_mv"] = resting.levels["far_plate_mv"]
    except (MeasureError, OSError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        report(key, value)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
