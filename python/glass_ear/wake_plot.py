import argparse
import json
import sys
from pathlib import Path

import matplotlib.pyplot as plt

from glass_ear import bench, plots

# The time scales with the board's DC block at RFIN, which M1's gate charges through R_B
DC_BLOCK = "20 pF DC block at RFIN"


def read(path):
    record = json.loads(Path(path).read_text())
    for key in ("time_us", "gate_v", "icas_ma", "settled_ma", "wake_us", "tolerance", "corner", "views"):
        if key not in record:
            raise plots.PlotError(f"{path} has no {key}")
    return record


def wake_up(records, path):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.4), sharex=True)
    for index, record in enumerate(records):
        name = f"{record['corner']}, wake {record['wake_us']:.2f} us"
        top.plot(record["time_us"], record["gate_v"], color=plots.color(index), label=name)
        bottom.plot(record["time_us"], record["icas_ma"], color=plots.color(index))
        band = record["tolerance"] * record["settled_ma"]
        bottom.axhspan(record["settled_ma"] - band, record["settled_ma"] + band, color=plots.color(index), alpha=0.12)
    for axis in (top, bottom):
        axis.axvline(3.0, color="0.4", linestyle="--")
        axis.grid(True, color="0.9")
    top.set_ylabel("M1 gate (V)")
    bottom.set_ylabel("cascode current (mA)")
    bottom.set_xlabel(f"time after EN rises (us), {DC_BLOCK}")
    bottom.set_xlim(-0.5, 6.0)
    top.legend(loc="lower right", fontsize=8)
    views = {view for record in records for cell, view in record["views"].items() if cell in bench.DRAWN}
    top.set_title("Wake-up, " + ("extracted core" if views == {"extracted"} else "schematic core"), fontsize=10)
    plots.save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glass_ear.wake_plot")
    parser.add_argument("records", nargs="+", type=Path, help="wake.json of each corner, in legend order")
    parser.add_argument("--out", type=Path, default=bench.ROOT / "doc" / "plots" / "wake_up.png")
    args = parser.parse_args(argv)
    try:
        wake_up([read(path) for path in args.records], args.out)
    except (plots.PlotError, OSError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
