import numpy as np
import pytest

from anitrak_measure import MeasureError, feedthrough
from anitrak_measure.__main__ import main

VDD = 1.8


def record(levels_db=(-74.0, -58.0), frequencies=(4.84375e6, 9.84375e6), droop=2e3):
    """Two long holds, each with a full-scale tone at the input and a small copy of it, shifted in phase,
    at the output, over a held value that droops."""
    t = np.arange(0, 2.6e-6, 0.1e-9)
    freeze = np.zeros_like(t)
    vin = np.zeros_like(t)
    out = np.full_like(t, 0.31)
    for (start, end), level, frequency in zip(((0.28e-6, 1.33e-6), (1.53e-6, 2.6e-6)), levels_db, frequencies):
        inside = (t >= start) & (t < end)
        freeze[inside] = VDD
        phase = 2 * np.pi * frequency * (t[inside] - start)
        vin[inside] = 0.5 * np.sin(phase)
        out[inside] += 0.5 * 10 ** (level / 20) * np.sin(phase + 1.1) - droop * (t[inside] - start) * 1e-3
    return t, freeze, vin, out


def test_known_levels_in_order():
    t, freeze, vin, out = record()
    figures = feedthrough.feedthrough(t, freeze, vin, out, VDD, (4.84375e6, 9.84375e6))
    assert figures == pytest.approx([-74.0, -58.0], abs=0.05)


def test_levels_swapped():
    t, freeze, vin, out = record(levels_db=(-58.0, -74.0))
    figures = feedthrough.feedthrough(t, freeze, vin, out, VDD, (4.84375e6, 9.84375e6))
    assert figures == pytest.approx([-58.0, -74.0], abs=0.05)


def test_factor_of_two_shows():
    t, freeze, vin, out = record(levels_db=(-80.0, -80.0 + 20 * np.log10(2)))
    first, second = feedthrough.feedthrough(t, freeze, vin, out, VDD, (4.84375e6, 9.84375e6))
    assert second - first == pytest.approx(6.02, abs=0.05)


def test_droop_does_not_read_as_tone():
    t, freeze, vin, out = record(levels_db=(-200.0, -200.0), droop=5e3)
    assert max(feedthrough.feedthrough(t, freeze, vin, out, VDD, (4.84375e6, 9.84375e6))) < -90


def test_wrong_count_of_holds_fails():
    t, freeze, vin, out = record()
    with pytest.raises(MeasureError):
        feedthrough.feedthrough(t, freeze, vin, out, VDD, (4.84375e6,))


def test_no_tone_fails():
    t, freeze, vin, out = record()
    with pytest.raises(MeasureError):
        feedthrough.feedthrough(t, freeze, np.zeros_like(vin), out, VDD, (4.84375e6, 9.84375e6))


def test_command_prints_worst(tmp_path, capsys):
    t, freeze, vin, out = record()
    path = tmp_path / "feedthrough.txt"
    np.savetxt(path, np.column_stack([t, freeze, t, vin, t, out]))
    assert main(["--vdd", str(VDD), "feedthrough", str(path), "--frequencies", "4.84375e6", "9.84375e6"]) == 0
    printed = capsys.readouterr().out
    assert "feedthrough_4m84_db = -74.0" in printed
    assert "feedthrough_9m84_db = -58.0" in printed
    assert "feedthrough_db = -58.0" in printed


def test_command_missing_or_garbled_file(tmp_path):
    assert main(["--vdd", str(VDD), "feedthrough", str(tmp_path / "none.txt"), "--frequencies", "4.84375e6"]) == 2
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nnot numbers\n")
    assert main(["--vdd", str(VDD), "feedthrough", str(garbled), "--frequencies", "4.84375e6"]) == 2
