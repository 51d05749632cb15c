# nqmeas

Measurements for the notch-quad benches. Each bench is a plain ngspice deck that writes its records with `wrdata`
(or a table with `echo`), and its post command reads them and prints one figure a line as `name = number`. A
relative file name is taken in `$SIGNOFF_DIR`, the folder where the deck ran, and in the current folder when that
variable is unset. A figure that can't be computed ends the command with status 1 and a message on stderr.

```
post = "python3 -m nqmeas thd thd.dat --freq 1e6 --skip 1"
```

## Input files

`wrdata` writes a scale column and a value column for every vector, or scale, real and imaginary for a complex
(AC) vector. The readers accept this form, the `wr_singlescale` form (one scale column first) and a `wr_vecnames`
header line, and tell the forms apart by the column count. In the pair form every scale column must agree with
the first. A plain header-less table reads as the single-scale form.

| Record | Columns | Written by |
|---|---|---|
| Transient (thd, settle) | time, vout | `wrdata FILE vd` |
| DC grid (bilinear, burst) | x, y, vout, one row a point | `wrdata FILE yd vd` after `dc vx ... vy ...` (X inner), or `echo` |
| Burst samples | x, y, vout, one row a burst | `echo` in the control loop |
| AC response (bw) | frequency, re, im | `wrdata FILE vd` |
| Loop gain (loop) | frequency, re, im of T; or of Tv and Ti with `--middlebrook` | `wrdata FILE t` or `wrdata FILE tv ti` |
| X sweep (feedthrough) | x, vout at Y = 0, one block a mismatch sample | `wrdata FILE vd` with `set appendwrite` |
| Full scale (feedthrough) | vout at x = y = +0.2 V, vout at x = y = 0, one row a sample | `echo` |

Here vd is the differential output vop - von and yd the differential Y input, both in volts. ngspice's `echo`
prints six significant digits, which resolves the output to about 1 uV.

## Commands

| Command | Figures | Definition |
|---|---|---|
| `thd FILE [--freq 1e6] [--skip 1] [--periods N]` | thd_dbc | Harmonics 2 to 9 against the fundamental over whole periods after the skipped ones, resampled to a uniform grid |
| `bilinear GRID [--points 81] [--span 0.2]` | fs_mv, nonlin_pct, sign_pp, sign_pn, sign_np, sign_nn, gain_xy | fs = vout(+0.2, +0.2); nonlin = 100 max \|vout - fit\| / \|fs\| with fit = c0 + c1 x + c2 y + c3 xy; gain_xy = c3 in V/V² |
| `burst GRID SAMPLES [--bursts 10]` | product_err_pct, bursts | 100 max \|vout - fit(x, y)\| / \|fit(0.2, 0.2)\|, fit made on the grid |
| `loop FILE [--middlebrook] [--from-peak]` | pm_deg, ugf_mhz, dc_gain_db (peak_gain_db) | 180 + unwrapped angle of T where \|T\| first falls through 1, in log f; with `--from-peak`, the first fall after the peak of \|T\| |
| `settle FILE --edge T [--final V] [--band 0.01] [--name wake_ns]` | wake_ns | From the edge to the entry into the band of 1% of \|final\| after the last excursion |
| `bw FILE` | bw_mhz | -3 dB from the lowest-frequency magnitude, in log f |
| `feedthrough SWEEP FULLSCALE [--samples N]` | ft_pct, ft_mean_pct, ft_sigma_pct, ft_max_pct, samples, offset_mv, offset_pct | Per sample 100 max \|vout(x) - vout(0)\| / \|fs - v00\|; ft_pct is the mean plus 3 sigma over samples |
| `worst FILE --min NAME=COL[,COL] --max NAME=COL[,COL]` | as named | Lowest or highest of the named columns over every row of a table whose first line names its columns |

The loop gain follows the convention closed loop = 1 / (1 + T), so a negative-feedback loop has T positive and
real at low frequency. A T with a negative real part at the lowest frequency is reported as positive feedback and
fails. Middlebrook's voltage and current return ratios combine as T = (Tv Ti - 1) / (Tv + Ti + 2). A loop closed
through a capacitor has a band-pass T that falls towards zero at low frequency; `--from-peak` starts at the peak of
\|T\|, where T must be positive and above 1, and unwraps the angle from there.

The settle command fails when the edge lies outside the record, when the output is already in the band at the
edge, or when the last 5% of the record leaves the band. The final value is the mean of the last 2% of the record
unless `--final` gives it.

The feedthrough offset figures come from the sample of largest offset magnitude. The X sweep must read, at x = 0,
the v00 of its full-scale row within 1% of the swing, which catches sweeps and rows out of order.

`sqrt_fit(vgs, ids)` serves the device characterisation. It returns (vt, k) of Id = K (Vgs - Vt)² from the line
through the steepest segment of sqrt(Id) against Vgs. For a pMOS pass Vsg and |Id|.

## Tests

`python3 -m pytest tests/test_nqmeas_*.py` from the project root, in about 3 s. Small ngspice-written inputs are in
tests/cases/meas_*, and tests/cases/meas_formats.cir regenerates them (`ngspice -b meas_formats.cir` in the target
folder).
