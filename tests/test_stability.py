import math
from pathlib import Path

import pytest

import stability


def two_poles(low_gain, first, second, sign=1):
    frequencies = [1e8 * 10 ** (index / 40) for index in range(161)]
    return [(f, sign * low_gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies]


def test_tian_formula_on_a_known_loop():
    # an inverting gain of 10 through 100 and 1000 ohm into 1 kohm: T = 10 * 1000 / 2100
    first = [(1e6, complex(8.264460e-02, -4.72065e-05), complex(-8.26449e-05, -4.72065e-07))]
    second = [(1e6, complex(9.090906e+01, -5.19271e-02), complex(9.090906e-01, -5.19271e-04))]
    assert stability.loop_gain(first, second)[0][1].real == pytest.approx(4.7619, rel=1e-3)
    assert stability.loop_gain(second, first)[0][1].real != pytest.approx(4.7619, rel=0.2)


def test_margin_of_two_poles():
    low_gain, first, second = 10.0, 1e9, 2e10
    crossing = next(f for f in (1e9 * 10 ** (k / 10000) for k in range(40000))
                    if low_gain / abs((1 + 1j * f / first) * (1 + 1j * f / second)) <= 1)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    found, unity = stability.margin(two_poles(low_gain, first, second))
    assert found == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(crossing, rel=0.02)


def test_closer_poles_give_less_margin():
    wide, _ = stability.margin(two_poles(10, 1e9, 1e11))
    close, _ = stability.margin(two_poles(10, 1e9, 5e9))
    assert wide > close + 20


def test_positive_feedback_has_no_margin():
    found, _ = stability.margin(two_poles(10, 1e9, 2e10, sign=-1))
    assert found < 10


def test_gain_below_one_has_no_crossing():
    assert stability.margin(two_poles(0.5, 1e9, 2e10)) == (180.0, None)


def test_gain_rising_through_one_has_no_margin():
    rising = [(f, 0.5 * (1 + 1j * f / 1e9)) for f in (1e8 * 10 ** (k / 20) for k in range(60))]
    assert stability.margin(rising) == (None, None)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(OSError):
        stability.read(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("1e8 0.1 0.2 0.3\n" * 20)
    with pytest.raises(stability.BadInput):
        stability.read(bad)


def test_cut_needs_both_resistors():
    netlist = ".subckt regen a b\nxrfp tp op vss rppd w=2u l=2u\nX21 on tn vss rppd l=4.4u w=2u b=0\n.ends regen\n"
    cut = stability.cut(netlist)
    assert "xrfp tp cut_p vss rppd" in cut and "X21 cut_n tn vss rppd" in cut
    with pytest.raises(stability.BadInput):
        stability.cut(netlist.replace("X21 on tn", "X21 on tx"))
    with pytest.raises(stability.BadInput):
        stability.cut(netlist.replace(".ends", "xextra tp op vss rppd w=2u l=2u\n.ends"))
    with pytest.raises(stability.BadInput):
        stability.cut(netlist.replace(".subckt regen", ".subckt other"))


def single_ended_runs(gm, r_driver, c_driver, r_load, frequencies):
    # gm stage driving r_driver || c_driver, fed back from a load r_load: a probe from driver to load,
    # current injected at the driver, solved by hand for both runs
    first, second = [], []
    for f in frequencies:
        y_driver = 1 / r_driver + 2j * math.pi * f * c_driver
        g_load = 1 / r_load
        v1 = (gm + g_load) / (y_driver + gm + g_load)
        first.append((f, v1, g_load * (v1 - 1)))
        v2 = 1 / (y_driver + gm + g_load)
        second.append((f, v2, g_load * v2))
    return first, second


def test_single_ended_probe_gives_the_return_ratio():
    frequencies = [1e3 * 10 ** (index / 10) for index in range(61)]
    first, second = single_ended_runs(1e-3, 10e3, 1e-12, 10e3, frequencies)
    gains = stability.loop_gain(first, second)
    for f, gain in gains:
        assert gain == pytest.approx(1e-3 / (1 / 10e3 + 2j * math.pi * f * 1e-12 + 1 / 10e3), rel=1e-9)
    found, unity = stability.margin(gains)
    pole = 1 / (2 * math.pi * 5e3 * 1e-12)
    assert unity == pytest.approx(pole * math.sqrt(24), rel=0.02)
    assert found == pytest.approx(180 - math.degrees(math.atan(math.sqrt(24))), abs=0.5)


def test_single_ended_probe_sees_positive_feedback():
    frequencies = [1e3 * 10 ** (index / 10) for index in range(61)]
    gains = stability.loop_gain(*single_ended_runs(-0.5e-3, 10e3, 1e-12, 10e3, frequencies))
    assert gains[0][1].real == pytest.approx(-2.5, rel=1e-6)


def test_least_margin_in_both_orders():
    assert stability.least({"core": 62.0, "ctat": 48.0}) == ("ctat", 48.0)
    assert stability.least({"ctat": 48.0, "core": 62.0}) == ("ctat", 48.0)
    assert stability.least({"ctat": 71.0, "core": 44.0}) == ("core", 44.0)


def test_least_margin_fails_without_a_margin():
    with pytest.raises(stability.BadInput):
        stability.least({"core": 62.0, "ctat": None})
    with pytest.raises(stability.BadInput):
        stability.least({"core": float("nan")})
    with pytest.raises(stability.BadInput):
        stability.least({})


BIAS = """.subckt regen a b
xn_amp1_drive x amp1_out vss vss sg13_hv_nmos w=1u l=1u
.ends regen
.subckt bias vcc vss
xn_amp1_drive ptat_gate amp1_out vss vss sg13_hv_nmos w=20u l=5u ; size note
xn_amp2_drive ctat_gate amp2_out vss vss sg13_hv_nmos w=20u l=5u
.ends bias
"""


def test_bias_cut_moves_only_the_driver_gate():
    cut = stability.cut_bias(BIAS, "core")
    assert "xn_amp1_drive ptat_gate amp1_out_cut vss vss" in cut
    assert "xn_amp1_drive x amp1_out vss vss" in cut
    assert "xn_amp2_drive ctat_gate amp2_out vss" in cut
    assert "xn_amp2_drive ctat_gate amp2_out_cut vss" in stability.cut_bias(BIAS, "ctat")


def test_bias_cut_fails_on_a_changed_cell():
    with pytest.raises(stability.BadInput):
        stability.cut_bias(BIAS.replace("ptat_gate amp1_out", "ptat_gate amp2_out"), "core")
    with pytest.raises(stability.BadInput):
        stability.cut_bias(BIAS.replace("xn_amp2_drive", "xn_amp3_drive"), "ctat")
    with pytest.raises(stability.BadInput):
        stability.cut_bias(BIAS.replace(".subckt bias", ".subckt biasx"), "core")


def test_bias_cut_fits_the_cell():
    cell = (Path(__file__).resolve().parents[1] / "ip" / "bias.spice").read_text()
    for loop, (_, driver) in stability.BIAS_LOOPS.items():
        assert f"{driver}_cut" in stability.cut_bias(cell, loop)
        bench = stability.BIAS_BENCH.format(driver=driver, loop=loop)
        assert f"vinj xdut.xbias.{driver} xdut.xbias.{driver}_cut" in bench and "macro.spice" in bench


def slow_poles(low_gain, first, second):
    frequencies = [10 ** (index / 20) for index in range(201)]
    return [(f, low_gain / ((1 + 1j * f / first) * (1 + 1j * f / second))) for f in frequencies]


def test_bias_loop_keeps_its_margin_and_gain():
    low_gain, first, second = 140.0, 1e4, 2e6
    crossing = next(f for f in (1e5 * 10 ** (k / 10000) for k in range(30000))
                    if low_gain / abs((1 + 1j * f / first) * (1 + 1j * f / second)) <= 1)
    expected = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    found, gain = stability.bias_loop("core", slow_poles(low_gain, first, second))
    assert found == pytest.approx(expected, abs=0.5)
    assert gain == pytest.approx(low_gain, rel=1e-3)
    assert 45 < found < 70


def test_bias_loop_without_gain_fails():
    with pytest.raises(stability.BadInput):
        stability.bias_loop("core", slow_poles(0.5, 1e4, 2e6))
    with pytest.raises(stability.BadInput):
        stability.bias_loop("ctat", slow_poles(1e-6, 1e4, 2e6))


def test_idle_reads_both_swings_from_the_plain_deck(tmp_path, monkeypatch):
    decks = []

    def simulate(folder, name, text):
        decks.append(text)
        return "idle_swing_mvpp = 0.25\npin_swing_mvpp = 7.5\n"

    monkeypatch.setattr(stability, "simulate", simulate)
    assert stability.idle(tmp_path, "* netlist") == (0.25, 7.5)
    assert "include/macro.spice" in decks[0] and "Hatrex no-input bench" not in decks[0]


def test_idle_without_its_swings_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stability, "simulate", lambda folder, name, text: "idle_swing_mvpp = 0.25\n")
    with pytest.raises(stability.BadInput):
        stability.idle(tmp_path, "* netlist")
