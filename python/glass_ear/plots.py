import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from glass_ear import bench, measure  # noqa: E402


def view_label():
    views = bench.corner_from_environment()["views"]
    return "extracted core" if all(views.get(cell) == "extracted" for cell in bench.DRAWN) else "schematic"


def sweep(deck, codes, lines=None):
    title, body, control = bench.read_deck(bench.ROOT / deck)
    if lines is None:
        lines = control
    corner = bench.corner_from_environment()
    bench.by_hand_init()
    spice = bench.Ngspice()
    spice.command("set num_threads=1")
    spice.load(bench.compose(title, body, corner))
    circuit = bench.Circuit(spice, corner["vdd"])
    circuit.hold_codes(*codes)
    results = []
    for line in lines:
        if line.split()[0] in bench.ANALYSES:
            results += list(circuit.analysis(line).values())
        else:
            spice.command(line)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.plots")
    parser.add_argument("--codes", default="7,3", help="BIAS,CAP held for the plots")
    parser.add_argument("--out", type=Path, default=bench.ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    codes = tuple(int(value) for value in args.codes.split(","))
    args.out.mkdir(parents=True, exist_ok=True)

    # MATCH AND GAIN
    ac = sweep("benches/gain.sp", codes, ["ac lin 241 1.0g 2.2g"])[0]
    freq = np.real(ac["frequency"]) / 1e9
    s11 = bench.input_reflection(ac)
    gain = np.abs(ac["out"] / ac["rfin"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(freq, 20 * np.log10(np.abs(s11)))
    top.axhline(-10, color="gray", linestyle="--")
    top.axvspan(1.565, 1.585, color="0.9")
    top.set_ylabel("S11 (dB)")
    bottom.plot(freq, 20 * np.log10(gain))
    bottom.axhline(14, color="gray", linestyle="--")
    bottom.axvspan(1.565, 1.585, color="0.9")
    bottom.set_ylabel("RFIN to OUT (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.set_title(f"tt, {view_label()}, bias code {codes[0]}, cap code {codes[1]}")
    figure.tight_layout()
    figure.savefig(args.out / "match_gain_tt.png", dpi=90)

    # STABILITY
    forward, reverse = sweep("benches/kstab.sp", codes)
    k, delta = measure.rollett(*bench.two_port(forward, reverse))
    freq = np.real(forward["frequency"]) / 1e9
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogx(freq, k, label="K")
    axis.semilogx(freq, delta, label="|Delta|")
    axis.axhline(1, color="gray", linestyle="--")
    axis.set_yscale("log")
    axis.set_xlabel("frequency (GHz)")
    axis.legend()
    axis.set_title(f"tt, {view_label()}, bias code {codes[0]}, cap code {codes[1]}")
    figure.tight_layout()
    figure.savefig(args.out / "stability_tt.png", dpi=90)


if __name__ == "__main__":
    main()
