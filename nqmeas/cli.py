"""Command line: `python3 -m nqmeas MEASUREMENT FILE... [options]`, printing `name = number` lines.

Relative file names are taken in $SIGNOFF_DIR when it is set, else in the current folder. A figure that can't be
computed ends the command with status 1 and a message on stderr, and nothing is printed for it.
"""

import argparse
import sys

import numpy as np

from .errors import MeasurementError
from .frequency import bandwidth, middlebrook, phase_margin
from .spectrum import thd_dbc
from .transfer import bilinear, burst_error, feedthrough, read_feedthrough, read_points
from .transient import settling_time
from .worst import parse_figure, read_named_table, worst
from .wrdata import read_wrdata


def run_thd(options):
    time, (value,) = read_wrdata(options.file, 1, min_rows=4)
    figure = thd_dbc(time, value, options.freq, skip_periods=options.skip, periods=options.periods)
    return {"thd_dbc": figure}


def run_bilinear(options):
    x, y, vout = read_points(options.grid, min_rows=4)
    if options.points and len(x) != options.points:
        raise MeasurementError(f"grid has {len(x)} points, {options.points} expected")
    return bilinear(x, y, vout, span=options.span)


def run_burst(options):
    grid = read_points(options.grid, min_rows=4)
    samples = read_points(options.samples)
    if len(samples[0]) < options.bursts:
        raise MeasurementError(f"{len(samples[0])} burst samples, {options.bursts} expected")
    return {
        "product_err_pct": burst_error(grid, samples, span=options.span),
        "bursts": len(samples[0]),
    }


def run_loop(options):
    if options.middlebrook:
        frequency, (tv, ti) = read_wrdata(options.file, 2, complex_values=True)
        loop_gain = middlebrook(tv, ti)
    else:
        frequency, (loop_gain,) = read_wrdata(options.file, 1, complex_values=True)
    margin, crossing, gain_db = phase_margin(frequency, loop_gain, from_peak=options.from_peak)
    gain = "peak_gain_db" if options.from_peak else "dc_gain_db"
    return {"pm_deg": margin, "ugf_mhz": crossing / 1e6, gain: gain_db}


def run_settle(options):
    time, (value,) = read_wrdata(options.file, 1, min_rows=4)
    figure = settling_time(
        time, value, options.edge, final=options.final, band=options.band, tail=options.tail
    )
    return {options.name: figure * 1e9}


def run_bw(options):
    frequency, (response,) = read_wrdata(options.file, 1, complex_values=True)
    return {"bw_mhz": bandwidth(frequency, response) / 1e6}


def run_feedthrough(options):
    sweeps, full_scales = read_feedthrough(options.sweep, options.full_scale)
    if len(full_scales) < options.samples:
        raise MeasurementError(f"{len(full_scales)} mismatch sample(s), {options.samples} expected")
    return feedthrough(sweeps, full_scales)


def run_worst(options):
    figures = [parse_figure(text, "min") for text in options.min] + [parse_figure(text, "max") for text in options.max]
    if not figures:
        raise MeasurementError("no --min or --max figure asked for")
    return worst(read_named_table(options.file), figures)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m nqmeas", description="notch-quad bench measurements")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("thd", help="THD of a coherent transient record (time, vout)")
    command.add_argument("file")
    command.add_argument("--freq", type=float, default=1e6, help="fundamental in Hz (1e6)")
    command.add_argument("--skip", type=int, default=1, help="periods skipped at the start (1)")
    command.add_argument("--periods", type=int, help="periods analysed (all whole ones left)")
    command.set_defaults(run=run_thd)

    command = commands.add_parser("bilinear", help="full scale and nonlinearity of the DC grid (x, y, vout)")
    command.add_argument("grid")
    command.add_argument("--points", type=int, default=81, help="expected grid points (81), 0 for any")
    command.add_argument("--span", type=float, default=0.2, help="input corner in V (0.2)")
    command.set_defaults(run=run_bilinear)

    command = commands.add_parser("burst", help="burst products against the bilinear fit of the DC grid")
    command.add_argument("grid")
    command.add_argument("samples")
    command.add_argument("--bursts", type=int, default=10, help="bursts expected at least (10)")
    command.add_argument("--span", type=float, default=0.2, help="input corner in V (0.2)")
    command.set_defaults(run=run_burst)

    command = commands.add_parser("loop", help="phase margin of a loop gain (frequency, complex T)")
    command.add_argument("file")
    command.add_argument("--middlebrook", action="store_true", help="file holds Tv and Ti, combined into T")
    command.add_argument("--from-peak", action="store_true", help="band-pass loop: read the first fall after the peak")
    command.set_defaults(run=run_loop)

    command = commands.add_parser("settle", help="settling time after an edge (time, vout)")
    command.add_argument("file")
    command.add_argument("--edge", type=float, required=True, help="edge time in s")
    command.add_argument("--final", type=float, help="final value in V (mean of the record's tail)")
    command.add_argument("--band", type=float, default=0.01, help="band as a fraction of |final| (0.01)")
    command.add_argument("--tail", type=float, default=0.02, help="record fraction averaged for final (0.02)")
    command.add_argument("--name", default="wake_ns", help="figure name (wake_ns)")
    command.set_defaults(run=run_settle)

    command = commands.add_parser("bw", help="-3 dB bandwidth of an AC response (frequency, complex)")
    command.add_argument("file")
    command.set_defaults(run=run_bw)

    command = commands.add_parser("feedthrough", help="X feedthrough at Y = 0 and output offset")
    command.add_argument("sweep")
    command.add_argument("full_scale")
    command.add_argument("--samples", type=int, default=1, help="mismatch samples expected at least (1)")
    command.set_defaults(run=run_feedthrough)

    command = commands.add_parser("worst", help="lowest or highest of named columns over every row")
    command.add_argument("file")
    command.add_argument("--min", action="append", default=[], help="NAME=COLUMN[,COLUMN...], the lowest")
    command.add_argument("--max", action="append", default=[], help="NAME=COLUMN[,COLUMN...], the highest")
    command.set_defaults(run=run_worst)

    return top


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not np.isfinite(value):
        raise MeasurementError(f"figure is {value}")
    return f"{float(value):.6g}"


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        figures = options.run(options)
        lines = [f"{name} = {format_figure(value)}" for name, value in figures.items()]
    except MeasurementError as error:
        print(f"nqmeas {options.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
