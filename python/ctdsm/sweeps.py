import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import cli, ideal, model, plots, trim

CORNERS = ["tt", "ss_cold", "ff_hot"]
LEVELS_DBFS = [-60, -54, -48, -42, -36, -30, -24, -18, -12, -6, -3, 0]
CODE_OFFSETS = [-2, -1, 0, 1, 2]
UGB_MHZ = [100, 150, 200, 300, 400]
SWEEP_LEVEL_DBFS = -3.0
SNDR_ROW_DB = 60.0
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
RC_CORNER = re.compile(r"^\.param\s+rc_corner\s*=\s*(\S+)\s*$", re.MULTILINE)


# OPAMP BANDWIDTH
def opamp_gain(values, frequency):
    """|A(j 2 pi f)| of the model's opamp."""
    return np.abs(model.opamp_gain(values, frequency))


def _check_opamp(values):
    names = ("a0", *model.POLES, *model.ZEROS)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the opamp's {', '.join(missing)} missing")
    for name in names:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} = {value!r} is not a finite number")
    if not values["a0"] > 0 or not values["p1_hz"] > 0 or any(values[name] < 0 for name in model.POLES):
        raise ValueError("a0 and p1_hz must be positive and no pole negative")


def unity_frequency(values, low=1.0, high=1e13):
    """Frequency (Hz) where |A| of the model's opamp falls through 1, which must happen exactly once."""
    _check_opamp(values)
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    above = opamp_gain(values, grid) > 1
    changes = np.flatnonzero(above[:-1] != above[1:])
    if len(changes) != 1:
        raise ValueError(f"|A| crosses 1 {len(changes)} times between {low:g} and {high:g} Hz, exactly once needed")
    lower, upper = math.log10(grid[changes[0]]), math.log10(grid[changes[0] + 1])
    for _ in range(60):
        middle = (lower + upper) / 2
        if (opamp_gain(values, 10**middle)[()] > 1) == above[changes[0]]:
            lower = middle
        else:
            upper = middle
    return 10 ** ((lower + upper) / 2)


def scale_to_unity(values, target_hz):
    """values with every pole and zero of the opamp scaled by one factor so that |A| = 1 at target_hz, and the factor."""
    if not isinstance(target_hz, (int, float)) or not math.isfinite(target_hz) or target_hz <= 0:
        raise ValueError(f"a unity-gain frequency of {target_hz!r} Hz would need negative or zero pole frequencies")
    factor = target_hz / unity_frequency(values)
    scaled = dict(values)
    for name in (*model.POLES, *model.ZEROS):
        scaled[name] = values[name] * factor
    return scaled, factor


# LOOP COEFFICIENTS
# Points of the coefficient sweep: a0 Ts^2 and the share of the cancellation,
# where 1 is exact cancellation with an ideal opamp (c2/c3 = 1 + R1/R2 + R1/R3).
A0_TS2 = [1.10, ideal.A0, 1.36]
CANCELLATION = [0.97, 1.0, 1.03]
RESIZED = ("rin", "rdac", "r1", "r2", "r3")
MIDPOINTS = {"rin": "cm_in", "rdac": "cm_dac", "r1": "cm1", "r2": "cm2", "r3": "cm3"}


def resize(values, a0_ts2=ideal.A0, w0_ts=ideal.W0, a1_ts=ideal.A1, cancellation=1.0):
    """values with Rin = Rdac, R1, R2 and R3 chosen for the loop coefficients against
    the characterised c3, cvx and c2, which stay as drawn.

    With an ideal opamp a1 = dac_volts/(2 vth rdac c3), a0 = a1 G/cvx with G the
    conductance at vx, w0^2 = g1 g2/(c3 cvx), and the first-order term cancels
    when g1 = G c3/c2; cancellation scales that g1. Each midpoint capacitance
    scales with its resistor, which is drawn longer or shorter at the same width.
    """
    ts, c3, cvx, c2 = values["ts"], values["c3"], values["cvx"], values["c2"]
    a1, a0, w0 = a1_ts / ts, a0_ts2 / ts**2, w0_ts / ts
    rdac = values["dac_volts"] / (2 * values["vth"] * c3 * a1)
    conductance = a0 * cvx / a1
    g1 = cancellation * conductance * c3 / c2
    g2 = w0**2 * c3 * cvx / g1
    g3 = conductance - g1 - g2
    if g3 <= 0:
        raise ValueError(f"a0 Ts^2 = {a0_ts2:g} and w0 Ts = {w0_ts:g} leave no room for R3 with cvx = {cvx:.3g} F")
    resized = dict(values, rin=rdac, rdac=rdac, r1=1 / g1, r2=1 / g2, r3=1 / g3)
    for name in RESIZED:
        resized[MIDPOINTS[name]] = values[MIDPOINTS[name]] * resized[name] / values[name]
    return resized


def carry(values, typical, resized_typical):
    """values of another corner with each resistor and its midpoint scaled as the tt design was."""
    carried = dict(values)
    for name in RESIZED:
        ratio = resized_typical[name] / typical[name]
        carried[name] = values[name] * ratio
        carried[MIDPOINTS[name]] = values[MIDPOINTS[name]] * ratio
    return carried


def tones_point(slots, params, folder):
    try:
        with slots.hold(1):
            found = model.three_tones(params, folder)
        return {name: float(value) for name, value in found.items()}
    except Exception as error:  # a failed point is recorded, never dropped
        return {"error": f"{type(error).__name__}: {error}"}


def coefficient_sweep(args, slots, pool, bases):
    """Three-tone SNDR of the drawn resistors and of each resized set at tt, and of the drawn and
    the best set at every other corner."""
    typical = model.read_params(bases["tt"]["params"])
    points = [{"name": "drawn", "values": typical}]
    for a0_ts2 in A0_TS2:
        for share in CANCELLATION:
            try:
                values = resize(typical, a0_ts2=a0_ts2, cancellation=share)
                points.append({"name": f"a0 {a0_ts2:.3f}, cancellation {share:.2f}", "a0_ts2": a0_ts2,
                               "cancellation": share, "values": values})
            except ValueError as error:
                points.append({"name": f"a0 {a0_ts2:.3f}, cancellation {share:.2f}", "error": str(error)})

    def submit(point, corner, values, index):
        folder = Path(args.scratch) / "coefficients" / corner / f"point_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        params = folder / "model.params"
        model.write_params(params, values, f"{corner}: {point['name']}")
        return pool.submit(tones_point, slots, params, folder / "run")

    jobs = [submit(point, "tt", point["values"], index) if "values" in point else None
            for index, point in enumerate(points)]
    rows = []
    for point, job in zip(points, jobs):
        row = {key: value for key, value in point.items() if key != "values"}
        if "values" in point:
            row.update({name: point["values"][name] for name in RESIZED})
            row["coefficients"] = model.loop_filter(point["values"])
            row["tt"] = job.result()
        rows.append(row)

    ranked = [row for row in rows[1:] if "sndr_db" in row.get("tt", {})]
    if not ranked:
        return {"points": rows}
    best = max(ranked, key=lambda row: row["tt"]["sndr_db"])
    best_values = points[rows.index(best)]["values"]
    others = {}
    for corner, base in bases.items():
        if corner == "tt":
            continue
        values = model.read_params(base["params"])
        others[corner] = {"drawn": submit(points[0], corner, values, 0),
                          "best": submit(best, corner, carry(values, typical, best_values), rows.index(best))}
    for corner, jobs_at in others.items():
        rows[0][corner] = jobs_at["drawn"].result()
        best[corner] = jobs_at["best"].result()
    return {"points": rows, "best": rows.index(best)}


# RUNS
class Slots:
    """Simulation slots shared by every job, granted in the order asked for."""

    def __init__(self, count):
        self.count = count
        self.free = count
        self.queue = []
        self.condition = threading.Condition()

    @contextmanager
    def hold(self, weight):
        ticket = object()
        with self.condition:
            self.queue.append(ticket)
            self.condition.wait_for(lambda: self.queue[0] is ticket and self.free >= weight)
            self.queue.pop(0)
            self.free -= weight
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += weight
                self.condition.notify_all()


def read_figures(path):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def last_error(text, fallback):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if line.lower().startswith("error") or "FAIL" in line]
    return (errors or lines or [fallback])[-1]


def table_code(header, table):
    """Bank code that the table gives for the rc_corner of a run's header."""
    match = RC_CORNER.search(Path(header).read_text())
    if not match:
        raise ValueError(f"{header}: no rc_corner")
    rc_corner = float(match.group(1))
    if rc_corner > 0.5:
        return table["high"]
    if rc_corner < -0.5:
        return table["low"]
    return table["typical"]


def corner_run(args, slots, corner):
    """The sign-off model bench at one corner: its parameters, header, netlist and figures."""
    out = Path(args.scratch) / corner / "signoff"
    command = ["signoff", "sim", args.config, "model", "--corner", corner, "--out", str(out), "-j", "1"]
    with slots.hold(2):
        process = subprocess.run(command, capture_output=True, text=True)
    folder = out / "spec" / "model" / corner
    (Path(args.scratch) / corner).mkdir(parents=True, exist_ok=True)
    (Path(args.scratch) / corner / "signoff.log").write_text(process.stdout + process.stderr)
    result = {"folder": str(folder), "exit": process.returncode}
    try:
        log = (folder / "command.log").read_text(errors="replace")
        result["figures"] = read_figures(folder / "command.log")
        params = folder / "model.params"
        model.read_params(params)
        if "sndr_db" not in result["figures"]:
            raise ValueError(f"no sndr_db in {folder / 'command.log'}: {last_error(log, 'empty log')}")
        result["params"] = str(params)
        result["code"] = table_code(folder / "header.spice", trim.read_table(args.table))
    except (OSError, ValueError) as error:
        detail = last_error(process.stdout + process.stderr, f"exit {process.returncode}")
        result["error"] = f"{error} (signoff: {detail})"
    return result


def point_sndr(codes, ts):
    """SNDR and signal level of a standard run's codes, refusing a run whose codes are all 0."""
    if not np.any(np.asarray(codes)[model.SETTLE_CLOCKS:]):
        raise ValueError("every code is 0, so there is no SNDR: the input and the noise stay inside "
                         "the quantizer's thresholds")
    found = model.sndr(codes, ts)
    return {"sndr_db": float(found["sndr_db"]), "signal_dbfs": float(found["signal_dbfs"])}


def model_point(slots, params, folder, level_dbfs):
    try:
        with slots.hold(1):
            codes = model.standard_run(params, folder, model.ANALYSED_CLOCKS, level_dbfs)
        return point_sndr(codes, model.read_params(params)["ts"])
    except Exception as error:  # a failed point is recorded, never dropped
        return {"error": f"{type(error).__name__}: {error}"}


def code_point(args, slots, base, code):
    folder = Path(args.scratch) / base["corner"] / f"code_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "model.params"
    params.unlink(missing_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_CORNER=base["corner"],
                       SIGNOFF_HEADER=str(Path(base["folder"]).resolve() / "header.spice"),
                       SIGNOFF_NETLIST=str(Path(base["folder"]).resolve() / "cells.spice"),
                       PYTHONPATH="python")
    command = [sys.executable, "-m", "ctdsm.characterise", "--out", str(params.resolve()), "--code", str(code)]
    with slots.hold(2):
        process = subprocess.run(command, capture_output=True, text=True, env=environment)
    (folder / "characterise.log").write_text(process.stdout + process.stderr)
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if process.returncode != 0 or not params.is_file():
        return {"code": code, "figures": figures,
                "error": "characterisation: " + last_error(process.stderr + process.stdout, f"exit {process.returncode}")}
    return {"code": code, "figures": figures, **model_point(slots, params, folder / "run", SWEEP_LEVEL_DBFS)}


def ugb_point(args, slots, base, target_mhz):
    folder = Path(args.scratch) / base["corner"] / f"ugb_{target_mhz}mhz"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        values = model.read_params(base["params"])
        scaled, factor = scale_to_unity(values, target_mhz * 1e6)
        params = folder / "model.params"
        model.write_params(params, scaled, f"{base['corner']} parameters with every opamp pole and zero scaled by "
                                           f"{factor:.6g} for |A| = 1 at {target_mhz} MHz")
    except ValueError as error:
        return {"ugb_mhz": target_mhz, "error": str(error)}
    return {"ugb_mhz": target_mhz, "factor": factor, **model_point(slots, params, folder / "run", SWEEP_LEVEL_DBFS)}


def sweep_corner(args, slots, pool, corner):
    base = {"corner": corner, **corner_run(args, slots, corner)}
    if "error" in base:
        failed = {"error": f"no parameters at {corner}: {base['error']}"}
        result = {"run": base, "levels": [{"level_dbfs": level, **failed} for level in LEVELS_DBFS],
                  "codes": [{"offset": offset, **failed} for offset in CODE_OFFSETS]}
        if corner == "tt":
            result["ugb"] = [{"ugb_mhz": target, **failed} for target in UGB_MHZ]
        return result

    levels = {level: pool.submit(model_point, slots, base["params"],
                                 Path(args.scratch) / corner / f"level_{level:+d}", level) for level in LEVELS_DBFS}
    codes = {}
    for offset in CODE_OFFSETS:
        code = base["code"] + offset
        if offset != 0 and code in trim.CODES:
            codes[offset] = pool.submit(code_point, args, slots, base, code)
    ugb = {}
    if corner == "tt":
        ugb = {target: pool.submit(ugb_point, args, slots, base, target) for target in UGB_MHZ}
        try:
            base["unity_mhz"] = unity_frequency(model.read_params(base["params"])) / 1e6
        except ValueError as error:
            base["unity_error"] = str(error)

    level_rows = [{"level_dbfs": level, **job.result()} for level, job in levels.items()]
    code_rows = []
    for offset in CODE_OFFSETS:
        code = base["code"] + offset
        if offset == 0:
            # The table code's run at the sweep level is the level sweep's own point.
            row = {"code": code, "figures": base["figures"], **levels[int(SWEEP_LEVEL_DBFS)].result()}
        elif offset in codes:
            row = codes[offset].result()
        else:
            row = {"code": code, "error": f"code {code} is outside the bank's 0 to 15"}
        code_rows.append({"offset": offset, **row})
    result = {"run": base, "levels": level_rows, "codes": code_rows}
    if ugb:
        result["ugb"] = [job.result() for job in ugb.values()]
    return result


# RECORD
def source():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain"], capture_output=True, text=True).stdout.strip()
    if not commit:
        raise ValueError("git rev-parse gives no commit")
    return commit, bool(dirty)


def cell(row, key="sndr_db"):
    return f"{row[key]:.1f}" if key in row else "failed"


def write_doc(path, record):
    corners = record["corners"]
    commit = f"commit {record['commit']}" + (" with uncommitted changes" if record["dirty"] else "")
    header = "| " + " | ".join(CORNERS) + " |"
    rule = "|---" * (len(CORNERS) + 1) + "|"
    text = [
        "# Model sweeps",
        "",
        "Every figure here comes from the real-number model (`model/ctdsm_model.sv`) with parameters characterised "
        "at the named corner from the extracted core (`ctdsm_core`, `ctdsm_core_open`, capacitance only), "
        "with the input mux, comparators and DAC from their schematics. "
        f"They were written by `make sweeps` (python -m ctdsm.sweeps) on {record['date']} from {commit}, "
        f"in {record['minutes']:.0f} minutes, outside CI.",
        "",
        "At each corner we run the sign-off model bench once (`signoff sim signoff/ctdsm.toml model`), "
        "which characterises the core at the corner's table code and runs the standard model run. "
        f"Its parameters then drive the sweeps. Each point is a standard run of {model.ANALYSED_CLOCKS} clocks "
        f"after {model.SETTLE_CLOCKS} settling clocks, with a coherent tone near 250 kHz, thermal noise on "
        "(seed 1) and SNDR from a Hann-windowed FFT over the 1 MHz band.",
        "",
        "- Input level: -60 to 0 dBFS in 6 dB steps, plus -3 dBFS.",
        f"- Bank code: offsets -2 to +2 around the table code, at {SWEEP_LEVEL_DBFS:g} dBFS. Each code other than "
        "the table's is characterised again (`python -m ctdsm.characterise --code N`) with the corner's own "
        "header and extracted netlist, so the network, opamp, noise, comparator and DAC figures are all those "
        "of that code. The table code's point is the level sweep's -3 dBFS run.",
        "- Opamp bandwidth (tt only): every pole and zero of the tt opamp is scaled by one factor so "
        f"that |A(j2πf)| = 1 falls at the given frequency, at {SWEEP_LEVEL_DBFS:g} dBFS. The characterised "
        "network and every other parameter stay as they are.",
        "",
        "A failed point is shown as failed, and its error is listed at the end.",
        "",
        "## SNDR against input level",
        "",
        "SNDR in dB. The sndr row asks for 60 dB at -3 dBFS.",
        "",
        "| Level (dBFS) " + header,
        rule,
    ]
    for index, level in enumerate(LEVELS_DBFS):
        text.append(f"| {level} | " + " | ".join(cell(corners[c]["levels"][index]) for c in CORNERS) + " |")

    text += ["", "## SNDR against bank code", "",
             f"SNDR in dB at {SWEEP_LEVEL_DBFS:g} dBFS, with the code in brackets.", "",
             "| Code offset " + header, rule]
    for index, offset in enumerate(CODE_OFFSETS):
        cells = []
        for corner in CORNERS:
            row = corners[corner]["codes"][index]
            cells.append(f"{cell(row)} ({row['code']})" if "code" in row else cell(row))
        text.append(f"| {offset:+d} | " + " | ".join(cells) + " |")

    text += ["", "The transistors' resonance at each code, as the characterisation measured it "
             "(vq/vin with the DAC held), is given as f0 in MHz and Q.", "",
             "| Code offset " + header, rule]
    for index, offset in enumerate(CODE_OFFSETS):
        cells = []
        for corner in CORNERS:
            figures = corners[corner]["codes"][index].get("figures", {})
            if "transistor_f0_mhz" in figures and "transistor_q" in figures:
                cells.append(f"{figures['transistor_f0_mhz']:.3f}, Q {figures['transistor_q']:.1f}")
            else:
                cells.append("none")
        text.append(f"| {offset:+d} | " + " | ".join(cells) + " |")

    tt = corners["tt"]
    text += ["", "## SNDR against opamp bandwidth", ""]
    if "unity_mhz" in tt["run"]:
        text.append(f"The characterised tt opamp has |A| = 1 at {tt['run']['unity_mhz']:.0f} MHz in the model's "
                    "A(s), which is the model's reading of the loaded opamp and not the loop bench's ugb figure. "
                    f"SNDR in dB at {SWEEP_LEVEL_DBFS:g} dBFS.")
    text += ["", "| UGB (MHz) | Scale | tt |", "|---|---|---|"]
    for row in tt.get("ugb", []):
        scale = f"{row['factor']:.3f}" if "factor" in row else "none"
        text.append(f"| {row['ugb_mhz']} | {scale} | {cell(row)} |")

    names = [("code", "Table code", "{:.0f}"), ("sndr_db", "sndr_db (bench)", "{:.2f}"),
             ("noise_dbfs", "noise_dbfs", "{:.1f}"), ("noise_nv_rthz", "noise_nv_rthz", "{:.1f}"),
             ("transistor_f0_mhz", "transistor_f0_mhz", "{:.3f}"), ("transistor_q", "transistor_q", "{:.1f}"),
             ("model_f0_mhz", "model_f0_mhz", "{:.3f}"), ("model_q", "model_q", "{:.1f}"),
             ("comp_trip_mv", "comp_trip_mv", "{:.1f}")]
    text += ["", "## Figures of the sign-off runs", "",
             "Read back from each corner's `command.log` (characterisation and the bench's standard run).", "",
             "| Figure " + header, rule]
    for key, label, form in names:
        cells = []
        for corner in CORNERS:
            run = corners[corner]["run"]
            value = run.get("code") if key == "code" else run.get("figures", {}).get(key)
            cells.append(form.format(value) if value is not None else "none")
        text.append(f"| {label} | " + " | ".join(cells) + " |")

    if "coefficients" in record:
        text += [""] + coefficient_section(record["coefficients"], record)

    failures = []
    for corner in CORNERS:
        if "error" in corners[corner]["run"]:
            failures.append(f"- {corner}, sign-off run: {corners[corner]['run']['error']}")
        for sweep, key in (("levels", "level_dbfs"), ("codes", "offset"), ("ugb", "ugb_mhz")):
            for row in corners[corner].get(sweep, []):
                if "error" in row and "error" not in corners[corner]["run"]:
                    failures.append(f"- {corner}, {sweep} {row[key]}: {row['error']}")
    text += ["", "## Failed points", ""]
    text += failures or ["None."]
    Path(path).write_text("\n".join(text) + "\n")


COEFFICIENT_HEADING = "## SNDR against the resistor set"


def coefficient_section(sweep, record):
    """Lines of the coefficient sweep's section, from its heading on."""
    rows = sweep["points"]
    commit = f"commit {record['commit']}" + (" with uncommitted changes" if record["dirty"] else "")
    text = [
        COEFFICIENT_HEADING,
        "",
        f"Written by `{sweep['command']}` on {record['date']} from {commit}. "
        "R1, R2, R3 and Rin = Rdac are resized against the tt characterisation, whose C3 (the bank at its table "
        "code), cvx and C2 stay as drawn, so that a1, a0 and w0 take the given values with an ideal opamp and the "
        "first-order term cancels to the given share (1 is exact cancellation with an ideal opamp). The model "
        "keeps the characterised A(s), the network above the band and the noise, and each resistor's midpoint "
        "capacitance scales with its length. Each point is the model bench's three tones (near 150, 250 and "
        "350 kHz at -3 dBFS, 16384 clocks, noise seeds 1, 2 and 3), given as the lowest and the mean in dB. "
        "At ss_cold and ff_hot the drawn set and the best tt set run with each resistor scaled by the same "
        "ratio as at tt.",
        "",
        "| Point | Rin = Rdac (kOhm) | R1 (kOhm) | R2 (kOhm) | R3 (kOhm) | a0 Ts^2 | w0 Ts | Q (ideal opamp) | "
        "tt lowest | tt mean | ss_cold lowest | ff_hot lowest |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for index, row in enumerate(rows):
        if "rin" not in row:
            text.append(f"| {row['name']} | failed | | | | | | | | | | |")
            continue
        coefficients = row["coefficients"]
        cells = [row["name"] + (" (best)" if sweep.get("best") == index else ""),
                 f"{row['rin'] / 1e3:.2f}", f"{row['r1'] / 1e3:.2f}", f"{row['r2'] / 1e3:.1f}",
                 f"{row['r3'] / 1e3:.2f}", f"{coefficients['a0_ts2']:.3f}", f"{coefficients['w0_ts']:.4f}",
                 f"{coefficients['q']:.0f}" if abs(coefficients["q"]) < 1e5 else "inf",
                 cell(row.get("tt", {})), cell(row.get("tt", {}), "sndr_mean_db"),
                 cell(row["ss_cold"]) if "ss_cold" in row else "", cell(row["ff_hot"]) if "ff_hot" in row else ""]
        text.append("| " + " | ".join(cells) + " |")
    failed = [f"- {row['name']}, {corner}: {row[corner]['error']}" for row in rows
              for corner in CORNERS if isinstance(row.get(corner), dict) and "error" in row[corner]]
    failed += [f"- {row['name']}: {row['error']}" for row in rows if "error" in row]
    if failed:
        text += ["", "Failed points:", "", *failed]
    return text


def write_coefficients(path, record):
    """Put the coefficient sweep's section into the note, in place of its old one or before the failed points."""
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else ["# Model sweeps", ""]
    section = coefficient_section(record["coefficients"], record)
    if COEFFICIENT_HEADING in lines:
        start = lines.index(COEFFICIENT_HEADING)
        end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
    else:
        start = end = lines.index("## Failed points") if "## Failed points" in lines else len(lines)
    lines[start:end] = section + [""]
    Path(path).write_text("\n".join(lines).rstrip("\n") + "\n")


def run_coefficients(args):
    commit, dirty = source()
    slots = Slots(2)
    with ThreadPoolExecutor(max_workers=8) as pool, ThreadPoolExecutor(max_workers=len(CORNERS)) as corners:
        jobs = {corner: corners.submit(corner_run, args, slots, corner) for corner in CORNERS}
        bases = {corner: {"corner": corner, **job.result()} for corner, job in jobs.items()}
        failed = [f"{corner}: {base['error']}" for corner, base in bases.items() if "error" in base]
        if failed:
            raise ValueError("no parameters at " + "; ".join(failed))
        sweep = coefficient_sweep(args, slots, pool, bases)
    sweep["command"] = "python -m ctdsm.sweeps --coefficients"
    record = {"commit": commit, "dirty": dirty, "date": datetime.date.today().isoformat(), "coefficients": sweep}
    Path(args.coefficients_json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.coefficients_json).write_text(json.dumps(record, indent=1) + "\n")
    write_coefficients(args.out, record)
    for row in sweep["points"]:
        if "tt" in row and "sndr_db" in row["tt"]:
            print(f"{row['name']}: tt lowest {row['tt']['sndr_db']:.2f} dB, mean {row['tt']['sndr_mean_db']:.2f} dB, "
                  f"rin {row['rin']:.0f} r1 {row['r1']:.0f} r2 {row['r2']:.0f} r3 {row['r3']:.0f}")


def run(args):
    started = time.monotonic()
    commit, dirty = source()
    slots = Slots(2)
    with ThreadPoolExecutor(max_workers=16) as pool, ThreadPoolExecutor(max_workers=len(CORNERS)) as corners:
        jobs = {corner: corners.submit(sweep_corner, args, slots, pool, corner) for corner in CORNERS}
        results = {corner: job.result() for corner, job in jobs.items()}
        bases = {corner: result["run"] for corner, result in results.items()}
        coefficients = None
        if not any("error" in base for base in bases.values()):
            coefficients = coefficient_sweep(args, slots, pool, bases)
            coefficients["command"] = "make sweeps"
    record = {
        "commit": commit,
        "dirty": dirty,
        "date": datetime.date.today().isoformat(),
        "minutes": (time.monotonic() - started) / 60,
        "clocks": model.ANALYSED_CLOCKS,
        "sweep_level_dbfs": SWEEP_LEVEL_DBFS,
        "sndr_row_db": SNDR_ROW_DB,
        "corners": results,
    }
    if coefficients is not None:
        record["coefficients"] = coefficients
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(record, indent=1) + "\n")
    write_doc(args.out, record)
    plots.sndr_level(plots.read_sweeps(args.json), args.png)
    failed = sum("error" in row for result in results.values()
                 for sweep in ("levels", "codes", "ugb") for row in result.get(sweep, []))
    print(f"sweeps: {failed} failed points, {record['minutes']:.1f} minutes; wrote {args.out}, {args.json}, {args.png}")


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.sweeps", description="Model sweeps over level, bank code and opamp bandwidth.")
    p.add_argument("--config", default="signoff/ctdsm.toml")
    p.add_argument("--table", default="top/bank_codes.spice")
    p.add_argument("--scratch", default="build/scratch/sweeps")
    p.add_argument("--json", default="build/sweeps/sweeps.json")
    p.add_argument("--out", default="doc/sweeps.md")
    p.add_argument("--png", default="doc/plots/sndr_level.png")
    p.add_argument("--rewrite", action="store_true", help="write the note and plot again from the JSON, running nothing")
    p.add_argument("--coefficients", action="store_true",
                   help="run only the coefficient sweep and put its section into the note")
    p.add_argument("--coefficients-json", default="build/sweeps/coefficients.json")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if args.coefficients:
        run_coefficients(args)
        return
    if args.rewrite:
        record = plots.read_sweeps(args.json)
        write_doc(args.out, record)
        plots.sndr_level(record, args.png)
        return
    run(args)


if __name__ == "__main__":
    sys.exit(cli.run(main))
