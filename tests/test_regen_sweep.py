import concurrent.futures

import pytest

import regen_sweep


def test_divides_needs_a_held_envelope_above_the_kick():
    assert regen_sweep.divides(0.20, 0.21)
    assert not regen_sweep.divides(0.21, 0.10)
    assert regen_sweep.divides(0.0010, 0.0012)
    assert not regen_sweep.divides(0.0010, 0.0010)
    assert not regen_sweep.divides(0.0012, 0.0010)
    assert not regen_sweep.divides(0.0, 0.0)


def test_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent_netlist.spice"))
    with pytest.raises(regen_sweep.SweepError):
        regen_sweep.simulate(tmp_path, "point", 79e9, 0.4, 8)


def test_bisection_finds_the_threshold(tmp_path, monkeypatch):
    monkeypatch.setattr(regen_sweep, "simulate", lambda folder, name, fin, ain, code: ain >= 0.237)
    assert regen_sweep.least_input(tmp_path, 79e9, 8, "t") == pytest.approx(0.237, abs=0.02)
    monkeypatch.setattr(regen_sweep, "simulate", lambda folder, name, fin, ain, code: ain >= 0.7)
    assert regen_sweep.least_input(tmp_path, 79e9, 8, "t") is None


def test_edges_on_both_sides(tmp_path, monkeypatch):
    monkeypatch.setattr(regen_sweep, "simulate", lambda folder, name, fin, ain, code: 74.1e9 <= fin <= 83.3e9)
    assert regen_sweep.edge(tmp_path, 79e9, 110e9, 0.4, 8, "upper") == pytest.approx(83.3e9, abs=1e9)
    assert regen_sweep.edge(tmp_path, 79e9, 50e9, 0.4, 8, "lower") == pytest.approx(74.1e9, abs=1e9)
    monkeypatch.setattr(regen_sweep, "simulate", lambda folder, name, fin, ain, code: fin >= 74.1e9)
    assert regen_sweep.edge(tmp_path, 79e9, 110e9, 0.4, 8, "upper") is None


def test_band_starts_from_a_dividing_probe(tmp_path, monkeypatch):
    # a band that misses 79 GHz is still found from the next probe, and its edges are not swapped
    monkeypatch.setattr(regen_sweep, "simulate", lambda folder, name, fin, ain, code: 62e9 <= fin <= 75e9)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        lower, upper = regen_sweep.band(tmp_path, pool, 0.4, 0)
    assert lower == pytest.approx(62e9, abs=1e9) and upper == pytest.approx(75e9, abs=1e9)


def test_band_with_no_dividing_probe_is_no_band(tmp_path, monkeypatch):
    monkeypatch.setattr(regen_sweep, "simulate", lambda folder, name, fin, ain, code: False)
    with concurrent.futures.ThreadPoolExecutor(4) as pool, pytest.raises(regen_sweep.NoBand):
        regen_sweep.band(tmp_path, pool, 0.4, 8)


def test_failed_simulation_is_not_no_band(tmp_path, monkeypatch):
    def broken(folder, name, fin, ain, code):
        raise regen_sweep.SweepError("ngspice failed")
    monkeypatch.setattr(regen_sweep, "simulate", broken)
    with concurrent.futures.ThreadPoolExecutor(4) as pool, pytest.raises(regen_sweep.SweepError) as caught:
        regen_sweep.band(tmp_path, pool, 0.4, 8)
    assert not isinstance(caught.value, regen_sweep.NoBand)


def tank(gain, centre, quality):
    frequencies = [20e9 + index * 40e9 / 240 for index in range(241)]
    return [(f, gain / (1 + 1j * quality * (f / centre - centre / f))) for f in frequencies]


def test_resonance_and_q_of_a_known_tank():
    centre, quality, peak = regen_sweep.resonance(tank(1.3, 40e9, 6))
    assert centre == pytest.approx(40e9, abs=0.02e9)
    assert quality == pytest.approx(6, rel=0.05)
    assert peak == pytest.approx(1.3, rel=0.01)
    assert regen_sweep.resonance(tank(1.3, 36e9, 12))[1] == pytest.approx(12, rel=0.05)
    assert regen_sweep.resonance(tank(1.3, 36.07e9, 12))[0] == pytest.approx(36.07e9, abs=0.02e9)


def test_gain_at_reads_the_magnitude_between_points():
    gains = tank(1.3, 40e9, 6)
    assert regen_sweep.gain_at(gains, 40e9) == pytest.approx(1.3, rel=0.01)
    assert regen_sweep.gain_at(gains, 44e9) == pytest.approx(1.3 / abs(1 + 6j * (44 / 40 - 40 / 44)), rel=0.01)
    with pytest.raises(regen_sweep.SweepError):
        regen_sweep.gain_at(gains, 70e9)


def test_resonance_at_the_sweep_end_fails():
    with pytest.raises(regen_sweep.SweepError):
        regen_sweep.resonance(tank(1.3, 15e9, 6))


def test_rf_pair_cut_moves_only_the_bases():
    netlist = ".subckt regen a b\nxq1 ea tank_p tail vss npn13G2 Nx=4\nxq2 eb tank_n tail vss npn13G2 Nx=4\nxq3 op qbp ea vss npn13G2 Nx=2\n.ends regen\n"
    cut = regen_sweep.cut_rf_pair(netlist)
    assert "xq1 ea base_p tail vss npn13G2 Nx=4" in cut and "xq2 eb base_n tail vss npn13G2 Nx=4" in cut
    assert "xq3 op qbp ea" in cut
    with pytest.raises(regen_sweep.SweepError):
        regen_sweep.cut_rf_pair(netlist.replace("xq2 eb tank_n", "xq2 eb tank_p"))
    with pytest.raises(regen_sweep.SweepError):
        regen_sweep.cut_rf_pair("* no regen here\n")


def test_failed_point_is_kept_apart_from_the_other_edge(tmp_path, monkeypatch):
    def simulate(folder, name, fin, ain, code):
        if "upper" in name:
            raise regen_sweep.SweepError("ngspice failed")
        return 74e9 <= fin <= 84e9

    monkeypatch.setattr(regen_sweep, "simulate", simulate)
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        lower, upper = regen_sweep.band(tmp_path, pool, 0.4, 8)
    assert lower == pytest.approx(74e9, abs=1e9)
    assert isinstance(upper, regen_sweep.SweepError)
    assert not regen_sweep.show("upper_ghz_c8_a400", upper, 1e9, "frequency")
