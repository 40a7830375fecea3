"""Tests of the model's block runs: the model_only switch that its decks read."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
import convrun  # noqa: E402

DECKS = ["fe.sp", "fe_curv.sp", "noise.sp", "settle.sp", "offset.sp"]
# an operating point as ngspice writes it in ascii: a node, a branch, an internal node
OP_RAW = """Title: t
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(xc.vh)\tvoltage
\t1\ti(vdd)\tcurrent
\t2\tv(n.xc.xl5.nsg13_lv_nmos#gp)\tvoltage
Values:
 0\t6.0e-01
\t-1.0e-06
\t5.0e-01
"""


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    """A run's environment, with ngspice faked: it prints one figure and exits 0."""
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setattr(convrun, "spiceinit", lambda: "set num_threads=1\n")

    def fake_call(cmd, cwd, stdout, stderr):
        if Path(cwd).name == "op":
            (Path(cwd) / "op.raw").write_text(OP_RAW)
        stdout.write("x_uv = 1.5\n")
        return 0

    monkeypatch.setattr(convrun.subprocess, "call", fake_call)
    return tmp_path


@pytest.mark.parametrize("name", DECKS)
def test_a_model_run_sets_model_only_behind_the_runs_own_lines(run_dir, name):
    d, figs = blocks.run("blk", name, 27.0)
    init = (d / ".spiceinit").read_text().splitlines()
    assert init == ["set num_threads=1", "set model_only"]
    deck = (d / "run.sp").read_text()
    assert ".temp 27.0" in deck
    if name in blocks.NODESET_DECKS:
        ns = d / "nodeset.inc"
        assert ns.read_text() == ".nodeset v(xc.vh)=6.000000000000000e-01\n"
        assert (d / "op" / ".spiceinit").read_text().splitlines() == init
        deck = deck.replace(f".include {ns}\n", "")
    assert deck.endswith((ROOT / "benches" / name).read_text().split("\n", 1)[1])
    assert figs == {"x_uv": 1.5}


def test_a_bench_run_of_a_deck_has_no_switch(run_dir):
    d, _ = convrun.ngspice("conv", "title\n.end\n")
    assert "model_only" not in (d / ".spiceinit").read_text()


@pytest.mark.parametrize("name", DECKS)
def test_the_decks_control_blocks_close(name):
    """Every if, foreach and while in a deck's control section has its end."""
    text = (ROOT / "benches" / name).read_text()
    ctl = text[text.index(".control"):text.index(".endc")]
    depth = 0
    for ln in ctl.splitlines():
        word = ln.split()[0] if ln.split() else ""
        if word in ("if", "foreach", "while", "repeat", "dowhile"):
            depth += 1
        elif word == "end":
            depth -= 1
            assert depth >= 0, f"{name}: an end without its block"
    assert depth == 0, f"{name}: {depth} blocks left open"
    # the switch is only ever tested, never set, by a deck
    assert not re.search(r"^\s*set\s+model_only", ctl, re.M)
