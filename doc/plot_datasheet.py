import argparse
import math
import os
import re
import sys
import textwrap

# this script generated doc/flat_top.png, doc/q0_trim.png, doc/return.png and doc/noise.png, from
# the folder of a CI signoff run (--signoff-run, --commit) or from the runs that `make datasheet`
# leaves in build/datasheet

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.linearity import fit_line  # noqa: E402
from measure.raw import read_ascii_raw  # noqa: E402
from measure.timing import first_above, last_outside, value_before  # noqa: E402
from measure.waves import MeasureError, column, read_pairs, read_table  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CODES = range(16)
BAND = 0.01
FIGURE_SIZE = (6.4, 4.2)
DPI = 100
CAPTION_WIDTH = 125

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed(path):
    """Figures printed as 'name = value' in a run's log, by name."""
    if not os.path.exists(path):
        raise MeasureError(f"missing file {path}")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: {match.group(1)} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {match.group(1)} is not finite")
            figures[match.group(1)] = value
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path} printed no {name}")
    return figures[name]


def residuals_pct(charges, heights):
    """Residuals from the least-squares line, in percent of the flat-top at the largest charge."""
    slope, offset = fit_line(charges, heights)
    top = heights[max(range(len(charges)), key=lambda index: charges[index])]
    if top == 0:
        raise MeasureError("flat-top at the largest charge is zero")
    return [100.0 * (height - (slope * charge + offset)) / abs(top) for charge, height in zip(charges, heights)]


def leaks(figures, prefix):
    """Signed Q0 terms printed as <prefix><code>_pct, by trim code."""
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(rf"{prefix}(\d+)_pct", name)
        if match:
            code = int(match.group(1))
            if code not in CODES:
                raise MeasureError(f"{name}: trim code {code} outside 0 to 15")
            found[code] = value
    return dict(sorted(found.items()))


class Runs:
    def __init__(self, folder, corners):
        if not os.path.isdir(folder):
            raise MeasureError(f"no run folder {folder}")
        self.folder = folder
        self.corners = corners

    def top(self, bench, corner):
        """Folder of one signoff sim run of a bench at a corner."""
        return os.path.join(self.folder, f"{bench}_{corner}")

    def pattern(self, benches):
        return f"{benches[0]}_<corner>" if len(benches) == 1 else "<bench>_<corner>"

    def run(self, bench, corner):
        path = os.path.join(self.top(bench, corner), "spec", bench, corner)
        if not os.path.isdir(path):
            raise MeasureError(f"no run of {bench} at {corner} in {self.folder}")
        return path

    def commit(self, bench, corner):
        path = os.path.join(self.top(bench, corner), "commit")
        if not os.path.exists(path):
            raise MeasureError(f"missing file {path}")
        with open(path) as handle:
            text = handle.read().strip()
        if not text:
            raise MeasureError(f"{path} is empty")
        return text

    def extracted(self, bench):
        """Cells simulated from their extracted layout in every run of a bench."""
        found = None
        for corner in self.corners:
            folder = os.path.join(self.top(bench, corner), "netlists")
            if not os.path.isdir(folder):
                raise MeasureError(f"no netlists of {bench} at {corner} in {self.folder}")
            names = {name[:-len(".spice")] for name in os.listdir(folder)
                     if name.endswith(".spice") and not name.endswith(".schematic.spice")}
            found = names if found is None else found & names
        return sorted(found)

    def caption(self, benches, note=""):
        folder = os.path.abspath(self.folder)
        if folder.startswith(ROOT + os.sep):
            folder = os.path.relpath(folder, ROOT)
        named = benches[0] if len(benches) == 1 else ", ".join(benches[:-1]) + " and " + benches[-1]
        where = self.pattern(benches)
        commits = list(dict.fromkeys(self.commit(bench, corner) for bench in benches for corner in self.corners))
        extracted = sorted(set.intersection(*(set(self.extracted(bench)) for bench in benches)))
        netlist = (f"{', '.join(extracted)} extracted, other blocks from schematics" if extracted
                   else "every block from its schematic")
        text = (f"Bench{'es' * (len(benches) > 1)} {named} at {', '.join(self.corners)}, "
                f"runs {os.path.join(folder, where)}, commit{'s' * (len(commits) > 1)} {', '.join(commits)}. "
                f"Transistors, {netlist}.")
        return text + (" " + note if note else "")


class SignoffRun(Runs):
    """Every bench of one signoff run, such as CI's, in the folder that it leaves."""

    def __init__(self, folder, corners, commit):
        super().__init__(folder, corners)
        if not commit:
            raise MeasureError("a signoff run needs the commit that it ran")
        self.commit_name = commit

    def top(self, bench, corner):
        return self.folder

    def pattern(self, benches):
        return os.path.join("spec", benches[0] if len(benches) == 1 else "<bench>", "<corner>")

    def commit(self, bench, corner):
        return self.commit_name


def new_figure(rows=1, columns=1, **options):
    import matplotlib.pyplot as pyplot
    figure_, axes = pyplot.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=DPI, **options)
    return figure_, axes


def finish(figure_, captions, path):
    import matplotlib.pyplot as pyplot
    lines = [line for text in captions for line in textwrap.wrap(text, CAPTION_WIDTH)]
    figure_.tight_layout(rect=(0, 0.01 + 0.03 * len(lines), 1, 1))
    for index, text in enumerate(lines):
        figure_.text(0.01, 0.01 + 0.03 * (len(lines) - 1 - index), text, fontsize=6.5, color="0.3")
    figure_.savefig(path, dpi=DPI)
    pyplot.close(figure_)


def flat_top(runs, corner):
    """Charges, flat-tops and their residuals of one inl run, with the INL that the bench printed."""
    folder = runs.run("inl", corner)
    pairs = read_pairs(os.path.join(folder, "inl.txt"), 7)
    charges = [charge for charge, _ in pairs]
    heights = [height for _, height in pairs]
    residuals = residuals_pct(charges, heights)

    # the worst residual must be the printed figure, so that both come from one run
    log = os.path.join(folder, "command.log")
    inl = figure(printed(log), "inl_pct", log)
    worst = max(abs(value) for value in residuals)
    if abs(worst - inl) > 1e-4 * max(inl, 1e-3):
        raise MeasureError(f"{folder}: residuals give {worst:.6g} % but the bench printed {inl:.6g} %")
    return charges, heights, residuals, inl


def plot_flat_top(runs, path):
    figure_, (top, bottom) = new_figure(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    for corner in runs.corners:
        charges, heights, residuals, inl = flat_top(runs, corner)
        colour = COLOURS.get(corner)
        top.plot(charges, heights, "o-", color=colour, markersize=3, linewidth=1, label=f"{corner}, INL {inl:.3f} %")
        bottom.plot(charges, residuals, "o-", color=colour, markersize=3, linewidth=1)

    top.set_ylabel("$V_{FT}$ (V)")
    top.set_title("Flat-top height, trim code 8, zero baseline", fontsize=9)
    top.legend(fontsize=7)
    bottom.axhline(0, color="0.5", linewidth=0.6)
    bottom.set_xlabel("$Q_1$ (pC)")
    bottom.set_xticks(range(2, 21, 3))
    bottom.set_ylabel("residual (% FS)")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    finish(figure_, [runs.caption(["inl"])], path)


def recovery_trace(runs, corner):
    """csp_out of one recovery run, the event's start, the level before it and the printed return_us."""
    folder = runs.run("recovery", corner)
    wave = read_table(os.path.join(folder, "recovery.txt"))
    times = column(wave, "time")
    csp = column(wave, "v(csp_out)")
    start = first_above(times, column(wave, "v(event)"), 0.5)
    level = value_before(times, csp, start - 2e-9)
    log = os.path.join(folder, "post.log")
    back = figure(printed(log), "return_us", log)
    found = 1e6 * last_outside(times, csp, level, BAND, start)
    if abs(found - back) > 1e-4 * max(back, 1e-3):
        raise MeasureError(f"{folder}: the wave gives {found:.6g} us but the bench printed {back:.6g} us")
    return times, csp, start, level, back


def plot_return(runs, path):
    figure_, (full, zoom) = new_figure(2, 1, sharex=True)
    for corner in runs.corners:
        times, csp, start, level, back = recovery_trace(runs, corner)
        colour = COLOURS.get(corner)
        micro = [1e6 * t for t in times]
        full.plot(micro, csp, color=colour, linewidth=1, label=f"{corner}, return {back:.2f} us")
        zoom.plot(micro, [1e3 * (value - level) for value in csp], color=colour, linewidth=1)
        zoom.axvline(1e6 * start + back, color=colour, linestyle="--", linewidth=0.8)

    full.set_ylabel("csp_out (V)")
    full.set_title("csp_out after a 20 pC event, 10 pF strip", fontsize=9)
    full.legend(fontsize=7, loc="lower right")
    zoom.axhspan(-1e3 * BAND, 1e3 * BAND, color="0.85")
    zoom.set_ylim(-5e3 * BAND, 5e3 * BAND)
    zoom.set_xlabel("time (us)")
    zoom.set_ylabel("from pre-event level (mV)")
    for axes in (full, zoom):
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
    note = "Grey: within 10 mV of the level before the event. Dashed: return_us."
    finish(figure_, [runs.caption(["recovery"], note)], path)


def spectrum(runs, corner):
    """Frequencies and csp_out noise density of one enc run, with the ENC that the bench printed."""
    folder = runs.run("enc", corner)
    noise = read_ascii_raw(os.path.join(folder, "enc_noise.raw"))
    log = os.path.join(folder, "post.log")
    return column(noise, "frequency"), column(noise, "onoise_spectrum"), figure(printed(log), "enc_e", log)


def plot_noise(runs, path):
    figure_, axes = new_figure()
    for corner in runs.corners:
        freqs, density, enc = spectrum(runs, corner)
        axes.loglog(freqs, [1e9 * value for value in density], color=COLOURS.get(corner), linewidth=1,
                    label=f"{corner}, ENC {enc:.0f} e rms")

    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel(r"csp_out noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title("CSP output noise, 10 pF strip (.noise)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.tick_params(labelsize=7)
    note = "ENC through an ideal CR-RC2 shaper of 1 us, estimated from .noise."
    finish(figure_, [runs.caption(["enc"], note)], path)


def model_leaks(runs, corner):
    folder = os.path.join(runs.top("model", corner), "spec", "model", corner)
    if not os.path.isdir(folder):
        return None
    log = os.path.join(folder, "command.log")
    found = leaks(printed(log), "model_leak_c")
    if sorted(found) != list(CODES):
        raise MeasureError(f"{log}: model leak at codes {sorted(found)}, not at all 16")
    return found


def trim_leaks(runs, corner):
    """Q0 terms by code: 10 pF strip, then 40 pF strip with the old and the recent baseline."""
    log = os.path.join(runs.run("rejection", corner), "command.log")
    narrow = leaks(printed(log), "leak_c")
    if not narrow:
        raise MeasureError(f"{log}: no leak_c<code>_pct")
    log = os.path.join(runs.run("rejection_40p", corner), "command.log")
    figures = printed(log)
    old = leaks(figures, "leak_c")
    recent = leaks(figures, "leak_recent_c")
    if not old or not recent:
        raise MeasureError(f"{log}: no leak_c<code>_pct or leak_recent_c<code>_pct")
    return narrow, old, recent


def plot_q0_trim(runs, path):
    figure_, (narrow, wide) = new_figure(1, 2, sharey=True)
    models = 0
    for corner in runs.corners:
        colour = COLOURS.get(corner)
        narrow_leaks, old, recent = trim_leaks(runs, corner)
        narrow.plot(list(narrow_leaks), list(narrow_leaks.values()), "o", color=colour, markersize=4, label=corner)
        wide.plot(list(old), list(old.values()), "o", color=colour, markersize=4, label=f"{corner}, 1.0 us")
        wide.plot(list(recent), list(recent.values()), "^", color=colour, markersize=4, markerfacecolor="none",
                  label=f"{corner}, 0.1 us")

        model = model_leaks(runs, corner)
        if model is not None:
            models += 1
            narrow.plot(list(model), list(model.values()), "-", color=colour, linewidth=0.8, label=f"{corner}, model")

    narrow.set_title("10 pF strip, baseline 0.1 us old", fontsize=9)
    wide.set_title("40 pF strip, baseline 1.0 or 0.1 us old", fontsize=9)
    narrow.set_ylabel("Q0 term (% of Q0)")
    for axes in (narrow, wide):
        axes.axhline(0, color="0.5", linewidth=0.6)
        axes.axhspan(-5, 5, color="0.93")
        for edge in (-5, 5):
            axes.axhline(edge, color="0.6", linestyle="--", linewidth=0.6)
        axes.set_xlabel("trim code")
        axes.set_xlim(-0.5, 15.5)
        axes.set_xticks(range(0, 16, 3))
        axes.grid(alpha=0.3)
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=6.5, loc="best")

    if models and models < len(runs.corners):
        raise MeasureError(f"model runs at {models} of {len(runs.corners)} corners")
    if models:
        note = "Lines are the real-number model."
    else:
        note = "No run of bench model, so no model curve."
    note += " Shaded: 95 % rejection or better."
    benches = ["rejection", "rejection_40p"] + ["model"] * bool(models)
    finish(figure_, [runs.caption(benches, note)], path)


PLOTS = {"flat_top": plot_flat_top, "return": plot_return, "noise": plot_noise, "q0_trim": plot_q0_trim}


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "datasheet"))
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--signoff-run", help="the folder of one signoff run of the channel, in place of --runs")
    parser.add_argument("--commit", help="the commit of that signoff run")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=", ".join(PLOTS))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; there are {', '.join(PLOTS)}")

    import matplotlib
    matplotlib.use("Agg")

    try:
        corners = arguments.corners.split(",")
        if arguments.signoff_run:
            runs = SignoffRun(arguments.signoff_run, corners, arguments.commit)
        else:
            runs = Runs(arguments.runs, corners)
        for name in arguments.plots or PLOTS:
            PLOTS[name](runs, os.path.join(arguments.out, name + ".png"))
    except (MeasureError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
