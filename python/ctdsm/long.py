import argparse
import datetime
import json
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import TS, characterise, cli, function, model, spectrum, wrdata
from .sweeps import read_figures

CORNERS = ["tt", "ss_cold"]
TONES_KHZ = [150, 250, 350, 250]
PHASES_DEG = [0, 0, 0, 90]
CLOCKS = 4096
SETTLE_CLOCKS = 256
LEVEL_DBFS = -3.0
FIRST_OCTAVE_HZ = 62.5e3
LAST_OCTAVE_HZ = 32e6
NETWORK_BANDS = ["network_error_1mhz_pct", "network_error_8mhz_pct", "network_error_32mhz_pct",
                 "network_error_64mhz_pct", "network_lumped_error_max_pct"]
GAIN_BANDS = {"gain_error_1mhz_pct": "up to 1 MHz", "gain_error_8mhz_pct": "1 to 8 MHz",
              "gain_error_64mhz_pct": "8 to 64 MHz", "gain_error_300mhz_pct": "64 to 300 MHz",
              "gain_error_1000mhz_pct": "300 MHz to 1 GHz"}
BENCH_FIGURES = {"sndr_db": "lowest of three tones", "sndr_150_db": "near 150 kHz", "sndr_250_db": "near 250 kHz",
                 "sndr_350_db": "near 350 kHz"}


# RECORDS
def record_plan(tones_khz, phases_deg, clocks):
    """Tone (coherent with clocks) and phase of each record."""
    if len(tones_khz) != len(phases_deg):
        raise ValueError(f"{len(tones_khz)} tones against {len(phases_deg)} phases")
    plan = []
    for tone, phase in zip(tones_khz, phases_deg):
        frequency = model.coherent_frequency(clocks, TS, tone * 1e3)
        cycles = round(frequency * clocks * TS)
        if cycles < spectrum.DC_BINS + spectrum.SIGNAL_BINS:
            raise ValueError(f"the tone near {tone:g} kHz takes {cycles} cycles in {clocks} clocks, too close to DC; "
                             f"at least {spectrum.DC_BINS + spectrum.SIGNAL_BINS} are needed")
        plan.append({"tone_khz": tone, "frequency": frequency, "phase_deg": phase})
    keys = [(round(record["frequency"]), record["phase_deg"]) for record in plan]
    if len(set(keys)) != len(keys):
        raise ValueError("two records have the same tone and phase")
    return plan


def record_deck(root, header, netlist, record, clocks, settle):
    """The long deck with the corner's header and netlists, and the record's tone, phase and length."""
    lines = (root / "benches" / "long.sp").read_text().splitlines()
    control = lines.index(".control")
    circuit = [line for line in lines[1:control] if not line.lower().startswith(".include")]
    amplitude = 10 ** (LEVEL_DBFS / 20)
    deck = [lines[0], *circuit, f".include {header}", f".include {netlist}",
            f".include {root / 'top' / 'ctdsm.spice'}", f".include {root / 'top' / 'bank_codes.spice'}",
            f".param fsig={record['frequency']!r} phase={math.radians(record['phase_deg'])!r} asig={amplitude!r}"]
    stop = (settle + clocks + 1) * TS
    body = []
    for line in lines[control:]:
        if line.startswith("tran "):
            fields = line.split()
            fields[2] = f"{stop:.6e}"
            line = " ".join(fields)
        body.append(line)
    if sum(line.startswith("tran ") for line in body) != 1:
        raise ValueError("benches/long.sp must hold exactly one tran line")
    return "\n".join(deck + body) + "\n"


def transistor_codes(path, clocks, settle):
    """Codes of the analysed clocks of one transistor record, the settling clocks dropped."""
    table = wrdata.read(path)
    _, codes, ambiguous = function.read_codes(table, "v(clk)", "v(up)", "v(dn)", "v(vdds)")
    if len(codes) < settle + clocks:
        raise ValueError(f"{path}: {len(codes)} codes, {settle + clocks} expected")
    analysed = slice(settle, settle + clocks)
    if np.any(ambiguous[analysed]):
        raise ValueError(f"{path}: up or dn between logic levels in the analysed clocks")
    return codes[analysed]


def run_transistor(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "long.sp").write_text(deck)
    (folder / "long.txt").unlink(missing_ok=True)
    started = time.monotonic()
    with open(folder / "long.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "long.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "long.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if process.returncode != 0 or errors or not (folder / "long.txt").is_file():
        raise ValueError(f"ngspice failed in {folder}: exit {process.returncode}, "
                         f"{errors[0] if errors else 'no error line'}")
    return (time.monotonic() - started) / 60


def reused_record(folder, deck):
    """Minutes of the record that folder already holds for exactly this deck, or None if it holds none."""
    folder = Path(folder)
    try:
        same = (folder / "long.sp").read_text() == deck and (folder / "long.txt").is_file()
        log = (folder / "long.log").read_text(errors="replace") if same else ""
    except OSError:
        return None
    if not same or any("error" in line.lower() for line in log.splitlines()):
        return None
    return 0.0


def run_model(folder, params, record, clocks, settle):
    # The model's edge k lies at (k + 1/2) ts and the deck's at k ts, so the
    # model's sine starts half a clock later with the same phase.
    _, codes = model.run(params, folder, settle + clocks, amplitude=model.FULL_SCALE * 10 ** (LEVEL_DBFS / 20),
                         frequency=record["frequency"], t0=TS / 2, phase=math.radians(record["phase_deg"]),
                         noise=False)
    return codes[settle:settle + clocks]


# MEASUREMENT
def record_sndr(codes, frequency):
    return float(spectrum.sndr(codes, 1 / TS, model.BAND, frequency)["sndr_db"])


def octave_edges(clocks):
    """Octave edges from FIRST_OCTAVE_HZ, or the first octave above the DC bins of a short record, to LAST_OCTAVE_HZ."""
    first = FIRST_OCTAVE_HZ
    while first * clocks * TS < spectrum.DC_BINS + 1:
        first *= 2
    edges = [first]
    while edges[-1] < LAST_OCTAVE_HZ:
        edges.append(edges[-1] * 2)
    return edges


def octave_power(codes, frequency, edges):
    """Power (dBFS) of the Hann spectrum in each octave, the tone's bins and DC left out."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    _, level = spectrum.hann_spectrum(codes, 1 / TS)
    power = 10 ** (level / 10)
    bins = np.arange(len(power))
    tone = int(round(frequency * count * TS))
    power[np.abs(bins - tone) <= spectrum.SIGNAL_BINS] = 0
    power[: spectrum.DC_BINS] = 0
    found = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (bins * (1 / TS) / count > low) & (bins * (1 / TS) / count <= high)
        found.append(10 * math.log10(float(np.sum(power[inside])) + 1e-30))
    return found


def summary(values):
    values = np.asarray(values, dtype=float)
    return {"mean": float(np.mean(values)), "spread": float(np.ptp(values)),
            "sigma": float(np.std(values, ddof=1)) if len(values) > 1 else 0.0}


def mean_power_db(rows):
    return [10 * math.log10(float(np.mean([10 ** (row[index] / 10) for row in rows])))
            for index in range(len(rows[0]))]


# TIMING IN THE LOOP
def loop_timing(table, vth):
    """DAC pulses and comparator delays of a closed-loop transistor run, each from its rising clock edge.

    The run is the long deck with v(xdut.dacp), v(xdut.dacn), v(xdut.vop) and
    v(xdut.von) saved beside the clock, up, dn and the supply.

    A pulse is taken in the window from ts/4 after its edge to ts/4 after the
    next, and its start and end are the half-height crossings of the DAC
    output voltage, as in the model's characterisation. A comparator delay is
    the time from the edge to up or dn passing half the supply, with the
    overdrive |vq| - vth at the edge beside it.
    """
    half = 0.5 * float(np.mean(table.real("v(vdds)")))
    edges = characterise.crossings(table.scale, table.real("v(clk)"), half, True)
    if len(edges) < 3:
        raise ValueError(f"{table.path}: fewer than three rising clock edges")
    outputs = table.real("v(xdut.dacp)") - table.real("v(xdut.dacn)")
    vq = table.real("v(xdut.von)") - table.real("v(xdut.vop)")

    pulses = []
    for index in range(len(edges) - 1):
        window = (table.scale > edges[index] + TS / 4) & (table.scale < edges[index + 1] + TS / 4)
        times, level = table.scale[window], outputs[window]
        middle = (times > edges[index] + 0.65 * TS) & (times < edges[index] + 0.95 * TS)
        if not np.any(middle):
            raise ValueError(f"{table.path}: no samples in the middle of clock {index}")
        plateau = float(np.mean(level[middle]))
        if abs(plateau) < 0.25:
            continue
        sign = math.copysign(1.0, plateau)
        starts = characterise.crossings(times, level * sign, abs(plateau) / 2, True)
        ends = characterise.crossings(times, level * sign, abs(plateau) / 2, False)
        if len(starts) != 1 or len(ends) != 1:
            raise ValueError(f"{table.path}: the pulse after edge {index} crosses half its height "
                             f"{len(starts)} and {len(ends)} times")
        pulses.append((starts[0] - edges[index], ends[0] - edges[index], abs(plateau)))

    delays = []
    for name in ("v(up)", "v(dn)"):
        for rise in characterise.crossings(table.scale, table.real(name), half, True):
            index = int(np.searchsorted(edges, rise)) - 1
            if index >= 0 and rise - edges[index] < TS / 2:
                overdrive = abs(float(np.interp(edges[index], table.scale, vq))) - vth
                delays.append((rise - edges[index], overdrive))
    if not pulses or not delays:
        raise ValueError(f"{table.path}: no DAC pulse or no decision to time")
    pulses, delays = np.array(pulses), np.array(delays)
    return {"pulses": len(pulses), "dac_start": float(np.mean(pulses[:, 0])), "dac_end": float(np.mean(pulses[:, 1])),
            "dac_start_spread": float(np.ptp(pulses[:, 0])), "dac_end_spread": float(np.ptp(pulses[:, 1])),
            "dac_plateau": float(np.mean(pulses[:, 2])), "decisions": len(delays),
            "comp_delay_mean": float(np.mean(delays[:, 0])), "comp_delay_max": float(np.max(delays[:, 0])),
            "comp_delay_10mv": float(np.mean(delays[np.abs(delays[:, 1] - 0.01) < 0.01, 0]))
            if np.any(np.abs(delays[:, 1] - 0.01) < 0.01) else float("nan")}


def timing_report(path, params_path):
    params = model.read_params(params_path)
    found = loop_timing(wrdata.read(path), params["vth"])
    ns = 1e9
    lines = [f"{path}: {found['pulses']} DAC pulses, {found['decisions']} decisions",
             f"  DAC start {ns * found['dac_start']:.3f} ns (spread {ns * found['dac_start_spread']:.3f}), "
             f"model {ns * params['dac_start']:.3f} ns",
             f"  DAC end {ns * found['dac_end']:.3f} ns (spread {ns * found['dac_end_spread']:.3f}), "
             f"model {ns * params['dac_end']:.3f} ns",
             f"  DAC output plateau {found['dac_plateau']:.4f} V, model {params['dac_volts']:.4f} V",
             f"  comparator delay {ns * found['comp_delay_mean']:.3f} ns mean, {ns * found['comp_delay_max']:.3f} ns "
             f"latest, {ns * found['comp_delay_10mv']:.3f} ns at 0 to 20 mV overdrive, "
             f"model {ns * params['comp_delay']:.3f} ns at 10 mV"]
    print("\n".join(lines))
    return found


# CORNER
def characterised(args, corner):
    """The model bench at one corner, for its parameters, header and extracted netlist."""
    out = Path(args.scratch) / corner / "signoff"
    command = ["signoff", "sim", args.config, "model", "--corner", corner, "--out", str(out), "-j", "1"]
    process = subprocess.run(command, capture_output=True, text=True)
    folder = out / "spec" / "model" / corner
    (Path(args.scratch) / corner).mkdir(parents=True, exist_ok=True)
    (Path(args.scratch) / corner / "signoff.log").write_text(process.stdout + process.stderr)
    params = folder / "model.params"
    if not params.is_file() or not (folder / "cells.spice").is_file():
        raise ValueError(f"the model bench at {corner} left no parameters or netlist (see {folder})")
    model.read_params(params)
    return folder, read_figures(folder / "command.log")


def submit_corner(args, corner, folder, pool):
    root = Path.cwd()
    plan = record_plan(args.tones, args.phases, args.clocks)
    jobs = []
    for index, record in enumerate(plan):
        record_folder = Path(args.scratch) / corner / f"record_{index}"
        deck = record_deck(root, (folder / "header.spice").resolve(), (folder / "cells.spice").resolve(), record,
                           args.clocks, args.settle)
        reused = reused_record(record_folder, deck) if args.reuse_records else None
        if reused is not None:
            jobs.append(pool.submit(lambda: None))
        else:
            jobs.append(pool.submit(run_transistor, record_folder, deck))
    return plan, jobs


def collect_corner(args, corner, folder, figures, plan, jobs):
    edges = octave_edges(args.clocks)
    records = []
    for index, (record, job) in enumerate(zip(plan, jobs)):
        record_folder = Path(args.scratch) / corner / f"record_{index}"
        row = dict(record)
        try:
            row["minutes"] = job.result()
            transistor = transistor_codes(record_folder / "long.txt", args.clocks, args.settle)
            modelled = run_model(record_folder / "model", folder / "model.params", record, args.clocks, args.settle)
            row.update({
                "transistor_sndr_db": record_sndr(transistor, record["frequency"]),
                "model_sndr_db": record_sndr(modelled, record["frequency"]),
                "transistor_octaves": octave_power(transistor, record["frequency"], edges),
                "model_octaves": octave_power(modelled, record["frequency"], edges),
                "code_mismatch_pct": 100 * float(np.mean(transistor != modelled)),
            })
        except (OSError, ValueError) as error:
            row["error"] = str(error)
        records.append(row)

    done = [row for row in records if "error" not in row]
    params = model.read_params(folder / "model.params")
    result = {"corner": corner, "figures": figures, "records": records, "octave_edges_hz": edges,
              "timing": {name: params[name] for name in ("dac_start", "dac_end", "dac_volts", "comp_delay")}}
    if done:
        result["transistor"] = summary([row["transistor_sndr_db"] for row in done])
        result["model"] = summary([row["model_sndr_db"] for row in done])
        result["transistor_octaves"] = mean_power_db([row["transistor_octaves"] for row in done])
        result["model_octaves"] = mean_power_db([row["model_octaves"] for row in done])
    return result


# RECORD
def source():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    if not commit:
        raise ValueError("git rev-parse gives no commit")
    return commit, bool(dirty)


def frequency_label(hz):
    return f"{hz / 1e6:g} MHz" if hz >= 1e6 else f"{hz / 1e3:g} kHz"


def write_doc(path, record):
    commit = f"commit {record['commit']}" + (" with uncommitted changes" if record["dirty"] else "")
    corners = record["corners"]
    text = [
        "# Long records against the model",
        "",
        f"This note is written by `{record['command']}` (python -m ctdsm.long), run on {record['date']} from {commit} "
        f"in {record['minutes']:.0f} minutes, outside CI. Do not edit it by hand.",
        "",
        f"Each record is a transistor run of the whole modulator (`top/ctdsm.spice` around the capacitance-only "
        f"extraction of `ctdsm_core`, with the input mux, comparators and DAC from their schematics) on a "
        f"{record['level_dbfs']:g} dBFS sine from the start, with its own tone and phase. "
        f"The first {record['settle']} clocks are dropped and the next {record['clocks']} analysed. "
        "Every record takes the step cap of 1 ns (`benches/long.sp`), because the step changes a record's code "
        "stream, so records are compared at one setting. "
        "The model runs with its noise off on the same input, with the parameters that the model bench "
        "characterised at the same corner. SNDR comes from a Hann-windowed FFT over the 1 MHz band at the "
        "record's coherent tone.",
        "",
    ]
    if any(row.get("minutes", 0) is None for result in corners.values() for row in result["records"]):
        text += ["A record marked reused was read again from an earlier run of exactly the same deck (stimulus, "
                 "corner header and netlists), and only its model side ran again.", ""]
    for corner, result in corners.items():
        text += [f"## {corner}", "", "| Record | Tone (kHz) | Phase (deg) | Transistors (dB) | Model (dB) | "
                 "Difference (dB) | Codes that differ (%) | Minutes |", "|---|---|---|---|---|---|---|---|"]
        for index, row in enumerate(result["records"]):
            if "error" in row:
                text.append(f"| {index} | {row['frequency'] / 1e3:.1f} | {row['phase_deg']:g} | failed | failed "
                            "| | | |")
                continue
            text.append(f"| {index} | {row['frequency'] / 1e3:.1f} | {row['phase_deg']:g} | "
                        f"{row['transistor_sndr_db']:.2f} | {row['model_sndr_db']:.2f} | "
                        f"{row['transistor_sndr_db'] - row['model_sndr_db']:+.2f} | {row['code_mismatch_pct']:.1f} | "
                        f"{'reused' if row['minutes'] is None else format(row['minutes'], '.0f')} |")
        text.append("")
        if "transistor" in result:
            transistor, modelled = result["transistor"], result["model"]
            text += ["| Side | Mean (dB) | Spread, highest less lowest (dB) | Standard deviation (dB) |",
                     "|---|---|---|---|",
                     f"| Transistors | {transistor['mean']:.2f} | {transistor['spread']:.2f} | "
                     f"{transistor['sigma']:.2f} |",
                     f"| Model, noise off | {modelled['mean']:.2f} | {modelled['spread']:.2f} | "
                     f"{modelled['sigma']:.2f} |", "",
                     f"The means differ by {transistor['mean'] - modelled['mean']:+.2f} dB (transistors less model).",
                     "", "Code spectrum by octave, power of each side's records averaged, tone and DC bins left out:",
                     "", "| Octave | Transistors (dBFS) | Model (dBFS) | Difference (dB) |", "|---|---|---|---|"]
            edges = result["octave_edges_hz"]
            for low, high, ours, theirs in zip(edges[:-1], edges[1:], result["transistor_octaves"],
                                               result["model_octaves"]):
                text.append(f"| {frequency_label(low)} to {frequency_label(high)} | {ours:.1f} | {theirs:.1f} | "
                            f"{ours - theirs:+.1f} |")
            text.append("")
        figures = result.get("figures", {})
        if figures:
            text += ["The characterisation's network fit at this corner leaves these KCL errors, the largest in "
                     "each band relative to the largest current of the run at that frequency:", "",
                     "| Band | Largest error (%) |", "|---|---|"]
            labels = {"network_error_1mhz_pct": "up to 1 MHz", "network_error_8mhz_pct": "1 to 8 MHz",
                      "network_error_32mhz_pct": "8 to 32 MHz", "network_error_64mhz_pct": "32 to 64 MHz",
                      "network_lumped_error_max_pct": "lumped network fitted to 1 MHz, up to 64 MHz"}
            for name in NETWORK_BANDS:
                if name in figures:
                    text.append(f"| {labels[name]} | {figures[name]:.2f} |")
            text.append("")
        gains = [name for name in GAIN_BANDS if name in figures]
        if gains:
            text += ["The opamp's A(s), four sections fitted up to 1 GHz, leaves these errors |A_model/A - 1|, "
                     "the largest in each band:", "", "| Band | Largest error (%) |", "|---|---|"]
            text += [f"| {GAIN_BANDS[name]} | {figures[name]:.2f} |" for name in gains]
            text.append("")
        timing = result.get("timing")
        if timing:
            text += [f"The model's DAC pulse runs from {1e9 * timing['dac_start']:.3f} ns to "
                     f"{1e9 * timing['dac_end']:.3f} ns after the deciding edge at {timing['dac_volts']:.4f} V, "
                     f"and the comparator's delay at 10 mV overdrive is {1e9 * timing['comp_delay']:.3f} ns.", ""]
        bench = [name for name in BENCH_FIGURES if name in figures]
        if bench:
            text += ["The model bench at this corner (16384 clocks a tone, noise on) reads:", "",
                     "| Tone | SNDR (dB) |", "|---|---|"]
            text += [f"| {BENCH_FIGURES[name]} | {figures[name]:.2f} |" for name in bench]
            text.append("")
        failed = [f"- record {index}: {row['error']}" for index, row in enumerate(result["records"]) if "error" in row]
        if failed:
            text += ["Failed records:", "", *failed, ""]
    Path(path).write_text("\n".join(text))


def run(args):
    started = time.monotonic()
    commit, dirty = source()
    # Every corner is characterised before the first record starts, so no more
    # than the workers' count of simulations run at once.
    characterisations = {corner: characterised(args, corner) for corner in args.corners}
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        submitted = {corner: submit_corner(args, corner, characterisations[corner][0], pool)
                     for corner in args.corners}
        results = {corner: collect_corner(args, corner, *characterisations[corner], *submitted[corner])
                   for corner in args.corners}
    record = {
        "command": args.command_text,
        "commit": commit,
        "dirty": dirty,
        "date": datetime.date.today().isoformat(),
        "minutes": (time.monotonic() - started) / 60,
        "clocks": args.clocks,
        "settle": args.settle,
        "level_dbfs": LEVEL_DBFS,
        "corners": results,
    }
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(record, indent=1) + "\n")
    write_doc(args.out, record)
    failed = sum("error" in row for result in results.values() for row in result["records"])
    for corner, result in results.items():
        if "transistor" in result:
            print(f"{corner}: transistors {result['transistor']['mean']:.2f} dB, "
                  f"model {result['model']['mean']:.2f} dB")
    print(f"long: {failed} failed records, {record['minutes']:.1f} minutes; wrote {args.out}, {args.json}")
    if failed:
        raise ValueError(f"{failed} records failed (listed in {args.out})")


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.long",
                                description="Long transistor records of the whole modulator against the model.")
    p.add_argument("--config", default="signoff/ctdsm.toml")
    p.add_argument("--corners", nargs="+", default=CORNERS)
    p.add_argument("--tones", nargs="+", type=float, default=TONES_KHZ, help="tone of each record (kHz)")
    p.add_argument("--phases", nargs="+", type=float, default=PHASES_DEG, help="phase of each record (degrees)")
    p.add_argument("--clocks", type=int, default=CLOCKS, help="clocks analysed in each record")
    p.add_argument("--settle", type=int, default=SETTLE_CLOCKS, help="clocks dropped at the start of each record")
    p.add_argument("--workers", type=int, default=4, help="transistor records at once, one thread each")
    p.add_argument("--scratch", default="build/long")
    p.add_argument("--json", default="build/long/long.json")
    p.add_argument("--out", default="doc/long.md")
    p.add_argument("--rewrite", action="store_true", help="write the note again from the JSON, running nothing")
    p.add_argument("--timing", nargs=2, metavar=("RUN", "PARAMS"),
                   help="time the DAC pulses and decisions of a closed-loop run that saved the loop nodes "
                        "against a parameter file, running nothing")
    p.add_argument("--reuse-records", action="store_true",
                   help="read again a transistor record whose folder holds the same deck, and rerun only the model")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    args.command_text = "python -m ctdsm.long " + " ".join(sys.argv[1:] if argv is None else argv)
    if args.timing:
        timing_report(*args.timing)
        return
    if args.rewrite:
        write_doc(args.out, json.loads(Path(args.json).read_text()))
        return
    if args.clocks < 1024 or args.workers < 1 or args.settle < 0:
        raise ValueError("--clocks must be at least 1024, --workers at least 1 and --settle not negative")
    run(args)


if __name__ == "__main__":
    sys.exit(cli.run(main))
