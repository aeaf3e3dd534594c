import cmath
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import erdoc_meas as meas  # noqa: E402

CASES = Path(__file__).parent / "cases"


SPAN, STEPS = 16e-6, 5  # as in benches/common/search.sp and its fixture's search_windows
PROBE = SPAN / 2


def search_log(trip, gain=300.0, prelatch=3e-6, supply="corner", swap=1.5e-3, flip=False, volts=None, a1=7.5,
               center=0.0):
    """The records of one search, as the deck writes them, for a comparator with these figures."""
    volts = volts or (1.2 if supply == "corner" else float(supply))
    lines = [f"rec search {supply} start 6.25e-06 center {center}"]
    level, ending, window = center, STEPS + 2, 1
    while window <= ending:
        decided = (level > trip) != flip
        closed = gain * (level - prelatch)
        ripple = f"swap_b {swap} swap_a {-swap}" if window == 1 else "swap_b 0 swap_a 0"
        lines.append(f"rec window {window} input {level} closed {closed} {ripple} "
                     f"preamp {a1 * level} supply {volts} decision {int(decided)}")
        if window == 1:
            centre_closed, centre_decided = closed, decided
            level = center - PROBE if decided else center + PROBE
        elif window == 2:
            if decided == centre_decided:
                level = center - centre_closed * (level - center) / (closed - centre_closed)
                low, high = level - SPAN, level + SPAN
            else:
                low, high = (center, level) if decided else (level, center)
                level = (low + high) / 2
                ending = STEPS
        else:
            if decided:
                high = level
            else:
                low = level
            level = (low + high) / 2
        window += 1
    return "\n".join(lines) + "\n"


# offset

def test_offset_known_trip_and_gain():
    figures = meas.offset(search_log(trip=7.3e-6))
    assert figures["offset_uv"] == pytest.approx(7.3, abs=0.6)
    assert figures["offset_abs_uv"] == pytest.approx(7.3, abs=0.6)
    assert figures["resolution_uv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain"] == pytest.approx(300, rel=1e-6)
    assert figures["prelatch_uv"] == pytest.approx(3, rel=1e-6)
    assert figures["latch_term_uv"] == pytest.approx(4.3, abs=0.6)
    assert figures["a1"] == pytest.approx(7.5, rel=1e-6)
    assert figures["vc_mv"] == pytest.approx(4 * 1.5 / 300, rel=1e-6)
    assert figures["ripple_mv"] == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("trip", [0.3e-6, -0.3e-6, 7.7e-6, -7.7e-6])
def test_offset_held_by_centre_and_probe_ends_after_five_windows(trip):
    # the centre and the probe decide apart, and the three steps between them may all decide alike
    text = search_log(trip=trip, prelatch=trip)
    assert text.count("rec window") == 5
    figures = meas.offset(text)
    assert figures["offset_uv"] == pytest.approx(trip * 1e6, abs=0.5)
    assert figures["resolution_uv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["gain"] == pytest.approx(300, rel=1e-6)


def test_offset_beyond_the_probe_takes_seven_windows():
    text = search_log(trip=9.6e-6, prelatch=6e-6)
    assert text.count("rec window") == 7
    assert meas.offset(text)["offset_uv"] == pytest.approx(9.6, abs=0.5)


def test_offset_negative_trip_keeps_its_sign():
    figures = meas.offset(search_log(trip=-11.2e-6, prelatch=-8e-6, gain=180.0))
    assert figures["offset_uv"] == pytest.approx(-11.2, abs=0.6)
    assert figures["offset_abs_uv"] == pytest.approx(11.2, abs=0.6)
    assert figures["gain"] == pytest.approx(180, rel=1e-6)


def test_offset_swapped_decisions_fail():
    with pytest.raises(meas.MeasureError):
        meas.offset(search_log(trip=7.3e-6, flip=True))


@pytest.mark.parametrize("trip", [95e-6, -95e-6])
def test_offset_far_from_zero_is_found(trip):
    figures = meas.offset(search_log(trip=trip, prelatch=trip - 3e-6))
    assert figures["offset_uv"] == pytest.approx(trip * 1e6, abs=0.6)
    assert figures["resolution_uv"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("latch", [20e-6, -20e-6])
def test_offset_latch_term_outside_bracket_fails(latch):
    with pytest.raises(meas.MeasureError, match="outside the bracket"):
        meas.offset(search_log(trip=3e-6 + latch))


def test_offset_missing_window_fails():
    text = "\n".join(line for line in search_log(trip=0).splitlines() if not line.startswith("rec window 3 "))
    with pytest.raises(meas.MeasureError):
        meas.offset(text)


def test_offset_first_window_off_zero_fails():
    text = search_log(trip=2e-6).replace("rec window 1 input 0.0 ", "rec window 1 input 1e-06 ", 1)
    with pytest.raises(meas.MeasureError, match="centre"):
        meas.offset(text)


def test_offset_garbled_record_fails():
    text = search_log(trip=0).replace("closed", "closed ", 1).replace("decision 1\n", "decision\n", 1)
    with pytest.raises(meas.MeasureError):
        meas.offset(text)


def test_offset_negative_gain_fails():
    text = search_log(trip=0, gain=-300.0)
    with pytest.raises(meas.MeasureError, match="wrong way"):
        meas.offset(text)


def test_offset_case_file():
    text = (CASES / "offset_run.log").read_text()
    assert search_log(trip=-12.5e-6, gain=250.0, prelatch=-8e-6) in text
    figures = meas.offset(text)
    assert figures["offset_uv"] == pytest.approx(-12.5, abs=0.6)
    assert figures["gain"] == pytest.approx(250, rel=1e-6)


# supply

@pytest.mark.parametrize("low, high", [(3e-6, 12e-6), (12e-6, 3e-6)])
def test_supply_shift_is_a_magnitude_in_both_orders(low, high):
    text = search_log(trip=low, prelatch=low - 2e-6, supply="1.14") + search_log(trip=high, prelatch=high - 2e-6, supply="1.26")
    figures = meas.supply(text)
    assert figures["trip_shift_uv"] == pytest.approx(9, abs=1.2)
    assert figures["trip_low_uv"] == pytest.approx(low * 1e6, abs=0.6)
    assert figures["resolution_uv"] == pytest.approx(1.0, rel=1e-6)


def test_supply_window_at_the_wrong_supply_fails():
    text = search_log(trip=0, supply="1.14") + search_log(trip=0, supply="1.26", volts=1.14)
    with pytest.raises(meas.MeasureError, match="ran at"):
        meas.supply(text)


def test_supply_needs_both_ends():
    with pytest.raises(meas.MeasureError):
        meas.supply(search_log(trip=0, supply="1.14"))


# threshold

def threshold_log(low, high, gain=260.0, order=(-128, 127)):
    trips = {-128: low, 127: high}
    return "".join(search_log(trip=trips[code], prelatch=trips[code] + 2e-6, gain=gain, supply=str(code), center=code * 10e-6)
                   for code in order)


@pytest.mark.parametrize("order", [(-128, 127), (127, -128)])
def test_threshold_gain_known_answer_in_both_orders(order):
    figures = meas.threshold(threshold_log(-1.3056e-3, 1.2954e-3, order=order))
    assert figures["gain"] == pytest.approx((1.2954e-3 + 1.3056e-3) / 2.55e-3, abs=0.001)
    assert figures["trip_low_uv"] == pytest.approx(-1305.6, abs=0.6)
    assert figures["error_high_uv"] == pytest.approx(25.4, abs=0.6)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.1)
    assert figures["input_gain"] == pytest.approx(260, rel=1e-6)


def test_threshold_search_under_the_wrong_code_fails():
    text = threshold_log(-1.28e-3, 1.27e-3)
    swapped = text.replace("rec search -128 ", "rec search A ").replace("rec search 127 ", "rec search -128 ")
    with pytest.raises(meas.MeasureError, match="centred"):
        meas.threshold(swapped.replace("rec search A ", "rec search 127 "))


def test_threshold_needs_both_end_codes():
    with pytest.raises(meas.MeasureError, match="codes"):
        meas.threshold(search_log(trip=-1.28e-3, prelatch=-1.278e-3, supply="-128", center=-1.28e-3))


def test_trip_at_a_code_known_answer():
    figures = meas.trip(search_log(trip=0.6431e-3, prelatch=0.6415e-3, supply="code", volts=1.2, center=0.64e-3))
    assert figures["offset_uv"] == pytest.approx(643.1, abs=0.6)
    assert figures["error_uv"] == pytest.approx(3.1, abs=0.6)
    assert figures["centre_uv"] == pytest.approx(640, rel=1e-9)


def test_trip_with_two_searches_fails():
    with pytest.raises(meas.MeasureError, match="once"):
        meas.trip(threshold_log(-1.28e-3, 1.27e-3))


def test_threshold_trip_at_the_centre_with_a_large_latch_term_is_held_by_the_probe():
    # the centre and the probe decide apart, so the 20 uV between the integrator's zero and the trip
    # point does not matter
    text = "".join(search_log(trip=trip, prelatch=prelatch, supply=str(code), center=code * 10e-6)
                   for code, trip, prelatch in ((-128, -1.28e-3, -1.28e-3), (127, 1.27e-3, 1.25e-3)))
    assert meas.threshold(text)["trip_high_uv"] == pytest.approx(1270, abs=0.5)


def test_threshold_trip_outside_bracket_fails():
    # beyond the probe, and 20 uV past the integrator's zero, outside the 16 uV bracket around it
    bad = "".join(search_log(trip=trip, prelatch=prelatch, supply=str(code), center=code * 10e-6)
                  for code, trip, prelatch in ((-128, -1.28e-3, -1.28e-3), (127, 1.30e-3, 1.28e-3)))
    with pytest.raises(meas.MeasureError, match="outside the bracket"):
        meas.threshold(bad)


# decide

def decide_log(rows):
    return "".join(f"rec window {n} time {n}e-6 input {level} decision {d} trip {t}\n" for n, (level, d, t) in enumerate(rows, 1))


def test_decide_counts_wrong_windows():
    assert meas.decide(decide_log([(1e-3, 1, 1), (-1e-3, 0, 0), (2e-4, 1, 1)]))["errors"] == 0
    assert meas.decide(decide_log([(1e-3, 0, 0), (-1e-3, 1, 1), (2e-4, 1, 1)]))["errors"] == 2
    assert meas.decide(decide_log([(1e-3, 1, 0), (-2e-4, 0, 0)]))["errors"] == 1


def test_decide_without_records_fails():
    with pytest.raises(meas.MeasureError):
        meas.decide("nothing here\n")
    with pytest.raises(meas.MeasureError):
        meas.decide(decide_log([(0, 1, 1)]))


# step

def step_log(steps, reads):
    text = "".join(f"rec window {n} time {time} trip {trip}\n" for n, (time, trip) in enumerate(reads, 1))
    return text + "".join(f"rec step time {time} level {level} edge {edge}\n" for time, level, edge in steps)


@pytest.mark.parametrize("first, second", [(4e-6, 7e-6), (7e-6, 4e-6)])
def test_step_takes_the_worst_latency_in_both_orders(first, second):
    steps = [(10e-6, 2e-4, 10e-6 + first), (30e-6, -2e-4, 30e-6 + second)]
    reads = [(5e-6, 0), (10.5e-6, 0), (20e-6, 1), (25e-6, 1), (40e-6, 0)]
    figures = meas.step(step_log(steps, reads))
    assert figures["latency_us"] == pytest.approx(7, rel=1e-6)
    assert figures["fastest_us"] == pytest.approx(4, rel=1e-6)


def test_step_wrong_trip_after_edge_fails():
    steps = [(10e-6, 2e-4, 14e-6)]
    with pytest.raises(meas.MeasureError):
        meas.step(step_log(steps, [(5e-6, 0), (20e-6, 0)]))


def test_step_edge_before_arrival_fails():
    with pytest.raises(meas.MeasureError):
        meas.step(step_log([(10e-6, 2e-4, 9e-6)], [(5e-6, 0), (20e-6, 1)]))


# window

WINDOW_STEPS = [(20e-6, "trip", 1, 4e-4), (45e-6, "trip", 0, 0.0), (70e-6, "trip_low", 1, -4e-4),
                (95e-6, "trip_low", 0, 0.0)]


def window_log(latency, steps=WINDOW_STEPS, flip=None, thresholds="rec thresholds high 200e-6 low -200e-6\n",
               windows=24):
    """Records of a window-mode run: outputs that follow each step after latency(step number) seconds."""
    edges = [(time + latency(number), output, expect) for number, (time, output, expect, _) in enumerate(steps)]
    lines = [thresholds]
    for k in range(1, windows + 1):
        moment = k * 5e-6 + 0.47e-6
        level = ([0.0] + [entry[3] for entry in steps if entry[0] < moment])[-1]
        values = {"trip": 0, "trip_low": 0}
        for edge, output, expect in edges:
            if edge < moment:
                values[output] = expect
        if flip and flip[0] == k:
            values[flip[1]] = 1 - values[flip[1]]
        lines.append(f"rec window {k} time {moment} input {level} trip {values['trip']} trip_low {values['trip_low']}\n")
    for (time, output, expect, _), (edge, _, _) in zip(steps, edges):
        lines.append(f"rec step time {time} output {output} expect {expect} edge {edge}\n")
    return "".join(lines)


@pytest.mark.parametrize("slow", [0, 2])
def test_window_takes_the_worst_latency_of_either_output_in_both_orders(slow):
    figures = meas.window(window_log(lambda number: 12.27e-6 if number == slow else 9.06e-6))
    assert figures["errors"] == 0
    assert figures["latency_us"] == pytest.approx(12.27, rel=1e-6)
    assert figures["fastest_us"] == pytest.approx(9.06, rel=1e-6)
    slow_output = WINDOW_STEPS[slow][1]
    fast_output = "trip_low" if slow_output == "trip" else "trip"
    assert figures[f"latency_{slow_output}_us"] == pytest.approx(12.27, rel=1e-6)
    assert figures[f"latency_{fast_output}_us"] == pytest.approx(9.06, rel=1e-6)
    assert figures["steps"] == 4


def test_window_one_period_late_shows_in_latency_and_errors():
    figures = meas.window(window_log(lambda number: 17.27e-6))
    assert figures["latency_us"] == pytest.approx(17.27, rel=1e-6)
    assert figures["errors"] > 0


@pytest.mark.parametrize("output", ["trip", "trip_low"])
def test_window_counts_a_wrong_output_at_a_settled_window(output):
    assert meas.window(window_log(lambda number: 9e-6, flip=(8, output)))["errors"] == 1


def test_window_outputs_swapped_are_wrong():
    swapped = [(time, "trip" if output == "trip_low" else "trip_low", expect, level)
               for time, output, expect, level in WINDOW_STEPS]
    assert meas.window(window_log(lambda number: 9e-6, steps=swapped))["errors"] > 4


def test_window_edge_before_arrival_fails():
    with pytest.raises(meas.MeasureError):
        meas.window(window_log(lambda number: -1e-6 if number == 1 else 9e-6))


def test_window_missing_or_garbled_records_fail():
    good = window_log(lambda number: 9e-6)
    with pytest.raises(meas.MeasureError):
        meas.window(window_log(lambda number: 9e-6, thresholds=""))
    with pytest.raises(meas.MeasureError):
        meas.window(good.replace("output trip_low", "output trip_lo"))
    with pytest.raises(meas.MeasureError):
        meas.window("".join(line for line in good.splitlines(True) if "output trip_low" not in line))
    with pytest.raises(meas.MeasureError):
        meas.window(good.replace("rec window 3 time", "rec window 3 tim"))
    with pytest.raises(meas.MeasureError):
        meas.window(good.replace("high 200e-6", "high 20e-6"))


# cmfb

def loop(frequencies, dc, poles):
    rows = []
    for frequency in frequencies:
        gain = dc
        for pole in poles:
            gain /= 1 + 1j * frequency / pole
        rows.append((frequency, gain))
    return rows


def sweep():
    return [10 ** (1 + n / 20) for n in range(161)]


def test_phase_margin_single_pole_is_90():
    assert meas.phase_margin(loop(sweep(), 1000, [1e3]))["phase_margin_deg"] == pytest.approx(90, abs=0.5)


def test_phase_margin_two_poles_known_answer():
    rows = loop(sweep(), 1000, [1e3, 1e6])
    unity = next(f for f in (10 ** (5 + n / 10000) for n in range(30000)) if abs(loop([f], 1000, [1e3, 1e6])[0][1]) < 1)
    expected = 180 + math.degrees(cmath.phase(loop([unity], 1000, [1e3, 1e6])[0][1]))
    figures = meas.phase_margin(rows)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert 45 < expected < 60


def test_phase_margin_order_of_rows_does_not_matter():
    rows = loop(sweep(), 1000, [1e3, 1e6])
    assert meas.phase_margin(list(reversed(rows)))["phase_margin_deg"] == pytest.approx(meas.phase_margin(rows)["phase_margin_deg"])


def test_phase_margin_positive_feedback_fails():
    with pytest.raises(meas.MeasureError):
        meas.phase_margin(loop(sweep(), -1000, [1e3]))


def test_cmfb_file(tmp_path):
    lines = []
    for frequency, gain in loop(sweep(), 1000, [1e3]):
        cmo = -gain
        lines.append(f"{frequency} {cmo.real} {cmo.imag} {frequency} 1 0")
    (tmp_path / "cmfb_ac.txt").write_text("\n".join(lines) + "\n")
    assert meas.cmfb(tmp_path)["phase_margin_deg"] == pytest.approx(90, abs=0.5)


def test_cmfb_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(meas.MeasureError):
        meas.cmfb(tmp_path)
    (tmp_path / "cmfb_ac.txt").write_text("1e3 0.5 0.1\n")
    with pytest.raises(meas.MeasureError):
        meas.cmfb(tmp_path)


def test_main_fails_without_log(tmp_path):
    assert meas.main(["offset", str(tmp_path)]) == 1
