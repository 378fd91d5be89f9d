"""VCO tuning plot"""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main():
    if len(sys.argv) < 2:
        print("usage: plot_vco_tuning.py SIGNOFF_DIR/vco_tuning.json [out.png]", file=sys.stderr)
        return 1
    with open(sys.argv[1]) as f:
        table = json.load(f)
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "img", "vco_tuning.png")

    # draw one line a band
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    # Points that do not hold class C are stored as null and left out.
    for band, freqs in sorted(table["bands"].items(), key=lambda item: int(item[0])):
        held = [(vtune, freq / 1e9) for vtune, freq in zip(table["vtunes"], freqs) if freq is not None]
        if held:
            axes.plot(*zip(*held), marker="o", markersize=3, label=f"band {band}")

    # mark the range to cover
    axes.axhspan(3.20, 3.36, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    code = f", class-C code {table['code']}" if "code" in table else ""
    axes.set_title(f"VCO tuning, {table['corner']} corner{code}, schematic (vco bench)", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
