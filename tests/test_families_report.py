import pytest

import families_report

CONFIG = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
[[corner]]
name = "hbt_wcs"
process = "tt"
hbt = "wcs"
[[corner]]
name = "hbt_bcs"
process = "tt"
hbt = "bcs"
[[corner]]
name = "res_wcs"
process = "tt"
res = "wcs"
[[corner]]
name = "mos_ss"
process = "ss"
"""


def log_text(peak_c8, peak_c0=6.0, peak_c15=4.0, centre=40.5, quality=5.9):
    lines = []
    for code, peak in ((0, peak_c0), (8, peak_c8), (15, peak_c15)):
        lines += [f"resonance_ghz_c{code} = {centre + code}", f"loaded_q_c{code} = {quality}",
                  f"peak_gain_c{code} = {peak}", f"loop_gain_c{code} = {peak / 2}"]
    lines.append("loop_gain_spread_pct = 20")
    return "\n".join(lines) + "\n"


def make_runs(tmp_path, peaks, **others):
    tmp_path.mkdir(parents=True, exist_ok=True)
    config = tmp_path / "families.toml"
    config.write_text(CONFIG)
    for name, peak in peaks.items():
        run = tmp_path / "run" / "spec" / "loop" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(log_text(peak, **others.get(name, {})))
    return config, tmp_path / "run"


def test_known_answer(tmp_path):
    config, folder = make_runs(tmp_path, {"tt": 5.0, "hbt_wcs": 3.0, "hbt_bcs": 6.0, "res_wcs": 4.7, "mos_ss": 5.2},
                               hbt_wcs={"peak_c0": 4.5, "peak_c15": 2.5, "centre": 40.2, "quality": 5.5})
    corners = families_report.read_corners(config)
    assert corners[1] == ("hbt_wcs", {"hbt": "wcs"}) and corners[4] == ("mos_ss", {"mos": "ss"})
    found = families_report.read_runs(folder, corners)
    peak, centre, quality, fall = found["hbt_wcs"]
    assert (peak, centre, quality) == pytest.approx((3.0, 48.2, 5.5))
    # code 0 over code 15, never the other way round
    assert fall == pytest.approx(1.8)
    assert found["tt"][3] == pytest.approx(1.5)
    assert families_report.deviation_pct(found, "hbt_wcs") == pytest.approx(-40)
    assert families_report.deviation_pct(found, "hbt_bcs") == pytest.approx(20)


def test_worst_in_both_orders(tmp_path):
    config, folder = make_runs(tmp_path, {"tt": 5.0, "hbt_wcs": 3.0, "hbt_bcs": 6.0, "res_wcs": 4.7, "mos_ss": 5.2})
    found = families_report.read_runs(folder, families_report.read_corners(config))
    assert families_report.worst(found, ["hbt_wcs", "hbt_bcs"]) == ("hbt_wcs", pytest.approx(-40))
    assert families_report.worst(found, ["hbt_bcs", "hbt_wcs"]) == ("hbt_wcs", pytest.approx(-40))

    config, folder = make_runs(tmp_path / "swapped", {"tt": 5.0, "hbt_wcs": 4.0, "hbt_bcs": 7.5, "res_wcs": 4.7, "mos_ss": 5.2})
    found = families_report.read_runs(folder, families_report.read_corners(config))
    assert families_report.worst(found, ["hbt_wcs", "hbt_bcs"]) == ("hbt_bcs", pytest.approx(50))
    assert families_report.worst(found, ["hbt_bcs", "hbt_wcs"]) == ("hbt_bcs", pytest.approx(50))


def test_budget_status_at_the_limit(tmp_path):
    config, folder = make_runs(tmp_path, {"tt": 5.0, "hbt_wcs": 4.3, "hbt_bcs": 5.7, "res_wcs": 4.7, "mos_ss": 5.2})
    corners = families_report.read_corners(config)
    assert families_report.budget(corners, families_report.read_runs(folder, corners)).endswith("| met |")
    config, folder = make_runs(tmp_path / "over", {"tt": 5.0, "hbt_wcs": 4.3, "hbt_bcs": 5.8, "res_wcs": 4.7, "mos_ss": 5.2})
    found = families_report.read_runs(folder, corners)
    assert families_report.budget(corners, found).endswith("| hbt_bcs | missed |")


def test_report_names_generator_and_run(tmp_path):
    config, folder = make_runs(tmp_path, {"tt": 5.0, "hbt_wcs": 3.0, "hbt_bcs": 6.0, "res_wcs": 4.7, "mos_ss": 5.2})
    markdown = tmp_path / "families.md"
    families_report.main([str(config), str(folder), str(markdown), "commit abc1234"])
    text = markdown.read_text()
    assert "tools/families_report.py" in text and "commit abc1234" in text
    assert "| hbt_wcs | HBTs wcs | 3.00 | 0.600 (-40.0 %) |" in text
    assert "-6.0 % (res_wcs)" in text


@pytest.mark.parametrize("text", [
    "",
    "Traceback (most recent call last):\n  garbage\n",
    log_text(5.0) + "regen_sweep: code 8: the loop gain peaks at the end of the sweep\n",
    log_text(5.0).replace("peak_gain_c8 = 5.0", "peak_gain_c8 = nan"),
    log_text(5.0).replace("peak_gain_c8 = 5.0", "peak_gain_c8 = 5.0.1"),
    log_text(5.0).replace("peak_gain_c15 = 4.0\n", ""),
    log_text(5.0).replace("loaded_q_c8", "loaded_q_c9"),
])
def test_garbled_or_short_log_fails(tmp_path, text):
    config, folder = make_runs(tmp_path, {"tt": 5.0, "hbt_wcs": 3.0, "hbt_bcs": 6.0, "res_wcs": 4.7, "mos_ss": 5.2})
    (folder / "spec" / "loop" / "hbt_bcs" / "command.log").write_text(text)
    with pytest.raises(ValueError):
        families_report.read_runs(folder, families_report.read_corners(config))


def test_missing_corner_or_reference_fails(tmp_path):
    config, folder = make_runs(tmp_path, {"tt": 5.0, "hbt_wcs": 3.0, "res_wcs": 4.7, "mos_ss": 5.2})
    with pytest.raises(ValueError):
        families_report.read_runs(folder, families_report.read_corners(config))
    config.write_text(CONFIG.replace('name = "tt"', 'name = "typical"'))
    with pytest.raises(ValueError):
        families_report.read_corners(config)
    config.write_text(CONFIG.replace('name = "tt"\nprocess = "tt"', 'name = "tt"\nprocess = "ss"'))
    with pytest.raises(ValueError):
        families_report.read_corners(config)


def test_main_fails_without_a_run(tmp_path):
    config = tmp_path / "families.toml"
    config.write_text(CONFIG)
    with pytest.raises(SystemExit) as stopped:
        families_report.main([str(config), str(tmp_path / "absent"), str(tmp_path / "families.md"), "commit abc1234"])
    assert stopped.value.code != 0
    assert not (tmp_path / "families.md").exists()
