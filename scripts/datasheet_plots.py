#!/usr/bin/env python3
"""Datasheet curves of ERDOC as small PNGs, generated from the results of `make datasheet-runs`."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

TICK_NS = 312.5
RESOLUTION_UV = 1
LSB_UV = 10
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


# readers

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def read_values(path):
    """The rows of a spec/values.csv as dicts, with the value as a float."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotError(f"{path} does not start with the header row,where,value,unit,netlist")
    rows = []
    for line, entry in enumerate(table[1:], start=2):
        if len(entry) != 5:
            raise PlotError(f"{path}:{line}: {len(entry)} fields, not 5")
        row, where, value, unit, netlist = entry
        rows.append({"row": row, "where": where, "value": number(value, f"{path}:{line}"), "unit": unit, "netlist": netlist})
    if not rows:
        raise PlotError(f"{path} holds no values")
    return rows


def parse_where(where):
    """'tt vdd=1.14 sample 3' as ('tt', {'vdd': 1.14}, 3)."""
    words = where.split()
    if not words or "=" in words[0]:
        raise PlotError(f"'{where}' names no corner")
    corner, conditions, sample = words[0], {}, None
    rest = words[1:]
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise PlotError(f"'{where}' has no sample number")
        sample, rest = int(rest[-1]), rest[:-2]
    for word in rest:
        name, equals, value = word.partition("=")
        if not equals or not name:
            raise PlotError(f"'{where}': '{word}' is not NAME=VALUE")
        conditions[name] = number(value, where)
    return corner, conditions, sample


def pick(rows, name):
    """(corner, conditions, sample, value) of every row called name."""
    found = [(*parse_where(row["where"]), row["value"]) for row in rows if row["row"] == name]
    if not found:
        raise PlotError(f"no row '{name}' among the values")
    return found


def read_columns(path, names):
    """A wrdata file written with wr_singlescale and wr_vecnames, as {column: [floats]}."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != names:
        raise PlotError(f"{path} must have the columns {' '.join(names)}")
    columns = {name: [] for name in names}
    for line, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise PlotError(f"{path}:{line}: {len(words)} columns, not {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(number(word, f"{path}:{line}"))
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two points")
    return columns


def read_figures(path):
    """The 'name = number' lines of a log, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match[1]] = number(match[2], f"{path}: {match[1]}")
    if not figures:
        raise PlotError(f"{path} holds no figure")
    return figures


def trip_points(values_path):
    """{corner: [(trip point in uV, signed)]} of the offset row.

    values.csv holds the magnitude, so the signed trip point is taken from each sample's post.log
    where the run folder is still there.
    """
    values_path = Path(values_path)
    found = {}
    for corner, _, sample, magnitude in pick(read_values(values_path), "offset"):
        if sample is None:
            raise PlotError(f"an offset value at {corner} has no sample number")
        log = values_path.parent / "offset" / f"{corner}_sample_{sample}" / "post.log"
        if log.is_file():
            figures = read_figures(log)
            if "offset_uv" not in figures:
                raise PlotError(f"{log} has no offset_uv")
            signed = figures["offset_uv"]
            if abs(abs(signed) - magnitude) > 1e-6 * max(1.0, magnitude):
                raise PlotError(f"{log} gives {signed:g} uV, and values.csv {magnitude:g} uV")
            found.setdefault(corner, []).append((signed, True))
        else:
            found.setdefault(corner, []).append((magnitude, False))
    return found


def read_csv(path, names):
    """The rows of a CSV file with a header, as (line number, {name: float}) for the named columns."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with open(path, newline="") as stream:
        table = list(csv.DictReader(stream))
    if not table or not set(names) <= set(table[0]):
        raise PlotError(f"{path} must have the columns {', '.join(names)}")
    return [(line, {name: number(entry[name], f"{path}:{line}") for name in names}) for line, entry in enumerate(table, start=2)]


def read_transfer(path):
    """(input in uV, share of windows decided high) from the model's transfer.csv, by input."""
    points = []
    for line, entry in read_csv(path, ["input_uv", "fraction_high"]):
        level, share = entry["input_uv"], entry["fraction_high"]
        if not 0 <= share <= 1:
            raise PlotError(f"{path}:{line}: fraction_high {share:g} lies outside 0 to 1")
        points.append((level, share))
    if len(points) < 2:
        raise PlotError(f"{path} holds fewer than two points")
    return sorted(points)


def read_window(path):
    """The window mode's transfer from the model's window.csv: (low sweep, high sweep), each a list of
    (input in uV, share of periods with TRIP, share with TRIP_LOW) by input. The low sweep comes first
    in the file and lies wholly below the high sweep."""
    points = []
    for line, entry in read_csv(path, ["input_uv", "trip", "trip_low"]):
        if not 0 <= entry["trip"] <= 1 or not 0 <= entry["trip_low"] <= 1:
            raise PlotError(f"{path}:{line}: a share lies outside 0 to 1")
        points.append((entry["input_uv"], entry["trip"], entry["trip_low"]))
    if len(points) < 4 or len(points) % 2:
        raise PlotError(f"{path} must hold two sweeps of equal length, of two points or more")
    low, high = points[: len(points) // 2], points[len(points) // 2 :]
    if max(level for level, _, _ in low) >= min(level for level, _, _ in high):
        raise PlotError(f"{path}: the first sweep does not lie below the second")
    return sorted(low), sorted(high)


def read_codes(path):
    """(code, model trip point in uV) from the model's codes.csv, by code; every code from -128 to 127."""
    points = {}
    for line, entry in read_csv(path, ["code", "trip_uv"]):
        code = entry["code"]
        if code != int(code) or int(code) in points:
            raise PlotError(f"{path}:{line}: code {code:g} is no integer or comes twice")
        points[int(code)] = entry["trip_uv"]
    if sorted(points) != list(range(-128, 128)):
        raise PlotError(f"{path} does not hold every code from -128 to 127")
    return sorted(points.items())


def by_corner(found):
    corners = {}
    for corner, conditions, _, value in found:
        corners.setdefault(corner, []).append((conditions, value))
    return dict(sorted(corners.items(), key=lambda item: CORNERS.index(item[0]) if item[0] in CORNERS else len(CORNERS)))


def swept(points, name):
    """(condition, value) pairs sorted by the condition called name."""
    if any(name not in conditions for conditions, _ in points):
        raise PlotError(f"a value was not run at a swept {name}")
    return sorted((conditions[name], value) for conditions, value in points)


# figures

def figure(columns=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    shape, axes = pyplot.subplots(1, columns, figsize=SIZE, dpi=DPI, **options)
    return shape, axes


def save(shape, out, name):
    from matplotlib import pyplot

    shape.tight_layout()
    path = Path(out) / name
    shape.savefig(path, dpi=DPI)
    pyplot.close(shape)
    return path


def plot_wave(runs, out):
    bench = Path(runs) / "wave" / "spec"
    data = read_columns(bench / "wave" / "tt" / "wave.txt", ["since", "plus", "minus"])
    rows = read_values(bench / "values.csv")
    ends = {name: pick(rows, name)[0][3] for name in ("window_end_plus", "window_end_minus")}
    ticks = [seconds * 1e9 / TICK_NS for seconds in data["since"]]
    shape, axes = figure()
    axes.plot(ticks, data["plus"], color="tab:red", label=f"+200 uV, end {ends['window_end_plus']:.1f} mV")
    axes.plot(ticks, data["minus"], color="tab:blue", label=f"-200 uV, end {ends['window_end_minus']:.1f} mV")
    axes.axvspan(0.5, 2, color="0.9", label="int_reset")
    for swap in (5.5, 12.5):
        axes.axvline(swap, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.set_xlim(0, 16)
    axes.set_xticks(range(0, 17, 2))
    axes.set_xlabel("tick from the strobe (312.5 ns), swaps at 5.5 and 12.5")
    axes.set_ylabel("integrator voltage (mV)")
    axes.set_title("Integrator voltage over one period, tt")
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    return save(shape, out, "datasheet_wave.png")


def plot_offsets(values_path, out):
    corners = trip_points(values_path)
    shape, axes = figure()
    # trip points are printed as the middle of their 1 uV step, so the bins run between whole uV
    top = max(12, math.ceil(max(abs(value) for points in corners.values() for value, _ in points)))
    edges = list(range(-top, top + 1))
    for corner, points in sorted(corners.items(), key=lambda item: CORNERS.index(item[0]) if item[0] in CORNERS else 9):
        signed = all(flag for _, flag in points)
        label = f"{corner}, {len(points)} samples" + ("" if signed else ", magnitude")
        axes.hist([value for value, _ in points], bins=edges, histtype="step", linewidth=1.5,
                  color=COLOURS.get(corner), label=label)
    axes.set_xlabel("trip point (uV), 1 uV bins")
    axes.set_ylabel("samples")
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_title("Trip point over the mismatch samples")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    return save(shape, out, "datasheet_offset.png")


def plot_noise(runs, out):
    bench = Path(runs) / "noise_density" / "spec"
    spot = by_corner(pick(read_values(bench / "values.csv"), "noise_200k"))
    shape, axes = figure()
    for corner, points in spot.items():
        data = read_columns(bench / "noise_density" / corner / "noise.txt", ["frequency", "density"])
        axes.loglog(data["frequency"], data["density"], color=COLOURS.get(corner),
                    label=f"{corner}, {points[0][1]:.1f} nV/rtHz at 200 kHz")
        axes.plot([200e3], [points[0][1]], "o", color=COLOURS.get(corner))
    axes.axhline(30, color="0.4", linestyle="--", linewidth=0.8, label="limit at 200 kHz, 30 nV/rtHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.set_title("Input-referred noise, static path in phase A (not chopped)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    return save(shape, out, "datasheet_noise.png")


def plot_idd(runs, out):
    corners = by_corner(pick(read_values(Path(runs) / "idd" / "spec" / "values.csv"), "supply_current"))
    shape, axes = figure()
    for corner, points in corners.items():
        curve = swept(points, "vdd")
        axes.plot([vdd for vdd, _ in curve], [idd for _, idd in curve], "o-", color=COLOURS.get(corner), label=f"{corner} process and passives")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("analog supply current (uA)")
    axes.set_title("Supply current at 27 C")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    return save(shape, out, "datasheet_idd.png")


def plot_source(runs, out):
    rows = read_values(Path(runs) / "source" / "spec" / "values.csv")
    trips = swept([(conditions, value) for _, conditions, _, value in pick(rows, "trip_point")], "rsource")
    gains = swept([(conditions, value) for _, conditions, _, value in pick(rows, "gain")], "rsource")
    shape, trip_axes = figure()
    gain_axes = trip_axes.twinx()
    trip_axes.errorbar([ohms / 1e3 for ohms, _ in trips], [trip for _, trip in trips], yerr=RESOLUTION_UV / 2,
                       fmt="o-", capsize=3, color="tab:blue")
    gain_axes.plot([ohms / 1e3 for ohms, _ in gains], [gain for _, gain in gains], "s--", color="tab:red")
    trip_axes.set_xscale("log")
    trip_axes.set_xticks([ohms / 1e3 for ohms, _ in trips], [f"{ohms / 1e3:g}" for ohms, _ in trips])
    limit = max(5, *(abs(trip) + RESOLUTION_UV for _, trip in trips))
    trip_axes.set_ylim(-limit, limit)
    trip_axes.set_xlabel("source resistance on each input (kOhm)")
    trip_axes.set_ylabel("trip point (uV), bars show the 1 uV step", color="tab:blue")
    gain_axes.set_ylabel("gain to the window's end (V/V)", color="tab:red")
    trip_axes.set_title("Trip point and gain against source resistance, tt")
    trip_axes.grid(alpha=0.3, which="both")
    return save(shape, out, "datasheet_source.png")


def plot_codes(runs, codes, out):
    """Trip point less code * 10 uV: the model at every code and the transistors at a few."""
    rows = read_values(Path(runs) / "code" / "spec" / "values.csv")
    circuit = swept([(conditions, value) for _, conditions, _, value in pick(rows, "code_trip_point")], "code")
    model = read_codes(codes)
    shape, axes = figure()
    axes.plot([code for code, _ in model], [trip - code * LSB_UV for code, trip in model], "-", color="tab:blue",
              label="model, every code")
    axes.errorbar([code for code, _ in circuit], [trip - code * LSB_UV for code, trip in circuit], yerr=RESOLUTION_UV / 2,
                  fmt="o", capsize=3, color="tab:red", label="transistors, extracted")
    axes.set_xlabel("THRESHOLD_HIGH code")
    axes.set_ylabel("trip point - code x 10 uV (uV)")
    axes.set_title("Threshold error against the code at tt, no mismatch")
    axes.legend()
    axes.grid(alpha=0.3)
    return save(shape, out, "datasheet_threshold.png")


def plot_threshold_source(runs, out):
    """The threshold's gain and the input's gain against the source resistance, each relative to 1 kOhm."""
    rows = read_values(Path(runs) / "threshold_source" / "spec" / "values.csv")
    thresholds = swept([(conditions, value) for _, conditions, _, value in pick(rows, "threshold_gain")], "rsource")
    gains = swept([(conditions, value) for _, conditions, _, value in pick(rows, "threshold_input_gain")], "rsource")
    if [ohms for ohms, _ in thresholds][:1] != [1000] or [ohms for ohms, _ in gains][:1] != [1000]:
        raise PlotError("both sweeps must start at 1 kOhm")
    shape, axes = figure()
    axes.plot([ohms / 1e3 for ohms, _ in thresholds], [gain for _, gain in thresholds], "o-", color="tab:blue",
              label="threshold gain, (trip(+127) - trip(-128)) / 2.55 mV")
    axes.plot([ohms / 1e3 for ohms, _ in gains], [gain / gains[0][1] for _, gain in gains], "s--", color="tab:red",
              label="gain from the input, relative to 1 kOhm")
    axes.set_xscale("log")
    axes.set_xticks([ohms / 1e3 for ohms, _ in thresholds], [f"{ohms / 1e3:g}" for ohms, _ in thresholds])
    axes.set_xlabel("source resistance on each input (kOhm)")
    axes.set_ylabel("ratio")
    axes.set_title("Threshold gain against source resistance, tt")
    axes.legend()
    axes.grid(alpha=0.3, which="both")
    return save(shape, out, "datasheet_threshold_source.png")


def plot_dnl(runs, out):
    """DNL against the code of every mismatch sample of the DAC bench at tt."""
    import dac_meas

    folders = sorted((Path(runs) / "dac" / "spec" / "dac").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"no tt sample of the DAC bench under {runs}/dac")
    shape, axes = figure()
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        try:
            rows = dac_meas.sweep(dac_meas.records(log.read_text(errors="replace"), "code"), "code")
            _, dnl, _ = dac_meas.linearity([differential for _, differential, _, _ in rows])
        except dac_meas.MeasureError as error:
            raise PlotError(f"{log}: {error}") from None
        axes.plot(dac_meas.CODES[1:], dnl, linewidth=0.8, label=f"sample {folder.name.rsplit('_', 1)[1]}")
    axes.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhline(-0.5, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB of the end-point line)")
    axes.set_title(f"DAC DNL at tt, {len(folders)} mismatch samples")
    axes.legend(fontsize="small")
    axes.grid(alpha=0.3)
    return save(shape, out, "datasheet_dnl.png")


def plot_transfer(path, out):
    points = read_transfer(path)
    shape, axes = figure()
    axes.plot([level for level, _ in points], [share for _, share in points], "o-", markersize=3)
    axes.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_ylim(-0.02, 1.02)
    axes.set_xlabel("differential input (uV)")
    axes.set_ylabel("share of noisy windows decided high")
    axes.set_title(f"Transfer curve of the model at tt, {len(points)} levels")
    axes.grid(alpha=0.3)
    return save(shape, out, "datasheet_transfer.png")


# the outputs by their column in read_window's points
OUTPUTS = {1: "TRIP", 2: "TRIP_LOW"}


def plot_window(path, out):
    low, high = read_window(path)
    shape, (left, right) = figure(2, sharey=True)
    # each panel draws its own output, and the other output's share, which stays 0, in grey
    for axes, sweep, side, mine, other in ((left, low, "low", 2, 1), (right, high, "high", 1, 2)):
        levels = [point[0] for point in sweep]
        axes.plot(levels, [point[mine] for point in sweep], "o-", markersize=3, label=OUTPUTS[mine])
        axes.plot(levels, [point[other] for point in sweep], "x", markersize=3, color="0.5", label=OUTPUTS[other])
        axes.axhline(0.5, color="0.5", linestyle="--", linewidth=0.8)
        axes.set_ylim(-0.02, 1.02)
        axes.set_xlabel("differential input (uV)")
        axes.set_title(f"around the {side} threshold")
        axes.legend(fontsize="small")
        axes.grid(alpha=0.3)
    left.set_ylabel("share of noisy periods with the output high")
    shape.suptitle(f"Window mode of the model at tt, {len(low)} levels a threshold")
    return save(shape, out, "datasheet_window.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", help="folder of the datasheet runs, one --out folder a bench")
    parser.add_argument("--offsets", help="values.csv of a signoff run with the offset row")
    parser.add_argument("--transfer", help="transfer.csv of the model")
    parser.add_argument("--window", help="window.csv of the model's window mode")
    parser.add_argument("--codes", help="codes.csv of the model, drawn with the --runs code sweep")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    jobs = []
    if args.runs:
        jobs += [(draw, args.runs) for draw in (plot_wave, plot_noise, plot_idd, plot_source, plot_threshold_source, plot_dnl)]
        if args.codes:
            jobs.append((lambda runs, out: plot_codes(runs, args.codes, out), args.runs))
    if args.offsets:
        jobs.append((plot_offsets, args.offsets))
    if args.transfer:
        jobs.append((plot_transfer, args.transfer))
    if args.window:
        jobs.append((plot_window, args.window))
    if not jobs:
        parser.error("give --runs, --offsets, --transfer or --window")
    try:
        for draw, source in jobs:
            print(f"wrote {draw(source, args.out)}")
    except PlotError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
