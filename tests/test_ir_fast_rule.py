"""The sequencer's I_R filter bypass (ir_fast) in Icarus: on through BIAS and CAL, off once the loop is near lock,
off through a relock, and the directed test itself catching a rule that opens too early or reopens on a relock."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TEST = ROOT / "tests/logic/pll_ctrl_ir_fast_tb.sv"
RULE = "ir_fast <= state_next != OFF && state_next != LOCKED && !(state_next == LOCKING && (acquired || settled));"
FIGURE = re.compile(r"^ir_fast_(checks|errors) = (\d+)$", re.M)


def run(rtl, folder):
    binary = folder / "ir_fast.vvp"
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources, str(TEST)], check=True, capture_output=True,
                   text=True, timeout=120)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)
    figures = dict(FIGURE.findall(done.stdout))
    assert set(figures) == {"checks", "errors"}, done.stdout[-2000:]
    return int(figures["checks"]), int(figures["errors"]), done.stdout


def test_bypass_follows_the_sequence(tmp_path):
    checks, errors, log = run(ROOT / "rtl", tmp_path)
    assert errors == 0, log
    assert checks > 1000


@pytest.mark.parametrize("rule, message", [
    ("ir_fast <= state_next != OFF && state_next != LOCKED && state_next != LOCKING;",
     "bypass off in LOCKING without near"),
    ("ir_fast <= state_next != OFF && state_next != LOCKED && !(state_next == LOCKING && settled);",
     "bypass on during a relock"),
    ("ir_fast <= state_next != OFF && state_next != LOCKED;", "bypass opened 67 cycles after near rose"),
])
def test_a_wrong_rule_is_caught(tmp_path, rule, message):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    sequencer = rtl / "pll_seq.sv"
    text = sequencer.read_text()
    assert RULE in text
    sequencer.write_text(text.replace(RULE, rule))
    _, errors, log = run(rtl, tmp_path)
    assert errors > 0 and message in log
