"""Tests of the finger merger on small netlists written here."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_fingers.py"

EXTRACTED = """\
* cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=4 as=1.5 ps=12 w=5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=8
+ as=1 ps=8 w=5 l=0.15
X3 d g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=10 l=0.15
X4 d vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 d g vss sky130_fd_pr__res_high_po_5p73 l=5.5
Cw0 d vss 1.5e-15
Cw1 g s 2e-16
.ends cell
"""


def run(tmp_path, text):
    source = tmp_path / "extracted.spice"
    target = tmp_path / "merged.spice"
    source.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def devices(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def test_fingers_on_the_same_nets_join(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    mos = [words for words in devices(target) if "fet" in words[5]]
    assert len(mos) == 2
    joined = parameters(mos[0])
    assert joined["m"] == "3" and joined["w"] == "5"
    # X1 is drawn the other way round, so its drain area counts as source area
    assert float(joined["ad"]) == pytest.approx((1.45 + 1.5 + 1) / 3)
    assert float(joined["as"]) == pytest.approx((2.9 + 0.5 + 1) / 3)
    assert float(joined["ps"]) == pytest.approx((20.58 + 4 + 8) / 3)


def test_other_widths_and_devices_stay_apart(tmp_path):
    result, target = run(tmp_path, EXTRACTED)
    assert result.returncode == 0, result.stderr
    mos = [parameters(words) for words in devices(target) if "fet" in words[5]]
    assert [entry["w"] for entry in mos] == ["5", "10"]
    assert mos[1]["m"] == "1"
    text = target.read_text()
    assert "X4 d vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text
    assert "X5 d g vss sky130_fd_pr__res_high_po_5p73 l=5.5" in text
    assert "Cw0 d vss 1.5e-15" in text and "Cw1 g s 2e-16" in text
    assert text.rstrip().endswith(".ends cell")


def test_multiplier_of_an_extracted_device_counts(tmp_path):
    text = EXTRACTED.replace("w=10 l=0.15", "w=10 l=0.15 m=4")
    text = text.replace("X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=5",
                        "X0 d g s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10")
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    counts = {parameters(words)["w"]: parameters(words)["m"] for words in devices(target)
              if "fet" in words[5]}
    assert counts == {"10": "5", "5": "2"}


def test_spice_suffixes_are_read(tmp_path):
    text = EXTRACTED.replace("ps=20.58 w=5", "ps=20.58m w=5").replace("ad=1 pd=8\n", "ad=1k pd=8\n")
    result, target = run(tmp_path, text)
    assert result.returncode == 0, result.stderr
    joined = parameters(devices(target)[0])
    assert float(joined["ps"]) == pytest.approx((20.58e-3 + 4 + 8) / 3)
    assert float(joined["ad"]) == pytest.approx((1.45 + 1.5 + 1e3) / 3)


def test_missing_subckt_fails(tmp_path):
    result, _ = run(tmp_path, "* nothing here\n")
    assert result.returncode != 0


def test_mosfet_without_width_fails(tmp_path):
    result, _ = run(tmp_path, EXTRACTED.replace(" w=10 l=0.15", " l=0.15"))
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0


SWITCHES = """\
* R_F bank switches, extracted by Magic: one row of unit fingers on shared stripes
.subckt bank leg0 leg3 gate t_n0 t_n3 vss
X0 gate t_n3 leg3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 leg3 t_n3 gate vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 gate t_n3 leg3 vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X3 leg0 t_n0 gate vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X4 leg0 vss leg0 vss sky130_fd_pr__nfet_01v8_lvt ad=0.62 pd=4.62 as=1.28 ps=9.28 w=2 l=0.15
X5 gate vss gate vss sky130_fd_pr__nfet_01v8_lvt ad=0.33 pd=2.33 as=5.9 ps=41.9 w=2 l=0.15
.ends bank
"""


def test_switch_fingers_of_each_leg_join_and_dummies_stay(tmp_path):
    result, target = run(tmp_path, SWITCHES)
    assert result.returncode == 0, result.stderr
    mos = devices(target)
    by_gate = {(words[1], words[2], words[3]): parameters(words)["m"] for words in mos}
    # fingers of one switch, drawn either way round, become one instance
    assert by_gate[("gate", "t_n3", "leg3")] == "3"
    assert by_gate[("gate", "t_n0", "leg0")] == "1"
    # the end dummies, drain and source on one net, keep their own lines
    assert by_gate[("leg0", "vss", "leg0")] == "1"
    assert by_gate[("gate", "vss", "gate")] == "1"
    assert len(mos) == 4
