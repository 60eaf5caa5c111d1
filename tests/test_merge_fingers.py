"""Known-answer tests for merging the parallel fingers of the extracted pumps."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            params = dict(item.split("=") for item in fields[6:])
            found[tuple(fields[1:6])] = {key: value for key, value in params.items()}
    return found


def test_three_fingers_become_one_device_of_summed_width():
    text, count = merge_fingers.merge((CASES / "merge_fingers_pump.spice").read_text())
    found = devices(text)
    assert count == 2
    pmos = found[("u1c", "pcas", "u1s", "vdd", "sg13_lv_pmos")]
    assert float(pmos["w"]) == pytest.approx(12e-6)
    assert pmos["ng"] == "3"
    assert pmos["l"] == "0.5u"


def test_a_reversed_finger_adds_its_source_area_to_the_drain():
    text, _ = merge_fingers.merge((CASES / "merge_fingers_pump.spice").read_text())
    pmos = devices(text)[("u1c", "pcas", "u1s", "vdd", "sg13_lv_pmos")]
    assert float(pmos["ad"]) == pytest.approx((0.76 + 0.76 + 0.76) * 1e-12)
    assert float(pmos["as"]) == pytest.approx((1.36 + 0.5 + 0.76) * 1e-12)
    assert float(pmos["pd"]) == pytest.approx((4.38 + 4.38 + 4.38) * 1e-6)
    assert float(pmos["ps"]) == pytest.approx((8.68 + 3.0 + 4.38) * 1e-6)


def test_lone_device_and_capacitors_are_kept():
    text, _ = merge_fingers.merge((CASES / "merge_fingers_pump.spice").read_text())
    nmos = devices(text)[("vc", "dn", "d1c", "vss", "sg13_lv_nmos")]
    assert float(nmos["w"]) == pytest.approx(0.8e-6)
    assert nmos["ng"] == "1"
    assert "Cw0 u1c vdd 1.5e-15" in text
    assert "Cw1 vc dump1 15f" in text


def test_a_garbled_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge((CASES / "merge_fingers_garbled.spice").read_text())


def test_a_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")], capture_output=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
