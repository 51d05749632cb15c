#!/usr/bin/env python3
"""Small PNG plots for the datasheet, from the records of bench runs.

    python3 tools/plot_datasheet.py transfer PNG TITLE grid.dat
    python3 tools/plot_datasheet.py spectrum PNG TITLE thd.dat [--freq 1e6]
    python3 tools/plot_datasheet.py ac PNG TITLE LABEL=ac.dat [LABEL=ac.dat ...]
    python3 tools/plot_datasheet.py wake PNG TITLE LABEL=RUN_DIR [LABEL=RUN_DIR ...]

A wake RUN_DIR holds the wake bench's wake.dat (time, vop - von) and wake_lines.dat (time, pd, then the bench's
inner lines, of which the load nodes outp and outn are the seventh and eighth).
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nqmeas.errors import MeasurementError  # noqa: E402
from nqmeas.frequency import bandwidth  # noqa: E402
from nqmeas.spectrum import coherent_spectrum  # noqa: E402
from nqmeas.wrdata import read_wrdata  # noqa: E402

WAKE_LINES = 10
HARMONICS = 9
FLOOR_DBC = -130
WAKE_SPAN_NS = 500


def labelled(pairs):
    result = []
    for pair in pairs:
        label, sep, path = pair.partition("=")
        if not sep or not label or not path:
            raise MeasurementError(f"expected LABEL=PATH, got {pair!r}")
        result.append((label, path))
    return result


def transfer(axis, options):
    x, (y, vout) = read_wrdata(options.files[0], 2)
    for value in np.unique(np.round(y, 4)):
        rows = np.isclose(y, value)
        axis.plot(1e3 * x[rows], 1e3 * vout[rows], marker=".", label=f"{1e3 * value:+.0f}")
    axis.set_xlabel("X (mV)")
    axis.set_ylabel("vop - von (mV)")
    axis.legend(title="Y (mV)", fontsize=6, title_fontsize=7, ncol=3)


def spectrum(axis, options):
    time, (value,) = read_wrdata(options.files[0], 1)
    frequency, amplitude = coherent_spectrum(time, value, options.freq, skip_periods=1)
    periods = int(round(options.freq / frequency[1]))
    orders = np.arange(1, HARMONICS + 1)
    level = 20 * np.log10(np.maximum(amplitude[orders * periods], 1e-300) / amplitude[periods])
    # the resampled record's numerical floor lies near -150 dBc
    level = np.maximum(level, FLOOR_DBC)
    axis.bar(orders * options.freq / 1e6, level - FLOOR_DBC, bottom=FLOOR_DBC, width=0.35)
    for order, dbc in zip(orders[1:], level[1:]):
        axis.annotate(f"{dbc:.0f}", (order * options.freq / 1e6, dbc), ha="center", va="bottom", fontsize=6)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Level (dBc)")
    axis.set_xticks(orders * options.freq / 1e6)


def ac(axis, options):
    for label, path in labelled(options.files):
        frequency, (response,) = read_wrdata(path, 1, complex_values=True)
        level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
        corner = bandwidth(frequency, response)
        axis.semilogx(frequency, level, label=f"{label}, {corner / 1e6:.1f} MHz")
    axis.axhline(-3, color="grey", linewidth=0.5)
    axis.set_ylim(-20, 3)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("vop - von, relative (dB)")
    axis.legend(title="-3 dB", fontsize=6, title_fontsize=7)


def wake(axis, options):
    twin = axis.twinx()
    for label, folder in labelled(options.files):
        time, (vout,) = read_wrdata(Path(folder) / "wake.dat", 1)
        lines_time, lines = read_wrdata(Path(folder) / "wake_lines.dat", WAKE_LINES)
        line = axis.plot(1e9 * time, 1e3 * vout, label=f"{label} vop - von")[0]
        top = np.maximum(lines[6], lines[7])
        twin.plot(1e9 * lines_time, top, color=line.get_color(), linestyle=":", linewidth=0.8,
                  label=f"{label} higher load node")
        twin.plot(1e9 * lines_time, lines[0], color=line.get_color(), linestyle="--", linewidth=0.6,
                  label=f"{label} pd")
    axis.set_xlim(0, WAKE_SPAN_NS)
    axis.set_xlabel("Time (ns)")
    axis.set_ylabel("vop - von (mV)")
    twin.set_ylabel("pd, load node (V)")
    axis.legend(fontsize=6, loc="center right")
    twin.legend(fontsize=6, loc="lower right")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["transfer", "spectrum", "ac", "wake"])
    parser.add_argument("png")
    parser.add_argument("title")
    parser.add_argument("files", nargs="+")
    parser.add_argument("--freq", type=float, default=1e6, help="fundamental of a spectrum in Hz (1e6)")
    options = parser.parse_args(argv)

    figure, axis = plt.subplots(figsize=(5, 3.4), dpi=100)
    try:
        {"transfer": transfer, "spectrum": spectrum, "ac": ac, "wake": wake}[options.kind](axis, options)
    except (MeasurementError, OSError) as error:
        print(f"plot_datasheet {options.kind}: {error}", file=sys.stderr)
        return 1
    axis.set_title(options.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
