#!/usr/bin/env python3
"""Model bench: the blocks' parameters on one mismatch draw, the model's trip point from them, and the
trip point of the whole transistor comparator on the same draw."""

import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import erdoc_meas as meas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CAPACITANCE = meas.CAPACITANCE
RAMP = 0.8e-3             # transconductor ramp input, as in benches/model/blocks.sp
PROBE = 1e-3              # preamplifier probe input
SEGMENTS = [              # reset opens, fit starts, swap, reset closes (s)
    (1.0e-6, 1.3e-6, 3.0e-6, 4.0e-6),
    (4.5e-6, 4.8e-6, 6.5e-6, 7.5e-6),
]
LATCH_START = 8.5e-6
SETTLE = 0.1e-6           # skipped after a swap
DECIDED = 90e-9           # read the decision this long after each strobe edge
RAMP_FIT = 30e-9          # plate ramp fitted over this time before each strobe of the latch delay deck
SAME_DRAW = 0.1e-3        # preamplifier output at zero input in the two decks
SHIFT = 2e-3              # bench-imposed threshold shift of one preamplifier input device
PLUSARGS = "model.plusargs"  # the parameters as the model testbench reads them


class BenchError(Exception):
    pass


# deck assembly

def subckt_names(text):
    return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def inline(path, skip, root, top=True):
    """The lines of a deck with its includes written out, the subcircuits in skip left out (the netlist
    under test defines them), and $ROOT replaced by root."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines, dropping = [], None
    for number, line in enumerate(path.read_text().splitlines()):
        words = line.split()
        if top and number == 0:
            continue
        if dropping:
            if words[:1] and words[0].lower() == ".ends":
                dropping = None
            continue
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in skip:
            dropping = words[1]
            continue
        if words[:1] and words[0].lower() == ".include":
            lines += inline(path.parent / words[1].strip("\"'"), skip, root, top=False)
        elif words[:1] and words[0].lower() == ".end":
            continue
        else:
            lines.append(line.replace("$ROOT", root))
    if dropping:
        raise BenchError(f"{path}: subcircuit {dropping} has no .ends")
    return lines


def write_deck(folder, name, bench, header, netlist):
    # ngspice lowercases the d_cosim arguments, so the project is reached through a lowercase link
    link = Path(folder) / "project"
    if not link.is_symlink():
        link.symlink_to(ROOT)
    skip = subckt_names(Path(netlist).read_text())
    body = inline(ROOT / bench, skip, "./project")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join([f"* model bench: {name}", f".include {header}", f".include {netlist}", *body, ".end", ""]))
    return deck


FAILURE = re.compile(r"(?im)^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*no such command|"
                     r".*unable to open|.*undefined parameter)")


def simulate(folder, deck):
    log = Path(folder) / (Path(deck).stem + ".log")
    with open(log, "w") as output:
        # line-buffered, as signoff runs its decks: block-buffered echo lines into a file were split by
        # ngspice's unbuffered "condition met" messages, and a split record cannot be read
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = FAILURE.search(text)
    if done.returncode or failed:
        raise BenchError(f"ngspice failed on {Path(deck).name}: {failed[0].strip() if failed else f'exit {done.returncode}'}; see {log}")
    return text


# block parameters

def preamp(text):
    """A1 and the offset at the preamplifier input, from the operating points in phase A and B."""
    outputs = {}
    for entry in meas.records(text, "preamp"):
        phase, level, out = meas.need(entry, "phase", "input", "out")
        outputs[int(phase), int(level)] = out
    if set(outputs) != {(phase, level) for phase in (0, 1) for level in (-1, 0, 1)}:
        raise BenchError(f"preamplifier records for {sorted(outputs)}, where phases 0 and 1 at inputs -1, 0 and 1 are needed")
    gain_a = (outputs[0, 1] - outputs[0, -1]) / (2 * PROBE)
    gain_b = (outputs[1, 1] - outputs[1, -1]) / (2 * PROBE)
    if gain_a <= 0 or gain_b >= 0:
        raise BenchError(f"preamplifier gain {gain_a:.4g} in phase A and {gain_b:.4g} in phase B: the chopper must swap its sign")
    offset_a, offset_b = outputs[0, 0] / gain_a, outputs[1, 0] / -gain_b
    return {"a1": (gain_a - gain_b) / 2, "a1_phase_a": gain_a, "a1_phase_b": -gain_b,
            "vos_pre": (offset_a + offset_b) / 2, "zero_out": outputs[0, 0], "zero_out_b": outputs[1, 0]}


def threshold_term(text, blocks):
    """The trip point's shift at the end codes, from the preamplifier output at zero input in both
    phases, each phase referred to the input by its own gain at code 0."""
    outputs = {}
    for entry in meas.records(text, "threshold"):
        phase, code, out = meas.need(entry, "phase", "code", "out")
        outputs[int(phase), int(code)] = out
    if set(outputs) != {(phase, code) for phase in (0, 1) for code in meas.END_CODES}:
        raise BenchError(f"threshold records for {sorted(outputs)}, where phases 0 and 1 at codes "
                         f"{meas.END_CODES[0]} and {meas.END_CODES[1]} are needed")
    gains = {0: blocks["a1_phase_a"], 1: -blocks["a1_phase_b"]}
    zero = {0: blocks["zero_out"], 1: blocks["zero_out_b"]}
    shift = {code: sum(-(outputs[phase, code] - zero[phase]) / gains[phase] for phase in (0, 1)) / 2
             for code in meas.END_CODES}
    return {"vth_neg": shift[meas.END_CODES[0]], "vth_pos": shift[meas.END_CODES[1]]}


def read_wrdata(path, columns):
    """Rows of (time, value, value, ...) from an ngspice wrdata file of `columns` vectors."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * columns:
            raise BenchError(f"{path.name}: a line of {len(words)} numbers, {2 * columns} expected: {line.strip()[:80]}")
        numbers = [float(word) for word in words]
        rows.append((numbers[0], *numbers[1::2]))
    if len(rows) < 10:
        raise BenchError(f"{path.name} holds {len(rows)} rows")
    return rows


def linear_fit(basis, values):
    """Least squares of values on two basis columns; returns the two weights and the residual."""
    s11 = sum(a * a for a, _ in basis)
    s12 = sum(a * b for a, b in basis)
    s22 = sum(b * b for _, b in basis)
    y1 = sum(a * y for (a, _), y in zip(basis, values))
    y2 = sum(b * y for (_, b), y in zip(basis, values))
    det = s11 * s22 - s12 * s12
    if det == 0:
        raise BenchError("the fit is singular")
    w1, w2 = (y1 * s22 - y2 * s12) / det, (y2 * s11 - y1 * s12) / det
    residual = sum((w1 * a + w2 * b - y) ** 2 for (a, b), y in zip(basis, values))
    return w1, w2, residual


def leaky_fit(points, origin, tau=None):
    """Fit v = v0 exp(-x) + slope tau (1 - exp(-x)), x = (t - origin)/tau, to (t, v) points.

    Returns (v0, slope, tau); tau is searched on a log grid and refined unless it is given."""
    if len(points) < 5:
        raise BenchError(f"{len(points)} points to fit")

    def solve(trial):
        basis = [(math.exp(-(t - origin) / trial), trial * -math.expm1(-(t - origin) / trial)) for t, _ in points]
        return linear_fit(basis, [v for _, v in points])

    if tau is not None:
        v0, slope, _ = solve(tau) if math.isfinite(tau) else linear_fit([(1.0, t - origin) for t, _ in points], [v for _, v in points])
        return v0, slope, tau
    grid = [10 ** (-6.5 + step * 0.02) for step in range(226)]
    best = min(grid, key=lambda trial: solve(trial)[2])
    low, high = best / 10 ** 0.02, best * 10 ** 0.02
    for _ in range(60):
        first, second = low + (high - low) * 0.382, low + (high - low) * 0.618
        if solve(first)[2] < solve(second)[2]:
            high = second
        else:
            low = first
    tau = (low + high) / 2
    if tau >= grid[-1] / 10 ** 0.02:
        tau = math.inf
        v0, slope, _ = linear_fit([(1.0, t - origin) for t, _ in points], [v for _, v in points])
        return v0, slope, tau
    v0, slope, _ = solve(tau)
    return v0, slope, tau


def value_at(v0, slope, tau, origin, time):
    if math.isinf(tau):
        return v0 + slope * (time - origin)
    x = (time - origin) / tau
    return v0 * math.exp(-x) - slope * tau * math.expm1(-x)


def ramps(rows):
    """Transconductor slope, chopped offset, leak and swap charge sharing from the two ramps, and the
    latch offset from the strobes of the latch ramp. rows: (time, capp, capn, strobe, dec)."""
    found = []
    for opened, fitted, swap, closed in SEGMENTS:
        before = [(t, p - n) for t, p, n, _, _ in rows if fitted <= t <= swap - 5e-9]
        after = [(t, p - n) for t, p, n, _, _ in rows if swap + SETTLE <= t <= closed - 5e-9]
        v0, slope, tau = leaky_fit(before, opened)
        crossing = value_at(v0, slope, tau, opened, swap)
        jumped, _, _ = leaky_fit(after, swap, tau=tau)
        found.append({"slope": slope, "tau": tau, "before": crossing, "jump": jumped - crossing})
    up, down = found
    if up["slope"] <= down["slope"]:
        raise BenchError(f"the ramp at +{RAMP:g} V rises at {up['slope']:.4g} V/s, no faster than the one at -{RAMP:g} V")
    gain = (up["slope"] - down["slope"]) / (2 * RAMP)
    vc = RAMP * (up["slope"] + down["slope"]) / (up["slope"] - down["slope"])
    if abs(up["before"] - down["before"]) < 10e-3:
        raise BenchError("the two swaps came at nearly the same voltage, so they give no charge sharing")
    share = -(up["jump"] - down["jump"]) / (up["before"] - down["before"])
    taus = [entry["tau"] for entry in found]
    return {"gain_per_c": gain, "vc": vc, "tau": sum(taus) / 2 if all(map(math.isfinite, taus)) else math.inf,
            "cp_ratio": share / (2 - share), "swap_step": (up["jump"] + down["jump"]) / 2 + share * (up["before"] + down["before"]) / 2,
            **latch(rows)}


def strobe_level(rows):
    """The strobe's high level in rows of (time, capp, capn, strobe, dout)."""
    high = max(strobe for _, _, _, strobe, _ in rows)
    if high <= 0:
        raise BenchError("the strobe never rose")
    return high


def decision_after(rows, times, moment, high):
    """The latch's decision, read DECIDED after a strobe edge at moment; times are the rows' times."""
    index = bisect.bisect_left(times, moment + DECIDED)
    if index == len(rows):
        raise BenchError(f"no decision read after the strobe at {moment:.4g} s")
    return rows[index][4] > high / 2


def latch(rows):
    """The capacitor voltage at which the latch decision turns from 0 to 1 under the rising latch ramp."""
    high = strobe_level(rows)
    times = [row[0] for row in rows]
    edges, decisions = [], []
    for (t1, p1, n1, s1, _), (t2, p2, n2, s2, _) in zip(rows, rows[1:]):
        if t1 >= LATCH_START and s1 < high / 2 <= s2 and t2 + DECIDED <= rows[-1][0]:
            share = (high / 2 - s1) / (s2 - s1)
            edges.append((t1 + share * (t2 - t1), (p1 - n1) + share * ((p2 - n2) - (p1 - n1))))
    for moment, _ in edges:
        decisions.append(decision_after(rows, times, moment, high))
    # the ramp turns from the fast descent within a few strobes, and is read from its lowest point
    lowest = min(range(len(edges)), key=lambda index: edges[index][1]) if edges else 0
    if any(decisions[:lowest]):
        raise BenchError("the latch decided 1 before the ramp turned")
    edges, decisions = edges[lowest:], decisions[lowest:]
    if len(edges) < 10:
        raise BenchError(f"{len(edges)} strobes in the latch ramp")
    voltages = [voltage for _, voltage in edges]
    if voltages != sorted(voltages):
        raise BenchError("the latch ramp does not rise through the strobes")
    if all(decisions) or not any(decisions):
        raise BenchError(f"every strobe from {voltages[0]*1e3:.3g} mV to {voltages[-1]*1e3:.3g} mV decided {int(decisions[0])}")
    first = decisions.index(True)
    if not all(decisions[first:]):
        raise BenchError("the latch decisions are not monotonic in the ramp")
    return {"vos_latch": (voltages[first - 1] + voltages[first]) / 2, "latch_step": voltages[first] - voltages[first - 1]}


def latch_delay(rows):
    """The time from the strobe's rising edge at the latch's buffer to the instant the latch samples its
    inputs, from plate ramps that cross zero a little later at each strobe. rows: (time, capp, capn,
    strobe, dout). A rising ramp decides 1 while its crossing comes less than delay - vos/slope after
    the strobe, a falling ramp once it comes more than delay + vos/slope after it, so the mean of the
    two boundaries is the delay."""
    high = strobe_level(rows)
    times = [row[0] for row in rows]
    edges = [t1 + (high / 2 - s1) / (s2 - s1) * (t2 - t1)
             for (t1, _, _, s1, _), (t2, _, _, s2, _) in zip(rows, rows[1:]) if s1 < high / 2 <= s2]
    found = {True: [], False: []}
    for edge in edges:
        # the ramp's zero crossing from a line through the 30 ns before the strobe, because the
        # latch's kickback disturbs the plates once the strobe arrives
        window = rows[bisect.bisect_left(times, edge - RAMP_FIT):bisect.bisect_right(times, edge)]
        before = [(t, p - n) for t, p, n, _, _ in window]
        if len(before) < 5:
            raise BenchError(f"{len(before)} points in the ramp before the strobe at {edge:.4g} s")
        slope, level, _ = linear_fit([(t - edge, 1.0) for t, _ in before], [v for _, v in before])
        if abs(slope) * RAMP_FIT < 1e-3:
            raise BenchError(f"the plates moved {abs(slope) * RAMP_FIT * 1e3:.3g} mV in the ramp before the strobe at {edge:.4g} s")
        moment = -level / slope
        if abs(moment) > 2 * RAMP_FIT:
            raise BenchError(f"the ramp before the strobe at {edge:.4g} s crosses zero {moment * 1e9:.3g} ns from it")
        found[slope > 0].append((moment, decision_after(rows, times, edge, high)))

    boundaries = {}
    for rising, expected_first in ((True, True), (False, False)):
        points = sorted(found[rising])
        if len(points) < 10:
            raise BenchError(f"{len(points)} {'rising' if rising else 'falling'} ramps met a strobe")
        decisions = [decided for _, decided in points]
        flips = [index for index in range(1, len(points)) if decisions[index] != decisions[index - 1]]
        if len(flips) != 1 or decisions[0] != expected_first:
            raise BenchError(f"the {'rising' if rising else 'falling'} ramps do not turn the decision once, "
                             f"from {int(expected_first)}: {''.join(str(int(decided)) for decided in decisions)}")
        boundaries[rising] = (points[flips[0] - 1][0] + points[flips[0]][0]) / 2
    return {"latch_delay": (boundaries[True] + boundaries[False]) / 2,
            "latch_delay_step": max(points[index][0] - points[index - 1][0] for index in range(1, len(points)))}


def noise(text):
    found = meas.records(text, "noise")
    if len(found) != 1:
        raise BenchError(f"{len(found)} noise records")
    return meas.need(found[0], "en")[0]


# model

def model_build(folder):
    binary = Path(folder) / "model_trip.vvp"
    sources = [ROOT / "model/erdoc_model.sv", ROOT / "rtl/erdoc_seq.sv", ROOT / "model/tb_model_trip.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    return binary


def plusargs(parameters):
    """The model's parameters as the testbench's vvp plusargs."""
    return [f"+{name}={value:.9e}" for name, value in parameters.items()]


def write_plusargs(path, parameters):
    """The plusargs, a line each, for runs outside the bench (make transfer)."""
    Path(path).write_text("".join(f"{argument}\n" for argument in plusargs(parameters)))


def model_trip(binary, parameters, extra=()):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs(parameters), *extra], capture_output=True, text=True)
    figures = dict(re.findall(r"(?m)^(trip_uv|gain) = (\S+)$", done.stdout))
    if done.returncode or set(figures) != {"trip_uv", "gain"}:
        raise BenchError(f"the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return float(figures["trip_uv"]), float(figures["gain"])


def model_parameters(blocks):
    a1 = blocks["a1"]
    return {"a1": a1, "vos_pre": blocks["vos_pre"], "gm2": blocks["gain_per_c"] * CAPACITANCE / a1,
            "vos_gm": (blocks["vc"] - blocks["vos_pre"]) * a1, "c": CAPACITANCE,
            "tau": blocks["tau"] if math.isfinite(blocks["tau"]) else 1.0,
            "cp": blocks["cp_ratio"] * CAPACITANCE, "vos_latch": blocks["vos_latch"],
            "latch_delay": blocks["latch_delay"], "en": blocks["en"],
            "vth_neg": blocks["vth_neg"], "vth_pos": blocks["vth_pos"]}


# mismatch statistics from the pair areas and the kit's coefficient

def device_area(path, instance):
    text = Path(path).read_text()
    found = re.search(rf"(?im)^{re.escape(instance)}\s.*\bw=([\d.]+)u\s+l=([\d.]+)u", text)
    if not found:
        raise BenchError(f"{instance} with w and l in um not found in {path}")
    return float(found[1]) * float(found[2])


def pmos_matching():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    found = re.search(r"(?m)^\.param\s+sg13g2_lv_pmos_delvto_mm\s*=\s*(\S+)", path.read_text()) if path.is_file() else None
    if not found:
        raise BenchError(f"the PMOS threshold matching coefficient is not in {path}")
    return float(found[1]) * 1e-6  # V m, for areas in m2


def shifted_netlist(netlist, target):
    """A copy of the netlist whose INP-side preamplifier pair devices see their gate SHIFT higher."""
    lines, count, inside = [], 0, False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "erdoc_core"]:
            inside = True
        if inside and len(words) > 5 and words[2] == "chopp" and words[5] == "sg13_lv_pmos" and "xpreamp_tail" in (words[1], words[3]):
            words[2] = "chopp_shifted"
            line = " ".join(words)
            count += 1
        if inside and words[:1] == [".ends"]:
            lines.append(f"vshift chopp_shifted chopp dc {SHIFT}")
            inside = False
        lines.append(line)
    if count == 0:
        raise BenchError("no preamplifier pair device with its gate on chopp in the extracted core")
    Path(target).write_text("\n".join(lines) + "\n")
    return count


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    sampled = bool(os.environ.get("SIGNOFF_SEED"))

    blocks_log = simulate(folder, write_deck(folder, "blocks", "benches/model/blocks.sp", header, netlist))
    simulate(folder, write_deck(folder, "latch_delay", "benches/model/latch_delay.sp", header, netlist))
    search_log = simulate(folder, write_deck(folder, "search", "benches/offset.sp", header, netlist))
    threshold_log = simulate(folder, write_deck(folder, "threshold", "benches/threshold.sp", header, netlist))

    blocks = preamp(blocks_log)
    blocks |= ramps(read_wrdata(folder / "ramps.txt", 4))
    blocks |= latch_delay(read_wrdata(folder / "latch_delay.txt", 4))
    blocks |= threshold_term(blocks_log, blocks)

    # the transconductor is balanced at zero input only without mismatch, so a sample takes no noise
    blocks["en"] = noise(blocks_log) if not sampled else 0.0
    transistors = meas.offset(search_log)
    transistor_ends = meas.threshold(threshold_log)
    windows = {int(entry["window"]): entry for entry in meas.records(search_log, "window")}
    drawn = abs(meas.need(windows[1], "preamp")[0] - blocks["zero_out"])
    if drawn > SAME_DRAW:
        raise BenchError(f"the preamplifier outputs at zero input differ by {drawn*1e3:.3g} mV between the decks: not the same draw")

    binary = model_build(folder)
    parameters = model_parameters(blocks)
    write_plusargs(folder / PLUSARGS, parameters)
    trip, gain = model_trip(binary, parameters)
    figures = {
        "a1": blocks["a1"], "vos_pre_mv": blocks["vos_pre"] * 1e3, "gm2_us": parameters["gm2"] * 1e6,
        "vc_mv": blocks["vc"] * 1e3, "tau_us": blocks["tau"] * 1e6, "cp_ff": parameters["cp"] * 1e15,
        "swap_step_mv": blocks["swap_step"] * 1e3, "vos_latch_mv": blocks["vos_latch"] * 1e3,
        "latch_step_mv": blocks["latch_step"] * 1e3, "latch_delay_ns": blocks["latch_delay"] * 1e9,
        "latch_delay_step_ns": blocks["latch_delay_step"] * 1e9, "same_draw_uv": drawn * 1e6,
        "gain": gain, "trip_uv": trip, "transistor_gain": transistors["gain"],
        "transistor_trip_uv": transistors["offset_uv"], "transistor_resolution_uv": transistors["resolution_uv"],
        "trip_error_uv": abs(trip - transistors["offset_uv"]),
        "vth_neg_uv": parameters["vth_neg"] * 1e6, "vth_pos_uv": parameters["vth_pos"] * 1e6,
    }

    # end codes, each against the transistors' search at that code
    errors = []
    for code, name in zip(meas.END_CODES, ("low", "high")):
        model = model_trip(binary, parameters, (f"+code={code}",))[0]
        figures |= {f"trip_{name}_uv": model, f"transistor_trip_{name}_uv": transistor_ends[f"trip_{name}_uv"],
                    f"trip_error_{name}_uv": model - transistor_ends[f"trip_{name}_uv"]}
        errors.append(abs(model - transistor_ends[f"trip_{name}_uv"]))
    figures |= {"end_code_error_uv": max(errors), "threshold_gain": transistor_ends["gain"],
                "model_threshold_gain": (figures["trip_high_uv"] - figures["trip_low_uv"]) * 1e-6
                / ((meas.END_CODES[1] - meas.END_CODES[0]) * meas.LSB)}

    if not sampled:
        figures["en_nv"] = blocks["en"] * 1e9

        # sigma of the trip point from the input pairs' threshold mismatch
        matching = pmos_matching()
        pair = {name: math.sqrt(2) * matching / math.sqrt(device_area(ROOT / path, instance) * 1e-12)
                for name, path, instance in [("preamp", "spice/preamp.sp", "xminp"), ("gm", "spice/gm.sp", "xminp"),
                                             ("latch", "spice/latch.sp", "xmp_in_p")]}
        sigma_vc = math.hypot(pair["preamp"], pair["gm"] / blocks["a1"])
        per_vc = (model_trip(binary, parameters | {"vos_pre": parameters["vos_pre"] + 1e-3})[0] - trip) / 1e-3
        per_latch = (model_trip(binary, parameters | {"vos_latch": parameters["vos_latch"] + 1e-3})[0] - trip) / 1e-3
        figures |= {"sigma_vc_mv": sigma_vc * 1e3, "sigma_latch_mv": pair["latch"] * 1e3,
                    "trip_per_vc_uv_mv": per_vc * 1e-3, "trip_per_latch_uv_mv": per_latch * 1e-3,
                    "trip_sigma_uv": math.hypot(per_vc * sigma_vc, per_latch * pair["latch"])}

        # drift under a threshold shift of one preamplifier input device, model and transistors. The
        # transistor search splits it at 3 ns before the strobe into the integrator's share and the
        # rest, which the latch sees as the capacitors slew on to the instant it samples them.
        added = parameters | {"vos_pre": parameters["vos_pre"] + SHIFT}
        shifted = model_trip(binary, added)[0]
        devices = shifted_netlist(netlist, folder / "shifted.spice")
        shifted_log = simulate(folder, write_deck(folder, "search_shifted", "benches/offset.sp", header, folder / "shifted.spice"))
        moved = meas.offset(shifted_log)
        figures |= {"drift_uv": abs(shifted - trip), "drift_signed_uv": shifted - trip,
                    "drift_without_latch_delay_uv": model_trip(binary, added | {"latch_delay": 0.0})[0]
                    - model_trip(binary, parameters | {"latch_delay": 0.0})[0],
                    "transistor_drift_uv": moved["offset_uv"] - transistors["offset_uv"],
                    "transistor_drift_prelatch_uv": moved["prelatch_uv"] - transistors["prelatch_uv"],
                    "transistor_drift_latch_uv": moved["latch_term_uv"] - transistors["latch_term_uv"],
                    "shifted_vc_mv": moved["vc_mv"], "shifted_ripple_mv": moved["ripple_mv"], "shifted_devices": devices}

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, meas.MeasureError, KeyError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
