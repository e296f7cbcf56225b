import argparse
import sys

import numpy as np

from . import cli, wrdata
from .loopgain import check_runs, phase_margin, single_crossing, tian


def measure(args):
    run1 = wrdata.read(args.run1)
    run2 = wrdata.read(args.run2)
    frequency = run1.scale
    if len(run2) != len(run1) or not np.allclose(run2.scale, frequency, rtol=1e-9):
        raise ValueError("the two runs have different frequency points")

    va1, vb1, va2, vb2 = run1.get(args.a), run1.get(args.b), run2.get(args.a), run2.get(args.b)
    check_runs(va1, vb1, va2, vb2)
    loop = tian(va1, vb1, run1.get(args.probe), va2, run2.get(args.probe), args.i_injected)

    figures = {}
    if args.out:
        gain = run1.get(args.out) / run1.get(args.inp)
        figures["ugb_mhz"] = single_crossing(frequency, gain, what="opamp gain")[0] / 1e6
    crossing, margin = phase_margin(frequency, loop, above=args.min_mhz * 1e6)
    figures["crossing_mhz"] = crossing / 1e6
    figures["pm_deg"] = margin
    return figures


def tagged(figures, tag):
    """Names with a tag before the unit, so one bench can print two runs: ugb_mhz -> ugb_hi_mhz."""
    if not tag:
        return figures
    if not tag.isidentifier():
        raise ValueError(f"tag '{tag}' is not a plain word")
    return {"_".join([*name.split("_")[:-1], tag, name.split("_")[-1]]): value for name, value in figures.items()}


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.loop", description="Loop gain by Tian's method, UGB and phase margin.")
    p.add_argument("run1", help="wrdata file of the voltage-injection run")
    p.add_argument("run2", help="wrdata file of the current-injection run")
    p.add_argument("--a", required=True, help="voltage on the side the current is injected into")
    p.add_argument("--b", required=True, help="voltage at the + terminal of the series source, across the break from a")
    p.add_argument("--probe", required=True, help="ngspice current of the series source, i(vprobe)")
    p.add_argument("--i-injected", type=float, default=1.0, help="injected AC current (2 for +1/-1 on a pair)")
    p.add_argument("--out", help="opamp output voltage, for ugb_mhz")
    p.add_argument("--in", dest="inp", help="opamp input voltage, for ugb_mhz")
    p.add_argument("--min-mhz", type=float, default=10.0, help="only a crossing above this counts (MHz)")
    p.add_argument("--tag", help="word put into every figure name before its unit")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if bool(args.out) != bool(args.inp):
        raise ValueError("--out and --in go together")
    cli.emit(tagged(measure(args), args.tag))


if __name__ == "__main__":
    sys.exit(cli.run(main))
