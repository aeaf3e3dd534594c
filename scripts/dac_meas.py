#!/usr/bin/env python3
"""Figures of the threshold DAC bench, from the code records that benches/dac.sp writes to its log."""

import argparse
import math
import os
import sys
from pathlib import Path

CODES = list(range(-128, 128))
COMMON_MODE = 0.3
NOMINAL_LSB = 80e-6


class MeasureError(Exception):
    pass


def records(text, kind):
    """Every 'rec KIND NUMBER key value ...' line as a dict, the number under 'code'."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "rec" or words[1] != kind:
            continue
        rest = words[2:]
        if len(rest) % 2 == 0:
            raise MeasureError(f"garbled record: {line.strip()}")
        entry = {}
        for key, value in zip(["code", *rest[1::2]], [rest[0], *rest[2::2]]):
            try:
                entry[key] = float(value)
            except ValueError as error:
                raise MeasureError(f"garbled record: {line.strip()}") from error
            if not math.isfinite(entry[key]):
                raise MeasureError(f"record with a value that is not finite: {line.strip()}")
        found.append(entry)
    return found


def sweep(entries, kind):
    """Records of one pass as (code, differential, common, idd), every code once and in order."""
    rows = []
    for entry in entries:
        missing = [key for key in ("code", "differential", "common", "idd") if key not in entry]
        if missing:
            raise MeasureError(f"{kind} record {entry} lacks {', '.join(missing)}")
        rows.append((entry["code"], entry["differential"], entry["common"], entry["idd"]))
    codes = [code for code, *_ in rows]
    if codes != CODES:
        absent = sorted(set(CODES) - set(codes))
        raise MeasureError(f"the {kind} pass must give codes -128 to 127 once each and in order; "
                           f"it has {len(codes)} records, without {absent[:8]}")
    return rows


def linearity(differentials):
    """End-point LSB, and DNL and INL in that LSB for codes -128 .. 127 in order."""
    lsb = (differentials[-1] - differentials[0]) / (len(differentials) - 1)
    if lsb <= 0:
        raise MeasureError(f"the end-point LSB is {lsb:.4g} V: the output falls from code -128 to 127")
    dnl = [(high - low) / lsb - 1 for low, high in zip(differentials, differentials[1:])]
    inl = [(value - differentials[0]) / lsb - index for index, value in enumerate(differentials)]
    return lsb, dnl, inl


def measure(text):
    rows = sweep(records(text, "code"), "code")
    differentials = [differential for _, differential, _, _ in rows]
    lsb, dnl, inl = linearity(differentials)
    worst = max(range(len(dnl)), key=lambda index: abs(dnl[index]))
    figures = {
        "dnl_lsb": abs(dnl[worst]),
        "dnl_code": CODES[worst + 1],
        "inl_lsb": max(abs(value) for value in inl),
        "lsb_uv": lsb * 1e6,
        "gain_error_pct": (lsb / NOMINAL_LSB - 1) * 100,
        "zero_uv": differentials[CODES.index(0)] * 1e6,
        "common_mode_mv": max(abs(common - COMMON_MODE) for _, _, common, _ in rows) * 1e3,
        "idd_ua": max(idd for *_, idd in rows) * 1e6,
    }
    fixed = records(text, "fixed")
    if not fixed:
        raise MeasureError("the log has no record at the fixed reference current")
    figures["fixed_common_mode_mv"] = max(abs(entry.get("common", math.nan) - COMMON_MODE) for entry in fixed) * 1e3
    if not math.isfinite(figures["fixed_common_mode_mv"]):
        raise MeasureError(f"a fixed record lacks its common mode: {fixed}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("give the run folder, or set SIGNOFF_DIR")
    log = Path(args.folder) / "run.log"
    try:
        if not log.is_file():
            raise MeasureError(f"{log} is missing")
        figures = measure(log.read_text(errors="replace"))
    except MeasureError as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
