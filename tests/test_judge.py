import math
import subprocess
import sys
from pathlib import Path

import pytest

import judge

TOOL = Path(__file__).resolve().parents[1] / "tools" / "judge.py"
FIN = 79e9


def wave(path, growth_per_ns, ratio=16, duty=0.5, end=4e-9, step=0.25e-12, tank=0.1):
    """A tank sinusoid at FIN/2 whose envelope changes by growth_per_ns, and a square-ish output at FIN/ratio."""
    fout = FIN / ratio
    lines = []
    for index in range(int(end / step) + 1):
        time = index * step
        envelope = tank * math.exp(math.log(growth_per_ns) * (time - end) * 1e9)
        phase = (time * fout) % 1.0
        level = 0.2 if phase < duty else -0.2
        lines.append(f"{time:.6e} {envelope * math.sin(math.pi * FIN * time):.6e} {level + 0.01 * math.sin(2 * math.pi * fout * time):.6e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_steady_division(tmp_path):
    figures = judge.judge(wave(tmp_path / "w.txt", 1.0), FIN)
    assert figures["ratio"] == pytest.approx(16, abs=0.01)
    assert figures["swing_mvpp"] == pytest.approx(400 + 20, rel=0.05)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.5)


def test_factor_of_two_is_seen(tmp_path):
    figures = judge.judge(wave(tmp_path / "w.txt", 1.0, ratio=8), FIN)
    assert figures["ratio"] == pytest.approx(8, abs=0.01)


def test_duty_takes_the_high_part(tmp_path):
    figures = judge.judge(wave(tmp_path / "w.txt", 1.0, duty=0.4), FIN)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.5)


def test_decaying_envelope_does_not_divide(tmp_path):
    figures = judge.judge(wave(tmp_path / "w.txt", 0.7), FIN)
    assert figures["counted_ratio"] == pytest.approx(16, abs=0.01)
    assert figures["ratio"] == 0
    assert "swing_mvpp" not in figures and "duty_pct" not in figures
    assert figures["envelope_growth"] == pytest.approx(0.7 ** 0.75, rel=0.03)


def test_growing_envelope_divides(tmp_path):
    figures = judge.judge(wave(tmp_path / "w.txt", 1.5), FIN)
    assert figures["ratio"] == pytest.approx(16, abs=0.01)
    assert figures["envelope_growth"] == pytest.approx(1.5 ** 0.75, rel=0.03)


def run(folder, *specs):
    done = subprocess.run([sys.executable, TOOL, *specs], cwd=folder, capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder)})
    return done.returncode, dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line), done.stderr


@pytest.mark.parametrize("order", [("grow", "decay"), ("decay", "grow")])
def test_both_orders(tmp_path, order):
    wave(tmp_path / "grow.txt", 1.5)
    wave(tmp_path / "decay.txt", 0.6)
    code, printed, _ = run(tmp_path, *(f"{name}.txt:{FIN}:_{name}" for name in order))
    assert code == 0
    assert float(printed["ratio_grow"]) == pytest.approx(16, abs=0.01)
    assert float(printed["ratio_decay"]) == 0


def test_missing_file_fails(tmp_path):
    code, printed, error = run(tmp_path, f"absent.txt:{FIN}:_x")
    assert code != 0 and not printed and "absent.txt" in error


@pytest.mark.parametrize("garble", ["1.0e-12 abc 0.1", "1.0e-12 0.1", "1.0e-12 nan 0.1"])
def test_garbled_file_fails(tmp_path, garble):
    path = wave(tmp_path / "w.txt", 1.0)
    lines = path.read_text().split("\n")
    lines[500] = garble
    path.write_text("\n".join(lines))
    code, printed, _ = run(tmp_path, f"w.txt:{FIN}:_x")
    assert code != 0 and not printed


def test_no_output_edges_gives_no_ratio(tmp_path):
    path = tmp_path / "flat.txt"
    path.write_text("\n".join(f"{index * 1e-12:.6e} 0.1 0.05" for index in range(4001)) + "\n")
    assert judge.judge(path, FIN)["ratio"] == 0


def test_least_input_printed_when_it_divides(tmp_path):
    wave(tmp_path / "w.txt", 1.2)
    (tmp_path / "candidate.txt").write_text("candidate 187.5\n")
    code, printed, _ = run(tmp_path, "--least", "candidate.txt", f"w.txt:{FIN}:_confirm")
    assert code == 0 and float(printed["min_input_mvpp"]) == 187.5


def test_least_input_withheld_when_it_does_not_divide(tmp_path):
    wave(tmp_path / "w.txt", 0.5)
    (tmp_path / "candidate.txt").write_text("candidate 187.5\n")
    code, printed, error = run(tmp_path, "--least", "candidate.txt", f"w.txt:{FIN}:_confirm")
    assert "min_input_mvpp" not in printed and "does not divide" in error


def test_least_input_without_candidate_fails(tmp_path):
    wave(tmp_path / "w.txt", 1.2)
    code, printed, _ = run(tmp_path, "--least", "candidate.txt", f"w.txt:{FIN}:_confirm")
    assert code != 0 and not printed


def test_small_growing_envelope_divides_and_small_steady_one_does_not(tmp_path):
    assert judge.judge(wave(tmp_path / "g.txt", 1.3, tank=0.001), FIN)["ratio"] == pytest.approx(16, abs=0.01)
    assert judge.judge(wave(tmp_path / "s.txt", 1.0, tank=0.001), FIN)["ratio"] == 0


def test_envelope_rule_is_read_from_the_deck_include():
    assert (judge.HOLD_RATIO, judge.MIN_TANK_VPP, judge.GROW_RATIO) == (0.95, 0.005, 1.1)
    assert (judge.ENVELOPE_WINDOW, judge.ENVELOPE_SPAN) == (0.25e-9, 0.75e-9)


def test_envelope_rule_missing_number_fails(tmp_path):
    rule = tmp_path / "envelope.spice"
    rule.write_text(".csparam envelope_hold = 0.95\n.csparam envelope_floor = 0.005\n")
    with pytest.raises(ValueError):
        judge.envelope_rule(rule)


def test_envelope_rule_garbled_line_fails(tmp_path):
    rule = tmp_path / "envelope.spice"
    rule.write_text(judge.ENVELOPE_RULE.read_text().replace("envelope_grow = 1.1", "envelope_grow 1.1"))
    with pytest.raises(ValueError):
        judge.envelope_rule(rule)
