import argparse
import sys
from pathlib import Path

import numpy as np

from . import TS, cli, model, wrdata
from .function import measure, parser as function_parser, read_codes, select_segments
from .spectrum import write_png

BAND = 1e6


def find_run(folder):
    found = sorted(Path(folder).rglob("function.txt"))
    if not found:
        raise ValueError(f"no function.txt under {folder}")
    if len(found) > 1:
        raise ValueError(f"{len(found)} function runs under {folder}; give the run folder itself")
    return found[0]


def report(data, png, function_args):
    table = wrdata.read(data)
    args = function_parser().parse_args([str(data), *function_args])
    figures = measure(table, args)
    stamps, codes, _ = read_codes(table, args.clk, args.up, args.dn, args.vdd)
    _, sine = select_segments(stamps, args.t0, args.dc_clocks, args.sine_clocks)
    shown = {name: figures[name] for name in ("error_pct_fs", "gain", "mean_code_dc", "power_mw") if name in figures}
    write_png(png, codes[sine].astype(float), 1 / TS, BAND, shown)
    return figures


def find_model_run(folder):
    found = sorted(Path(folder).rglob(f"run/{model.tone_folder('', model.TONE_HZ)}/codes.txt"))
    if len(found) != 1:
        raise ValueError(f"{len(found)} model runs under {folder}, one expected")
    return found[0]


def model_report(codes_path, png):
    """Spectrum and SNDR of the model bench's standard run (settling clocks dropped)."""
    _, codes = model.read_codes(codes_path, model.SETTLE_CLOCKS + model.ANALYSED_CLOCKS)
    analysed = codes[model.SETTLE_CLOCKS : model.SETTLE_CLOCKS + model.ANALYSED_CLOCKS]
    result = model.sndr(codes[: model.SETTLE_CLOCKS + model.ANALYSED_CLOCKS])
    shown = {"model_sndr_db": result["sndr_db"], "model_signal_dbfs": result["signal_dbfs"]}
    write_png(png, analysed.astype(float), 1 / TS, BAND, shown)
    return shown


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m ctdsm.report", description="Spectrum and results of one function run.")
    p.add_argument("--runs", required=True, help="folder that holds one function run")
    p.add_argument("--png", required=True)
    p.add_argument("--model-runs", help="folder that holds one model bench run")
    p.add_argument("--model-png", help="spectrum of the model run")
    args, rest = p.parse_known_args(argv)
    if bool(args.model_runs) != bool(args.model_png):
        raise ValueError("--model-runs and --model-png go together")
    figures = report(find_run(args.runs), args.png, rest)
    if args.model_runs:
        figures.update(model_report(find_model_run(args.model_runs), args.model_png))
    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main))
