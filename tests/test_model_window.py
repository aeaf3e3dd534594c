import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_window as window  # noqa: E402

PARAMETERS = {"a1": 8.0, "vos_pre": 0.0, "gm2": 25e-6, "vos_gm": 0.0, "c": 3e-12, "tau": 24e-6,
              "cp": 37e-15, "vos_latch": 0.0, "en": 20e-9}


def share(level, middle, sigma):
    return 0.5 + 0.5 * math.erf((level - middle) / (sigma * math.sqrt(2)))


def sweeps(low, high, sigma, levels=41, step=1.0):
    """Model output for TRIP_LOW falling through low and TRIP rising through high, in uV."""
    lines = [window.HEADER]
    for centre in (-200.0, 200.0):
        for k in range(levels):
            level = centre + (k - (levels - 1) // 2) * step
            trip = share(level, high, sigma) if centre > 0 else 0.0
            trip_low = 1 - share(level, low, sigma) if centre < 0 else 0.0
            lines.append(f"window {level:.4f},{trip:.4f},{trip_low:.4f}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("low, high", [(-197.0, 204.0), (-204.0, 197.0)])
def test_edges_known_answer_in_both_orders(low, high):
    (trip, trip_sigma), (trip_low, low_sigma) = window.edges(window.parse_window(sweeps(low, high, 5.0), 41), 41)
    assert trip == pytest.approx(high, abs=0.1)
    assert trip_low == pytest.approx(low, abs=0.1)
    assert trip_sigma == pytest.approx(5.0, rel=0.05)
    assert low_sigma == pytest.approx(5.0, rel=0.05)


def test_swapped_outputs_fail():
    text = sweeps(-200.0, 200.0, 5.0)
    swapped = [window.HEADER] + [f"window {x},{z},{y}" for x, y, z in
                                 (line[7:].split(",") for line in text.splitlines()[1:])]
    with pytest.raises(window.TransferError):
        window.edges(window.parse_window("\n".join(swapped), 41), 41)


def test_garbled_or_short_output_fails():
    text = sweeps(-200.0, 200.0, 5.0)
    with pytest.raises(window.TransferError):
        window.parse_window(text, 40)
    with pytest.raises(window.TransferError):
        window.parse_window(text.replace(window.HEADER + "\n", ""), 41)
    with pytest.raises(window.TransferError):
        window.parse_window(text.replace("window 200.0000,0.5000,0.0000", "window 200.0000;0.5000,0.0000"), 41)
    with pytest.raises(window.TransferError):
        window.parse_window(text.replace("window 200.0000,0.5000,0.0000", "window 200.0000,1.5000,0.0000"), 41)


def test_model_window_edges_follow_the_codes(tmp_path, capsys):
    """On the model itself: each output's middle sits at its code times 10 uV, its width at en / sqrt(2 x 4.375 us)."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is missing")
    binary = tmp_path / "model_trip.vvp"
    sources = [ROOT / "model/erdoc_model.sv", ROOT / "rtl/erdoc_seq.sv", ROOT / "model/tb_model_trip.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    plusargs = tmp_path / "model.plusargs"
    plusargs.write_text("".join(f"+{name}={value:.9e}\n" for name, value in PARAMETERS.items()))
    out = tmp_path / "window.csv"
    assert window.main(["--vvp", str(binary), "--plusargs", str(plusargs), "--out", str(out), "--high-code", "30",
                        "--low-code", "-10", "--periods", "300", "--levels", "11", "--step", "4e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = 20e-9 / math.sqrt(2 * 14 * 312.5e-9) * 1e6
    assert float(printed["trip_half_uv"]) == pytest.approx(300, abs=3)
    assert float(printed["trip_low_half_uv"]) == pytest.approx(-100, abs=3)
    assert float(printed["trip_sigma_uv"]) == pytest.approx(expected, rel=0.3)
    assert float(printed["trip_low_sigma_uv"]) == pytest.approx(expected, rel=0.3)
    assert len(out.read_text().splitlines()) == 23
    assert window.main(["--vvp", str(binary), "--plusargs", str(plusargs), "--out", str(out), "--high-code", "-10",
                        "--low-code", "30"]) == 1
