import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_transfer as transfer  # noqa: E402

PARAMETERS = {"a1": 8.0, "vos_pre": 0.0, "gm2": 25e-6, "vos_gm": 0.0, "c": 3e-12, "tau": 24e-6,
              "cp": 37e-15, "vos_latch": 0.0, "en": 20e-9}


def curve(middle, sigma, levels=41, step=1.0):
    start = middle - (levels - 1) / 2 * step
    points = [(start + k * step, 0.5 + 0.5 * math.erf((start + k * step - middle) / (sigma * math.sqrt(2))))
              for k in range(levels)]
    return "transfer input_uv,fraction_high\n" + "".join(f"transfer {x:.4f},{y:.4f}\n" for x, y in points)


def test_width_known_answer():
    points = transfer.parse_transfer(curve(2.0, 5.0), 41)
    middle, sigma = transfer.width(points)
    assert middle == pytest.approx(2.0, abs=0.1)
    assert sigma == pytest.approx(5.0, rel=0.05)


def test_width_known_answer_negative_trip():
    middle, sigma = transfer.width(transfer.parse_transfer(curve(-7.5, 2.5, step=0.5), 41))
    assert middle == pytest.approx(-7.5, abs=0.1)
    assert sigma == pytest.approx(2.5, rel=0.05)


def test_falling_curve_fails():
    points = [(x, 1 - y) for x, y in transfer.parse_transfer(curve(0.0, 5.0), 41)]
    with pytest.raises(transfer.TransferError):
        transfer.width(points)


def test_curve_too_narrow_a_span_fails():
    with pytest.raises(transfer.TransferError):
        transfer.width(transfer.parse_transfer(curve(0.0, 50.0), 41))


def test_garbled_or_short_output_fails():
    text = curve(0.0, 5.0)
    with pytest.raises(transfer.TransferError):
        transfer.parse_transfer(text, 42)
    with pytest.raises(transfer.TransferError):
        transfer.parse_transfer(text.replace("transfer 0.0000,0.5000", "transfer 0.0000;0.5000"), 41)
    with pytest.raises(transfer.TransferError):
        transfer.parse_transfer(text.replace("transfer input_uv,fraction_high\n", ""), 41)
    with pytest.raises(transfer.TransferError):
        transfer.parse_transfer(text.replace("transfer 0.0000,0.5000", "transfer 0.0000,1.5000"), 41)


def test_plusargs_read_and_checked(tmp_path):
    good = tmp_path / "model.plusargs"
    good.write_text("".join(f"+{name}={value:.9e}\n" for name, value in PARAMETERS.items()))
    assert "+a1=8.000000000e+00" in transfer.read_plusargs(good)
    with pytest.raises(transfer.TransferError):
        transfer.read_plusargs(tmp_path / "absent.plusargs")
    short = tmp_path / "short.plusargs"
    short.write_text("+a1=8\n")
    with pytest.raises(transfer.TransferError):
        transfer.read_plusargs(short)
    garbled = tmp_path / "garbled.plusargs"
    garbled.write_text(good.read_text().replace("+gm2=", "gm2 "))
    with pytest.raises(transfer.TransferError):
        transfer.read_plusargs(garbled)
    nan = tmp_path / "nan.plusargs"
    nan.write_text(good.read_text().replace("+en=2.000000000e-08", "+en=nan"))
    with pytest.raises(transfer.TransferError):
        transfer.read_plusargs(nan)


def test_model_width_follows_its_noise(tmp_path, capsys):
    """On the model itself: the width is the per-window sigma en / sqrt(2 x 4.375 us) and the middle the trip point."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is missing")
    binary = tmp_path / "model_trip.vvp"
    sources = [ROOT / "model/erdoc_model.sv", ROOT / "rtl/erdoc_seq.sv", ROOT / "model/tb_model_trip.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    plusargs = tmp_path / "model.plusargs"
    plusargs.write_text("".join(f"+{name}={value:.9e}\n" for name, value in (PARAMETERS | {"vos_latch": 5e-3}).items()))
    out = tmp_path / "transfer.csv"
    assert transfer.main(["--vvp", str(binary), "--plusargs", str(plusargs), "--out", str(out),
                          "--windows", "300", "--levels", "11", "--step", "4e-6"]) == 0
    points = [tuple(map(float, line.split(","))) for line in out.read_text().splitlines()[1:]]
    middle, sigma = transfer.width(points)
    expected = 20e-9 / math.sqrt(2 * 14 * 312.5e-9) * 1e6
    assert sigma == pytest.approx(expected, rel=0.3)
    # a latch offset of +5 mV at the capacitors, divided by the gain of about 260, needs about +19 uV
    trip = float(next(line for line in capsys.readouterr().out.splitlines() if line.startswith("trip_uv"))[10:])
    assert trip == pytest.approx(5e-3 / 263e-6, rel=0.1)
    assert middle == pytest.approx(trip, abs=2)
