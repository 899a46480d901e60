"""Tests of the finger merge: known totals, both orientations, and bad netlists."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from merge_fingers import NetlistError, merge, number  # noqa: E402

HEADER = ".subckt cell d g s vss\n"
FINGER = "X{n} {d} g {s} vss sky130_fd_pr__nfet_01v8 ad={ad} pd={pd} as={as_} ps={ps} w=5 l=0.15\n"


def finger(n, d, s, ad, as_, pd=1.0, ps=2.0):
    return FINGER.format(n=n, d=d, s=s, ad=ad, as_=as_, pd=pd, ps=ps)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def fields(device):
    return dict(field.split("=") for field in device if "=" in field)


def test_two_fingers_sharing_a_drain_sum_per_node():
    text = HEADER + finger(0, "d", "s", 0.7, 1.5, 3.0, 5.0) + finger(1, "s", "d", 1.4, 0.7, 7.0, 3.0) + ".ends\n"
    (device,) = devices(merge(text))
    assert device[1:5] == ["d", "g", "s", "vss"]
    values = fields(device)
    assert float(values["ad"]) == pytest.approx(0.7 + 0.7)
    assert float(values["as"]) == pytest.approx(1.5 + 1.4)
    assert float(values["pd"]) == pytest.approx(3.0 + 3.0)
    assert float(values["ps"]) == pytest.approx(5.0 + 7.0)
    assert values["w"] == "10" and values["nf"] == "2" and values["l"] == "0.15"


def test_the_first_finger_sets_the_orientation_in_either_order():
    forward = devices(merge(HEADER + finger(0, "d", "s", 1.0, 3.0) + finger(1, "s", "d", 2.0, 5.0)))[0]
    backward = devices(merge(HEADER + finger(0, "s", "d", 2.0, 5.0) + finger(1, "d", "s", 1.0, 3.0)))[0]
    assert forward[1] == "d" and backward[1] == "s"
    assert float(fields(forward)["ad"]) == pytest.approx(1.0 + 5.0)
    assert float(fields(backward)["ad"]) == pytest.approx(2.0 + 3.0)


def test_other_gates_and_other_nodes_stay_apart_and_passives_pass():
    text = (HEADER + finger(0, "d", "s", 1, 1) + finger(1, "d", "t", 1, 1)
            + finger(2, "d", "s", 1, 1).replace(" g ", " h ")
            + "X9 d s vss sky130_fd_pr__res_high_po_5p73 l=2.6\nC0 d s 1.5f\n.ends\n")
    result = merge(text)
    assert len(devices(result)) == 3
    assert "X9 d s vss sky130_fd_pr__res_high_po_5p73 l=2.6" in result
    assert "C0 d s 1.5f" in result


def test_scaled_numbers_and_continuation_lines():
    text = HEADER + "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.5k pd=2\n+ as=0.5 ps=3 w=5 l=0.15\n"
    values = fields(devices(merge(text))[0])
    assert float(values["ad"]) == pytest.approx(1500.0)
    assert number("2meg") == pytest.approx(2e6) and number("5u") == pytest.approx(5e-6)


@pytest.mark.parametrize("line", [
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.15\n",
    "X0 d g s sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n",
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=5 l=0.15\n",
    "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15 M=4\n",
])
def test_garbled_or_merged_lines_fail(line):
    with pytest.raises(NetlistError):
        merge(HEADER + line)


def test_command_fails_on_a_file_without_a_subcircuit(tmp_path):
    (tmp_path / "in.spice").write_text("* nothing here\n")
    script = Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path / "in.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no subcircuit" in result.stderr
    assert not (tmp_path / "out.spice").exists()
