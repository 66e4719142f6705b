"""Datasheet plots from the run folder of one `signoff run signoff/salpix.toml` and the model's records."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "post"))
import waveform  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS_PA = (4.64, 8.69, 16.3, 30.4, 56.9, 106.6, 199.5, 373.0)
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100


class PlotError(Exception):
    pass


def figures(path):
    """The 'name = number' lines of a bench log."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def column_codes(run, corner):
    printed = figures(run / "spec" / "column" / corner / "post.log")
    try:
        return [printed[f"code_{level}"] for level in range(1, 9)]
    except KeyError as error:
        raise PlotError(f"the column log of {corner} lacks {error}") from None


def model_curve(records, corner, column="code"):
    """Light in pA and one column of the model's transfer record of a corner."""
    path = records / f"transfer_{corner}.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such record")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    try:
        header = [name.strip() for name in rows[0]]
        light = np.array([float(row[header.index("light_pa")]) for row in rows[1:]])
        code = np.array([float(row[header.index(column)]) for row in rows[1:]])
    except (IndexError, ValueError) as error:
        raise PlotError(f"{path}: unreadable record ({error})") from None
    return light, code


def fpn_samples(run, corner):
    folders = sorted((run / "spec" / "fpn").glob(f"{corner}_sample_*"))
    if not folders:
        raise PlotError(f"no fpn samples of {corner} in {run}")
    samples = []
    for folder in folders:
        printed = figures(folder / "run.log")
        if "t_cross_pct_fs" not in printed:
            raise PlotError(f"{folder / 'run.log'} prints no t_cross_pct_fs")
        samples.append(printed["t_cross_pct_fs"])
    return np.array(samples)


def plot_codes(run, records, output):
    figure, axes = plt.subplots(figsize=SIZE)
    light, ideal = model_curve(records, "tt", "ideal_code")
    axes.semilogx(light, ideal, color="black", linewidth=0.8, linestyle="--", label="ideal law")
    for corner in CORNERS:
        light, code = model_curve(records, corner)
        axes.semilogx(light, code, color=COLOURS[corner], linewidth=1, label=f"model, {corner}")
        axes.semilogx(LEVELS_PA, column_codes(run, corner), "o", color=COLOURS[corner], markersize=4, label=f"column, {corner}")
    axes.set_xlabel("photocurrent (pA)")
    axes.set_ylabel("code (LSB)")
    axes.set_ylim(0, 256)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_fpn(run, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        samples = fpn_samples(run, corner)
        deviation = samples - samples.mean()
        axes.plot(np.full(len(samples), index) + np.linspace(-0.2, 0.2, len(samples)), deviation, "o", color=COLOURS[corner], markersize=3)
        axes.text(index, max(deviation) + 0.1, f"sigma {samples.std(ddof=1):.3f} % FS", ha="center", fontsize=8)
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.1, high + 0.3)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("crossing time minus mean (% FS)")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.grid(True, axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def plot_wake(run, output, corner="tt"):
    try:
        data = waveform.read(run / "spec" / "wake" / corner / "wake.txt")
    except waveform.WaveError as error:
        raise PlotError(str(error)) from None
    for name in ("time", "pd_n", "vbp", "vbn"):
        if name not in data:
            raise PlotError(f"the wake waveforms lack {name}")
    time = data["time"]
    release = waveform.rising(time, data["pd_n"], float(np.max(data["pd_n"])) / 2)
    if len(release) == 0:
        raise PlotError("pd_n never rises in the wake waveforms")
    window = (time > release[0] - 2e-6) & (time < release[0] + 20e-6)
    shown = (time[window] - release[0]) * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(shown, data["vbp"][window], color="tab:blue", label="vbp")
    top.set_ylabel("vbp (V)")
    bottom.plot(shown, data["vbn"][window], color="tab:red", label="vbn")
    bottom.set_ylabel("vbn (V)")
    for axes in (top, bottom):
        axes.axvline(5, color="grey", linewidth=0.8, linestyle="--")
        axes.grid(True, linewidth=0.3)
    bottom.set_xlabel("time from release of pd_n (us); row 0 starts at 5 us")
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="out folder of a whole signoff run of signoff/salpix.toml")
    parser.add_argument("records", type=Path, help="folder of the model's records")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    try:
        plot_codes(arguments.run, arguments.records, arguments.output / "codes.png")
        plot_fpn(arguments.run, arguments.output / "fpn.png")
        plot_wake(arguments.run, arguments.output / "wake.png")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
