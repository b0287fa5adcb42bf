#!/usr/bin/env python3
"""Tuning curves of the bdco from a table written by dco.py --json."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "runs" / "dco" / "tuning.png")
    parser.add_argument("--title", default="bdco at tt_0p70v_25c, schematic")
    args = parser.parse_args(argv)
    data = json.loads(args.table.read_text())
    freq = {(p["band"], p["fine"]): p["freq"] / 1e9 for p in data["points"]}
    band_3ghz = data["summary"].get("band_3ghz")

    figure, (bands, fine) = plt.subplots(1, 2, figsize=(9, 3.6))
    for code, style in ((0, "v-"), (32, "o-"), (63, "^-")):
        rows = sorted(b for (b, k) in freq if k == code)
        if len(rows) == 32:
            bands.plot(rows, [freq[(b, code)] for b in rows], style, markersize=3, label=f"fine {code}")
    bands.axhspan(2.0, 3.0, color="0.9", zorder=0)
    bands.set_xlabel("band")
    bands.set_ylabel("frequency (GHz)")
    bands.legend(loc="upper left")
    bands.grid(alpha=0.3)

    if band_3ghz is not None:
        codes = sorted(k for (b, k) in freq if b == band_3ghz)
        fine.plot(codes, [freq[(band_3ghz, k)] for k in codes], "o-", markersize=3)
        fine.axhline(3.0, color="0.5", linewidth=0.8)
        fine.set_title(f"band {band_3ghz}", fontsize=10)
    fine.set_xlabel("fine code")
    fine.set_ylabel("frequency (GHz)")
    fine.grid(alpha=0.3)

    figure.suptitle(args.title, fontsize=10)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
