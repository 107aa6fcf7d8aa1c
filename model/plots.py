"""python3 -m model.plots [RUN]: the datasheet's curves as small PNGs in doc/, from a finished sign-off run.

RUN is the folder that `signoff run signoff/nukline.toml` leaves (build/signoff/nukline by default). The
model bench's CSV files at tt, slow and fast, the top bench's waveform at tt and the rssi bench's sweep at
each corner must all be there; a missing or unreadable file is an error and no picture is written.
"""

import argparse
import datetime
import os
import re
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402

from measure.common import MeasureError, read_columns  # noqa: E402
from measure.eye import measure as measure_eye  # noqa: E402
from measure.prbs import prbs7  # noqa: E402
from model import specification  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
# The top bench's pattern, as measure/eye.py reads it
TOP_START = 1.3e-6
# The rssi bench's sweep of average photocurrent, and its load
RSSI_SWEEP = (50e-6, 1e-3)
RSSI_LOAD = 10e3
RSSI_RATIO = 0.1


class PlotError(Exception):
    pass


def read_csv(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().strip().split(",")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}")
    if data.shape[1] != len(header) or len(data) < 3 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: garbled")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_figures(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for line in handle.readlines()[1:]:
            name, _, value = line.strip().partition(",")
            try:
                figures[name] = float(value)
            except ValueError:
                raise PlotError(f"{path}: {line.strip()} is not a figure")
    return figures


def read_sweep(path):
    """Average photocurrent and rssi current (A) of the rssi bench, one row per current, comments after *."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise PlotError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
            if len(values) != 2:
                raise PlotError(f"{path}:{number}: {len(values)} columns, expected 2")
            rows.append(values)
    data = np.array(rows).reshape(-1, 2)
    if len(data) < 2 or not np.all(np.isfinite(data)) or np.any(data <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: garbled")
    low, high = RSSI_SWEEP
    if abs(data[0, 0] / low - 1) > 1e-3 or abs(data[-1, 0] / high - 1) > 1e-3:
        raise PlotError(f"{path}: the sweep runs {data[0, 0]:.4g} to {data[-1, 0]:.4g} A, not {low:g} to {high:g} A")
    return data[:, 0], data[:, 1]


def rssi_run(folder, corner):
    """(which run, photocurrent, rssi current) of the rssi bench at a corner: the nominal run, or else the
    lowest-numbered sample."""
    where = os.path.join(folder, "spec", "rssi")
    nominal = os.path.join(where, corner)
    if os.path.isdir(nominal):
        return ("nominal",) + read_sweep(os.path.join(nominal, "rssi_sweep.txt"))
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    names = os.listdir(where) if os.path.isdir(where) else []
    numbers = sorted(int(match.group(1)) for match in map(pattern.fullmatch, names) if match)
    if not numbers:
        raise PlotError(f"{where}: no run of the rssi bench at {corner}")
    chosen = os.path.join(where, f"{corner}_sample_{numbers[0]}")
    return (f"sample {numbers[0]}",) + read_sweep(os.path.join(chosen, "rssi_sweep.txt"))


class Run:
    """The model bench's files at each corner, the top bench's waveform at tt and the rssi bench's sweeps."""

    def __init__(self, folder):
        self.name = None
        self.folder = folder
        self.corners = {}
        for corner in CORNERS:
            where = os.path.join(folder, "spec", "model", corner)
            self.corners[corner] = {
                "transimpedance": read_csv(os.path.join(where, "transimpedance.csv")),
                "noise": read_csv(os.path.join(where, "input_noise.csv")),
                "eye": read_csv(os.path.join(where, "model_eye.csv")),
                "stability": read_csv(os.path.join(where, "stability.csv")),
                "restore": read_csv(os.path.join(where, "restore_transimpedance.csv")),
                "figures": read_figures(os.path.join(where, "figures.csv")),
            }
        wave = os.path.join(folder, "spec", "top", "tt", "top_wave.txt")
        try:
            data = read_columns(wave, 2, repeats=True)
        except MeasureError as error:
            raise PlotError(str(error))
        self.top_time, self.top_volts = data[:, 0], data[:, 1]
        self.rssi = {corner: rssi_run(folder, corner) for corner in CORNERS}
        stamp = os.path.getmtime(os.path.join(folder, "spec", "model", "tt", "figures.csv"))
        self.date = datetime.date.fromtimestamp(stamp).isoformat()

    def caption(self, what):
        source = self.name or f"{os.path.relpath(self.folder, ROOT)} of {self.date}"
        return f"{what}\nmade by make plots from {source}"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def transimpedance(run, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        curves = run.corners[corner]["transimpedance"]
        frequency = curves["frequency_hz"] / 1e9
        axes.semilogx(frequency, curves["chain_dbohm"], color=COLOURS[corner], label=f"{corner}, with the coil")
        axes.semilogx(frequency, curves["chain_coil_shorted_dbohm"], color=COLOURS[corner], linestyle="--",
                      label=f"{corner}, coil shorted")
    curves = run.corners["tt"]["transimpedance"]
    axes.semilogx(curves["frequency_hz"][::6] / 1e9, curves["model_dbohm"][::6], "k.", markersize=4,
                  label="model at tt, with the coil")
    axes.set_xlim(0.01, 30)
    axes.set_ylim(30, 70)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential Zt (dBohm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    axes.set_title(run.caption("Transimpedance, extracted core on transistors, and the model"), fontsize=8)
    save(figure, path)


def input_noise(run, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        curves = run.corners[corner]["noise"]
        frequency = curves["frequency_hz"] / 1e9
        axes.loglog(frequency, curves["chain_pa_per_rthz"], color=COLOURS[corner], label=f"{corner}, transistors")
        axes.loglog(frequency[::6], curves["model_pa_per_rthz"][::6], ".", color=COLOURS[corner], markersize=4,
                    label=f"{corner}, model")
    axes.set_xlim(0.01, 30)
    axes.set_ylim(5, 300)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    axes.set_title(run.caption("Input-referred noise density, referred to the photocurrent"), fontsize=8)
    save(figure, path)


def fold(time, volts, launches, delay, step):
    """Two bit times of the waveform around each bit's sampling instant, on a common grid (ps, mV)."""
    offsets = np.arange(-specification.BIT_TIME, specification.BIT_TIME + step / 2, step)
    traces = [np.interp(launch + delay + offsets, time, volts) for launch in launches]
    return offsets * 1e12, np.array(traces) * 1e3


def eyes(run, path):
    bits = prbs7(specification.PATTERN_BITS)
    step = 2e-12
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.4), sharey=True)
    try:
        delay, eye, errors, threshold = measure_eye(run.top_time, run.top_volts, bits, TOP_START,
                                                    specification.BIT_TIME, 500e-12)
    except MeasureError as error:
        raise PlotError(str(error))
    launches = TOP_START + specification.BIT_TIME * np.arange(1, len(bits) - 1)
    offsets, traces = fold(run.top_time, run.top_volts, launches, delay, step)
    left.plot(offsets, traces.T, color="tab:blue", linewidth=0.4)
    left.axhline(threshold * 1e3, color="k", linewidth=0.6)
    left.set_title(f"transistors (top bench), eye {eye * 1e3:.1f} mV", fontsize=8)

    model = run.corners["tt"]
    figures = model["figures"]
    time = model["eye"]["time_ps"] * 1e-12
    volts = model["eye"]["output_mv"] * 1e-3
    period = len(bits) * specification.BIT_TIME
    # One period repeated three times, so every trace lies inside the waveform
    time = np.concatenate([time - period, time, time + period])
    volts = np.tile(volts, 3)
    launches = specification.BIT_TIME * np.arange(len(bits))
    offsets, traces = fold(time, volts, launches, figures["model_eye_delay_ps"] * 1e-12, step)
    right.plot(offsets, traces.T, color="tab:red", linewidth=0.4)
    right.axhline(figures["model_eye_threshold_mv"], color="k", linewidth=0.6)
    right.set_title(f"model, eye {figures['model_eye_mv']:.1f} mV, "
                    f"{figures['eye_opening_pct']:.1f} % open at 1e-12", fontsize=8)
    for axes in (left, right):
        axes.set_xlabel("time from the sampling instant (ps)")
        axes.grid(True, linewidth=0.3)
    left.set_ylabel("differential output (mV)")
    figure.suptitle(run.caption("PRBS7 at 10 Gb/s, 60 uA peak to peak, tt, threshold at the mean"), fontsize=8)
    save(figure, path)


def stability(run, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        curves = run.corners[corner]["stability"]
        frequency = curves["frequency_hz"] / 1e9
        axes.semilogx(frequency, curves["mu1"], color=COLOURS[corner], label=f"mu1, {corner}")
        axes.semilogx(frequency, curves["mu2"], color=COLOURS[corner], linestyle="--", label=f"mu2, {corner}")
    axes.axhline(1, color="k", linewidth=0.6)
    axes.set_xlim(0.01, 30)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("Edwards-Sinsky factor")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title(run.caption("Coil and TIA two-port, port 1 at the photodiode, port 2 at x (50 ohm)"),
                   fontsize=8)
    save(figure, path)


def restore_transimpedance(run, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        curves = run.corners[corner]["restore"]
        figures = run.corners[corner]["figures"]
        frequency = curves["frequency_hz"]
        axes.semilogx(frequency, curves["chain_dbohm"], color=COLOURS[corner], label=f"{corner}, transistors")
        axes.semilogx(frequency[::6], curves["model_dbohm"][::6], ".", color=COLOURS[corner], markersize=4,
                      label=f"{corner}, model, corner {figures['restore_corner_khz']:.1f} kHz")
    axes.xaxis.set_major_formatter(EngFormatter(unit="Hz"))
    axes.set_xlim(1e3, 30e9)
    axes.set_ylim(20, 70)
    axes.set_xlabel("frequency")
    axes.set_ylabel("differential Zt (dBohm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    axes.set_title(run.caption("Transimpedance with the restore loop running at 30 uA of average photocurrent,\n"
                               "extracted core on transistors, and the model"), fontsize=8)
    save(figure, path)


def rssi(run, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.6))
    low, high = RSSI_SWEEP
    ideal = np.array([low, high])
    left.loglog(ideal, RSSI_RATIO * ideal, "k--", linewidth=0.8, label=f"{RSSI_RATIO:g} A/A")
    right.semilogx(ideal, [RSSI_RATIO] * 2, "k--", linewidth=0.8)
    for corner in CORNERS:
        which, photocurrent, current = run.rssi[corner]
        label = corner if which == "nominal" else f"{corner}, {which}"
        left.loglog(photocurrent, current, "o-", color=COLOURS[corner], markersize=3, label=label)
        right.semilogx(photocurrent, current / photocurrent, "o-", color=COLOURS[corner], markersize=3)
    for axes in (left, right):
        axes.xaxis.set_major_formatter(EngFormatter(unit="A"))
        axes.set_xlabel("average photocurrent")
        axes.grid(True, which="both", linewidth=0.3)
    left.yaxis.set_major_formatter(EngFormatter(unit="A"))
    left.set_ylabel("rssi current")
    right.set_ylabel("rssi / photocurrent (A/A)")
    right.set_ylim(0.9 * RSSI_RATIO, 1.1 * RSSI_RATIO)
    left.legend(fontsize=7, loc="upper left")
    if all(which == "nominal" for which, _, _ in run.rssi.values()):
        runs = "nominal run at each corner"
    else:
        runs = ", ".join(f"{corner} {run.rssi[corner][0]}" for corner in CORNERS)
    figure.suptitle(run.caption(f"Signal strength into {RSSI_LOAD / 1e3:g} kohm, rssi bench, extracted core and "
                                f"schematic restore block,\n{runs}"), fontsize=8)
    save(figure, path)


PICTURES = {
    "transimpedance.png": transimpedance,
    "input_noise.png": input_noise,
    "eye.png": eyes,
    "stability.png": stability,
    "restore_transimpedance.png": restore_transimpedance,
    "rssi.png": rssi,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's PNGs into doc/ from a sign-off run.")
    parser.add_argument("run", nargs="?", default=os.path.join(ROOT, "build", "signoff", "nukline"),
                        help="the folder that signoff run signoff/nukline.toml left")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--name", help="the run as the captions name it, in place of its folder and date")
    args = parser.parse_args(argv)
    try:
        run = Run(os.path.abspath(args.run))
        run.name = args.name
        for name, draw in PICTURES.items():
            draw(run, os.path.join(args.out, name))
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
