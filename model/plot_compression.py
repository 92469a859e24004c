#!/usr/bin/env python3
import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's compression record")
    parser.add_argument("table", help="compression.csv from model/records.py")
    parser.add_argument("picture", help="PNG to write")
    parser.add_argument("--run", required=True, help="the run that made the table, for the title")
    args = parser.parse_args(argv)

    curves = {}
    try:
        with open(args.table) as handle:
            for row in csv.DictReader(handle):
                curves.setdefault(int(row["code"]), []).append(
                    (float(row["input_vppd"]), float(row["output_vppd"])))
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_compression: cannot read {args.table}: {error}", file=sys.stderr)
        return 1
    if not curves:
        print(f"plot_compression: {args.table} holds no curve", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for code, points in sorted(curves.items()):
        inputs, outputs = zip(*points)
        axes.loglog(inputs, outputs, marker=".", label=f"code {code}")
    axes.set_xlabel("input, Vppd (1 MHz)")
    axes.set_ylabel("output, Vppd")
    axes.set_title(f"Verilog-A model, {args.run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(args.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
