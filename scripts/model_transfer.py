#!/usr/bin/env python3
"""Transfer curve of the behavioural model: the share of noisy windows decided high at each input level
around the trip point, from the parameters that the model bench wrote (model.plusargs).

The curve is too long a record for the transistors (41 levels of 1,000 windows), so it is made on the
model only, outside CI, by make transfer. It writes input_uv,fraction_high and prints the trip point and
the width of the curve (half the input span from 15.87 % to 84.13 % high, the input noise sigma if the
noise is Gaussian).
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

LOW, HIGH = 0.5 - 0.5 * math.erf(1 / math.sqrt(2)), 0.5 + 0.5 * math.erf(1 / math.sqrt(2))


class TransferError(Exception):
    pass


def read_plusargs(path):
    """The '+name=value' lines of the model bench's plusargs file, in order."""
    path = Path(path)
    if not path.is_file():
        raise TransferError(f"{path} is missing")
    arguments = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\+(\w+)=(\S+)", line.strip())
        if not match:
            raise TransferError(f"{path}:{number}: not a +name=value line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise TransferError(f"{path}:{number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise TransferError(f"{path}:{number}: {match[1]} is not finite")
        arguments.append(f"+{match[1]}={match[2]}")
    names = {argument[1:].split("=")[0] for argument in arguments}
    missing = {"a1", "vos_pre", "gm2", "c", "tau", "cp", "vos_latch", "en"} - names
    if missing:
        raise TransferError(f"{path} lacks {', '.join(sorted(missing))}")
    return arguments


def parse_transfer(text, levels):
    """(input in uV, share high) of the testbench's 'transfer x,y' lines; exactly `levels` of them."""
    if "transfer input_uv,fraction_high" not in text:
        raise TransferError("the model run printed no transfer header")
    points = []
    for line in text.splitlines():
        if line.startswith("transfer ") and line != "transfer input_uv,fraction_high":
            match = re.fullmatch(r"transfer (\S+),(\S+)", line)
            if not match:
                raise TransferError(f"unparsed line: {line!r}")
            try:
                level, share = float(match[1]), float(match[2])
            except ValueError:
                raise TransferError(f"unparsed line: {line!r}") from None
            if not 0 <= share <= 1:
                raise TransferError(f"share {share:g} lies outside 0 to 1: {line!r}")
            points.append((level, share))
    if len(points) != levels:
        raise TransferError(f"the model run printed {len(points)} levels, not {levels}")
    return points


def crossing(points, share):
    """Input at which the curve first reaches `share`, rising with the input, by linear interpolation."""
    ordered = sorted(points)
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if y0 < share <= y1:
            return x0 + (share - y0) * (x1 - x0) / (y1 - y0)
    raise TransferError(f"the curve does not rise through {share:.4f} with the input")


def width(points):
    """Middle and half the span from 15.87 % to 84.13 % high, both in uV."""
    ordered = sorted(points)
    if ordered[0][1] > LOW or ordered[-1][1] < HIGH:
        raise TransferError("the levels do not reach from below 16 % to above 84 % high")
    low, middle, high = crossing(ordered, LOW), crossing(ordered, 0.5), crossing(ordered, HIGH)
    return middle, (high - low) / 2


def run(binary, plusargs, windows, levels, step, seed):
    command = ["vvp", "-n", str(binary), *plusargs, f"+windows={windows}", f"+levels={levels}",
               f"+level_step={step:.6e}", f"+seed={seed}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise TransferError(f"vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", required=True, help="model/tb_model_trip.sv built with the model and the sequencer")
    parser.add_argument("--plusargs", required=True, help="model.plusargs of a nominal model bench run")
    parser.add_argument("--out", required=True, help="transfer.csv to write")
    parser.add_argument("--windows", type=int, default=1000)
    parser.add_argument("--levels", type=int, default=41)
    parser.add_argument("--step", type=float, default=1e-6, help="input step between levels (V)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if not Path(args.vvp).is_file():
            raise TransferError(f"{args.vvp} is missing")
        plusargs = read_plusargs(args.plusargs)
        text = run(args.vvp, plusargs, args.windows, args.levels, args.step, args.seed)
        points = parse_transfer(text, args.levels)
        trip = re.search(r"(?m)^trip_uv = (\S+)$", text)
        if not trip:
            raise TransferError("the model run printed no trip_uv")
        middle, sigma = width(points)
    except TransferError as error:
        print(f"transfer failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("input_uv,fraction_high\n" + "".join(f"{level:.4f},{share:.4f}\n" for level, share in points))
    print(f"windows = {args.windows}")
    print(f"levels = {args.levels}")
    print(f"seed = {args.seed}")
    print(f"trip_uv = {float(trip[1]):.4f}")
    print(f"half_high_uv = {middle:.4f}")
    print(f"sigma_uv = {sigma:.4f}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
