import importlib.util
import os

import pytest

from measure.waves import MeasureError

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc", "plot_datasheet.py")
spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

CHARGES = [2, 5, 8, 11, 14, 17, 20]


def heights(index=None, size=0.0):
    values = [0.07 * q + 0.01 for q in CHARGES]
    if index is not None:
        values[index] += size
    return values


def bump_residual(index, size):
    count = len(CHARGES)
    mean = sum(CHARGES) / count
    sxx = sum((q - mean) ** 2 for q in CHARGES)
    return size * (1 - 1 / count - (CHARGES[index] - mean) ** 2 / sxx)


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def runs_with(tmp_path, corners=("tt",)):
    return plot.Runs(str(tmp_path), list(corners))


def inl_run(tmp_path, values, printed_inl):
    folder = tmp_path / "inl_tt" / "spec" / "inl" / "tt"
    write(str(folder / "inl.txt"), "".join(f"{q} {h}\n" for q, h in zip(CHARGES, values)))
    write(str(folder / "command.log"), f"inl_pct = {printed_inl:.6g}\n")


# least-squares residuals

def test_straight_line_has_no_residual():
    assert plot.residuals_pct(CHARGES, heights()) == pytest.approx([0] * 7, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_bump_keeps_its_sign_and_size(sign):
    values = heights(3, sign * 0.002)
    residuals = plot.residuals_pct(CHARGES, values)
    assert residuals[3] == pytest.approx(sign * 100 * bump_residual(3, 0.002) / values[-1], rel=1e-9)
    assert sum(residuals) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_full_scale_is_the_largest_charge_in_either_order(order):
    values = heights(2, 0.002)
    residuals = plot.residuals_pct(CHARGES[::order], values[::order])
    assert residuals[::order][2] == pytest.approx(100 * bump_residual(2, 0.002) / (0.07 * 20 + 0.01), rel=1e-9)


def test_too_few_points_fail():
    with pytest.raises(MeasureError):
        plot.residuals_pct([2, 20], [0.15, 1.41])


def test_flat_top_agrees_with_the_printed_inl(tmp_path):
    values = heights(3, 0.002)
    worst = max(abs(value) for value in plot.residuals_pct(CHARGES, values))
    inl_run(tmp_path, values, worst)
    charges, found, residuals, inl = plot.flat_top(runs_with(tmp_path), "tt")
    assert charges == CHARGES and found == pytest.approx(values)
    assert inl == pytest.approx(worst, rel=1e-5)


def test_flat_top_of_another_run_fails(tmp_path):
    values = heights(3, 0.002)
    worst = max(abs(value) for value in plot.residuals_pct(CHARGES, values))
    inl_run(tmp_path, values, 2 * worst)
    with pytest.raises(MeasureError):
        plot.flat_top(runs_with(tmp_path), "tt")


# printed figures

def test_printed_figures_among_other_lines(tmp_path):
    write(str(tmp_path / "post.log"), "Note: simulation done\nreturn_us = 1.25\nenc_e = 480\n")
    assert plot.printed(str(tmp_path / "post.log")) == {"return_us": 1.25, "enc_e": 480.0}


@pytest.mark.parametrize("value", ["1.2.5", "nan"])
def test_garbled_figure_fails(tmp_path, value):
    write(str(tmp_path / "post.log"), f"return_us = {value}\n")
    with pytest.raises(MeasureError):
        plot.printed(str(tmp_path / "post.log"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot.printed(str(tmp_path / "post.log"))


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        plot.figure({"enc_e": 480.0}, "return_us", "post.log")


# leaks by trim code

def test_leaks_by_code_in_order():
    figures = {"code": 7, "leak_c8_pct": 0.93, "leak_c10_pct": -2.1, "leak_c7_pct": -0.14,
               "leak_recent_c7_pct": 3.0}
    found = plot.leaks(figures, "leak_c")
    assert list(found.items()) == [(7, -0.14), (8, 0.93), (10, -2.1)]
    assert plot.leaks(figures, "leak_recent_c") == {7: 3.0}


def test_code_outside_the_trim_range_fails():
    with pytest.raises(MeasureError):
        plot.leaks({"leak_c16_pct": 1.0}, "leak_c")


def test_model_curve_absent_without_its_run(tmp_path):
    assert plot.model_leaks(runs_with(tmp_path), "tt") is None


def test_model_curve_needs_every_code(tmp_path):
    log = tmp_path / "model_tt" / "spec" / "model" / "tt" / "command.log"
    write(str(log), "".join(f"model_leak_c{code}_pct = {code - 7.5}\n" for code in range(16)))
    assert plot.model_leaks(runs_with(tmp_path), "tt")[15] == pytest.approx(7.5)
    write(str(log), "".join(f"model_leak_c{code}_pct = {code - 7.5}\n" for code in range(15)))
    with pytest.raises(MeasureError):
        plot.model_leaks(runs_with(tmp_path), "tt")


# run folders

def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        plot.Runs(str(tmp_path / "datasheet"), ["tt"])


def test_caption_names_every_commit(tmp_path):
    for corner, commit in (("tt", "3dddff1"), ("ff_hot", "475f784-dirty")):
        write(str(tmp_path / f"enc_{corner}" / "commit"), commit + "\n")
        write(str(tmp_path / f"enc_{corner}" / "netlists" / "core.spice"), "")
    text = plot.Runs(str(tmp_path), ["tt", "ff_hot"]).caption(["enc"])
    assert "Bench enc at tt, ff_hot" in text and "commits 3dddff1, 475f784-dirty" in text
    assert "core extracted" in text


def test_caption_without_a_commit_fails(tmp_path):
    write(str(tmp_path / "enc_tt" / "netlists" / "core.spice"), "")
    with pytest.raises(MeasureError):
        runs_with(tmp_path).caption(["enc"])


def test_signoff_run_reads_one_folder(tmp_path):
    write(str(tmp_path / "spec" / "enc" / "tt" / "post.log"), "")
    write(str(tmp_path / "netlists" / "core.spice"), "")
    runs = plot.SignoffRun(str(tmp_path), ["tt"], "3dc064f")
    assert runs.run("enc", "tt") == str(tmp_path / "spec" / "enc" / "tt")
    text = runs.caption(["enc"])
    assert "commit 3dc064f" in text and "spec/enc/<corner>" in text and "core extracted" in text


def test_signoff_run_needs_its_commit(tmp_path):
    with pytest.raises(MeasureError):
        plot.SignoffRun(str(tmp_path), ["tt"], "")


def test_signoff_run_missing_bench_fails(tmp_path):
    runs = plot.SignoffRun(str(tmp_path), ["tt"], "3dc064f")
    with pytest.raises(MeasureError):
        runs.run("recovery", "tt")


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        runs_with(tmp_path).run("recovery", "ss_cold")


# return to baseline

def recovery_run(tmp_path, printed_return):
    # the event marker rises at 1 us, csp_out jumps from 1.0 V to 2.0 V 20 ns later and falls back over 2 us
    lines = ["time v(csp_out) v(event)"]
    for step in range(501):
        t = step * 10e-9
        csp = 1.0 if step < 102 else 1.0 + max(0.0, 1.0 - (t - 1.02e-6) / 2e-6)
        lines.append(f"{t:.9g} {csp:.9g} {1.0 if step >= 100 else 0.0}")
    folder = tmp_path / "recovery_tt" / "spec" / "recovery" / "tt"
    write(str(folder / "recovery.txt"), "\n".join(lines) + "\n")
    write(str(folder / "post.log"), f"return_us = {printed_return}\nstress_v = 3.1\n")


def test_return_of_a_known_wave(tmp_path):
    recovery_run(tmp_path, 2.0)
    times, csp, start, level, back = plot.recovery_trace(runs_with(tmp_path), "tt")
    assert start == pytest.approx(1e-6)
    assert level == pytest.approx(1.0)
    assert back == pytest.approx(2.0)


def test_return_of_another_run_fails(tmp_path):
    recovery_run(tmp_path, 4.0)
    with pytest.raises(MeasureError):
        plot.recovery_trace(runs_with(tmp_path), "tt")


def test_missing_noise_spectrum_fails(tmp_path):
    write(str(tmp_path / "enc_tt" / "spec" / "enc" / "tt" / "post.log"), "enc_e = 480\n")
    with pytest.raises(MeasureError):
        plot.spectrum(runs_with(tmp_path), "tt")


def test_extracted_cells_of_every_run(tmp_path):
    for corner, names in (("tt", ["core.spice", "csp.schematic.spice"]),
                          ("ff_hot", ["core.spice", "hold.spice", "csp.schematic.spice"])):
        for name in names:
            write(str(tmp_path / f"enc_{corner}" / "netlists" / name), "")
    assert runs_with(tmp_path, ["tt", "ff_hot"]).extracted("enc") == ["core"]
    with pytest.raises(MeasureError):
        runs_with(tmp_path, ["tt", "ss_cold"]).extracted("enc")
