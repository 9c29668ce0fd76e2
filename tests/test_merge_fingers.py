# ------------------------------------------------------------------------------
# test_merge_fingers.py    parallel fingers of an extracted netlist
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "netlists" / "fingers.spice"

sys.path.insert(0, str(ROOT / "layout"))
from merge_fingers import NetlistError, merge  # noqa: E402


def devices(text):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            parameters = dict(field.split("=") for field in fields[6:])
            found.append((tuple(fields[1:6]), parameters))
    return found


def test_fingers_in_either_orientation_become_one_device():
    text, fingers, count = merge(CASE.read_text(), "amp")
    assert (fingers, count) == (7, 4)
    pair = dict(devices(text))[("out", "in", "tail", "vss", "sg13_lv_nmos")]
    assert pair["m"] == "3"
    assert pair["w"] == "2u" and pair["l"] == "1u"
    # X1 is drawn with drain and source swapped, so its junctions swap too
    assert float(pair["ad"]) == pytest.approx((0.68 + 0.38 + 0.38) / 3 * 1e-12)
    assert float(pair["as"]) == pytest.approx((0.38 + 0.38 + 0.68) / 3 * 1e-12)
    assert float(pair["pd"]) == pytest.approx((4.68 + 2.38 + 2.38) / 3 * 1e-6)


def test_unequal_widths_stay_apart():
    found = devices(merge(CASE.read_text(), "amp")[0])
    widths = sorted(p["w"] for key, p in found if key[1] == "bias")
    assert widths == ["2u", "3u"]


def test_shorted_dummy_is_dropped_and_other_lines_pass():
    text = merge(CASE.read_text(), "amp")[0]
    assert not any(key[:4] == ("vss",) * 4 for key, _ in devices(text))
    for line in ("X7 nz out cap_cmim l=10u w=10u", "Cw0 out vss 1.5e-15",
                 "Cw1 tail vss 2.5e-16", ".ends amp"):
        assert line in text.splitlines()


def test_multiplied_device_is_refused():
    text = CASE.read_text().replace("w=2u l=1u pre_layout=0\nX1", "w=2u l=1u m=2\nX1", 1)
    with pytest.raises(NetlistError, match="already multiplied"):
        merge(text, "amp")


def test_garbled_size_is_refused():
    text = CASE.read_text().replace("w=3u", "w=3q", 1)
    with pytest.raises(NetlistError, match="3q"):
        merge(text, "amp")


def test_missing_netlist_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no netlist" in done.stderr
