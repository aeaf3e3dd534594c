import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "core_nodes.sp"

# stand-in core: each gm output has a known capacitance, a 5 kohm switch to a 3 pF plate and a
# 10 Mohm output resistance, the same topology that the bench sees at 1 GHz
FIXTURE = """node capacitance fixture
.subckt toy_core plate_p plate_n
cgmp gmp 0 {p}f
rswitch_p gmp plate_p 5k
rout_p gmp 0 10meg
cgmn gmn 0 {n}f
rswitch_n gmn plate_n 5k
rout_n gmn 0 10meg
.ends
xcore capp capn toy_core
cplate_p capp 0 3p
cplate_n capn 0 3p
"""


def bench_control():
    """The probes and the .control block of the bench, unchanged."""
    text = BENCH.read_text()
    probes = [line for line in text.splitlines() if line.startswith("iprobe_")]
    control = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if len(probes) != 2 or not control:
        raise AssertionError("benches/core_nodes.sp lost its probes or its .control block")
    return "\n".join(probes) + "\n" + control.group(0) + ".end\n"


def run(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(?:\w+\.)?(cp_\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


@pytest.mark.parametrize("p, n", [(30.0, 45.0), (45.0, 30.0)])
def test_known_capacitances_in_both_orders(tmp_path, p, n):
    _, figures = run(tmp_path, FIXTURE.format(p=p, n=n) + bench_control())
    assert figures["cp_gmp_ff"] == pytest.approx(p, rel=0.03)
    assert figures["cp_gmn_ff"] == pytest.approx(n, rel=0.03)
    assert figures["cp_ff"] == pytest.approx(max(p, n), rel=0.03)
    assert figures["cp_mismatch_ff"] == pytest.approx(p - n, abs=0.5)


def test_missing_node_gives_no_figure(tmp_path):
    # a core without the gm output nets must not read as a capacitance
    deck = FIXTURE.format(p=30, n=30).replace("gmp", "other_p") + bench_control()
    result, figures = run(tmp_path, deck)
    assert "cp_ff" not in figures or "rror" in result.stdout + result.stderr
