"""Figures that the benches' own data files give, printed as 'name = value'."""
import os
import re
import sys

from .linearity import inl_pct, worst_residual_pct
from .noise import enc_electrons
from .raw import device_totals, read_ascii_raw
from .timing import first_above, last_high, last_outside, value_before, worst_difference
from .waves import MeasureError, column, read_pairs, read_table


def run_dir():
    path = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(path):
        raise MeasureError(f"no run folder {path}")
    return path


def data(name):
    return os.path.join(run_dir(), name)


def inl():
    pairs = read_pairs(data("inl.txt"), 7)
    charges = [q for q, _ in pairs]
    heights = [h for _, h in pairs]
    return {"inl_pct": inl_pct(charges, heights)}


def csp_linearity():
    pairs = read_pairs(data("csp_linearity.txt"), 8)
    charges = [q for q, _ in pairs]
    steps = [s for _, s in pairs]
    top = steps[max(range(len(charges)), key=lambda index: charges[index])]
    return {"nonlinearity_pct": worst_residual_pct(charges, steps, top)}


def enc():
    noise = read_ascii_raw(data("enc_noise.raw"))
    transfer = read_table(data("enc_transfer.txt"))
    freqs = column(noise, "frequency")
    if len(column(transfer, "frequency")) != len(freqs) or any(
            abs(a - b) > 1e-6 * b for a, b in zip(column(transfer, "frequency"), freqs)):
        raise MeasureError("noise and transfer grids differ")
    impedance = [complex(a, b) for a, b in zip(column(transfer, "re"), column(transfer, "im"))]
    figures = {"enc_e": enc_electrons(freqs, column(noise, "onoise_spectrum"), impedance)}
    contributions = {device: enc_electrons(freqs, density, impedance)
                     for device, density in device_totals(noise).items()}
    for device, value in sorted(contributions.items(), key=lambda item: -item[1])[:8]:
        figures["enc_part_" + re.sub(r"[^a-z0-9]+", "_", device.lower()).strip("_")] = value
    return figures


def return_time(name, marker):
    """Microseconds from the marker's rise to csp_out's last instant outside 10 mV of its level
    2 ns before it."""
    wave = read_table(data(name))
    times = column(wave, "time")
    csp = column(wave, "v(csp_out)")
    start = first_above(times, column(wave, marker), 0.5)
    level = value_before(times, csp, start - 2e-9)
    return 1e6 * last_outside(times, csp, level, 0.01, start)


def settling():
    return {"return_us": return_time("recovery.txt", "v(event)")}


def rate():
    return {"return_rate_us": return_time("rate.txt", "v(second)")}


def recovery():
    figures = settling()
    stress = read_table(data("stress.txt"))
    with open(data("stress_pairs.txt")) as handle:
        pairs = [tuple(line.split()) for line in handle if line.strip()]
    if not pairs or any(len(pair) != 2 for pair in pairs):
        raise MeasureError("garbled stress pair list")
    worst, _ = worst_difference(stress, pairs)
    figures["stress_v"] = worst
    figures["in_peak_v"] = max(column(stress, "v(in)"))
    return figures


def startup():
    wave = read_table(data("startup.txt"))
    times = column(wave, "time")
    csp = column(wave, "v(csp_out)")
    avdd = column(wave, "v(avdd)")
    ramp_end = first_above(times, avdd, 0.999 * avdd[-1])
    settled = ramp_end + last_outside(times, csp, csp[-1], 0.01, ramp_end)
    reset_off = last_high(times, column(wave, "v(xchan.rst)"), avdd[-1] / 2, ramp_end)
    return {"idle_us": 1e6 * (max(settled, reset_off) - ramp_end)}


FIGURES = {"inl": inl, "csp_linearity": csp_linearity, "enc": enc, "recovery": recovery, "return": settling,
           "rate": rate, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in FIGURES:
        print(f"usage: python3 -m measure.post {{{','.join(FIGURES)}}}", file=sys.stderr)
        return 2
    try:
        figures = FIGURES[argv[1]]()
    except (MeasureError, OSError) as error:
        print(f"measure error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
