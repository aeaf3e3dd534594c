#!/usr/bin/env python3
"""Figures of the ERDOC benches, computed from the records that each deck writes to its log."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

MIN_STEPS = 3  # fewer bisection windows than this cannot bracket a trip point at 4 uV in 32 uV
LSB = 10e-6       # threshold code step at the input
END_CODES = (-128, 127)
CAPACITANCE = 6e-12
WINDOW = 14 * 312.5e-9
WINDOW_SETTLE = 12.5e-6  # window mode: a step's latency limit, after which both outputs are judged


class MeasureError(Exception):
    pass


def records(text, kind):
    """Every 'rec KIND [NUMBER] key value ...' line as a dict, with floats where they parse, in order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "rec" or words[1] != kind:
            continue
        rest, entry = words[2:], {}
        if len(rest) % 2:
            rest = [kind, *rest]
        for key, value in zip(rest[::2], rest[1::2]):
            try:
                entry[key] = float(value)
            except ValueError:
                entry[key] = value
        found.append(entry)
    return found


def need(entry, *keys):
    missing = [key for key in keys if not isinstance(entry.get(key), float) or not math.isfinite(entry[key])]
    if missing:
        raise MeasureError(f"record {entry} lacks {', '.join(missing)}")
    return [entry[key] for key in keys]


# offset and supply

def slope(points):
    """Least-squares slope of (x, y) points."""
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread <= 0:
        raise MeasureError("the search ran every window at one input, so it gives no gain")
    return sum((x - mean_x) * (y - mean_y) for x, y in points) / spread


def search(windows, center=0.0):
    """Gain, offsets and trip point from the windows of one trip-point search around center.

    Window 1 runs at the centre and window 2 is a probe step. Where the two decide apart, they hold
    the trip point and the later windows are bisection steps between them; where they decide alike,
    the later windows are bisection steps around the trip point that the first two predict. The gain
    is the slope of the integrator voltage at the window's end against the input over all of them.
    """
    by_number = {int(need(window, "window")[0]): window for window in windows}
    if sorted(by_number) != list(range(1, len(by_number) + 1)) or len(by_number) < 2 + MIN_STEPS:
        raise MeasureError(f"the search has windows {sorted(by_number)}, and needs 1 to {2 + MIN_STEPS} at least, in a row")
    zero, swap_b, swap_a, first = need(by_number[1], "closed", "swap_b", "swap_a", "input")
    if not math.isclose(first, center, rel_tol=1e-9, abs_tol=1e-12):
        raise MeasureError(f"window 1 must run at the centre, {center:g} V, and ran at {first:g} V")
    rows = [need(by_number[number], "input", "closed", "preamp", "decision") for number in sorted(by_number)]
    gain = slope([(level, closed) for level, closed, _, _ in rows])
    if gain <= 0:
        raise MeasureError(f"the gain is {gain:.4g}: the integrator moved the wrong way for a positive input")
    preamp_gain = slope([(level, preamp) for level, _, preamp, _ in rows])

    steps = rows[2:]
    held = (rows[0][3] > 0.5) != (rows[1][3] > 0.5)
    if not held and (all(decided > 0.5 for *_, decided in steps) or all(decided <= 0.5 for *_, decided in steps)):
        raise MeasureError("every bisection step decided the same way, so the trip point lies outside the bracket")
    above = [level for level, _, _, decided in rows if decided > 0.5]
    below = [level for level, _, _, decided in rows if decided <= 0.5]
    if min(above) <= max(below):
        raise MeasureError(f"decisions are not monotonic in the input: 1 at {min(above):.4g} V, 0 at {max(below):.4g} V")
    trip = (min(above) + max(below)) / 2
    prelatch = center - zero / gain
    return {
        "gain": gain,
        "a1": preamp_gain,
        "gm2_us": gain * CAPACITANCE / (preamp_gain * WINDOW) * 1e6 if preamp_gain > 0 else math.nan,
        "v0_mv": zero * 1e3,
        "prelatch_uv": prelatch * 1e6,
        "latch_term_uv": (trip - prelatch) * 1e6,
        "vc_mv": 4 * swap_b / gain * 1e3,
        "ripple_mv": max(abs(swap_b), abs(swap_a)) * 1e3,
        "offset_uv": trip * 1e6,
        "offset_abs_uv": abs(trip) * 1e6,
        "resolution_uv": (min(above) - max(below)) * 1e6,
    }


def split_searches(text):
    """{label: (centre, windows)}, in the order that the log ran them."""
    groups, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["rec", "search"]:
            if len(words) < 3 or len(words) % 2 == 0:
                raise MeasureError(f"unreadable search record: {line.strip()}")
            entry, current = records(line, "search")[0], words[2]
            if current in groups:
                raise MeasureError(f"search {current} ran twice")
            groups[current] = (need(entry, "center")[0], [])
        elif words[:2] == ["rec", "window"]:
            if current is None:
                raise MeasureError("a window record comes before any search record")
            groups[current][1].extend(records(line, "window"))
    if not groups:
        raise MeasureError("the log holds no search")
    return groups


def offset(text):
    groups = split_searches(text)
    if len(groups) != 1:
        raise MeasureError(f"the offset bench searches once, and the log holds {len(groups)} searches")
    center, windows = next(iter(groups.values()))
    if center != 0:
        raise MeasureError(f"the offset search is centred on {center:g} V, not on zero")
    return search(windows)


def supply(text):
    groups = split_searches(text)
    if set(groups) != {"1.14", "1.26"}:
        raise MeasureError(f"the supply bench searches at 1.14 V and 1.26 V, and the log holds {sorted(groups)}")
    for label, (center, windows) in groups.items():
        if center != 0:
            raise MeasureError(f"the {label} V search is centred on {center:g} V, not on zero")
        for window in windows:
            if abs(need(window, "supply")[0] - float(label)) > 5e-3:
                raise MeasureError(f"window {window.get('window')} of the {label} V search ran at {window['supply']:g} V")
    low, high = search(groups["1.14"][1]), search(groups["1.26"][1])
    return {"trip_low_uv": low["offset_uv"], "trip_high_uv": high["offset_uv"],
            "trip_shift_uv": abs(high["offset_uv"] - low["offset_uv"]),
            "gain_low": low["gain"], "gain_high": high["gain"],
            "resolution_uv": max(low["resolution_uv"], high["resolution_uv"])}


def trip(text):
    """One search at any centre, as the datasheet's code and source sweeps run it."""
    groups = split_searches(text)
    if len(groups) != 1:
        raise MeasureError(f"the bench searches once, and the log holds {len(groups)} searches")
    center, windows = next(iter(groups.values()))
    figures = search(windows, center)
    return figures | {"centre_uv": center * 1e6, "error_uv": figures["offset_uv"] - center * 1e6}


def threshold(text):
    """Trip points at the end codes and the threshold's gain between them."""
    groups = split_searches(text)
    labels = [str(code) for code in END_CODES]
    if sorted(groups) != sorted(labels):
        raise MeasureError(f"the threshold bench searches at codes {', '.join(labels)}, and the log holds {sorted(groups)}")
    trips = {}
    for code in END_CODES:
        center, windows = groups[str(code)]
        if not math.isclose(center, code * LSB, rel_tol=1e-6):
            raise MeasureError(f"the search at code {code} is centred on {center:g} V, not on {code * LSB:g} V")
        trips[code] = search(windows, center)
    low, high = (trips[code]["offset_uv"] * 1e-6 for code in END_CODES)
    figures = {"gain": (high - low) / ((END_CODES[1] - END_CODES[0]) * LSB)}
    for code, name in zip(END_CODES, ("low", "high")):
        figures[f"trip_{name}_uv"] = trips[code]["offset_uv"]
        figures[f"error_{name}_uv"] = trips[code]["offset_uv"] - code * LSB * 1e6
        figures[f"resolution_{name}_uv"] = trips[code]["resolution_uv"]
    figures["gain_error_pct"] = (figures["gain"] - 1) * 100
    figures["input_gain"] = (trips[END_CODES[0]]["gain"] + trips[END_CODES[1]]["gain"]) / 2
    return figures


# decide and step

def decide(text):
    windows = records(text, "window")
    if not windows:
        raise MeasureError("the log holds no decision")
    errors = 0
    for window in windows:
        level, decision, trip = need(window, "input", "decision", "trip")
        if level == 0:
            raise MeasureError(f"window {window} has no input to decide")
        expected = 1.0 if level > 0 else 0.0
        errors += decision != expected or trip != expected
    return {"errors": errors, "windows": len(windows)}


def step(text):
    steps, windows = records(text, "step"), records(text, "window")
    if not steps or not windows:
        raise MeasureError("the log holds no step or no window")
    times = [need(window, "time")[0] for window in windows]
    if times != sorted(times):
        raise MeasureError("window records are out of order")
    latencies = []
    for number, entry in enumerate(steps):
        arrived, level, edge = need(entry, "time", "level", "edge")
        if level == 0:
            raise MeasureError("a step with no level")
        if edge <= arrived:
            raise MeasureError(f"step {number + 1}: TRIP moved at {edge:.4g} s, before the step at {arrived:.4g} s")
        expected = 1.0 if level > 0 else 0.0
        following = steps[number + 1]["time"] if number + 1 < len(steps) else math.inf
        for window in windows:
            moment, trip = need(window, "time", "trip")
            if arrived < moment < edge and trip == expected:
                raise MeasureError(f"step {number + 1}: TRIP read {trip:g} at {moment:.4g} s, before its edge")
            if edge < moment < following and trip != expected:
                raise MeasureError(f"step {number + 1}: TRIP read {trip:g} at {moment:.4g} s after the step to {level:g} V")
        latencies.append(edge - arrived)
    return {"latency_us": max(latencies) * 1e6, "fastest_us": min(latencies) * 1e6, "steps": len(latencies)}


def window(text):
    """Window mode: wrong TRIP and TRIP_LOW reads, and the worst step latency of either output.

    A read is wrong where it disagrees with the input once the last step is WINDOW_SETTLE old, or with a
    step of its own output on the wrong side of that output's edge.
    """
    found = records(text, "thresholds")
    if len(found) != 1:
        raise MeasureError(f"the log holds {len(found)} threshold records, not one")
    high, low = need(found[0], "high", "low")
    steps, windows = records(text, "step"), records(text, "window")
    if not steps or not windows:
        raise MeasureError("the log holds no step or no window")
    times = [need(window, "time")[0] for window in windows]
    if times != sorted(times):
        raise MeasureError("window records are out of order")

    outputs = {"trip": lambda level: level > high, "trip_low": lambda level: level < low}
    arrivals = sorted(need(entry, "time")[0] for entry in steps)
    latencies = {name: [] for name in outputs}
    wrong = set()
    for number, entry in enumerate(steps):
        arrived, expected, edge = need(entry, "time", "expect", "edge")
        name = entry.get("output")
        if name not in outputs:
            raise MeasureError(f"step {number + 1} names output {name!r}")
        if expected not in (0.0, 1.0):
            raise MeasureError(f"step {number + 1} expects {expected:g}")
        if edge <= arrived:
            raise MeasureError(f"step {number + 1}: {name} moved at {edge:.4g} s, before the step at {arrived:.4g} s")
        following = min([time for time in arrivals if time > arrived], default=math.inf)
        for index, window in enumerate(windows):
            moment, level = need(window, "time", name)
            if (arrived < moment < edge and level == expected) or (edge < moment < following and level != expected):
                wrong.add((index, name))
        latencies[name].append(edge - arrived)
    if not all(latencies.values()):
        raise MeasureError(f"steps of {', '.join(name for name, found in latencies.items() if found)} alone")

    judged = 0
    for index, window in enumerate(windows):
        moment, level = need(window, "time", "input")
        if any(0 <= moment - time < WINDOW_SETTLE for time in arrivals):
            continue
        if min(abs(level - high), abs(level - low)) < 50e-6:
            raise MeasureError(f"the input {level * 1e6:.1f} uV at {moment:.4g} s lies within 50 uV of a threshold")
        for name, rule in outputs.items():
            if need(window, name)[0] != float(rule(level)):
                wrong.add((index, name))
        judged += 1
    if judged == 0:
        raise MeasureError("no window record lies a settling time after the last step")
    errors = len(wrong)
    every = [latency for found in latencies.values() for latency in found]
    return {"errors": errors, "judged": judged, "latency_us": max(every) * 1e6,
            "latency_trip_us": max(latencies["trip"]) * 1e6, "latency_trip_low_us": max(latencies["trip_low"]) * 1e6,
            "fastest_us": min(every) * 1e6, "steps": len(every)}


# cmfb

def phase_margin(rows):
    """Phase margin in degrees of a loop gain given as (frequency, complex T) rows, T positive at low frequency."""
    rows = sorted(rows)
    if len(rows) < 3:
        raise MeasureError("too few frequency points")
    if rows[0][1].real <= 0 or abs(rows[0][1]) <= 1:
        raise MeasureError(f"the loop gain at {rows[0][0]:.3g} Hz is {rows[0][1]:.3g}: no negative feedback with gain above 1")
    phase, last, unwrapped = 0.0, cmath.phase(rows[0][1]), []
    for frequency, gain in rows:
        turn = cmath.phase(gain) - last
        turn -= 2 * math.pi * round(turn / (2 * math.pi))
        phase, last = phase + turn, cmath.phase(gain)
        unwrapped.append((frequency, abs(gain), phase + cmath.phase(rows[0][1])))
    for (f1, g1, p1), (f2, g2, p2) in zip(unwrapped, unwrapped[1:]):
        if g1 >= 1 > g2:
            share = math.log(g1) / (math.log(g1) - math.log(g2))
            crossing = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            return {"phase_margin_deg": 180 + math.degrees(p1 + share * (p2 - p1)), "unity_hz": crossing, "dc_gain_db": 20 * math.log10(abs(rows[0][1]))}
    raise MeasureError("the loop gain never falls through 1 in the sweep")


def cmfb(folder):
    path = Path(folder) / "cmfb_ac.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not re.match(r"[-+\d.]", words[0]):
            continue
        if len(words) != 6:
            raise MeasureError(f"unreadable line in {path.name}: {line.strip()}")
        frequency, cmo_re, cmo_im, _, sg_re, sg_im = map(float, words)
        sense = complex(sg_re, sg_im)
        if sense == 0:
            raise MeasureError(f"no injected signal at {frequency:g} Hz")
        rows.append((frequency, -complex(cmo_re, cmo_im) / sense))
    return phase_margin(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["offset", "supply", "threshold", "trip", "decide", "step", "window", "cmfb"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    try:
        if args.bench == "cmfb":
            figures = cmfb(args.folder)
        else:
            log = Path(args.folder) / "run.log"
            if not log.is_file():
                raise MeasureError(f"{log} is missing")
            figures = {"offset": offset, "supply": supply, "threshold": threshold, "trip": trip, "decide": decide, "step": step, "window": window}[args.bench](log.read_text(errors="replace"))
    except (MeasureError, ValueError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
