#!/usr/bin/env python3
"""Tuning curves of the DCO at each corner, drawn from tests/cases/tables/dco_CORNER.csv."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import tuning  # noqa: E402

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")


def draw(table, out, title):
    freq = tuning.read_table(table)
    figure, axes = plt.subplots(figsize=(5.2, 3.8))
    colours = plt.get_cmap("viridis")
    for band in range(tuning.BANDS):
        codes = sorted(code for b, code in freq if b == band)
        axes.plot(codes, [freq[(band, code)] / 1e9 for code in codes], ".-", color=colours(band / 31),
                  linewidth=0.9, markersize=3)
        if band % 4 == 0 or band == tuning.BANDS - 1:
            axes.annotate(str(band), (codes[-1], freq[(band, codes[-1])] / 1e9), xytext=(3, 0),
                          textcoords="offset points", fontsize=6, va="center")
    for target in (2.0, 3.0):
        axes.axhline(target, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, 70)
    axes.set_xlabel("fine code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="*", default=list(CORNERS))
    parser.add_argument("--tables", type=Path, default=ROOT / "tests" / "cases" / "tables")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    try:
        for name in args.corner:
            draw(args.tables / f"dco_{name}.csv", args.out / f"tuning_{name}.png",
                 f"DCO tuning, {name}, every band (bands.py --table)")
    except tuning.TuningError as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
