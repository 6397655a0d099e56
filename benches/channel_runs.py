import os
import re
import subprocess

from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
