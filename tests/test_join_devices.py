# Finger joining of the extracted macro

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

from join_devices import NetlistError, join  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b c gnd
X0 a b c gnd sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 c b a gnd sg13_lv_nmos ad=0.5p pd=3.0u as=0.4p ps=2.0u w=1u l=0.13u pre_layout=0
X2 a c c gnd sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X3 a b c gnd sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=2u l=0.13u pre_layout=0
C0 a gnd 1.5f
.ends
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(token.split("=") for token in fields[6:]))
    return found


def test_parallel_fingers_join():
    text, fingers, count = join(NETLIST, "cell")
    assert (fingers, count) == (4, 3)
    nets, params = devices(text)["X0"]
    assert nets == ["a", "b", "c", "gnd", "sg13_lv_nmos"]
    assert params["w"] == "1u"
    assert params["m"] == "2"

    # The reversed finger's source area counts as drain area
    assert float(params["ad"]) == pytest.approx((0.2e-12 + 0.4e-12) / 2)
    assert float(params["as"]) == pytest.approx((0.3e-12 + 0.5e-12) / 2)
    assert float(params["pd"]) == pytest.approx((1.4e-6 + 2.0e-6) / 2)


def test_other_gate_or_width_stays_apart():
    text, _, _ = join(NETLIST, "cell")
    found = devices(text)
    assert found["X2"][1]["m"] == "1"
    assert found["X3"][1]["w"] == "2u"
    assert "X1" not in found


def test_capacitors_kept():
    text, _, _ = join(NETLIST, "cell")
    assert "C0 a gnd 1.5f" in text


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        join(NETLIST, "other")


def test_garbled_value_fails():
    with pytest.raises(NetlistError):
        join(NETLIST.replace("ad=0.5p", "ad=0.5q"), "cell")


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "join_devices.py"), "cell",
                          str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
