import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"


# values.csv

def test_values_known_answer():
    rows = plots.read_values(CASES / "values.csv")
    assert len(rows) == 3
    assert rows[1] == {"row": "supply_current", "where": "tt temp=27 vdd=1.26", "value": 43.75, "unit": "uA", "netlist": "schematic"}


def test_values_missing_or_garbled():
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_values(CASES / "absent.csv")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_values(CASES / "garbled.csv")
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_values(CASES / "wave.txt")


def test_where():
    assert plots.parse_where("tt sample 3") == ("tt", {}, 3)
    assert plots.parse_where("ss_cold temp=27 vdd=1.14") == ("ss_cold", {"temp": 27.0, "vdd": 1.14}, None)
    assert plots.parse_where("tt rsource=100000") == ("tt", {"rsource": 1e5}, None)
    for garbled in ("", "vdd=1.2", "tt vdd", "tt sample x"):
        with pytest.raises(plots.PlotError):
            plots.parse_where(garbled)


def test_sweep_by_corner():
    corners = plots.by_corner(plots.pick(plots.read_values(CASES / "values.csv"), "supply_current"))
    assert list(corners) == ["tt", "ff_hot"]
    assert plots.swept(corners["tt"], "vdd") == [(1.14, 42.5), (1.26, 43.75)]
    with pytest.raises(plots.PlotError, match="swept rsource"):
        plots.swept(corners["tt"], "rsource")
    with pytest.raises(plots.PlotError, match="no row 'gain'"):
        plots.pick(plots.read_values(CASES / "values.csv"), "gain")


# wrdata files

def test_columns_known_answer():
    data = plots.read_columns(CASES / "wave.txt", ["since", "plus", "minus"])
    assert data["since"] == [2.2e-9, 1.22e-8, 2.22e-8]
    assert data["minus"][2] == -1.0


def test_columns_missing_or_garbled():
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_columns(CASES / "absent.txt", ["since", "plus", "minus"])
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_columns(CASES / "wave.txt", ["frequency", "density"])
    with pytest.raises(plots.PlotError, match="2 columns, not 3"):
        plots.read_columns(CASES / "wave_cut.txt", ["since", "plus", "minus"])


# post.log and the offset row

def test_figures():
    figures = plots.read_figures(CASES / "offsets" / "offset" / "tt_sample_1" / "post.log")
    assert figures == {"gain": 261.633412, "offset_uv": -1.5, "offset_abs_uv": 1.5}
    with pytest.raises(plots.PlotError, match="no figure"):
        plots.read_figures(CASES / "values.csv")


def test_trip_points_prefer_signed():
    found = plots.trip_points(CASES / "offsets" / "values.csv")
    assert found == {"tt": [(-1.5, True)], "ss_cold": [(0.5, True)], "ff_hot": [(2.5, False)]}


def test_trip_points_disagree(tmp_path):
    shutil.copytree(CASES / "offsets", tmp_path / "offsets")
    log = tmp_path / "offsets" / "offset" / "tt_sample_1" / "post.log"
    log.write_text(log.read_text().replace("offset_uv = -1.5", "offset_uv = -2.5"))
    with pytest.raises(plots.PlotError, match="values.csv 1.5"):
        plots.trip_points(tmp_path / "offsets" / "values.csv")


def test_trip_points_need_samples():
    with pytest.raises(plots.PlotError, match="no row 'offset'"):
        plots.trip_points(CASES / "values.csv")


# transfer curve

def rejects(reader, path, text, match):
    """reader fails with match on a file that holds text."""
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=match):
        reader(path)


def test_transfer(tmp_path):
    assert plots.read_transfer(CASES / "transfer.csv") == [(-2.0, 0.1), (0.0, 0.5), (2.0, 0.9)]
    wrong = tmp_path / "transfer.csv"
    rejects(plots.read_transfer, wrong, "input_uv,fraction_high\n0,1.5\n1,1\n", "outside 0 to 1")
    rejects(plots.read_transfer, wrong, "input,share\n0,0.5\n", "columns")


def test_window(tmp_path):
    low, high = plots.read_window(CASES / "window.csv")
    assert low == [(-201.0, 0.0, 0.9), (-199.0, 0.0, 0.1)]
    assert high == [(199.0, 0.2, 0.0), (201.0, 0.8, 0.0)]
    wrong = tmp_path / "window.csv"
    for text, match in (
        ("input_uv,trip,trip_low\n199,0.2,0\n201,0.8,0\n-201,0,0.9\n-199,0,0.1\n", "does not lie below"),
        ("input_uv,trip,trip_low\n-201,0,0.9\n-199,0,0.1\n199,0.2,0\n", "two sweeps"),
        ("input_uv,trip,trip_low\n-201,0,1.9\n-199,0,0.1\n199,0.2,0\n201,0.8,0\n", "outside 0 to 1"),
        ("input_uv,trip\n-201,0\n-199,0\n199,0.2\n201,0.8\n", "columns"),
    ):
        rejects(plots.read_window, wrong, text, match)
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_window(tmp_path / "absent.csv")


# drawing

def test_draw(tmp_path):
    pytest.importorskip("matplotlib")
    assert plots.main(["--offsets", str(CASES / "offsets" / "values.csv"), "--transfer", str(CASES / "transfer.csv"),
                       "--window", str(CASES / "window.csv"), "--out", str(tmp_path)]) == 0
    for name in ("datasheet_offset.png", "datasheet_transfer.png", "datasheet_window.png"):
        assert 0 < (tmp_path / name).stat().st_size < 80_000
    assert plots.main(["--runs", str(tmp_path / "absent"), "--out", str(tmp_path)]) == 1


# threshold curves

def write_codes(path, error=lambda code: 0.0, skip=None):
    path.write_text("code,trip_uv\n" + "".join(f"{code},{code * 10 + error(code)}\n" for code in range(-128, 128) if code != skip))
    return path


def test_codes_known_answer(tmp_path):
    points = plots.read_codes(write_codes(tmp_path / "codes.csv", error=lambda code: 0.01 * code))
    assert points[0] == (-128, pytest.approx(-1281.28)) and points[-1] == (127, pytest.approx(1271.27))
    assert len(points) == 256


def test_codes_missing_or_doubled_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="every code"):
        plots.read_codes(write_codes(tmp_path / "codes.csv", skip=5))
    path = tmp_path / "twice.csv"
    path.write_text("code,trip_uv\n0,0\n0,1\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.read_codes(path)


def write_values(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows))


def test_draw_threshold_curves(tmp_path):
    pytest.importorskip("matplotlib")
    runs = tmp_path / "runs"
    write_values(runs / "code" / "spec" / "values.csv", [("code_trip_point", f"tt code={code}", code * 10 + 1.5) for code in (-128, 0, 127)])
    write_values(runs / "threshold_source" / "spec" / "values.csv",
                 [("threshold_gain", f"tt rsource={ohms}", 1.0 + ohms * 1e-6) for ohms in (1000, 10000, 100000)]
                 + [("threshold_input_gain", f"tt rsource={ohms}", 260 - ohms * 1e-4) for ohms in (1000, 10000, 100000)])
    assert plots.plot_codes(runs, write_codes(tmp_path / "codes.csv"), tmp_path).stat().st_size > 0
    assert plots.plot_threshold_source(runs, tmp_path).stat().st_size > 0
    write_values(runs / "threshold_source" / "spec" / "values.csv", [(row, f"tt rsource={ohms}", 1.0) for ohms in (3000, 10000)
                                                                     for row in ("threshold_gain", "threshold_input_gain")])
    with pytest.raises(plots.PlotError, match="1 kOhm"):
        plots.plot_threshold_source(runs, tmp_path)


def test_draw_dnl(tmp_path):
    pytest.importorskip("matplotlib")
    folder = tmp_path / "runs" / "dac" / "spec" / "dac"
    for sample, bump in ((1, 0.3), (2, -0.2)):
        (folder / f"tt_sample_{sample}").mkdir(parents=True)
        lines = [f"rec code {code} differential {(code + (bump if code >= 0 else 0)) * 80e-6} common 0.3 idd 6e-6" for code in range(-128, 128)]
        (folder / f"tt_sample_{sample}" / "run.log").write_text("\n".join(lines) + "\n")
    assert plots.plot_dnl(tmp_path / "runs", tmp_path).stat().st_size > 0
    (folder / "tt_sample_2" / "run.log").write_text("rec code -128 differential 0 common 0.3 idd 6e-6\n")
    with pytest.raises(plots.PlotError, match="codes"):
        plots.plot_dnl(tmp_path / "runs", tmp_path)
