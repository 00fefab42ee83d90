import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import block_area  # noqa: E402

CASE = ROOT / "tests" / "cases" / "block_area" / "blocks.spice"


def test_known_areas_with_children():
    found = block_area.area("dac_msb_array", block_area.read_subcircuits([CASE]))
    assert found["gate"] == pytest.approx(2 * (2 * 0.5 + 4 * 1))
    assert found["capacitor"] == pytest.approx(50)
    assert found["resistor"] == pytest.approx(0.35 * 20)
    assert found["devices"] == 6


def test_leaf_alone():
    found = block_area.area("leaf", block_area.read_subcircuits([CASE]))
    assert found["gate"] == pytest.approx(5)
    assert found["devices"] == 2


@pytest.mark.parametrize("change, message", [
    (("w=2 l=0.5", "l=0.5"), "has no w"),
    (("w=4 l=1", "w=4x l=1"), "not a number"),
    (("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__diode_pw2nd_05v5"), "unknown device"),
    (("X2 A B S leaf", "X2 A B S missing"), "no subcircuit"),
])
def test_broken_netlists_fail(tmp_path, change, message):
    broken = tmp_path / "blocks.spice"
    broken.write_text(CASE.read_text().replace(*change))
    with pytest.raises(block_area.AreaError, match=message):
        block_area.area("dac_msb_array", block_area.read_subcircuits([broken]))


def test_the_kit_blocks_all_read():
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "block_area.py")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [row[0] for row in rows] == block_area.BLOCKS
    assert all(float(row[2]) > 0 for row in rows)


def test_an_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "block_area.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no SPICE files" in result.stderr
