import pytest

from measure import post


def test_inl_from_the_bench_file(tmp_path, monkeypatch, capsys):
    lines = [f"{q} {0.07 * q + 0.01}" for q in (2, 5, 8, 11, 14, 17, 20)]
    lines[3] = "11 %r" % (0.07 * 11 + 0.01 + 0.0014)
    (tmp_path / "inl.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "inl"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(100 * 0.0014 * (1 - 1 / 7) / 1.41, rel=1e-3)


def test_missing_bench_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "inl"]) == 1


def test_unfinished_loop_fails(tmp_path, monkeypatch):
    (tmp_path / "csp_linearity.txt").write_text("0.1 0.1\n0.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "csp_linearity"]) == 1


def test_unknown_figure_is_a_usage_error():
    assert post.main(["post", "gain"]) == 2


def test_return_alone(tmp_path, monkeypatch, capsys):
    rows = ["time v(csp_out) v(event)"]
    for step in range(60):
        time = step * 1e-7
        csp = 2.5 if time < 1.2e-6 or time > 3.05e-6 else 2.0
        rows.append(f"{time:.9g} {csp} {1 if time >= 1e-6 else 0}")
    (tmp_path / "recovery.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "return"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(2.0, abs=0.11)


def test_return_without_its_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "return"]) == 1


def write_pair(path, first, second, back):
    rows = ["time v(csp_out) v(second)"]
    for step in range(100):
        time = step * 1e-7
        # csp_out leaves its level 0.2 us after each event starts
        dipped = first + 2e-7 <= time < first + 7e-7 or second + 2e-7 <= time < back
        rows.append(f"{time:.9g} {2.0 if dipped else 2.5} {1 if time >= second else 0}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("first, second, back, expected", [
    (1e-6, 5e-6, 6.5e-6, 1.5),
    # the first event's excursion, 1.4 us before the second's end, must not count
    (1e-6, 2e-6, 2.4e-6, 0.4),
])
def test_return_of_the_second_event(tmp_path, monkeypatch, capsys, first, second, back, expected):
    write_pair(tmp_path / "rate.txt", first, second, back)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "rate"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert value == pytest.approx(expected, abs=0.11)


def test_return_of_the_second_event_needs_its_marker(tmp_path, monkeypatch):
    (tmp_path / "rate.txt").write_text("time v(csp_out) v(event)\n0 2.5 0\n1e-7 2.5 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "rate"]) == 1
