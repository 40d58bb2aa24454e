import math
import shutil
from pathlib import Path

import pytest

import bank_table
import middle_rule
import trim

CASES = Path(__file__).resolve().parent / "cases"

# resonance (input GHz) of code c in the synthetic tank: code 8 at 79 GHz, steps growing with the code
RESONANCE = [79.0 + 1.8 * (c - 8) + 0.03 * (c - 8) ** 2 for c in range(16)]


def synthetic(peaks=None, resonance=RESONANCE, q=5.0, gains=None):
    """Parameters of a tank with |H| = peak / sqrt(1 + (2 Q (x/r - 1))^2) at each code, K flat in frequency."""
    peaks = peaks or [2.4] * 16
    grid = [round(30 + 0.1 * index, 4) for index in range(251)]
    loop = {code: [peaks[code] / math.sqrt(1 + (2 * q * (x / (resonance[code] / 2) - 1)) ** 2) for x in grid]
            for code in range(16)}
    gains = gains or {(300, 50): 0.5, (300, 79): 0.5, (300, 110): 0.5, (400, 50): 0.6, (400, 79): 0.6,
                      (400, 110): 0.6}
    return {"settle_ns": 100.0, "grid": grid, "loop": loop, "gain": gains}


def write(path, parameters):
    path.write_text(middle_rule.write_parameters(parameters, "synthetic tank"))
    return path


# parameter file

def test_parameters_read_back_as_written(tmp_path):
    parameters = synthetic()
    read = middle_rule.read_parameters(write(tmp_path / "model.par", parameters))
    assert read["settle_ns"] == 100.0
    assert read["grid"] == parameters["grid"]
    assert read["loop"][8][100] == pytest.approx(parameters["loop"][8][100], rel=1e-5)
    assert read["gain"][(300, 110)] == 0.5


@pytest.mark.parametrize("change", [
    lambda text: text.replace("settle_ns 100", "settle_ns nan"),
    lambda text: text.replace("settle_ns 100\n", ""),
    lambda text: text.replace("loop 30.1 5 ", "loop 30.2 5 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("loop 55 15 ")),
    lambda text: text.replace("loop 30 3 ", "loop 30 three "),
    lambda text: text + "stray 1 2 3\n",
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("gain")),
    lambda text: text.replace("loop 30 0 ", "loop 30 0 -"),
])
def test_a_garbled_parameter_file_fails(tmp_path, change):
    path = write(tmp_path / "model.par", synthetic())
    path.write_text(change(path.read_text()))
    with pytest.raises(middle_rule.RuleError):
        middle_rule.read_parameters(path)


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(middle_rule.RuleError):
        middle_rule.read_parameters(tmp_path / "absent.par")


# bank and shift

def test_peak_is_the_parabola_vertex():
    grid = [39.0, 39.5, 40.0, 40.5]
    values = [5 - (x - 39.62) ** 2 for x in grid]
    assert middle_rule.peak_ghz(grid, values) == pytest.approx(39.62, abs=1e-9)
    with pytest.raises(middle_rule.RuleError):
        middle_rule.peak_ghz(grid, [4, 3, 2, 1])


def test_bank_frequency_is_twice_the_loop_peak():
    frequencies = middle_rule.bank_ghz(synthetic())
    assert frequencies == pytest.approx(RESONANCE, abs=0.02)


def test_a_bank_that_does_not_rise_fails():
    with pytest.raises(middle_rule.RuleError):
        middle_rule.bank_ghz(synthetic(resonance=RESONANCE[:7] + [RESONANCE[5]] + RESONANCE[8:]))


def test_fractional_code_is_linear_in_capacitance():
    table = [50.0, 100.0] + [101.0 + code for code in range(14)]
    assert middle_rule.fractional_ghz(table, 1) == 100.0
    # halfway in 1/f^2 between 4e-4 and 1e-4
    assert middle_rule.fractional_ghz(table, 0.5) == pytest.approx(2.5e-4 ** -0.5)
    # one step below code 0 carries the first step on
    assert middle_rule.fractional_ghz(table, -1) == pytest.approx(7e-4 ** -0.5)
    assert middle_rule.fractional_ghz(RESONANCE, 16) > RESONANCE[15]
    # past the end of a steep bank the capacitance would turn negative
    steep = [1.0 + 0.1 * code for code in range(15)] + [20.0]
    with pytest.raises(middle_rule.RuleError):
        middle_rule.fractional_ghz(steep, 16)


@pytest.mark.parametrize("steps, code, towards", [(1.0, 8, 9), (-1.0, 8, 7), (1.0, 3, 4), (-1.0, 12, 11)])
def test_a_shift_moves_each_code_to_its_neighbour(steps, code, towards):
    moved = middle_rule.bank_ghz(middle_rule.shifted(synthetic(), steps))
    assert moved[code] == pytest.approx(RESONANCE[towards], abs=0.03)


def test_half_a_step_lands_between_the_codes():
    moved = middle_rule.bank_ghz(middle_rule.shifted(synthetic(), 0.5))
    assert RESONANCE[8] + 0.4 < moved[8] < RESONANCE[9] - 0.4
    assert middle_rule.bank_ghz(middle_rule.shifted(synthetic(), 0.0)) == pytest.approx(RESONANCE, abs=0.02)


# rules

def passing(*codes):
    return [code in codes for code in range(16)]


TABLE = [70.0 + 2.0 * code for code in range(16)]


@pytest.mark.parametrize("pass_map, lower, upper", [
    (passing(*range(3, 11)), 6, 7),
    (passing(*range(3, 10)), 6, 6),
    (passing(9, 10), 9, 10),
    (passing(0, 1), 0, 0),
    (passing(14, 15), 15, 15),
    (passing(*range(16)), 8, 8),
    (passing(), 8, 8),
    (passing(13), 13, 13),
])
def test_middle_code(pass_map, lower, upper):
    assert middle_rule.pick(pass_map, "lower") == lower
    assert middle_rule.pick(pass_map, "upper") == upper


def test_the_longest_run_wins_in_either_order_and_the_lowest_on_a_tie():
    assert middle_rule.longest_run(passing(1, 2, 6, 7, 8)) == (6, 8)
    assert middle_rule.longest_run(passing(1, 2, 3, 7, 8)) == (1, 3)
    assert middle_rule.longest_run(passing(3, 4, 11, 12)) == (3, 4)
    assert middle_rule.longest_run(passing()) is None


def test_frequency_rule_follows_the_table():
    # even steps: the middle in frequency of codes 3 to 9 is code 6
    assert middle_rule.pick(passing(*range(3, 10)), "frequency", TABLE) == 6
    # steps growing fast: the run's middle in frequency sits above its middle code
    growing = [70.0 + 0.5 * code ** 2 for code in range(16)]
    assert middle_rule.pick(passing(*range(3, 10)), "frequency", growing) == 7
    # the same bank mirrored: below
    shrinking = [200.0 - growing[15 - code] for code in range(16)]
    assert middle_rule.pick(passing(*range(6, 13)), "frequency", shrinking) == 8
    # a run at an end keeps the end rule
    assert middle_rule.pick(passing(0, 1, 2, 3), "frequency", growing) == 1
    with pytest.raises(middle_rule.RuleError):
        middle_rule.pick(passing(*range(3, 10)), "frequency")


def test_unknown_rule_and_short_map_fail():
    with pytest.raises(middle_rule.RuleError):
        middle_rule.pick(passing(4, 5), "nearest")
    with pytest.raises(middle_rule.RuleError):
        middle_rule.pick([True] * 15, "lower")


def result(steps, errors):
    return {"steps": steps, "pass_map": passing(), "code": 8, "picks": {rule: 8 for rule in errors},
            "errors": errors, "searched_error": errors.get("upper", 0.0)}


def test_worst_is_the_largest_magnitude_in_either_order():
    first = result(-1.0, {"lower": -2.5, "upper": 1.0})
    second = result(1.0, {"lower": 2.0, "upper": -1.5})
    assert middle_rule.worst([first, second], "lower") is first
    assert middle_rule.worst([second, first], "lower") is first
    assert middle_rule.worst([first, second], "upper") is second
    assert middle_rule.searched_worst([first, second]) == 1.5
    assert middle_rule.searched_worst([second, first]) == 1.5
    with pytest.raises(middle_rule.RuleError):
        middle_rule.worst([], "lower")


def test_choose_takes_the_least_worst_over_the_corners_in_either_order():
    rules = ["lower", "upper"]
    one = {"a": [result(0.0, {"lower": 1.0, "upper": 0.5})], "b": [result(0.0, {"lower": -3.0, "upper": 2.0})]}
    assert middle_rule.choose(one, rules) == "upper"
    two = {"a": [result(0.0, {"lower": 0.5, "upper": 1.0})], "b": [result(0.0, {"lower": 2.0, "upper": -3.0})]}
    assert middle_rule.choose(two, rules) == "lower"


# table file

def test_bank_table_reads_back(tmp_path):
    path = tmp_path / "bank.txt"
    path.write_text(bank_table.table(TABLE, "model.par"))
    assert middle_rule.read_table(path) == TABLE


@pytest.mark.parametrize("change", [
    lambda text: text.replace("\n15 ", "\n# 15 "),
    lambda text: text.replace("\n7 ", "\n8 "),
    lambda text: text.replace("84.000", "8x.000"),
    lambda text: text.replace("84.000", "60.000"),
])
def test_a_garbled_table_fails(tmp_path, change):
    path = tmp_path / "bank.txt"
    path.write_text(change(bank_table.table(TABLE, "model.par")))
    with pytest.raises(middle_rule.RuleError):
        middle_rule.read_table(path)
    with pytest.raises(middle_rule.RuleError):
        middle_rule.read_table(tmp_path / "absent.txt")


# search log

LOG = "# pass map, code 15 first: 0000011110000000\n" + "".join(
    f"# code {code} at 400 mVpp: {70 + code:.3f} to {74 + code:.3f} GHz\n" for code in range(16)) + "code = 9\nfound = 1\n"


def test_search_log():
    pass_map, code, centres = middle_rule.parse_search(LOG)
    assert pass_map == passing(7, 8, 9, 10)
    assert code == 9
    assert centres[0] == 72.0 and centres[15] == 87.0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("code = 9\n", ""),
    lambda text: text.replace("# code 4 at", "# code four at"),
    lambda text: text.replace("0000011110000000", "000001111000000"),
    lambda text: text.replace("78.000 to", "7B.000 to"),
])
def test_a_garbled_search_log_fails(change):
    with pytest.raises(middle_rule.RuleError):
        middle_rule.parse_search(change(LOG))


def test_a_code_that_never_divides_is_infinitely_far():
    assert middle_rule.parse_search(LOG.replace("80.000 to 84.000", "0.000 to 0.000"))[2][10] is None
    assert middle_rule.error_ghz([None, 80.5], 0) == math.inf
    assert middle_rule.error_ghz([None, 78.2], 1) == pytest.approx(-0.8)


# searches in Icarus

@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")
def test_search_takes_the_upper_middle_of_a_clear_even_run(tmp_path):
    path = tmp_path / "even.par"
    shutil.copy(CASES / "logic_even_run.par", path)
    pass_map, code, _ = middle_rule.search(path)
    assert pass_map == passing(9, 10)
    assert code == 10 == middle_rule.pick(pass_map, middle_rule.PRODUCT_RULE)


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")
def test_shift_study_moves_the_pick_the_right_way(tmp_path):
    path = write(tmp_path / "model.par", synthetic())
    results = middle_rule.shift_study(path, tmp_path / "shifts", TABLE, shifts=[-1.0, 0.0, 1.0], workers=3)
    picks = [entry["code"] for entry in results]
    assert picks == [9, 8, 7]
    for entry in results:
        assert abs(entry["searched_error"]) < 0.1
        assert entry["errors"][middle_rule.PRODUCT_RULE] == entry["searched_error"]


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus Verilog")
def test_a_failed_search_fails(tmp_path):
    path = write(tmp_path / "model.par", synthetic())
    path.write_text(path.read_text().replace("settle_ns 100", "settle_ns 2500"))
    with pytest.raises(middle_rule.RuleError):
        middle_rule.search(path)


# trim bench figures

def test_loop_gain_figures():
    peaks = [3.0] * 8 + [2.0] * 8
    gains = {(300, 50): 0.6, (300, 79): 0.5, (300, 110): 0.4}
    figures = trim.loop_gain_figures(synthetic(peaks=peaks, gains=gains))
    # code 8 peaks at 79 GHz, |H| there is its peak of 2.0
    assert figures["loop_gain_g"] == pytest.approx(0.5 * 2.0, rel=2e-3)
    assert figures["conversion_slope"] == pytest.approx(1.5)
    assert figures["peak_h_spread_pct"] == pytest.approx(0.5 / 2.5 * 100, rel=1e-3)
    rising = trim.loop_gain_figures(synthetic(peaks=peaks[::-1], gains={(300, 50): 0.4, (300, 79): 0.5, (300, 110): 0.6}))
    assert rising["conversion_slope"] == pytest.approx(1 / 1.5)
    assert rising["peak_h_spread_pct"] == pytest.approx(20.0, rel=1e-3)
    assert rising["loop_gain_g"] == pytest.approx(0.5 * 3.0, rel=2e-3)


def test_loop_gain_figures_need_their_points():
    with pytest.raises(trim.TrimError):
        trim.loop_gain_figures(synthetic(gains={(300, 50): 0.6, (300, 79): 0.5, (400, 110): 0.4}))
    with pytest.raises(trim.TrimError):
        trim.loop_gain_figures(synthetic(gains={(300, 50): 0.6, (300, 79): 0.5, (300, 110): 0.0}))


def test_model_figures_check_the_unshifted_search(tmp_path, monkeypatch):
    path = write(tmp_path / "model.par", synthetic())
    shifts = [result(0.0, {}), result(1.0, {})]
    shifts[1]["searched_error"] = -2.25
    monkeypatch.setattr(middle_rule, "shift_study", lambda *args, **keywords: shifts)
    assert trim.model_figures(tmp_path, path, 8)["shift_error_ghz"] == 2.25
    with pytest.raises(trim.TrimError):
        trim.model_figures(tmp_path, path, 7)


def test_a_tie_goes_to_the_rule_listed_first():
    studies = {"a": [result(0.0, {"lower": 2.0, "upper": 1.0, "frequency": -1.0})],
               "b": [result(0.0, {"lower": -4.0, "upper": -3.0, "frequency": 3.001})]}
    assert middle_rule.choose(studies) == "upper"
    studies["b"][0]["errors"]["frequency"] = 2.9
    assert middle_rule.choose(studies) == "frequency"


def test_a_tie_at_the_worst_corner_goes_to_the_next_worst_in_either_order():
    rules = ["lower", "upper"]
    one = {"a": [result(0.0, {"lower": 3.1, "upper": 3.1})], "b": [result(0.0, {"lower": -2.67, "upper": -2.63})]}
    assert middle_rule.choose(one, rules) == "upper"
    two = {"a": [result(0.0, {"lower": 3.1, "upper": 3.1})], "b": [result(0.0, {"lower": -2.63, "upper": -2.67})]}
    assert middle_rule.choose(two, rules) == "lower"


def test_report_names_the_rule_and_its_tie():
    studies = {corner: [result(steps, {"lower": -2.0 - steps, "upper": -1.5, "frequency": 1.5})
                        for steps in middle_rule.SHIFTS] for corner in middle_rule.CORNERS}
    text = middle_rule.report(studies, middle_rule.choose(studies), "runs", "bank.txt")
    assert "Generated by tools/middle_rule.py" in text
    assert "that of the upper rule, 1.50 GHz. The frequency rule ties with it" in text
    assert "| slow_hot | -3.00 at +1.0, code 8, run none | -1.50 at -1.0" in text


def test_a_run_folder_without_a_parameter_file_fails(tmp_path):
    (tmp_path / "spec" / "trim" / "typical").mkdir(parents=True)
    with pytest.raises(middle_rule.RuleError):
        middle_rule.parameter_file(tmp_path, "typical")
