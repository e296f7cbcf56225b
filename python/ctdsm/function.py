import argparse
import sys

import numpy as np

from . import cli, wrdata
from .power import total_power
from .sinc import sinc2_decimate
from .waveform import crossings, levels

LOGIC_MARGIN = 0.2  # fraction of vdd either side of vdd/2 that reads as no valid level


def read_codes(table, clk="v(clk)", up="v(up)", dn="v(dn)", vdd="v(vdd)"):
    """Codes stamped at the rising clock edge that decided them.

    Each code is up - dn read at the falling edge after its rising edge, because
    up and dn change shortly after the rising edge that launches them.
    Returns the stamps, the codes and a flag per code for a level too close to vdd/2.
    """
    time = table.scale
    clock = table.real(clk)
    low, high = levels(clock)
    threshold = 0.5 * (low + high)
    rises = crossings(time, clock, threshold, +1)
    falls = crossings(time, clock, threshold, -1)
    if len(rises) < 2:
        raise ValueError(f"{table.path}: fewer than two rising edges on {clk}")

    following = np.searchsorted(falls, rises, side="right")
    has_fall = following < len(falls)
    rises, following = rises[has_fall], following[has_fall]
    reads = falls[following]
    next_rise = np.append(rises[1:], np.inf)
    if np.any(reads >= next_rise):
        raise ValueError(f"{table.path}: two rising edges on {clk} without a falling edge between them")

    if isinstance(vdd, (int, float)):
        supply = np.full(len(reads), float(vdd))
    else:
        supply = np.interp(reads, time, table.real(vdd))
    half = 0.5 * supply
    up_level = np.interp(reads, time, table.real(up))
    dn_level = np.interp(reads, time, table.real(dn))
    codes = (up_level > half).astype(int) - (dn_level > half).astype(int)
    margin = LOGIC_MARGIN * supply
    ambiguous = (np.abs(up_level - half) < margin) | (np.abs(dn_level - half) < margin)
    return rises, codes, ambiguous


def select_segments(stamps, t0, dc_clocks, sine_clocks):
    """Indices of the DC clocks before t0 and of the sine clocks from t0 on."""
    period = float(np.median(np.diff(stamps)))
    first = int(np.searchsorted(stamps, t0 - 1e-3 * period))
    if first >= len(stamps) or stamps[first] - t0 > period:
        raise ValueError(f"no rising edge within one clock after t0 = {t0:.6g} s")
    if first < dc_clocks:
        raise ValueError(f"only {first} clocks before t0, {dc_clocks} needed for the DC segment")
    if first + sine_clocks > len(stamps):
        raise ValueError(f"only {len(stamps) - first} codes from t0 on, {sine_clocks} needed")
    dc = np.arange(first - dc_clocks, first)
    sine = np.arange(first, first + sine_clocks)
    return dc, sine


def clock_period(stamps, tolerance=0.02):
    periods = np.diff(stamps)
    period = float(np.median(periods))
    worst = float(np.max(np.abs(periods / period - 1)))
    if worst > tolerance:
        raise ValueError(f"clock period varies by {100 * worst:.1f}% (missing or extra edges)")
    return period


def sinc2_pair(stamps, codes, t0, frequency, amplitude, advance, period):
    """sinc2/32 outputs of the codes and of the ideal input sampled advance clocks after each stamp."""
    ideal = amplitude * np.sin(2 * np.pi * frequency * (stamps + advance * period - t0))
    return sinc2_decimate(codes), sinc2_decimate(ideal)


def sinc2_error(stamps, codes, t0, frequency, amplitude, advance, period):
    output, reference = sinc2_pair(stamps, codes, t0, frequency, amplitude, advance, period)
    return output - reference


def fitted_gain(output, reference):
    """Least-squares gain and offset of the outputs against the ideal ones, output = gain * reference + offset."""
    basis = np.column_stack([reference, np.ones(len(reference))])
    if len(reference) < 3 or np.ptp(reference) == 0:
        raise ValueError("too few distinct ideal outputs to fit a gain")
    (gain, offset), *_ = np.linalg.lstsq(basis, output, rcond=None)
    return float(gain), float(offset)


def measure(table, args):
    stamps, codes, ambiguous = read_codes(table, args.clk, args.up, args.dn, args.vdd)
    dc, sine = select_segments(stamps, args.t0, args.dc_clocks, args.sine_clocks)
    used = np.concatenate([dc[args.dc_skip :], sine])
    if np.any(ambiguous[used]):
        first = stamps[used[np.argmax(ambiguous[used])]]
        raise ValueError(f"up or dn is between logic levels for the code stamped at {first:.6g} s")
    period = clock_period(stamps[np.concatenate([dc, sine])])

    # The DC mean of 48 codes resolves only about 2 %, so the gain comes from the sine.
    output, reference = sinc2_pair(
        stamps[sine], codes[sine], args.t0, args.frequency, args.amplitude, args.advance, period
    )
    error = output - reference
    gain, offset = fitted_gain(output, reference)
    figures = {
        "mean_code_dc": float(np.mean(codes[dc[args.dc_skip :]])),
        "error_pct_fs": 100 * float(np.max(np.abs(error))),
        "error_pct_fs_rms": 100 * float(np.sqrt(np.mean(error**2))),
        "gain": gain,
        "gain_error_pct": (gain - 1) * 100,
        "offset_pct_fs": 100 * offset,
    }
    if args.source:
        stop = args.t0 + args.sine_clocks * period
        figures["power_mw"] = 1e3 * total_power(table, args.source, args.t0, stop)
    return figures


def supply(text):
    try:
        return float(text)
    except ValueError:
        return text


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.function", description="Function comparison of the modulator.")
    p.add_argument("data", help="wrdata file of the function deck")
    p.add_argument("--t0", type=float, required=True, help="start of the sine, phase 0 (s)")
    p.add_argument("--frequency", type=float, default=250e3, help="sine frequency (Hz)")
    p.add_argument("--amplitude", type=float, default=10 ** (-6 / 20), help="sine amplitude (of full scale)")
    p.add_argument("--dc-clocks", type=int, default=64)
    p.add_argument("--dc-skip", type=int, default=16, help="DC clocks left out while the loop settles")
    p.add_argument("--sine-clocks", type=int, default=512)
    p.add_argument("--advance", type=float, default=0.76, help="lead of the signal transfer (clocks)")
    p.add_argument("--clk", default="v(clk)")
    p.add_argument("--up", default="v(up)")
    p.add_argument("--dn", default="v(dn)")
    p.add_argument("--vdd", type=supply, default="v(vdd)", help="supply column, or its value in V")
    p.add_argument(
        "--source", nargs=2, action="append", metavar=("V", "I"), help="voltage and current columns of a source"
    )
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if not 0 <= args.dc_skip < args.dc_clocks:
        raise ValueError("--dc-skip must be below --dc-clocks")
    cli.emit(measure(wrdata.read(args.data), args))


if __name__ == "__main__":
    sys.exit(cli.run(main))
