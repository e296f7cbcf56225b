import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import TS, cli, function, model, wrdata
from .sinc import sinc2_decimate

FULL_SCALE = 0.6  # differential input peak for a mean code of 1 (V)


def transistor_deck(root, body, header, netlist, includes):
    """The function deck with the corner's header and netlists in place of its own includes.

    The header goes after the deck's own parameters, because the last .param
    wins and the deck's defaults are the typical corner's.
    """
    lines = (root / body).read_text().splitlines()
    control = next((index for index, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if control is None:
        raise ValueError(f"{body} has no .control section")
    circuit = [line for line in lines[1:control] if not line.strip().lower().startswith(".include")]
    deck = [lines[0], *circuit, f".include {header}", f".include {netlist}"]
    deck += [f".include {root / name}" for name in includes]
    deck += lines[control:]
    return "\n".join(deck) + "\n"


def start_transistors(root, folder, header, netlist, args):
    (folder / "function.sp").write_text(transistor_deck(root, args.deck, header, netlist, args.include))
    (folder / "function.txt").unlink(missing_ok=True)
    log = open(folder / "function.log", "w")
    return subprocess.Popen(["ngspice", "-b", "function.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def characterise(params):
    """The model's parameters at this corner, by the characterisation's own command."""
    process = subprocess.run([sys.executable, "-m", "ctdsm.characterise", "--out", str(params)],
                             capture_output=True, text=True)
    print(process.stdout, end="")
    if process.returncode != 0:
        raise ValueError(f"the characterisation failed: {process.stderr.strip()}")


def read_transistor_codes(folder, args):
    table = wrdata.read(folder / "function.txt")
    stamps, codes, ambiguous = function.read_codes(table, "v(clk)", "v(up)", "v(dn)", "v(vdds)")
    _, sine = function.select_segments(stamps, args.t0, args.dc_clocks, args.sine_clocks)
    if np.any(ambiguous[sine]):
        raise ValueError("up or dn is between logic levels in the sine segment of the transistor run")
    return stamps[sine], codes[sine]


def run_model(folder, params, args):
    # The model's first rising edge is at ts/2, so the sine starts on the same
    # edge (the 65th) as in the transistor deck.
    t0 = TS / 2 + args.dc_clocks * TS
    stamps, codes = model.run(
        params, folder / "model", args.dc_clocks + args.sine_clocks,
        dc=args.dc_level * FULL_SCALE, amplitude=args.amplitude * FULL_SCALE, frequency=args.frequency,
        t0=t0, noise=False,
    )
    _, sine = function.select_segments(stamps, t0, args.dc_clocks, args.sine_clocks)
    return stamps[sine], codes[sine], t0


def compare(transistor_codes, model_codes):
    """RMS difference of the two sinc2/32 output streams, in % of full scale."""
    if len(transistor_codes) != len(model_codes):
        raise ValueError(f"{len(transistor_codes)} transistor codes against {len(model_codes)} model codes")
    difference = sinc2_decimate(transistor_codes) - sinc2_decimate(model_codes)
    return 100 * float(np.sqrt(np.mean(difference**2)))


def ideal_error(stamps, codes, t0, args):
    error = function.sinc2_error(stamps, codes, t0, args.frequency, args.amplitude, args.advance, TS)
    return 100 * float(np.sqrt(np.mean(error**2)))


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.agreement",
                                description="Transistors and model on the function stimulus, at the corner that signoff sets.")
    p.add_argument("--deck", default="benches/function.sp")
    p.add_argument("--include", action="append", default=[], help="project netlist for the deck, from the root")
    p.add_argument("--t0", type=float, default=1e-6, help="start of the sine in the transistor deck (s)")
    p.add_argument("--frequency", type=float, default=250e3)
    p.add_argument("--amplitude", type=float, default=0.5012, help="sine amplitude (of full scale)")
    p.add_argument("--dc-level", type=float, default=0.5, help="DC input before the sine (of full scale)")
    p.add_argument("--dc-clocks", type=int, default=64)
    p.add_argument("--sine-clocks", type=int, default=512)
    p.add_argument("--advance", type=float, default=0.76, help="lead of the signal transfer (clocks)")
    p.add_argument("--params", help="parameter file for the characterisation to write in this run")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ValueError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cell netlist")
    if not args.params:
        raise ValueError("--params must name the parameter file of this run")

    # The transistor run is the long one, so the characterisation runs beside it.
    process, log = start_transistors(Path.cwd(), folder, header, netlist, args)
    try:
        characterise(Path(args.params))
    finally:
        process.wait()
        log.close()
    if process.returncode != 0:
        raise ValueError(f"ngspice exited with {process.returncode}, see {folder / 'function.log'}")
    transistor_stamps, transistor_codes = read_transistor_codes(folder, args)
    model_stamps, model_codes, model_t0 = run_model(folder, Path(args.params), args)
    cli.emit({
        "error_pct_fs_rms": compare(transistor_codes, model_codes),
        "transistor_error_pct_fs_rms": ideal_error(transistor_stamps, transistor_codes, args.t0, args),
        "model_error_pct_fs_rms": ideal_error(model_stamps, model_codes, model_t0, args),
    })


if __name__ == "__main__":
    sys.exit(cli.run(main))
