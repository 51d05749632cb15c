"""Long records from the model: the full linearity surface and two-tone intermodulation.

    python3 -m model.records PARAMS.json OUTDIR

PARAMS.json is what the model bench wrote in its run folder. Writes model_surface.png, model_twotone.png and
model_records.md into OUTDIR.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.interpolate import CubicSpline  # noqa: E402

from .multiplier import SPAN, Multiplier  # noqa: E402

SURFACE_STEPS = 41
TONES = (0.9e6, 1.1e6)
TONE_AMPLITUDE = 0.1
TWO_TONE_Y = 0.15
SAMPLES = 4096
TRANSFER_STEPS = 401


def surface(model, steps=SURFACE_STEPS):
    """Deviation from the best bilinear fit over the input square, in %FS, and the fit itself."""
    axis = np.linspace(-SPAN, SPAN, steps)
    x, y = np.meshgrid(axis, axis, indexing="ij")
    v = model.vout(x, y)
    basis = np.column_stack([np.ones(x.size), x.ravel(), y.ravel(), (x * y).ravel()])
    fit, *_ = np.linalg.lstsq(basis, v.ravel(), rcond=None)
    full_scale = model.full_scale()
    deviation = (v - (basis @ fit).reshape(v.shape)) / abs(full_scale) * 100
    return axis, deviation, fit


def two_tone(model, tones=TONES, amplitude=TONE_AMPLITUDE, y=TWO_TONE_Y, samples=SAMPLES):
    """Output spectrum of two equal X tones at a DC Y, over one common period after one period of settling.

    The static transfer at this Y is taken on a fine X grid and splined, then filtered by the model's pole.
    """
    spacing = np.gcd(int(tones[0]), int(tones[1]))
    period = 1 / spacing
    time = np.arange(2 * samples) * period / samples
    x = amplitude * (np.sin(2 * np.pi * tones[0] * time) + np.sin(2 * np.pi * tones[1] * time))
    grid = np.linspace(-2 * amplitude, 2 * amplitude, TRANSFER_STEPS)
    transfer = CubicSpline(grid, model.vout(grid, np.full_like(grid, y)))
    out = model.filter(time, transfer(x))[samples:]
    spectrum = np.abs(np.fft.rfft(out - out.mean())) * 2 / samples
    frequency = np.fft.rfftfreq(samples, period / samples)
    return frequency, spectrum


def tone(frequency, spectrum, at):
    return spectrum[int(np.argmin(np.abs(frequency - at)))]


def intermodulation(frequency, spectrum, tones=TONES):
    f1, f2 = tones
    carrier = max(tone(frequency, spectrum, f1), tone(frequency, spectrum, f2))
    db = lambda level: 20 * np.log10(max(level, 1e-15) / carrier)  # noqa: E731
    return {
        "im3_dbc": db(max(tone(frequency, spectrum, 2 * f1 - f2), tone(frequency, spectrum, 2 * f2 - f1))),
        "im2_dbc": db(max(tone(frequency, spectrum, f2 - f1), tone(frequency, spectrum, f1 + f2))),
        "h2_dbc": db(max(tone(frequency, spectrum, 2 * f1), tone(frequency, spectrum, 2 * f2))),
        "tone_mv": carrier * 1e3,
    }


def plot_surface(axis, deviation, path):
    fig, ax = plt.subplots(figsize=(5, 4))
    mesh = ax.pcolormesh(axis * 1e3, axis * 1e3, deviation.T, shading="auto", cmap="RdBu_r")
    fig.colorbar(mesh, label="deviation from the bilinear fit (%FS)")
    ax.set_xlabel("X (mV)")
    ax.set_ylabel("Y (mV)")
    ax.set_title("notch-quad model, tt")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_two_tone(frequency, spectrum, path):
    fig, ax = plt.subplots(figsize=(5, 3.5))
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum.max())
    keep = frequency <= 5e6
    ax.stem(frequency[keep] / 1e6, np.maximum(level[keep], -140), bottom=-140, markerfmt=" ", basefmt=" ")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.set_ylim(-140, 5)
    ax.set_title("two tones at 0.9 and 1.1 MHz, Y = 150 mV, model, tt")
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.records PARAMS.json OUTDIR", file=sys.stderr)
        return 2
    try:
        params = json.loads(Path(argv[1]).read_text())
        model = Multiplier(params)
    except (OSError, ValueError, KeyError) as error:
        print(f"model.records: {argv[1]}: {error}", file=sys.stderr)
        return 1
    out = Path(argv[2])
    axis, deviation, fit = surface(model)
    frequency, spectrum = two_tone(model)
    im = intermodulation(frequency, spectrum)
    plot_surface(axis, deviation, out / "model_surface.png")
    plot_two_tone(frequency, spectrum, out / "model_twotone.png")

    corner = params.get("corner", "")
    worst = np.unravel_index(np.argmax(np.abs(deviation)), deviation.shape)
    quad = params["quad"]
    rows = [
        ("Full scale, X = Y = +200 mV", f"{model.full_scale() * 1e3:.2f} mV"),
        ("Bilinear gain on X Y", f"{fit[3]:.4f} V/V²"),
        ("Largest deviation from the bilinear fit, 41 x 41 grid",
         f"{abs(deviation[worst]):.2f} %FS at X = {axis[worst[0]] * 1e3:.0f} mV, Y = {axis[worst[1]] * 1e3:.0f} mV"),
        ("Two-tone IM3 (2f1 - f2, 2f2 - f1)", f"{im['im3_dbc']:.1f} dBc"),
        ("Two-tone IM2 (f2 - f1, f1 + f2)", f"{im['im2_dbc']:.1f} dBc"),
        ("Second harmonic of a tone", f"{im['h2_dbc']:.1f} dBc"),
        ("Output of each tone", f"{im['tone_mv']:.2f} mV"),
    ]
    parameters = [
        ("X coefficient a", f"{np.mean([params['adders']['terms'][g][1] for g in params['adders']['terms']]):.4f}"),
        ("Y gain", f"{np.mean([params['adders']['terms'][g][2] for g in params['adders']['terms']]):.4f}"),
        ("Quad K", f"{quad['k'] * 1e6:.1f} uA/V²"),
        ("Quad threshold", f"{quad['vt']:.3f} V"),
        ("Quad departure 1 + c1 Vov + c2 Vov²", f"c1 = {quad['c1']:.3f} /V, c2 = {quad['c2']:.3f} /V²"),
        ("Quad channel-length modulation", f"{quad['lam']:.4f} /V"),
        ("RL, load alone", f"{params['load'][1] / 1e3:.2f} kOhm"),
        ("Follower gain", f"{params['follower'][1]:.4f}"),
        ("Pole into 200 fF", f"{params['pole_hz'] / 1e6:.1f} MHz"),
    ]
    lines = [
        "# Model records",
        "",
        "Generated by `make model-records` from the model bench's block runs on the extracted whole circuit at "
        f"{corner or 'the corner of the run'} (`signoff sim` of bench model): the adders' gates against X and Y, "
        "the quad's drain currents against its gates with the drains held, the load and followers under a test "
        "current and its pole into 200 fF. The records below are the model's, not the transistors'.",
        "",
        "| Record | Model |",
        "|---|---|",
        *[f"| {name} | {value} |" for name, value in rows],
        "",
        f"The two tones are {TONES[0] / 1e6:g} and {TONES[1] / 1e6:g} MHz, {TONE_AMPLITUDE * 1e3:.0f} mV each "
        f"(400 mVpp together), with Y at {TWO_TONE_Y * 1e3:.0f} mV, through the model's static transfer and its "
        "single pole. The model holds no dynamic distortion inside the circuit, and the transistors' distortion "
        "grows with frequency above 1 MHz (design notes, The model), so these intermodulation figures are a lower "
        "bound.",
        "",
        "| Parameter | Value |",
        "|---|---|",
        *[f"| {name} | {value} |" for name, value in parameters],
        "",
        "![Deviation from the bilinear fit](model_surface.png)",
        "",
        "![Two-tone spectrum](model_twotone.png)",
        "",
    ]
    (out / "model_records.md").write_text("\n".join(lines))
    for name, value in rows:
        print(f"{name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
