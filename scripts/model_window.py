#!/usr/bin/env python3
"""Window-mode transfer of the behavioural model: the share of periods with TRIP and with TRIP_LOW high
at each input level around each threshold, from the parameters that the model bench wrote
(model.plusargs), at debounce count 1. Run by make window-transfer, outside CI.

It writes input_uv,trip,trip_low and prints, for each output, the input where it is high half the time
and half the input span from 15.87 % to 84.13 %, the input noise sigma if the noise is Gaussian.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_transfer import TransferError, read_plusargs, width  # noqa: E402

HEADER = "window input_uv,trip,trip_low"


def parse_window(text, levels):
    """(input in uV, share of TRIP, share of TRIP_LOW) of the 'window x,y,z' lines, levels around each threshold."""
    if HEADER not in text.splitlines():
        raise TransferError("the model run printed no window header")
    points = []
    for line in text.splitlines():
        if line.startswith("window ") and line != HEADER:
            match = re.fullmatch(r"window (\S+),(\S+),(\S+)", line)
            try:
                values = tuple(map(float, match.groups())) if match else None
            except ValueError:
                values = None
            if values is None:
                raise TransferError(f"unparsed line: {line!r}")
            if not all(0 <= share <= 1 for share in values[1:]):
                raise TransferError(f"a share lies outside 0 to 1: {line!r}")
            points.append(values)
    if len(points) != 2 * levels:
        raise TransferError(f"the model run printed {len(points)} levels, not {2 * levels}")
    return points


def edges(points, levels):
    """Middle and width of TRIP over the high sweep and of TRIP_LOW over the low sweep, in uV.

    The low sweep comes first. TRIP_LOW falls as the input rises, so its complement is measured.
    """
    low_sweep, high_sweep = points[:levels], points[levels:]
    if max(trip for _, trip, _ in low_sweep) > 0 or max(low for _, _, low in high_sweep) > 0:
        raise TransferError("an output was high around the other output's threshold")
    trip = width([(level, share) for level, share, _ in high_sweep])
    trip_low = width([(level, 1 - share) for level, _, share in low_sweep])
    return trip, trip_low


def run(binary, plusargs, high_code, low_code, periods, levels, step, seed):
    command = ["vvp", "-n", str(binary), *plusargs, f"+code={high_code}", f"+low_code={low_code}",
               f"+window_periods={periods}", f"+levels={levels}", f"+level_step={step:.6e}", f"+seed={seed}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise TransferError(f"vvp failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", required=True, help="model/tb_model_trip.sv built with the model and the sequencer")
    parser.add_argument("--plusargs", required=True, help="model.plusargs of a nominal model bench run")
    parser.add_argument("--out", required=True, help="window.csv to write")
    parser.add_argument("--high-code", type=int, default=20)
    parser.add_argument("--low-code", type=int, default=-20)
    parser.add_argument("--periods", type=int, default=1000)
    parser.add_argument("--levels", type=int, default=41)
    parser.add_argument("--step", type=float, default=1e-6, help="input step between levels (V)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if not Path(args.vvp).is_file():
            raise TransferError(f"{args.vvp} is missing")
        if not -128 <= args.low_code < args.high_code <= 127:
            raise TransferError(f"codes {args.low_code} and {args.high_code} are not a window")
        plusargs = read_plusargs(args.plusargs)
        text = run(args.vvp, plusargs, args.high_code, args.low_code, args.periods, args.levels, args.step, args.seed)
        points = parse_window(text, args.levels)
        (trip_middle, trip_sigma), (low_middle, low_sigma) = edges(points, args.levels)
    except TransferError as error:
        print(f"window transfer failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("input_uv,trip,trip_low\n" + "".join(f"{level:.4f},{trip:.4f},{low:.4f}\n" for level, trip, low in points))
    print(f"periods = {args.periods}")
    print(f"levels = {args.levels}")
    print(f"seed = {args.seed}")
    print(f"codes = {args.low_code} {args.high_code}")
    print(f"trip_half_uv = {trip_middle:.4f}")
    print(f"trip_sigma_uv = {trip_sigma:.4f}")
    print(f"trip_low_half_uv = {low_middle:.4f}")
    print(f"trip_low_sigma_uv = {low_sigma:.4f}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
