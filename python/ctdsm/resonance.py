import argparse
import sys

import numpy as np

from . import cli, wrdata


def fit_resonance(frequency, response, span=3.0, iterations=20, unstable=False):
    """Fit K (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2) to complex data within span of the peak.

    Linear least squares on N - H D, reweighted by the previous denominator
    (Sanathanan-Koerner) so that the relative error of the fit is minimised.
    Returns f0 (Hz), Q, fz (Hz) and the RMS relative residual. With unstable set,
    a pole pair in the right half-plane is returned with a negative Q instead of
    failing, for searches that only need f0.
    """
    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise ValueError("the response has no peak inside the sweep")
    f_peak = frequency[peak]
    inside = (frequency >= f_peak / span) & (frequency <= f_peak * span)
    if np.count_nonzero(inside) < 8:
        raise ValueError(f"only {np.count_nonzero(inside)} points within x{span:g} of the peak, 8 needed")

    s = 1j * frequency[inside] / f_peak  # normalised to the peak for conditioning
    h = response[inside]
    weight = 1 / np.abs(h)
    for _ in range(iterations):
        columns = np.column_stack([np.ones_like(s), s, -h * s, -h * s**2]) * weight[:, None]
        target = h * weight
        matrix = np.vstack([columns.real, columns.imag])
        rhs = np.concatenate([target.real, target.imag])
        a0, a1, b1, b2 = np.linalg.lstsq(matrix, rhs, rcond=None)[0]
        weight = 1 / np.abs((1 + b1 * s + b2 * s**2) * h)

    if not (b2 > 0 and (b1 > 0 or (unstable and b1 < 0))):
        raise ValueError("the fit has no stable complex pole pair")
    fit = (a0 + a1 * s) / (1 + b1 * s + b2 * s**2)
    return {
        "f0": f_peak / np.sqrt(b2),
        "q": np.sqrt(b2) / b1,
        "fz": f_peak * a0 / a1 if a1 != 0 else np.inf,
        "residual": float(np.sqrt(np.mean(np.abs(fit / h - 1) ** 2))),
    }


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.resonance", description="Resonance frequency and Q of vq/vin.")
    p.add_argument("data", help="wrdata file of the AC run")
    p.add_argument("--num", required=True, help="output voltage, e.g. 'v(von) - v(vop)'")
    p.add_argument("--den", required=True, help="input voltage, e.g. 'v(inp) - v(inn)'")
    p.add_argument("--span", type=float, default=3.0, help="fit within f_peak/span .. f_peak*span")
    p.add_argument("--max-residual-pct", type=float, default=5.0)
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    table = wrdata.read(args.data)
    result = fit_resonance(table.scale, table.get(args.num) / table.get(args.den), args.span)
    if 100 * result["residual"] > args.max_residual_pct:
        raise ValueError(f"fit residual {100 * result['residual']:.2f}% is above {args.max_residual_pct:g}%")
    cli.emit({"f0_mhz": result["f0"] / 1e6, "q": result["q"], "fit_residual_pct": 100 * result["residual"]})


if __name__ == "__main__":
    sys.exit(cli.run(main))
