"""The model's switch follows the clock by its aperture delay, the same in Icarus and Verilator."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [str(ROOT / "model/anitrak_model.sv"), str(ROOT / "tests/cases/model_edges_tb.sv")]
# the default aperture of 0.967 ns lands on the model's next 20 ps step
EXPECTED = [("0", 150.98), ("1", 175.98), ("0", 200.98)]


def switch_times(output):
    """Switch changes after time zero, where Verilator reports the initial value as a change."""
    found = [(state, float(time)) for state, time in re.findall(r"switch (\d) at ([\d.]+)", output)]
    return [(state, time) for state, time in found if time > 0]


def test_model_switches_one_aperture_after_each_edge_in_icarus(tmp_path):
    iverilog = shutil.which("iverilog", path="/usr/local/bin") or pytest.fail("no Icarus 13 in /usr/local/bin")
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "edges.vvp"), *SOURCES], check=True)
    run = subprocess.run(["vvp", "-n", str(tmp_path / "edges.vvp")], capture_output=True, text=True, check=True)
    assert switch_times(run.stdout) == EXPECTED


def test_model_switches_one_aperture_after_each_edge_in_verilator(tmp_path):
    verilator = shutil.which("verilator", path="/usr/local/bin") or pytest.fail("no Verilator in /usr/local/bin")
    subprocess.run([verilator, "--binary", "--timing", "-Wno-fatal", "-j", "2", "--top-module", "model_edges_tb",
                    "--Mdir", str(tmp_path / "obj"), "-o", "edges", *SOURCES],
                   check=True, capture_output=True)
    run = subprocess.run([str(tmp_path / "obj" / "edges")], capture_output=True, text=True, check=True)
    assert switch_times(run.stdout) == EXPECTED
