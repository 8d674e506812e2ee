#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# activity.py  the logic's input toggle rates from a monitor log
# ------------------------------------------------------------------------------------------------
"""Reads the monitor log that benches/common/logic_cosim.v writes (one line a CKR edge) and prints
one line an input port bit: name, transitions a CKR cycle, probability of a one, and its source.
Only rows in TRACK are counted, and a transition only between two such rows that follow each
other in the log. The register port, RST_N and REF_LOST are not in the log and take the loop
deck's levels."""
import argparse
import math
import pathlib
import sys

TRACK = 5
COLUMNS = ("time_ps", "state", "bin", "binl", "code", "rv")
MIN_PAIRS = 8

# ports the log does not hold: (name, width, level)
STATIC = (("rst_n", 1, 1), ("ref_lost", 1, 0), ("reg_req", 1, 0), ("reg_we", 1, 0),
          ("reg_addr", 4, 0), ("reg_wdata", 16, 0))


def fail(why):
    raise SystemExit(f"activity: {why}")


def read_log(path, from_ps=None, to_ps=None):
    """Rows of the log as dicts of the COLUMNS, each with its CKR edge's number; TRACK rows inside
    the window only. A missing file, header or column, a short or unknown row fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"no log at {path}")
    lines = path.read_text().splitlines()
    header = next((l for l in lines if l.startswith("#") and "time_ps" in l.split()), None)
    if header is None:
        fail(f"{path} has no header line naming time_ps")
    names = header.lstrip("#").split()
    missing = [c for c in COLUMNS if c not in names]
    if missing:
        fail(f"{path} has no column {', '.join(missing)}")
    where = {c: names.index(c) for c in COLUMNS}

    rows, known, edge = [], False, 0
    for index, line in enumerate(lines):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(names):
            fail(f"{path} line {index + 1} has {len(fields)} fields, the header {len(names)}")
        # the bridges start unknown: x or z rows are skipped until the first known one
        if not known and any(c in f for f in fields for c in "xzXZ"):
            continue
        try:
            row = {c: int(fields[where[c]]) for c in COLUMNS}
        except ValueError:
            fail(f"{path} line {index + 1} is not a row of integers: {line.strip()}")
        known = True
        edge += 1
        if row["state"] != TRACK:
            continue
        if (from_ps is not None and row["time_ps"] < from_ps) or \
                (to_ps is not None and row["time_ps"] > to_ps):
            continue
        row["edge"] = edge
        rows.append(row)
    return rows


def bits(rows, nt):
    """Each input port bit's value, row by row, from the logged values. THERM is rebuilt as a
    thermometer from its code (leading ones from bit 0)."""
    for row in rows:
        for name, width in (("rv", 6), ("bin", 3), ("binl", 3)):
            if not 0 <= row[name] < 2 ** width:
                fail(f"{name} = {row[name]} at {row['time_ps']} ps does not fit {width} bits")
        if not 0 <= row["code"] <= nt:
            fail(f"code = {row['code']} at {row['time_ps']} ps is outside 0..{nt}")
    table = {}
    for name, width in (("rv", 6), ("bin", 3), ("binl", 3)):
        for b in range(width):
            table[f"{name}[{b}]"] = [(row[name] >> b) & 1 for row in rows]
    for b in range(nt):
        table[f"therm[{b}]"] = [int(b < row["code"]) for row in rows]
    return table


def toggle_rates(rows, nt=32):
    """{port bit: (transitions a CKR cycle, duty, source)} for every input but CKR."""
    pairs = [k for k in range(1, len(rows)) if rows[k]["edge"] == rows[k - 1]["edge"] + 1]
    if len(pairs) < MIN_PAIRS:
        fail(f"{len(pairs)} pairs of successive TRACK rows, fewer than {MIN_PAIRS}")
    rates = {}
    for name, values in bits(rows, nt).items():
        toggles = sum(values[k] != values[k - 1] for k in pairs)
        source = "code" if name.startswith("therm") else name.split("[")[0]
        rates[name] = (toggles / len(pairs), sum(values) / len(values), f"log:{source}")
    for name, width, level in STATIC:
        for b in range(width):
            bit = name if width == 1 else f"{name}[{b}]"
            rates[bit] = (0.0, float(level), "static")
    return rates


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("log")
    ap.add_argument("--nt", type=int, default=32, help="TDC taps (width of therm)")
    ap.add_argument("--from-ps", type=float, help="first row's time taken, ps")
    ap.add_argument("--to-ps", type=float, help="last row's time taken, ps")
    a = ap.parse_args()
    rows = read_log(a.log, a.from_ps, a.to_ps)
    rates = toggle_rates(rows, a.nt)
    print(f"# rows {len(rows)} from {rows[0]['time_ps']} to {rows[-1]['time_ps']} ps")
    for name, (activity, duty, source) in rates.items():
        if not (math.isfinite(activity) and 0 <= duty <= 1):
            fail(f"{name}: activity {activity}, duty {duty}")
        print(f"{name:14s} {activity:.6f} {duty:.6f} {source}")


if __name__ == "__main__":
    sys.exit(main())
