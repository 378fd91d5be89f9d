"""Phase noise plot by source"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {
    "vco_dbc": "VCO",
    "pump_dbc": "pump and cp_ref (.noise)",
    "r1_dbc": "R1 thermal",
    "r3_dbc": "R3 thermal",
    "mash_dbc": "MASH, linear",
    "mash_run_dbc": "MASH, time-domain run",
}


def read_columns(path):
    with open(path) as f:
        names = f.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or "freq_hz" not in names:
        raise ValueError(f"{path}: unexpected columns {names}")
    return {name: data[:, k] for k, name in enumerate(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.plot_noise")
    parser.add_argument("csv", help="phase_noise.csv written by the model bench")
    parser.add_argument("png", help="image to write")
    parser.add_argument("--title", default="Output phase noise at the VCO, tt (model, estimate)")
    args = parser.parse_args(argv)

    columns = read_columns(args.csv)
    freq = columns["freq_hz"]
    missing = [name for name in LABELS if name not in columns]
    if missing:
        print(f"plot: missing columns {missing}", file=sys.stderr)
        return 1

    # Sum the linear sources with the MASH term of the time-domain run
    power = sum(10 ** (columns[name] / 10) for name in ("vco_dbc", "pump_dbc", "r1_dbc", "r3_dbc"))
    mash_run = np.nan_to_num(10 ** (columns["mash_run_dbc"] / 10))
    total = 10 * np.log10(power + mash_run)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label in LABELS.items():
        style = ":" if name == "mash_dbc" else "-"
        axes.semilogx(freq, columns[name], style, linewidth=1.2, label=label)
    axes.semilogx(freq, total, "k", linewidth=1.8, label="total")
    axes.set_xlim(1e4, 6e7)
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(args.title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
