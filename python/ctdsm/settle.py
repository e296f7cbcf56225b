import argparse
import sys

import numpy as np

from . import cli, wrdata


def settle_time(time, errors, tolerance, ramp_end):
    """Time after ramp_end from which every error stays within tolerance to the end of the record.

    errors maps a name to an error waveform. A record that ends out of tolerance
    fails, because a core latched at a rail is constant there and would otherwise
    look settled.
    """
    if time[-1] <= ramp_end or np.count_nonzero(time > ramp_end) < 2:
        raise ValueError(f"the record ends at {time[-1]:.6g} s, before or just after the ramp ({ramp_end:.6g} s)")
    for name, error in errors.items():
        if abs(error[-1]) > tolerance:
            raise ValueError(f"{name} is {1e3 * error[-1]:+.1f} mV off at the end of the record")

    worst = np.max(np.abs(np.vstack(list(errors.values()))), axis=0)
    outside = np.flatnonzero((worst > tolerance) & (time >= ramp_end))
    start = int(np.searchsorted(time, ramp_end))
    if len(outside) == 0:
        before = start - 1
        if before < 0 or worst[before] <= tolerance:
            return 0.0
        last = before
    else:
        last = int(outside[-1])

    # interpolate where the worst error comes back inside
    t0, t1 = time[last], time[last + 1]
    e0, e1 = worst[last], worst[last + 1]
    crossing = t0 + (e0 - tolerance) * (t1 - t0) / (e0 - e1)
    return max(crossing - ramp_end, 0.0)


def read_operating_point(path, names=("cm_op", "cmfb_op")):
    """Figures written by ngspice's 'print a b > FILE' after an operating point."""
    try:
        lines = [line for line in open(path).read().splitlines() if line.strip()]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        parts = line.split("=")
        if len(parts) != 2 or not parts[0].strip():
            raise ValueError(f"{path}: unreadable line '{line}'")
        try:
            found[parts[0].strip().lower()] = float(parts[1])
        except ValueError:
            raise ValueError(f"{path}: '{parts[1].strip()}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return found


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.settle", description="Start-up settling time.")
    p.add_argument("data", nargs="+", help="wrdata file of each supply ramp of the startup deck")
    p.add_argument("--vcm", type=float, default=0.9, help="output common-mode target (V)")
    target = p.add_mutually_exclusive_group(required=True)
    target.add_argument("--cmfb-op", type=float, help="cmfb at the operating point (V)")
    target.add_argument("--op", help="file with cm_op and cmfb_op of a separate operating point")
    p.add_argument("--tol", type=float, default=0.01, help="tolerance (V)")
    p.add_argument("--ramp-end", type=float, nargs="+", required=True, help="end of each record's supply ramp (s), in order")
    p.add_argument("--vop", default="v(vop)")
    p.add_argument("--von", default="v(von)")
    p.add_argument("--cmfb", default="v(cmfb)")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    cmfb_target = args.cmfb_op
    if args.op:
        # The operating point is only a target once its own output CM is at VCM.
        point = read_operating_point(args.op)
        if abs(point["cm_op"] - args.vcm) > args.tol:
            raise ValueError(f"the operating point's output CM is {1e3 * (point['cm_op'] - args.vcm):+.1f} mV off VCM")
        cmfb_target = point["cmfb_op"]
    if len(args.ramp_end) != len(args.data):
        raise ValueError(f"{len(args.data)} records but {len(args.ramp_end)} ramp ends")

    # Each ramp is held to the same targets, and the slower recovery is the figure.
    times = []
    for path, ramp_end in zip(args.data, args.ramp_end):
        table = wrdata.read(path)
        common_mode = 0.5 * (table.real(args.vop) + table.real(args.von))
        errors = {
            "output common mode": common_mode - args.vcm,
            "cmfb": table.real(args.cmfb) - cmfb_target,
        }
        try:
            times.append((ramp_end, settle_time(table.scale, errors, args.tol, ramp_end)))
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    figures = {f"settle_{round(1e9 * ramp_end):d}ns_us": 1e6 * time for ramp_end, time in times}
    if len(figures) != len(times):
        raise ValueError("two records have the same ramp end")
    figures["settle_us"] = 1e6 * max(time for _, time in times)
    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main))
