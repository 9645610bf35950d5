import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from rfmeasure import BAND_START, BAND_STOP, FREQUENCY_TOLERANCE, MeasureError, raw
from rfmeasure.noise import noise_figure_db
from rfmeasure.sparams import SPLIT, stability, two_port
from rfmeasure.touchstone import merge

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
WIDTH_PX, HEIGHT_PX, DPI = 640, 400, 100
SOURCE_OHMS = 50.0
COMPRESSION_HEADER = ["available_dbm", "transistors_db", "model_db"]
K_TICKS = [1, 1.2, 1.5, 2, 3, 5, 10, 20]

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "0.9", "grid.linewidth": 0.6, "lines.linewidth": 1.2})


def new_figure():
    figure = plt.figure(figsize=(WIDTH_PX / DPI, HEIGHT_PX / DPI), dpi=DPI)
    axes = figure.add_axes((0.1, 0.12, 0.87, 0.8))
    return figure, axes


def corner_handles():
    return [Line2D([], [], color=COLORS[corner], label=corner) for corner in CORNERS]


def style_handles(styles):
    return [Line2D([], [], color="0.3", linestyle=style, label=label) for label, style in styles]


def two_legends(axes, corner_location, styles, style_location):
    corners = axes.legend(handles=corner_handles(), loc=corner_location, title="corner")
    axes.add_artist(corners)
    axes.legend(handles=style_handles(styles), loc=style_location)


def mark_band(axes):
    axes.axvspan(BAND_START / 1e9, BAND_STOP / 1e9, color="0.93", zorder=0)
    for edge in (BAND_START, BAND_STOP):
        axes.axvline(edge / 1e9, color="0.5", linewidth=0.7, linestyle=":")


def sp_network(spec, corner):
    folder = spec / "sp" / corner
    wide = two_port(raw.read(folder / "sp_wide.raw"), 1, 2)
    band = two_port(raw.read(folder / "sp_band.raw"), 1, 2)
    return folder, wide, merge(wide, band, folder)


def plot_s_parameters(spec, axes):
    styles = [("|S21|", "-", (1, 0)), ("|S11|", "--", (0, 0)), ("|S22|", ":", (1, 1))]
    for corner in CORNERS:
        _, _, network = sp_network(spec, corner)
        shown = (network.f >= 1e9 - FREQUENCY_TOLERANCE) & (network.f <= 4e9 + FREQUENCY_TOLERANCE)
        for _, style, (row, column) in styles:
            axes.plot(network.f[shown] / 1e9, network.s_db[shown, row, column], color=COLORS[corner], linestyle=style)

    mark_band(axes)
    axes.set_xlim(1, 4)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    two_legends(axes, "lower left", [(label, style) for label, style, _ in styles], "lower right")


def plot_noise_figure(spec, axes):
    for corner in CORNERS:
        for bench, style in (("noise", "-"), ("noise_no_tank", "--")):
            frequency, figure_db = noise_figure_db(raw.read(spec / bench / corner / "noise.raw"), SOURCE_OHMS)
            axes.plot(frequency / 1e9, figure_db, color=COLORS[corner], linestyle=style)

    # room above the curves for the legends
    bottom, top = axes.get_ylim()
    axes.set_ylim(bottom, top + 0.6 * (top - bottom))
    axes.set_xlim(BAND_START / 1e9, BAND_STOP / 1e9)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"noise figure (dB), {SOURCE_OHMS:g} \N{OHM SIGN} source")
    two_legends(axes, "upper left", [("with tank", "-"), ("tank removed", "--")], "upper right")


def plot_stability(spec, axes):
    handles = []
    for corner in CORNERS:
        folder, wide, _ = sp_network(spec, corner)
        k, _ = stability(wide, folder / "sp_wide.raw")
        high = wide.f >= SPLIT - FREQUENCY_TOLERANCE
        least = int(np.argmin(np.where(high, k, np.inf)))
        label = f"{corner}, least {k[least]:.3f} at {wide.f[least] / 1e9:.4g} GHz"
        (line,) = axes.plot(wide.f / 1e9, k, color=COLORS[corner], label=label)
        handles.append(line)

    # clipped at 20, so that the margin above K = 1 stays readable
    axes.axhline(1, color="tab:orange", linewidth=1.0)
    axes.text(1, 1.01, "K = 1", color="tab:orange", va="bottom")
    axes.set_yscale("log")
    axes.set_ylim(0.95, 20)
    axes.set_yticks(K_TICKS, [f"{tick:g}" for tick in K_TICKS])
    axes.minorticks_off()
    axes.set_xlim(0, 60)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Rollett K")
    axes.legend(handles=handles, loc="upper right", title=f"corner, least K above {SPLIT / 1e9:g} GHz")


def read_compression(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        with path.open(newline="") as stream:
            rows = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if not rows or [field.strip() for field in rows[0]] != COMPRESSION_HEADER:
        raise MeasureError(f"{path}: the header must be {','.join(COMPRESSION_HEADER)}")

    values = []
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(COMPRESSION_HEADER):
            raise MeasureError(f"{path}:{number}: expected {len(COMPRESSION_HEADER)} fields, found {len(row)}")
        try:
            numbers = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled number in {','.join(row)!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise MeasureError(f"{path}:{number}: non-finite value in {','.join(row)!r}")
        values.append(numbers)
    table = np.array(values).reshape(-1, len(COMPRESSION_HEADER))
    if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: available_dbm is not a rising sweep of two or more steps")
    return table


def plot_compression(spec, axes):
    for corner in CORNERS:
        table = read_compression(spec / "model" / corner / "compression.csv")
        axes.plot(table[:, 0], table[:, 1], color=COLORS[corner], marker="o", markersize=3)
        axes.plot(table[:, 0], table[:, 2], color=COLORS[corner], linestyle="--", marker="x", markersize=4)

    axes.axhline(-1, color="0.5", linewidth=0.7, linestyle=":")
    axes.annotate("1 dB compression", (0, -1), xycoords=("axes fraction", "data"), xytext=(4, 3),
                  textcoords="offset points", color="0.4", fontsize=7)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain change from small signal (dB)")
    two_legends(axes, "lower left", [("transistors", "-"), ("model", "--")], "lower center")


PLOTS = {
    "s_parameters": plot_s_parameters,
    "noise_figure": plot_noise_figure,
    "stability": plot_stability,
    "compression": plot_compression,
}


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from the run folders of a sign-off.")
    parser.add_argument("spec", nargs="?", default="build/signoff/lna/spec", help="spec folder of a sign-off run")
    parser.add_argument("--images", default="doc/images", help="folder for the PNG files")
    options = parser.parse_args()
    spec = Path(options.spec)
    images = Path(options.images)
    if not spec.is_dir():
        sys.exit(f"error: {spec}: no such folder")
    images.mkdir(parents=True, exist_ok=True)

    failed = 0
    for name, plot in PLOTS.items():
        path = images / f"{name}.png"
        figure, axes = new_figure()
        try:
            plot(spec, axes)
        except MeasureError as error:
            # drop the old image, so a stale plot is never taken for this run's
            path.unlink(missing_ok=True)
            print(f"error: {name}: {error}", file=sys.stderr)
            failed += 1
            plt.close(figure)
            continue
        figure.text(0.99, 0.985, f"generated by doc/plots.py from {spec}", ha="right", va="top", fontsize=6, color="0.4")
        figure.savefig(path, dpi=DPI)
        plt.close(figure)
        print(f"{path}: {WIDTH_PX} x {HEIGHT_PX} px, {path.stat().st_size // 1024} KB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
