import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table as table  # noqa: E402

CASES = ROOT / "tests/cases/datasheet/table"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # configurations name their includes from the project's root
    monkeypatch.chdir(ROOT)


def datasheet(tmp_path, body=None):
    path = tmp_path / "datasheet.rst"
    path.write_text(body if body is not None else f"Title\n\n{table.BEGIN}\nold\n{table.END}\n\nafter\n")
    return path


def run(tmp_path, values=CASES / "values.csv", path=None):
    path = path or datasheet(tmp_path)
    code = table.main(["--config", str(CASES / "config.toml"), "--values", str(values), "--run", "the test run",
                       "--datasheet", str(path)])
    return code, path.read_text()


def cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " ") or line.startswith(name + "  "))
    return line.split("  ")


def test_known_answer(tmp_path):
    code, text = run(tmp_path)
    assert code == 0
    offset = [cell.strip() for cell in cells(text, "offset") if cell.strip()]
    # minimum and maximum over every corner and sample, typical the median of the tt samples
    assert offset[:7] == ["offset", "100 max", "-3.5", "2.5", "9.5", "uV", "3 samples at each of tt, ff_hot"]
    cmfb = [cell.strip() for cell in cells(text, "cmfb_stability") if cell.strip()]
    assert cmfb[:6] == ["cmfb_stability", "60 min", "61.25", "88.1", "88.1", "deg"]
    sequencer = [cell.strip() for cell in cells(text, "sequencer_bench (stretch)") if cell.strip()]
    assert sequencer[5:7] == ["count", "1 run, no analog corner"]
    assert "old" not in text and text.startswith("Title") and text.rstrip().endswith("after")
    assert "Made from the spec/values.csv of the test run." in text


def test_values_in_reverse_order(tmp_path):
    lines = (CASES / "values.csv").read_text().splitlines()
    reverse = tmp_path / "values.csv"
    reverse.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    assert run(tmp_path, reverse)[1] == run(tmp_path)[1]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cmfb_stability,tt,88.1,deg,schematic\n", ""),          # no value at tt
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sequencer")) + "\n",  # row missing
    lambda text: text + "stray_row,tt,1,uV,schematic\n",                               # row of no configuration
    lambda text: text.replace("88.1,deg", "88.1,rad"),                                 # wrong unit
    lambda text: text.replace("88.1,deg", "eighty,deg"),                               # garbled number
    lambda text: text.replace("row,where", "row;where"),                               # garbled header
])
def test_bad_values_fail(tmp_path, change):
    bad = tmp_path / "values.csv"
    bad.write_text(change((CASES / "values.csv").read_text()))
    path = datasheet(tmp_path)
    before = path.read_text()
    assert run(tmp_path, bad, path)[0] == 1
    assert path.read_text() == before


def test_missing_inputs_and_markers_fail(tmp_path):
    assert run(tmp_path, tmp_path / "absent.csv")[0] == 1
    assert run(tmp_path, path=datasheet(tmp_path, "Title\n\nno markers\n"))[0] == 1
    assert run(tmp_path, path=datasheet(tmp_path, f"{table.END}\n{table.BEGIN}\n"))[0] == 1


def test_row_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delitem(table.NETLIST, "offset")
    assert run(tmp_path)[0] == 1
