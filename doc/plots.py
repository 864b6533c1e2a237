import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import equations  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100


class PlotError(Exception):
    pass


def rows(path):
    try:
        with open(path, newline="") as stream:
            found = list(csv.DictReader(stream))
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    if not found:
        raise PlotError(f"{path} holds no rows")
    return found


def transistor_levels(path):
    """Counts and resolved levels that the transfer post-processing printed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    found = [(int(count), float(level)) for count, level in re.findall(r"(?m)^count (\d+) code \d+ resolved (\S+)$", text)]
    if len(found) < 3:
        raise PlotError(f"{path} holds no transfer sweep")
    return found


def deviation(points):
    """Resolved levels against the line through the end points, in LSB."""
    counts = [count for count, _ in points]
    return list(zip(counts, equations.endpoint_deviation(counts, [level for _, level in points])))


def save(figure, axes, title, path, legend=True):
    axes.set_title(title, fontsize=10)
    if legend:
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def transfer_plot(run, output):
    model = rows(run / "spec" / "model" / "tt" / "model_linearity.csv")
    transistors = deviation(transistor_levels(run / "spec" / "column_transfer" / "tt" / "post.log"))
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot([int(row["count"]) for row in model], [float(row["inl_lsb"]) for row in model], lw=1,
              label="model, 121 counts")
    axes.plot(*zip(*transistors), "o", ms=4, label="transistors, extracted array")
    axes.set_xlabel("count")
    axes.set_ylabel("INL resolved by the residue (LSB)")
    save(figure, axes, "Transfer at tt, endpoint fit", output / "transfer_inl.png")


def histogram_plot(run, output, count=60):
    found = [row for row in rows(run / "spec" / "model" / "tt" / "model_histograms.csv") if int(row["count"]) == count]
    if not found:
        raise PlotError(f"no histogram at count {count}")
    codes = [int(row["code"]) for row in found]
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.bar([code - 0.2 for code in codes], [int(row["nominal_column"]) for row in found], width=0.4,
             label="nominal column")
    axes.bar([code + 0.2 for code in codes], [int(row["mismatch_dice"]) for row in found], width=0.4,
             label="a mismatch die for each pattern")
    axes.set_xticks(range(min(codes), max(codes) + 1))
    axes.set_xlabel("code")
    axes.set_ylabel("conversions")
    save(figure, axes, f"Model codes at count {count}, drawn patterns, noise estimate", output / "code_histogram_60.png")


def sigma_plot(run, output):
    found = rows(run / "spec" / "model" / "tt" / "model_code_sigma.csv")
    values = {row["row"]: float(row["value"]) for row in rows(run / "spec" / "values.csv")
              if row["row"] in ("code_sigma", "code_spread")}
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    counts = [int(row["count"]) for row in found]
    axes.plot(counts, [float(row["rms_lsb"]) for row in found], lw=1, label="model, root mean square")
    axes.plot(counts, [float(row["sigma_lsb"]) for row in found], lw=1, ls="--", label="model, sigma")
    # the code-sigma row holds the mean square about the ideal code
    if "code_sigma" in values:
        axes.plot([60], [values["code_sigma"] ** 0.5], "o", ms=5, label="transistors, root mean square, 30 samples")
    if "code_spread" in values:
        axes.plot([60], [values["code_spread"]], "s", ms=4, label="transistors, sigma, 30 samples")
    axes.axhline(0.8, color="grey", lw=0.8)
    axes.axhline(0.5, color="grey", lw=0.8, ls=":")
    axes.set_xlabel("count")
    axes.set_ylabel("code error (LSB)")
    axes.set_ylim(bottom=0)
    save(figure, axes, "Code error against count at tt, offset included", output / "code_sigma.png")


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "solcim")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    options = parser.parse_args(arguments)
    options.output.mkdir(parents=True, exist_ok=True)
    try:
        transfer_plot(options.run, options.output)
        histogram_plot(options.run, options.output)
        sigma_plot(options.run, options.output)
    except (PlotError, KeyError, ValueError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
