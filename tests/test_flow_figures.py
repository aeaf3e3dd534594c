import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures as figures  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reversed_paths(text):
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    return "".join(reversed([block for block in blocks if block.strip()]))


# timing

def test_hold_worst_known_answer():
    slacks = figures.worst_slacks(case("flow_timing_hold.rpt"))
    assert slacks == {"setup": pytest.approx(92.9051, abs=1e-4), "hold": pytest.approx(0.2309, abs=1e-4)}
    assert figures.worst_slack(case("flow_timing_hold.rpt")) == pytest.approx(0.2309, abs=1e-4)


def test_setup_worst_keeps_its_sign():
    slacks = figures.worst_slacks(case("flow_timing_setup.rpt"))
    assert slacks == {"setup": pytest.approx(-0.4541, abs=1e-4), "hold": pytest.approx(0.2831, abs=1e-4)}
    assert figures.worst_slack(case("flow_timing_setup.rpt")) == pytest.approx(-0.4541, abs=1e-4)


@pytest.mark.parametrize("name, worst", [("flow_timing_hold.rpt", 0.2309), ("flow_timing_setup.rpt", -0.4541)])
def test_path_order_does_not_matter(name, worst):
    assert figures.worst_slack(reversed_paths(case(name))) == pytest.approx(worst, abs=1e-4)


def test_no_paths_fail():
    with pytest.raises(figures.FigureError):
        figures.worst_slack("No paths found.\n")
    with pytest.raises(figures.FigureError):
        figures.worst_slack("")


def test_report_without_hold_paths_fails():
    text = case("flow_timing_hold.rpt")
    setup_only = "".join(block for block in re.split(r"^(?=Startpoint: )", text, flags=re.M)
                         if "Path Type: max" in block)
    with pytest.raises(figures.FigureError, match="no min paths"):
        figures.worst_slack(setup_only)


@pytest.mark.parametrize("old, new", [
    ("0.2309   slack (MET)", "0.2309   slack (VIOLATED)"),
    ("0.2309   slack (MET)", "0.23O9   slack (MET)"),
    ("0.2309   slack (MET)", ""),
    ("Path Type: min\n", "Path Type: typ\n"),
])
def test_garbled_timing_fails(old, new):
    text = case("flow_timing_hold.rpt")
    assert old in text
    with pytest.raises(figures.FigureError):
        figures.worst_slack(text.replace(old, new, 1))


# routing drc

def test_drc_known_count():
    assert figures.drc_count(case("flow_route_drc.rpt"), case("flow_route.log")) == 3


def test_clean_route_has_an_empty_report():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert figures.drc_count("", log) == 0


def test_drc_report_and_log_must_agree():
    with pytest.raises(figures.FigureError):
        figures.drc_count("", case("flow_route.log"))
    with pytest.raises(figures.FigureError):
        figures.drc_count(case("flow_route_drc.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


@pytest.mark.parametrize("old, new", [
    ("on Layer Metal3", "on Metal3"),
    ("\tsrcs: net:chop iterm:output7/A\n", ""),
    ("violation type: Short", "violation: Short"),
])
def test_garbled_drc_report_fails(old, new):
    text = case("flow_route_drc.rpt")
    assert old in text
    with pytest.raises(figures.FigureError):
        figures.drc_count(text.replace(old, new), case("flow_route.log"))


def test_cut_off_drc_report_fails():
    lines = case("flow_route_drc.rpt").splitlines(keepends=True)
    with pytest.raises(figures.FigureError):
        figures.drc_count("".join(lines[:-1]), case("flow_route.log"))


# antennas

def test_antenna_known_count():
    assert figures.antenna_count(case("flow_antennas.log")) == 2


@pytest.mark.parametrize("old, new", [
    ("[INFO ANT-0002] Found 2 net violations.\n", ""),
    ("Found 3 pin violations", "Found three pin violations"),
    ("Found 3 pin violations", "Found 1 pin violations"),
])
def test_garbled_antenna_log_fails(old, new):
    text = case("flow_antennas.log")
    assert old in text
    with pytest.raises(figures.FigureError):
        figures.antenna_count(text.replace(old, new))


def test_second_antenna_check_fails():
    text = case("flow_antennas.log")
    with pytest.raises(figures.FigureError):
        figures.antenna_count(text + "[INFO ANT-0002] Found 0 net violations.\n"
                              "[INFO ANT-0001] Found 0 pin violations.\n")


# power

def test_power_known_answer():
    assert figures.total_power_uw(case("flow_power.rpt")) == pytest.approx(4.779610, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("4.779610e-06 100.0%", "9.559220e-06 100.0%"),
    ("4.779610e-06 100.0%", "4.779610e-O6 100.0%"),
    ("Power (Watts)", "Power"),
    ("Total                3.894950e-06", "Sum                  3.894950e-06"),
])
def test_garbled_power_fails(old, new):
    text = case("flow_power.rpt")
    assert old in text
    with pytest.raises(figures.FigureError):
        figures.total_power_uw(text.replace(old, new))


# command line

def test_command_prints_the_figures(tmp_path, capsys):
    names = {"slow": "flow_timing_setup.rpt", "fast": "flow_timing_hold.rpt", "drc": "flow_route_drc.rpt",
             "route-log": "flow_route.log", "antennas": "flow_antennas.log", "power": "flow_power.rpt"}
    argv = [word for option, name in names.items() for word in (f"--{option}", str(CASES / name))]
    assert figures.main(argv) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = -0.4541",
        "slack_fast_ns = 0.2309",
        "violations = 5",
        "power_uw = 4.780",
    ]


def test_command_fails_on_a_missing_report(tmp_path, capsys):
    argv = ["--slow", str(CASES / "flow_timing_setup.rpt"), "--fast", str(tmp_path / "timing_fast.rpt"),
            "--drc", str(CASES / "flow_route_drc.rpt"), "--route-log", str(CASES / "flow_route.log"),
            "--antennas", str(CASES / "flow_antennas.log"), "--power", str(CASES / "flow_power.rpt")]
    assert figures.main(argv) == 1
    assert capsys.readouterr().out == ""
