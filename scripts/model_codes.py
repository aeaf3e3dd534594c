#!/usr/bin/env python3
"""Trip point of the behavioural model at every threshold code, from the parameters that the model
bench wrote (model.plusargs), for the datasheet's curve of trip point against code. Run by make codes.
It writes code,trip_uv and prints the worst departure from code * 10 uV."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_transfer import TransferError, read_plusargs  # noqa: E402

LSB_UV = 10.0
CODES = range(-128, 128)


def trip_at(binary, plusargs, code):
    done = subprocess.run(["vvp", "-n", str(binary), *plusargs, f"+code={code}"], capture_output=True, text=True)
    found = re.findall(r"(?m)^trip_uv = (\S+)$", done.stdout)
    if done.returncode or len(found) != 1:
        raise TransferError(f"the model run at code {code} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return float(found[0])


def sweep(binary, plusargs, codes=CODES):
    points = [(code, trip_at(binary, plusargs, code)) for code in codes]
    steps = [later - earlier for (_, earlier), (_, later) in zip(points, points[1:])]
    if any(step <= 0 for step in steps):
        raise TransferError("the trip point does not rise with every code")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vvp", required=True, help="model/tb_model_trip.sv built with the model and the sequencer")
    parser.add_argument("--plusargs", required=True, help="model.plusargs of a nominal model bench run")
    parser.add_argument("--out", required=True, help="codes.csv to write")
    args = parser.parse_args(argv)
    try:
        if not Path(args.vvp).is_file():
            raise TransferError(f"{args.vvp} is missing")
        points = sweep(args.vvp, [argument for argument in read_plusargs(args.plusargs) if not argument.startswith("+code=")])
    except TransferError as error:
        print(f"codes failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("code,trip_uv\n" + "".join(f"{code},{trip:.4f}\n" for code, trip in points))
    worst = max(points, key=lambda point: abs(point[1] - point[0] * LSB_UV))
    print(f"codes = {len(points)}")
    print(f"worst_error_uv = {worst[1] - worst[0] * LSB_UV:.4f}")
    print(f"worst_code = {worst[0]}")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
