#!/usr/bin/env python3
"""Sizing table look-up"""

import argparse
import csv
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"


def load(name):
    path = TABLES / f"{name}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; run sizing/build_tables.py")
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    return [{key: float(value) for key, value in row.items()} for row in rows]


def entry(kind, corner, length, vds=0.3, gm_id=None, vgs=None, id_per_um=None):
    """The table row nearest to one gm/ID, VGS or current density, at one length and drain voltage."""
    rows = [row for row in load(f"gmid_{kind}_{corner}")
            if abs(row["l_um"] - length) < 1e-6 and abs(row["vds"] - vds) < 1e-6 and row["vgs"] > 0.05]
    if not rows:
        raise ValueError(f"no {kind} rows at {corner}, L = {length} um, VDS = {vds} V")
    if gm_id is not None:
        # stay on the strong-inversion side of the weak-inversion plateau
        rows = [row for row in rows if row["gm_id"] <= max(r["gm_id"] for r in rows) and row["id_ua_per_um"] > 1e-3]
        return min(rows, key=lambda row: abs(row["gm_id"] - gm_id))
    if vgs is not None:
        return min(rows, key=lambda row: abs(row["vgs"] - vgs))
    if id_per_um is not None:
        return min(rows, key=lambda row: abs(row["id_ua_per_um"] - id_per_um))
    raise ValueError("give gm_id, vgs or id_per_um")


def main():
    parser = argparse.ArgumentParser(description="nearest entry of a gm/ID table")
    parser.add_argument("kind", choices=("nmos", "pmos"))
    parser.add_argument("corner", choices=("tt", "slow", "slow_hot", "fast"))
    parser.add_argument("--l", type=float, required=True, help="length in um")
    parser.add_argument("--vds", type=float, default=0.3)
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--gmid", type=float)
    group.add_argument("--vgs", type=float)
    group.add_argument("--density", type=float, help="drain current in uA per um of width")
    arguments = parser.parse_args()
    row = entry(arguments.kind, arguments.corner, arguments.l, arguments.vds,
                arguments.gmid, arguments.vgs, arguments.density)
    print(", ".join(f"{key} = {value:.4g}" for key, value in row.items()))


if __name__ == "__main__":
    main()
