import os

import pytest

import run_times

CONFIG = """
[[bench]]
name = "divide"
deck = "benches/divide.sp"
minutes = 20

[[bench]]
name = "band"
deck = "benches/band.sp"
"""


def make_run(folder, bench, point, start, end, ahead="."):
    run = folder / ahead / "spec" / bench / point
    run.mkdir(parents=True)
    (run / "run.log.cmd").write_text("ngspice")
    (run / "run.log").write_text("done")
    os.utime(run / "run.log.cmd", (start, start))
    os.utime(run / "run.log", (end, end))


def test_wall_time_from_first_to_last_file(tmp_path):
    make_run(tmp_path, "divide", "typical", 1000, 1090)
    make_run(tmp_path, "band", "slow_hot", 2000, 2240)
    make_run(tmp_path, "trim", "fast_cold", 3000, 3300, ahead="faults/tune_bit_order/run")
    found = {(bench, point): (seconds, fault) for bench, point, seconds, fault in run_times.runs(tmp_path)}
    assert found == {("divide", "typical"): (90, False), ("band", "slow_hot"): (240, False),
                     ("trim", "tune_bit_order/fast_cold"): (300, True)}


def test_bench_minutes_with_the_default(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text(CONFIG)
    assert run_times.bench_minutes(config) == {"divide": 20.0, "band": 30.0}
    config.write_text("[[bench]\nname=")
    with pytest.raises(run_times.BadInput):
        run_times.bench_minutes(config)


@pytest.mark.parametrize("order", [0, 1])
def test_a_run_over_a_third_is_named_whichever_bench_comes_first(order):
    runs = [(("divide", "typical"), 7.0 * 60), (("band", "typical"), 9.0 * 60)]
    found = dict(runs[::-1] if order else runs)
    text = run_times.table(found, {"divide": 20.0, "band": 30.0}, "a run")
    # 7 minutes is over a third of divide's 20, 9 is under a third of band's 30
    assert "Over a third of their bench's minutes: divide." in text
    assert "The longest is band typical, 9.0 minutes." in text
    assert "| divide | 1 | 7.0 | 0.0 | 7.0 | 6.7 |" in text


def test_every_run_under_a_third():
    text = run_times.table({("divide", "typical"): 60.0, ("divide", "slow_cold"): 300.0}, {"divide": 20.0}, "a run")
    assert "Every run takes less than a third" in text
    assert "| divide | 2 | 6.0 | 0.0 | 5.0 | 6.7 |" in text


def test_earlier_totals_stand_beside_the_new(tmp_path):
    earlier = tmp_path / "old.md"
    earlier.write_text("# Bench run times\n\n| Bench | Run | Minutes |\n|---|---|---|\n| divide | typical | 1.6 |\n"
                       "| divide | slow_cold | 5.0 |\n| band | typical | 3.6 |\n| divide | slip/typical | 2.0 |\n")
    before = run_times.earlier_totals(earlier)
    assert before == pytest.approx({"divide": 6.6, "band": 3.6})
    found = {("divide", "typical"): 60.0, ("divide", "slip/typical"): 120.0}
    text = run_times.table(found, {"divide": 20.0}, "a run", before, "old run", faults={("divide", "slip/typical")})
    assert "| divide | 2 | 6.6 | 1.0 | 2.0 | 2.0 | 6.7 |" in text
    assert "take 1 CPU-minutes for the specification's rows and 2 for the faults, against 10" in text


def test_garbled_missing_or_empty_earlier_table_fails(tmp_path):
    with pytest.raises(run_times.BadInput):
        run_times.earlier_totals(tmp_path / "absent.md")
    garbled = tmp_path / "garbled.md"
    garbled.write_text("| divide | typical | 1.6x |\n")
    with pytest.raises(run_times.BadInput):
        run_times.earlier_totals(garbled)
    empty = tmp_path / "empty.md"
    empty.write_text("# Bench run times\n")
    with pytest.raises(run_times.BadInput):
        run_times.earlier_totals(empty)


def test_bench_without_minutes_fails():
    with pytest.raises(run_times.BadInput):
        run_times.table({("stability", "typical"): 60.0}, {"divide": 20.0}, "a run")


def test_text_after_the_marker_is_kept(tmp_path):
    make_run(tmp_path / "run", "divide", "typical", 1000, 1090)
    config = tmp_path / "c.toml"
    config.write_text(CONFIG)
    out = tmp_path / "times.md"
    out.write_text("old table\n" + run_times.END_MARKER + "\n## Levers\nkept text\n")
    run_times.main([str(tmp_path / "run"), "a run", str(out), "--config", str(config)])
    text = out.read_text()
    assert "old table" not in text and text.endswith(run_times.END_MARKER + "\n## Levers\nkept text\n")
    assert "| divide | typical | 1.5 |" in text


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        run_times.main([str(tmp_path), "run", str(tmp_path / "out.md")])
