import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_run(folder, bench, run, lines):
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{line}\n" for line in lines))


def test_summary_takes_the_least_negative_in_either_order():
    assert plots.summary([-70.0, -52.0, -61.0]) == (-61.0, -52.0)
    assert plots.summary([-52.0, -70.0, -61.0]) == (-61.0, -52.0)
    assert plots.summary([-40.0, -50.0]) == (-45.0, -40.0)


def test_least_bandwidth_in_either_order():
    assert plots.least_bandwidth({"tt": 235.0, "ss_hot": 162.0, "ff_cold": 322.0}) == "ss_hot"
    assert plots.least_bandwidth({"ss_hot": 322.0, "tt": 162.0}) == "tt"


def test_rejection_reads_nominal_and_samples(tmp_path):
    write_run(tmp_path, "ds_psrr", "tt", ["psrr_100k_db = -102.0", "psrr_9m9_db = -77.9", "psrr_db = -77.9"])
    write_run(tmp_path, "ds_psrr", "tt_sample_1", ["psrr_100k_db = -60.1", "psrr_9m9_db = -70.0", "psrr_db = -60.1"])
    write_run(tmp_path, "ds_psrr", "tt_sample_2", ["psrr_100k_db = -93.0", "psrr_9m9_db = -58.5", "psrr_db = -58.5"])
    table = plots.rejection(tmp_path, "ds_psrr", "psrr")
    assert table["psrr_100k_db"] == (-102.0, [-93.0, -60.1])
    assert table["psrr_db"] == (-77.9, [-60.1, -58.5])
    assert plots.summary(table["psrr_9m9_db"][1]) == (pytest.approx(-64.25), -58.5)


def test_rejection_fails_on_missing_or_garbled_runs(tmp_path):
    with pytest.raises(SystemExit):
        plots.rejection(tmp_path, "ds_psrr", "psrr")
    write_run(tmp_path, "ds_psrr", "tt", ["psrr_100k_db = -102.0", "psrr_db = -102.0"])
    with pytest.raises(SystemExit):
        plots.rejection(tmp_path, "ds_psrr", "psrr")
    write_run(tmp_path, "ds_psrr", "tt_sample_1", ["psrr_db = -60.0"])
    with pytest.raises(SystemExit):
        plots.rejection(tmp_path, "ds_psrr", "psrr")
    write_run(tmp_path, "ds_cmrr", "tt", ["cmrr_100k_db = oops"])
    with pytest.raises(SystemExit):
        plots.figures(tmp_path / "spec" / "ds_cmrr" / "tt" / "post.log")


def test_tone_labels():
    assert plots.tone_label("psrr_100k_db") == "PSRR 100 kHz"
    assert plots.tone_label("cmrr_9m9_db") == "CMRR 9.9 MHz"
