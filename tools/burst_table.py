#!/usr/bin/env python3
"""Print the burst bench's settled samples as a table: X, Y, product, bilinear fit, error.

    python3 tools/burst_table.py RUN_DIR

RUN_DIR holds the bench's grid.dat (the DC grid the fit is made on) and samples.dat (one settled sample a burst).
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nqmeas.errors import MeasurementError  # noqa: E402
from nqmeas.transfer import burst_rows, read_points  # noqa: E402


def table(run_dir):
    run_dir = Path(run_dir)
    rows = burst_rows(read_points(run_dir / "grid.dat", min_rows=4), read_points(run_dir / "samples.dat"))
    lines = [
        "| Burst | X (mV) | Y (mV) | vop - von (mV) | Bilinear fit (mV) | Error (%FS) |",
        "|---|---|---|---|---|---|",
    ]
    for number, (x, y, vout, fit, error) in enumerate(rows, 1):
        lines.append(f"| {number} | {round(1e3 * x) + 0.0:+.0f} | {round(1e3 * y) + 0.0:+.0f} | {1e3 * vout:+.2f} | {1e3 * fit:+.2f} | {error:+.2f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        print(table(argv[1]))
    except (MeasurementError, OSError) as error:
        print(f"burst_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
