import pytest

import datasheet_plots

LOG = "".join(f"# code {code} at 400 mVpp: {50 + code:.3f} to {90 + code:.3f} GHz\n" for code in range(16)) + \
    "# picked code at 78.0 GHz: least input 97.4 mVpp\n# picked code at 79.0 GHz: least input 94.8 mVpp\n" \
    "# picked code at 80.0 GHz: least input -1.0 mVpp\ncode = 8\n"


def test_reads_bands_and_the_picked_code():
    found, picked = datasheet_plots.bands(LOG)
    assert picked == 8
    assert found[0] == (50.0, 90.0)
    assert found[15] == (65.0, 105.0)


def test_least_input_leaves_out_frequencies_that_never_divide():
    assert datasheet_plots.least_input(LOG) == [(78.0, 97.4), (79.0, 94.8)]


def test_missing_or_garbled_logs_fail(tmp_path):
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.search_log(tmp_path, "typical")
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.bands(LOG.replace("# code 7 at", "# code seven at"))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.bands(LOG.replace("code = 8\n", ""))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.least_input("code = 8\n")
