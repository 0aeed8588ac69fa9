import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "gen_array.py"

WORDS = ["0001", "8000"] + ["0000"] * 14


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def test_words_set_each_row():
    result = run("states", "--prefix", "xa", "--words", ",".join(WORDS))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert ".ic v(xa.xr0c0_q)={vdd}" in lines
    assert ".ic v(xa.xr0c15_qb)={vdd}" in lines
    assert ".ic v(xa.xr1c15_q)={vdd}" in lines
    assert ".ic v(xa.xr1c0_qb)={vdd}" in lines
    assert ".nodeset v(xa.xr1c15_qb)={vsl_start}" in lines
    assert sum(line.startswith(".ic") for line in lines) == 256
    assert ".csparam preset_word0=1" in lines
    assert ".csparam preset_word1=32768" in lines


def test_pattern_files_carry_no_words():
    result = run("states", "--pattern", "checkerboard")
    assert result.returncode == 0
    assert "csparam" not in result.stdout


@pytest.mark.parametrize("words", [
    ",".join(WORDS[:15]),
    ",".join(WORDS + ["0000"]),
    ",".join(["00x1"] + WORDS[1:]),
    ",".join(["10000"] + WORDS[1:]),
    ",".join(["-1"] + WORDS[1:]),
    "",
])
def test_bad_words_fail(words):
    result = run("states", "--words", words)
    assert result.returncode != 0
    assert result.stdout == ""
