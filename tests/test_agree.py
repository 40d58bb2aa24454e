import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import pytest

import agree
import regen_sweep


class Band:
    """Stands in for regen_sweep.simulate: divides between two edges, and records every run."""

    def __init__(self, lower, upper, broken=None):
        self.lower, self.upper, self.broken = lower, upper, broken
        self.runs = []
        self.lock = threading.Lock()

    def __call__(self, folder, name, fin, ain, code):
        with self.lock:
            self.runs.append((name, fin, ain, code))
        if self.broken and self.broken in name:
            raise regen_sweep.SweepError("ngspice failed")
        return self.lower <= fin <= self.upper

    def names(self, side):
        return [name for name, *_ in self.runs if f"_{side}_" in name]


def test_steps_leave_the_interval_under_the_resolution():
    assert agree.steps_for(79e9, 30e9) == 7
    assert agree.steps_for(79e9, 120e9) == 7
    assert agree.steps_for(30e9, 79e9) == 7
    assert agree.steps_for(79e9, 79.5e9) == 0
    # an interval of exactly the resolution is not under it
    assert agree.steps_for(0, 2.4e9) == 3
    assert agree.steps_for(0, 2.39e9) == 2
    assert agree.steps_for(0, 4.8e9, width=0.3e9) == 5
    with pytest.raises(ValueError):
        agree.steps_for(79e9, 30e9, width=0)


def test_edges_of_a_known_band(tmp_path, monkeypatch):
    band = Band(45.17e9, 95.83e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    lower, upper = agree.transistor_band(tmp_path, 8, 0.4)
    assert lower == pytest.approx(45.17e9, abs=0.3e9)
    assert upper == pytest.approx(95.83e9, abs=0.3e9)
    assert {ain for _, _, ain, _ in band.runs} == {0.4} and {code for *_, code in band.runs} == {8}


def test_final_interval_and_run_count(tmp_path, monkeypatch):
    band = Band(45.17e9, 95.83e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    agree.transistor_band(tmp_path, 8, 0.4)
    for side, edge in (("lower", 45.17e9), ("upper", 95.83e9)):
        runs = [fin for name, fin, *_ in band.runs if f"_{side}_" in name]
        # seven halvings each, and neither end is run once the bisection has moved it
        assert len(runs) == 7
        below = max(fin for fin in runs if fin <= edge)
        above = min(fin for fin in runs if fin > edge)
        assert above - below < 0.6e9
    names = [name for name, *_ in band.runs]
    assert len(names) == len(set(names))


def test_band_off_centre_is_not_swapped(tmp_path, monkeypatch):
    monkeypatch.setattr(regen_sweep, "simulate", Band(62.4e9, 81.1e9))
    lower, upper = agree.transistor_band(tmp_path, 3, 0.3)
    assert lower == pytest.approx(62.4e9, abs=0.3e9)
    assert upper == pytest.approx(81.1e9, abs=0.3e9)


def test_edge_beyond_the_range_raises(tmp_path, monkeypatch):
    band = Band(25e9, 95.83e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    with pytest.raises(agree.OutOfRange):
        agree.transistor_band(tmp_path, 8, 0.4)
    assert any(fin == 30e9 for _, fin, *_ in band.runs)

    monkeypatch.setattr(regen_sweep, "simulate", Band(45.17e9, 126e9))
    with pytest.raises(agree.OutOfRange):
        agree.transistor_band(tmp_path, 8, 0.4)


def test_edge_just_inside_the_range_is_found(tmp_path, monkeypatch):
    band = Band(30.2e9, 119.8e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    lower, upper = agree.transistor_band(tmp_path, 8, 0.4)
    assert lower == pytest.approx(30.2e9, abs=0.3e9)
    assert upper == pytest.approx(119.8e9, abs=0.3e9)
    assert band.names("lower")[-1].endswith("_outside") and band.names("upper")[-1].endswith("_outside")


def test_start_that_does_not_divide_raises(tmp_path, monkeypatch):
    # every midpoint fails, so the start itself is run, and it fails too
    monkeypatch.setattr(regen_sweep, "simulate", Band(79.2e9, 79.4e9))
    with pytest.raises(regen_sweep.NoBand):
        agree.transistor_band(tmp_path, 8, 0.4)


@pytest.mark.parametrize("guesses, broken", [(None, "upper_3"), ((45.6e9, 95.3e9), "upper_1"), ((48.0e9, 92.0e9), "upper_wide1")])
def test_failed_simulation_is_not_an_edge(tmp_path, monkeypatch, guesses, broken):
    monkeypatch.setattr(regen_sweep, "simulate", Band(45.17e9, 95.83e9, broken=broken))
    with pytest.raises(regen_sweep.SweepError) as caught:
        agree.transistor_band(tmp_path, 8, 0.4, guesses)
    assert not isinstance(caught.value, (agree.OutOfRange, regen_sweep.NoBand))


def test_search_from_good_guesses_finds_both_edges_in_fewer_runs(tmp_path, monkeypatch):
    band = Band(45.17e9, 95.83e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    lower, upper = agree.transistor_band(tmp_path, 8, 0.4, (45.6e9, 95.3e9))
    assert lower == pytest.approx(45.17e9, abs=0.3e9)
    assert upper == pytest.approx(95.83e9, abs=0.3e9)
    for side, guess in (("lower", 45.6e9), ("upper", 95.3e9)):
        runs = [fin for name, fin, *_ in band.runs if f"_{side}_" in name]
        assert 3 <= len(runs) <= 5
        assert all(abs(fin - guess) <= agree.MARGIN_HZ for fin in runs)
    names = [name for name, *_ in band.runs]
    assert len(names) == len(set(names))


@pytest.mark.parametrize("guesses", [(48.0e9, 92.0e9), (42.0e9, 99.5e9)])
def test_guesses_off_either_way_widen_to_the_true_edges(tmp_path, monkeypatch, guesses):
    # first the true edges lie outside the brackets, then inside them, on each side
    band = Band(45.17e9, 95.83e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    lower, upper = agree.transistor_band(tmp_path, 8, 0.4, guesses)
    assert lower == pytest.approx(45.17e9, abs=0.3e9)
    assert upper == pytest.approx(95.83e9, abs=0.3e9)
    assert any("_wide" in name for name, *_ in band.runs)
    names = [name for name, *_ in band.runs]
    assert len(names) == len(set(names))


def test_guess_at_the_range_end_does_not_widen_past_it(tmp_path, monkeypatch):
    band = Band(45.17e9, 126e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    with pytest.raises(agree.OutOfRange):
        agree.transistor_band(tmp_path, 8, 0.4, (45.6e9, 119.5e9))
    assert max(fin for _, fin, *_ in band.runs) == 120e9


def test_guess_past_the_start_still_needs_the_start_to_divide(tmp_path, monkeypatch):
    monkeypatch.setattr(regen_sweep, "simulate", Band(79.2e9, 79.4e9))
    with pytest.raises(regen_sweep.NoBand):
        agree.transistor_band(tmp_path, 8, 0.4, (79.5e9, 79.1e9))


def test_edge_error_takes_the_worse_edge_in_either_order():
    assert agree.edge_error_pct((59.64, 97.14), (59.67, 96.78)) == pytest.approx(0.372, abs=0.001)
    assert agree.edge_error_pct((97.14, 59.64), (96.78, 59.67)) == pytest.approx(0.372, abs=0.001)
    assert agree.edge_error_pct((61.0, 96.78), (59.67, 96.78)) == pytest.approx(2.229, abs=0.001)
    # relative to the transistors' edge, not the model's
    assert agree.edge_error_pct((120.0, 96.78), (60.0, 96.78)) == pytest.approx(100.0)
    for bad in [((59.6,), (59.6, 96.8)), ((0.0, 96.8), (59.6, 96.8)), ((59.6, 96.8), (59.6, -96.8))]:
        with pytest.raises(ValueError):
            agree.edge_error_pct(*bad)


def fake_model(monkeypatch, tmp_path, edges):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER_INDEX", "0")
    monkeypatch.setattr(agree.trim, "characterise", lambda folder, corner, amplitudes: (tmp_path / "model.par", {}, 90.0))
    monkeypatch.setattr(agree.trim, "model_band", lambda folder, path, code, mvpp: edges)


def test_printed_agreement(tmp_path, monkeypatch, capsys):
    fake_model(monkeypatch, tmp_path, (45.5, 95.0))
    band = Band(45.17e9, 95.83e9)
    monkeypatch.setattr(regen_sweep, "simulate", band)
    agree.main()
    # the transistor search starts at the model's edges
    assert all(min(abs(fin - 45.5e9), abs(fin - 95.0e9)) <= agree.MARGIN_HZ for _, fin, *_ in band.runs)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["transistor_lower_ghz"]) == pytest.approx(45.17, abs=0.3)
    assert float(printed["transistor_upper_ghz"]) == pytest.approx(95.83, abs=0.3)
    assert float(printed["edge_error_pct"]) == pytest.approx(100 * abs(45.5 - float(printed["transistor_lower_ghz"])) /
                                                             float(printed["transistor_lower_ghz"]), abs=0.02)


def test_edge_out_of_range_fails_the_command(tmp_path, monkeypatch, capsys):
    fake_model(monkeypatch, tmp_path, (45.5, 95.0))
    monkeypatch.setattr(regen_sweep, "simulate", Band(45.17e9, 126e9))
    with pytest.raises(SystemExit) as caught:
        agree.main()
    assert caught.value.code not in (0, None)
    assert "edge_error_pct" not in capsys.readouterr().out


def test_model_failure_fails_the_command(tmp_path, monkeypatch, capsys):
    fake_model(monkeypatch, tmp_path, (45.5, 95.0))

    def broken(folder, path, code, mvpp):
        raise agree.trim.TrimError("the band bench printed no edges")

    monkeypatch.setattr(agree.trim, "model_band", broken)
    monkeypatch.setattr(regen_sweep, "simulate", Band(45.17e9, 95.83e9))
    with pytest.raises(SystemExit) as caught:
        agree.main()
    assert caught.value.code not in (0, None)
