import pytest

import sweep_report


def edges(code, amplitude, lower, upper):
    tag = f"c{code}_a{amplitude}"
    return {f"lower_ghz_{tag}": lower, f"upper_ghz_{tag}": upper, f"centre_ghz_{tag}": (lower + upper) / 2}


def test_bounded_run_on_known_edges():
    figures = {**edges(0, 300, 66, 74), **edges(8, 300, 76, 84), **edges(15, 300, 86, 94)}
    reach, width, offset, holds = sweep_report.bounded(figures)
    assert (reach, width, offset) == pytest.approx((10, 4, 1))
    assert holds
    figures.update(edges(8, 300, 70, 90))
    assert not sweep_report.bounded(figures)[3]


def test_offset_sign_and_missing_edge():
    figures = {**edges(0, 300, 66, 74), **edges(8, 300, 72, 80), **edges(15, 300, 86, 94)}
    assert sweep_report.bounded(figures)[2] == pytest.approx(-3)
    del figures["upper_ghz_c8_a300"]
    assert sweep_report.bounded(figures) is None


def test_half_width_in_percent():
    assert sweep_report.half_width_pct(edges(8, 400, 74, 84), 8, 400) == pytest.approx(100 * 5 / 79)
    assert sweep_report.half_width_pct(edges(8, 400, 74, 84), 8, 300) is None


def test_monotonic_steps_in_both_orders():
    rising = {f"resonance_ghz_c{code}": 35 + 0.6 * code for code in range(16)}
    assert sweep_report.monotonic(rising) == (True, pytest.approx(0.6))
    rising["resonance_ghz_c7"] = rising["resonance_ghz_c8"] + 0.1
    steady, step = sweep_report.monotonic(rising)
    assert not steady and step == pytest.approx(-0.1)
    falling = {f"resonance_ghz_c{code}": 45 - 0.6 * code for code in range(16)}
    assert not sweep_report.monotonic(falling)[0]
    assert sweep_report.reach_pct(rising) == pytest.approx(100 * 9 / 79)
    assert sweep_report.reach_pct(falling) == pytest.approx(-100 * 9 / 81)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        sweep_report.read_runs(tmp_path, "band")


def test_garbled_log_fails_and_failures_are_kept(tmp_path):
    run = tmp_path / "spec" / "band" / "typical"
    run.mkdir(parents=True)
    (run / "command.log").write_text("Traceback (most recent call last):\n  garbage\n")
    with pytest.raises(ValueError):
        sweep_report.read_runs(tmp_path, "band")
    (run / "command.log").write_text("lower_ghz_c8_a400 = 70.5\nregen_sweep: code 0 divides no probe frequency at 300 mVpp\n")
    runs = sweep_report.read_runs(tmp_path, "band")
    assert runs["typical"]["lower_ghz_c8_a400"] == 70.5 and "no probe" in runs["typical"]["failure"]


def test_spread_of_a_missing_figure_has_no_sign():
    assert sweep_report.spread(None) == "not measured"
    assert sweep_report.spread(17.24) == "±17.2 %"
