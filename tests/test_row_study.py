import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "row_study.py"
sys.path.insert(0, str(ROOT / "scripts"))

import row_study  # noqa: E402


def asleep(jbl1, pg1):
    # node at 1 junction 3, both bitlines' junctions 5 of which jbl1 on the line of the node at 1
    return {"jq": 3.0, "jbl": 5.0, "jbl1": jbl1, "pg1": pg1}


@pytest.mark.parametrize("jbl1, pg1, expected", [(2.0, 7.0, 13.0), (7.0, 2.0, 8.0)])
def test_floor_takes_the_larger_of_junction_and_access(jbl1, pg1, expected):
    # 3 + max(jbl1, pg1) + (5 - jbl1): the access current from the node at 1 feeds its bitline's junction
    assert row_study.floor(asleep(jbl1, pg1)) == pytest.approx(expected)


def test_floor_ignores_access_current_into_the_node():
    # at a bitline above the node at 1 the access device carries current the other way
    assert row_study.floor(asleep(2.5, -1.0)) == pytest.approx(8.0)


@pytest.mark.parametrize("level, line", [("vdd", "vhold hold 0 1.62"), ("vss", "vhold hold 0 0"),
                                         ("line", "ehold hold 0 sl 0 1")])
def test_held_levels(level, line):
    assert row_study.holder(level, 1.62)[0] == line


def test_floating_pair_has_no_holder_and_no_probe_to_a_source():
    text = row_study.deck("tt", 85, 0.65, (1.6, 0.18, 5), 0.42, 16, "lib", state="asleep", level="float")
    assert "vhold" not in text and "rbl blf 0 1e18" in text


def test_awake_is_always_at_vdd():
    text = row_study.deck("ss", 85, 0.65, (1.6, 0.18, 5), 0.42, 16, "lib", state="awake", level="vss")
    assert "vhold hold 0 1.62" in text and "vswon swon 0 1.62" in text


def test_unknown_level_fails():
    with pytest.raises(ValueError):
        row_study.holder("half", 1.8)
    result = subprocess.run([sys.executable, str(SCRIPT), "--bitline", "half"], capture_output=True, text=True)
    assert result.returncode == 2
