import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_codes as codes  # noqa: E402
from model_transfer import TransferError  # noqa: E402

PARAMETERS = {"a1": 8.0, "vos_pre": 0.0, "gm2": 25e-6, "vos_gm": 0.0, "c": 6e-12, "tau": 24e-6,
              "cp": 37e-15, "vos_latch": 0.0, "en": 20e-9, "vth_neg": -1.30e-3, "vth_pos": 1.25e-3}


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is missing")
    out = tmp_path_factory.mktemp("codes") / "model_trip.vvp"
    sources = [ROOT / "model/erdoc_model.sv", ROOT / "rtl/erdoc_seq.sv", ROOT / "model/tb_model_trip.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(out), *map(str, sources)], check=True)
    return out


def plusargs(parameters):
    return [f"+{name}={value:.9e}" for name, value in parameters.items()]


def test_end_codes_follow_their_own_shift(binary):
    points = dict(codes.sweep(binary, plusargs(PARAMETERS), codes=(-128, -64, 0, 64, 127)))
    assert points[-128] == pytest.approx(-1300, abs=0.5)
    assert points[-64] == pytest.approx(-650, abs=0.5)
    assert points[0] == pytest.approx(0, abs=0.5)
    assert points[127] == pytest.approx(1250, abs=0.5)


def test_trip_falling_with_the_code_fails(binary):
    with pytest.raises(TransferError, match="rise"):
        codes.sweep(binary, plusargs(PARAMETERS | {"vth_neg": 1.28e-3, "vth_pos": -1.27e-3}), codes=(-1, 0, 1))


def test_main_writes_every_code(binary, tmp_path, capsys):
    path = tmp_path / "model.plusargs"
    path.write_text("".join(f"{argument}\n" for argument in plusargs(PARAMETERS)))
    out = tmp_path / "codes.csv"
    assert codes.main(["--vvp", str(binary), "--plusargs", str(path), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "code,trip_uv" and len(lines) == 257
    assert "worst_error_uv = -20.0000" in capsys.readouterr().out


def test_main_without_binary_fails(tmp_path):
    path = tmp_path / "model.plusargs"
    path.write_text("+a1=8\n")
    assert codes.main(["--vvp", str(tmp_path / "none.vvp"), "--plusargs", str(path), "--out", str(tmp_path / "x.csv")]) == 1
