import argparse
import io
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, NullFormatter  # noqa: E402
from PIL import Image  # noqa: E402

import re  # noqa: E402

from glass_ear import bench, curves, fit, trim  # noqa: E402

DPI = 90
PALETTE = 128  # colors
BAND_GHZ = tuple(edge / 1e9 for edge in bench.BAND)
NF_LIMIT_DB = 4.0
GAIN_LIMIT_DB = 14.0
S11_LIMIT_DB = -10.0
ICAS_WINDOW = 0.06  # of the target
FREQ_TICKS_GHZ = (0.1, 0.2, 0.5, 1, 2, 5, 10)
COLORS = ("tab:blue", "tab:red", "tab:purple", "tab:green", "tab:orange", "tab:brown")


class PlotError(RuntimeError):
    pass


# RUNS

def view_label(runs):
    labels = set()
    for run in runs:
        drawn = [run["views"].get(cell) for cell in bench.DRAWN]
        labels.add("extracted core" if all(view == "extracted" for view in drawn) else "schematic core")
    if len(labels) != 1:
        raise PlotError("the runs do not share one view of the core")
    return labels.pop()


def label(run):
    return f"{run['corner']}, bias {run['bias_code']} / cap {run['cap_code']}"


def color(index):
    return COLORS[index % len(COLORS)]


def band(axis, named=False):
    axis.axvspan(*BAND_GHZ, color="0.85", zorder=0, label="1.565 to 1.585 GHz" if named else None)


def save(figure, path):
    """A palette PNG is a quarter the size of matplotlib's RGBA one and looks the same."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(PALETTE).save(path, optimize=True)


# FIGURES

def stacked(runs, freq_key, top_key, bottom_key):
    """Two panels over one frequency axis, a curve of each run in both, the legend's labels on top."""
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for index, run in enumerate(runs):
        freq = np.asarray(run[freq_key]) / 1e9
        top.plot(freq, run[top_key], color=color(index), label=label(run))
        bottom.plot(freq, run[bottom_key], color=color(index))
    return figure, top, bottom


def noise_and_gain(runs, view, path):
    figure, top, bottom = stacked(runs, "freq", "nf_db", "gain_db")
    top.axhline(NF_LIMIT_DB, color="0.3", linestyle="--", linewidth=1)
    bottom.axhline(GAIN_LIMIT_DB, color="0.3", linestyle="--", linewidth=1)
    band(top, named=True)
    band(bottom)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.set_ylabel("NF (dB)")
    bottom.set_ylabel("gain, RFIN to OUT (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title(f"Noise figure and gain, {view}, trimmed")
    top.legend(fontsize=8)
    save(figure, path)


def input_match(runs, view, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for index, run in enumerate(runs):
        axis.plot(np.asarray(run["freq"]) / 1e9, run["s11_db"], color=color(index), label=label(run))
    axis.axhline(S11_LIMIT_DB, color="0.3", linestyle="--", linewidth=1)
    band(axis, named=True)
    axis.grid(alpha=0.3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title(f"Input match, {view}, trimmed")
    axis.legend(fontsize=8)
    save(figure, path)


def stability(runs, view, path):
    figure, top, bottom = stacked(runs, "stability_freq", "k", "delta")
    for axis in (top, bottom):
        axis.axhline(1, color="0.3", linestyle="--", linewidth=1)
        axis.set_xscale("log")
        axis.xaxis.set_major_locator(FixedLocator(FREQ_TICKS_GHZ))
        axis.xaxis.set_minor_formatter(NullFormatter())
        axis.grid(alpha=0.3)
    bottom.set_xticklabels([f"{tick:g}" for tick in FREQ_TICKS_GHZ])
    top.set_yscale("log")
    bottom.set_ylim(0, 1.1)
    top.set_ylabel("Rollett K")
    bottom.set_ylabel("|Delta|")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title(f"Stability, {view}, trimmed")
    top.legend(fontsize=8)
    save(figure, path)


def trim_codes(runs, view, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.6, 3.8))
    target = trim.ICAS_TARGET * 1e3
    left.axhspan(target * (1 - ICAS_WINDOW), target * (1 + ICAS_WINDOW), color="0.85", zorder=0)
    left.axhline(target, color="0.3", linestyle="--", linewidth=1)
    for index, run in enumerate(runs):
        icas = np.asarray(run["bias_icas"]) * 1e3
        left.plot(run["bias_codes"], icas, color=color(index), marker=".", label=label(run))
        left.plot(run["bias_code"], icas[run["bias_codes"].index(run["bias_code"])], color=color(index),
                  marker="o", markersize=9, markerfacecolor="none", markeredgewidth=2)
        right.plot(run["cap_codes"], run["cap_worst_db"], color=color(index), marker=".")
        right.plot(run["cap_code"], run["cap_worst_db"][run["cap_codes"].index(run["cap_code"])], color=color(index),
                   marker="o", markersize=9, markerfacecolor="none", markeredgewidth=2)
    right.axhline(S11_LIMIT_DB, color="0.3", linestyle="--", linewidth=1)
    for axis in (left, right):
        axis.set_xticks(list(trim.CODES)[::3])
        axis.grid(alpha=0.3)
    left.set_xlabel("bias code")
    left.set_ylabel("cascode current (mA)")
    right.set_xlabel("cap code, at the picked bias code")
    right.set_ylabel("worst S11, 1.565 to 1.585 GHz (dB)")
    left.legend(fontsize=7)
    figure.suptitle(f"Trim readings and picks (circled), {view}", fontsize=11)
    save(figure, path)


FIGURES = {
    "nf_gain.png": noise_and_gain,
    "s11.png": input_match,
    "stability.png": stability,
    "trim_codes.png": trim_codes,
}


# LINEARITY

TWO_TONE_LINE = re.compile(r"(model_)?two_tone return_v=(\S+) port_dbm=(\S+) fund_mv=(\S+),(\S+) im3_uv=(\S+),(\S+)")
WIDE_LINE = re.compile(r"wide_sweep return_v=(\S+) port_dbm=(\S+) gain_db=(\S+) phase_deg=\S+ out_peak_mv=\S+")
FIT_LINE = re.compile(r"fit return_v=(\S+) g0=(\S+),(\S+) c3=(\S+),(\S+) law_error_db=\S+")


def read_linearity(model_log, two_tone_logs, compression_log):
    """Compression points, fits and model two-tone lines of the model bench; the transistors' two-tone
    lines and wide compression sweep."""
    try:
        model_text = Path(model_log).read_text()
        transistor_text = "\n".join(Path(log).read_text() for log in two_tone_logs)
        wide_text = Path(compression_log).read_text()
    except OSError as error:
        raise PlotError(f"no linearity log: {error}") from None
    data = {"points": {}, "fits": {}, "model_tones": {}, "transistor_tones": {}, "wide": {}}
    for match in WIDE_LINE.finditer(wide_text):
        mixer_return, level, gain = (float(value) for value in match.groups())
        data["wide"].setdefault(mixer_return, []).append((level, gain))
    for mixer_return in (0.0, 1.0):
        try:
            data["points"][mixer_return] = fit.read_sweep(model_text, mixer_return)
        except fit.FitError as error:
            raise PlotError(str(error)) from None
    for match in FIT_LINE.finditer(model_text):
        values = [float(value) for value in match.groups()]
        data["fits"][values[0]] = (complex(values[1], values[2]), complex(values[3], values[4]))
    for text, key, prefixed in ((model_text, "model_tones", True), (transistor_text, "transistor_tones", False)):
        for match in TWO_TONE_LINE.finditer(text):
            if bool(match.group(1)) != prefixed:
                continue
            mixer_return, level, *lines = (float(value) for value in match.groups()[1:])
            data[key].setdefault(mixer_return, []).append((level, np.mean(lines[:2]) * 1e-3, np.mean(lines[2:]) * 1e-6))
    for key in ("fits", "model_tones", "transistor_tones", "wide"):
        if sorted(data[key]) != [0.0, 1.0]:
            raise PlotError(f"the linearity logs lack {key.replace('_', ' ')} at both load returns")
    return data


def linearity(data, path):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6))
    power = np.linspace(-50, -5, 181)
    emf = np.sqrt(8 * fit.RS * 1e-3 * 10 ** (power / 10))
    for index, mixer_return in enumerate((0.0, 1.0)):
        tag = f"load to {mixer_return:g} V"
        g0, c3 = data["fits"][mixer_return]
        points = data["points"][mixer_return]
        level = [fit.emf_dbm(point.emf) for point in points]
        wide = sorted(data["wide"][mixer_return])
        left.plot([row[0] for row in wide], [row[1] - 20 * np.log10(abs(g0)) for row in wide], ".:",
                  color=color(index), label=f"transistors, {tag}")
        left.plot(level, [20 * np.log10(abs(point.gain / g0)) for point in points], "o", color=color(index),
                  markerfacecolor="none", label=f"fit points, {tag}")
        fitted = 20 * np.log10(np.abs(1 + c3 * emf**2))
        shown = power <= -18
        left.plot(power[shown], fitted[shown], "-", color=color(index), label=f"fitted cubic, {tag}")

        # Per tone, the band-pass cubic gives IM3 of |G0 c3| A^3 at OUT against |G0| A
        intercept = fit.iip3_dbm(c3)
        right.plot(power, 20 * np.log10(abs(g0) * emf), "-", color=color(index), linewidth=0.8)
        right.plot(power, 20 * np.log10(abs(g0 * c3) * emf**3), "--", color=color(index), linewidth=0.8,
                   label=f"model, {tag}, IIP3 {intercept:.1f} dBm")
        for key, marker, name in (("transistor_tones", "o", "transistors"), ("model_tones", "x", "model run")):
            rows = data[key][mixer_return]
            right.plot([row[0] for row in rows], [20 * np.log10(row[1]) for row in rows], marker,
                       color=color(index), label=f"{name}, {tag}" if marker == "o" else None)
            right.plot([row[0] for row in rows], [20 * np.log10(row[2]) for row in rows], marker, color=color(index))
    window = [fit.emf_dbm(point.emf) for points in data["points"].values() for point in points]
    left.axvspan(min(window), max(window), color="0.9", zorder=0, label="fit window")
    left.set_xlim(-50, -18)
    left.set_ylim(-2.5, 0.3)
    left.set_xlabel("port power (dBm)")
    left.set_ylabel("gain against small signal (dB)")
    left.axhline(-1, color="gray", linestyle="--", linewidth=0.8)
    left.legend(fontsize=6, loc="lower left")
    left.set_title("Compression, tt", fontsize=10)
    right.set_xlim(-50, -5)
    right.set_ylim(-120, 20)
    right.set_xlabel("port power per tone (dBm)")
    right.set_ylabel("OUT per tone, fundamental and IM3 (dBV)")
    right.legend(fontsize=6, loc="lower right")
    right.set_title("Two tones, {:.3f} and {:.3f} GHz, tt".format(*(freq / 1e9 for freq in bench.TWO_TONE_FREQS)), fontsize=10)
    figure.suptitle("Linearity, extracted core, with the fitted model", fontsize=11)
    save(figure, path)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.plots")
    parser.add_argument("runs", nargs="+", type=Path, help="curves.json of each corner, in legend order")
    parser.add_argument("--out", type=Path, default=bench.ROOT / "doc" / "plots")
    parser.add_argument("--model-log", type=Path, required=True, help="the model bench's output at tt")
    parser.add_argument("--two-tone-log", type=Path, nargs="+", required=True,
                        help="the two-tone benches' output at tt, one for each load return")
    parser.add_argument("--compression-log", type=Path, required=True, help="the wide compression sweep at tt")
    args = parser.parse_args(argv)
    try:
        runs = [curves.read(path) for path in args.runs]
        for run in runs:
            if run["bias_code"] not in run["bias_codes"] or run["cap_code"] not in run["cap_codes"]:
                raise PlotError(f"the picks at {run['corner']} are not among its readings")
        view = view_label(runs)
        args.out.mkdir(parents=True, exist_ok=True)
        for name, draw in FIGURES.items():
            draw(runs, view, args.out / name)
        linearity(read_linearity(args.model_log, args.two_tone_log, args.compression_log),
                  args.out / "linearity.png")
    except (curves.CurvesError, PlotError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
