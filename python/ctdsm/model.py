import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import TS, cli, spectrum

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "model" / "ctdsm_model.sv", ROOT / "model" / "model_tb.sv"]

# PARAMETER FILE
# Name, unit and the range that the model accepts. Resistors and capacitors are
# those of one half, voltages are differential. cm_in to cm3 sit at the
# midpoints of Rin, Rdac, R1, R2 and R3. c3s and c2s are the switched parts of
# C3 and C2 (included in c3 and c2), each behind its switch resistance r3s or r2s.
# The opamp is a0 times four sections (1 + s/wz)/(1 + s/wp). A pole at 0 leaves
# its section out, a zero at 0 is no zero, and a negative zero lies in the right
# half plane.
PARAMETERS = {
    "ts": ("s", "positive"),
    "rin": ("Ohm", "positive"),
    "rdac": ("Ohm", "positive"),
    "r1": ("Ohm", "positive"),
    "r2": ("Ohm", "positive"),
    "r3": ("Ohm", "positive"),
    "c3": ("F", "positive"),
    "cg": ("F", "not negative"),
    "cgx": ("F", "any"),
    "cvx": ("F", "positive"),
    "c2": ("F", "any"),
    "cm_in": ("F", "not negative"),
    "cm_dac": ("F", "not negative"),
    "cm1": ("F", "not negative"),
    "cm2": ("F", "not negative"),
    "cm3": ("F", "not negative"),
    "c3s": ("F", "not negative"),
    "r3s": ("Ohm", "positive"),
    "c2s": ("F", "not negative"),
    "r2s": ("Ohm", "positive"),
    "a0": ("V/V", "positive"),
    "p1_hz": ("Hz", "positive"),
    "p2_hz": ("Hz", "not negative"),
    "p3_hz": ("Hz", "not negative"),
    "p4_hz": ("Hz", "not negative"),
    "z1_hz": ("Hz", "any"),
    "z2_hz": ("Hz", "any"),
    "z3_hz": ("Hz", "any"),
    "z4_hz": ("Hz", "any"),
    "noise_v2_hz": ("V^2/Hz", "not negative"),
    "vth": ("V", "not negative"),
    "comp_offset": ("V", "any"),
    "comp_delay": ("s", "not negative"),
    "dac_volts": ("V", "any"),
    "dac_start": ("s", "not negative"),
    "dac_end": ("s", "positive"),
}
POLES = ("p1_hz", "p2_hz", "p3_hz", "p4_hz")
ZEROS = ("z1_hz", "z2_hz", "z3_hz", "z4_hz")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")

FULL_SCALE = 0.6  # V, differential peak at the input for a mean code of 1
BAND = 1e6
SETTLE_CLOCKS = 512
ANALYSED_CLOCKS = 16384
TONE_HZ = 250e3
TONES_HZ = (150e3, 250e3, 350e3)  # the bench's three tones, each with its own noise seed
TONE_SEEDS = (1, 2, 3)


def _check_values(values, where):
    unknown = [name for name in values if name not in PARAMETERS]
    if unknown:
        raise ValueError(f"{where}: unknown name {', '.join(unknown)}")
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ValueError(f"{where}: {', '.join(missing)} missing")
    for name, (_, rule) in PARAMETERS.items():
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{where}: {name} = {value!r} is not a finite number")
        if (rule == "positive" and not value > 0) or (rule == "not negative" and value < 0):
            raise ValueError(f"{where}: {name} = {value:g} must be {rule}")
    # A C2 of the wrong sign carries no switched part.
    if not (values["c3s"] <= values["c3"] and values["c2s"] <= max(values["c2"], 0.0)):
        raise ValueError(f"{where}: c3s and c2s must not exceed c3 and c2")
    if not values["dac_start"] < values["dac_end"] <= 2 * values["ts"]:
        raise ValueError(f"{where}: the DAC pulse must satisfy dac_start < dac_end <= 2 ts")
    for pole, zero in zip(POLES, ZEROS):
        if values[zero] != 0 and values[pole] == 0:
            raise ValueError(f"{where}: {zero} needs {pole}")


def opamp_gain(values, frequency):
    """A(j 2 pi f) of the model's opamp, a0 times its sections (1 + s/wz)/(1 + s/wp)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = values["a0"] * np.ones_like(s)
    for pole, zero in zip(POLES, ZEROS):
        if values[pole]:
            gain = gain * (1 + (s / (2 * np.pi * values[zero]) if values[zero] else 0)) / (
                1 + s / (2 * np.pi * values[pole]))
    return gain


def read_params(path):
    """Model parameters by name, in SI units, refusing a missing, repeated, unknown or garbled entry."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected 'name value', got '{line.strip()}'")
        name, value = fields
        if name not in PARAMETERS:
            raise ValueError(f"{path}:{number}: unknown name {name}")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ValueError(f"{path}:{number}: value '{value}' of {name} is not a finite number")
        values[name] = float(value)
    _check_values(values, path)
    return {name: values[name] for name in PARAMETERS}


def write_params(path, values, comment):
    """Write a parameter file with comment lines on top, refusing a missing or unknown name."""
    _check_values(values, path)
    lines = [f"# {line}" if line else "#" for line in comment.splitlines()]
    width = max(map(len, PARAMETERS))
    lines += [f"{name:<{width}} {float(values[name])!r}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


def plan_values():
    """Element values of the plan, a 300 MHz single-pole-and-a-half opamp and the budgeted noise."""
    return {
        "ts": TS,
        "rin": 50e3,
        "rdac": 50e3,
        "r1": 34e3,
        "r2": 850e3,
        "r3": 12.5e3,
        "c3": 0.82e-12,
        "cg": 10e-15,
        "cgx": 0.0,
        "cvx": 0.07e-12 + 3.1e-12,
        "c2": 3.1e-12,
        "cm_in": 0.0,
        "cm_dac": 0.0,
        "cm1": 0.0,
        "cm2": 0.0,
        "cm3": 0.0,
        "c3s": 0.0,
        "r3s": 1e3,
        "c2s": 0.0,
        "r2s": 1e3,
        "a0": 1000.0,
        "p1_hz": 300e3,
        "p2_hz": 1e9,
        "p3_hz": 0.0,
        "p4_hz": 0.0,
        "z1_hz": 0.0,
        "z2_hz": 0.0,
        "z3_hz": 0.0,
        "z4_hz": 0.0,
        "noise_v2_hz": 150e-9**2,
        "vth": 0.1,
        "comp_offset": 0.0,
        "comp_delay": 1e-9,
        "dac_volts": 1.2,
        "dac_start": TS / 2,
        "dac_end": TS,
    }


def loop_filter(values):
    """Loop coefficients that the network realises with an ideal opamp, per clock period.

    vq = (i_in + i_dac) (s/c3 + G/(c3 cvx)) / (s^2 + b1 s + w0^2), with G the sum of
    the conductances at vx. The coefficients are scaled as in ideal.py, where the
    threshold is 0.5 and a unit DAC pulse stands for dac_volts on rdac.
    """
    g1, g2, g3 = 1 / values["r1"], 1 / values["r2"], 1 / values["r3"]
    c3, cvx, c2, ts = values["c3"], values["cvx"], values["c2"], values["ts"]
    a1 = values["dac_volts"] / (2 * values["vth"] * values["rdac"] * c3)
    a0 = a1 * (g1 + g2 + g3) / cvx
    w0 = math.sqrt(g1 * g2 / (c3 * cvx))
    b1 = (c3 * (g1 + g2 + g3) - g1 * c2) / (c3 * cvx)
    return {
        "a1_ts": a1 * ts,
        "a0_ts2": a0 * ts**2,
        "w0_ts": w0 * ts,
        "q": w0 / b1 if b1 != 0 else math.inf,
    }


# RUNNING THE MODEL
def _fatal_lines(text):
    return [line.strip() for line in text.splitlines() if "FATAL" in line or "ctdsm_model:" in line or "model_tb:" in line]


def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ValueError("iverilog and vvp are needed to run the model")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model.vvp"
    process = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)], capture_output=True, text=True
    )
    if process.returncode != 0 or not program.exists():
        raise ValueError(f"iverilog failed:\n{process.stderr.strip()}")
    return program


def read_codes(path, clocks):
    """Edge times (s) and codes (+1 up, -1 dn, 0 neither or both) of a codes file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < clocks:
        raise ValueError(f"{path}: {len(lines)} codes, {clocks} expected")
    times = np.empty(len(lines))
    codes = np.empty(len(lines), dtype=int)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("0", "1") or fields[2] not in ("0", "1"):
            raise ValueError(f"{path}:{index + 1}: unreadable code line '{line}'")
        times[index] = float(fields[0])
        codes[index] = int(fields[1]) - int(fields[2])
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: edge times do not increase")
    return times, codes


def run(params_path, folder, clocks, dc=0.0, amplitude=0.0, frequency=0.0, t0=0.0, seed=1, noise=True,
        rsource=100.0, steps=None, trace=False, phase=0.0):
    """Compile and run the model testbench, returning edge times (s) and codes.

    The stimulus is dc before t0 and amplitude*sin(2 pi frequency (t - t0) + phase) from t0
    on, so a DC run needs t0 beyond its last clock. The first rising edge is at
    ts/2. With trace set, every model step is also written to trace.txt in folder.
    """
    params_path = Path(params_path).resolve()
    folder = Path(folder)
    program = compile_model(folder)
    codes_path = folder / "codes.txt"
    codes_path.unlink(missing_ok=True)
    arguments = [
        f"+params={params_path}",
        f"+clocks={int(clocks)}",
        f"+dc={dc!r}",
        f"+amplitude={amplitude!r}",
        f"+frequency={frequency!r}",
        f"+phase={phase!r}",
        f"+t0={t0!r}",
        f"+seed={int(seed)}",
        f"+noise={1 if noise else 0}",
        f"+rsource={rsource!r}",
        "+codes=codes.txt",
    ]
    if steps is not None:
        arguments.append(f"+steps={int(steps)}")
    if trace:
        arguments.append("+trace=trace.txt")
    try:
        process = subprocess.run(
            ["vvp", "-n", program.name, *arguments], capture_output=True, text=True, cwd=folder, timeout=900
        )
    except subprocess.TimeoutExpired:
        raise ValueError(f"the model run in {folder} timed out") from None
    output = process.stdout + process.stderr
    (folder / "vvp.log").write_text(output)
    fatal = _fatal_lines(output)
    if process.returncode != 0 or fatal:
        raise ValueError(f"the model run in {folder} failed:\n" + "\n".join(fatal or [output.strip()]))
    return read_codes(codes_path, clocks)


def read_trace(folder):
    """Columns of trace.txt: time, step length, noise, mean DAC voltage, DAC area so far, vq."""
    path = Path(folder) / "trace.txt"
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 6 or len(table) < 2:
        raise ValueError(f"{path}: expected six columns and at least two steps")
    names = ("time", "step", "noise", "dac", "dac_area", "vq")
    return {name: table[:, index] for index, name in enumerate(names)}


# STANDARD RUN
def coherent_frequency(clocks, ts=TS, tone_hz=TONE_HZ):
    """Frequency of the prime number of cycles in clocks that lies nearest tone_hz (the higher on a tie)."""
    target = tone_hz * clocks * ts
    candidates = [n for n in range(2, int(2 * target) + 3) if all(n % k for k in range(2, int(n**0.5) + 1))]
    cycles = min(candidates, key=lambda n: (abs(n - target), -n))
    return cycles / (clocks * ts)


def standard_run(params_path, folder, clocks=ANALYSED_CLOCKS, level_dbfs=-3.0, seed=1, noise=True, steps=None,
                 tone_hz=TONE_HZ):
    """Codes of the standard run: SETTLE_CLOCKS, then clocks analysed, of a coherent sine from t = 0."""
    ts = read_params(params_path)["ts"]
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    frequency = coherent_frequency(clocks, ts, tone_hz)
    _, codes = run(params_path, folder, SETTLE_CLOCKS + clocks, amplitude=amplitude, frequency=frequency,
                   seed=seed, noise=noise, steps=steps)
    return codes


def sndr(codes, ts=TS, tone_hz=TONE_HZ):
    """SNDR of the codes of a standard run, over the band, with the settling clocks dropped."""
    analysed = np.asarray(codes)[SETTLE_CLOCKS:]
    if len(analysed) < 1024:
        raise ValueError(f"only {len(analysed)} codes after the {SETTLE_CLOCKS} settling clocks")
    return spectrum.sndr(analysed, 1 / ts, BAND, coherent_frequency(len(analysed), ts, tone_hz))


def tone_folder(folder, tone_hz):
    return Path(folder) / f"tone_{tone_hz / 1e3:.0f}k"


def three_tones(params_path, folder, clocks=ANALYSED_CLOCKS, level_dbfs=-3.0, noise=True, workers=1):
    """SNDR of the standard run at each of TONES_HZ with its own seed, and the lowest and the mean.

    Each tone runs in a folder of its own under folder, with at most workers
    runs of one thread each at a time.
    """
    ts = read_params(params_path)["ts"]

    def one(tone_hz, seed):
        codes = standard_run(params_path, tone_folder(folder, tone_hz), clocks, level_dbfs, seed, noise,
                             tone_hz=tone_hz)
        return sndr(codes, ts, tone_hz)

    with ThreadPoolExecutor(max_workers=max(1, int(workers))) as pool:
        jobs = [pool.submit(one, tone, seed) for tone, seed in zip(TONES_HZ, TONE_SEEDS)]
        found = [job.result() for job in jobs]
    figures = {"sndr_db": min(result["sndr_db"] for result in found),
               "sndr_mean_db": float(np.mean([result["sndr_db"] for result in found]))}
    for tone, result in zip(TONES_HZ, found):
        figures[f"sndr_{tone / 1e3:.0f}_db"] = result["sndr_db"]
    for tone, result in zip(TONES_HZ, found):
        figures[f"signal_{tone / 1e3:.0f}_dbfs"] = result["signal_dbfs"]
    return figures


# COMMAND LINE
def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.model", description="Real-number model of the modulator.")
    commands = p.add_subparsers(dest="command", required=True)
    run_command = commands.add_parser("run", help="lowest SNDR of three coherent sines, after settling clocks")
    run_command.add_argument("--params", required=True, help="parameter file")
    run_command.add_argument("--clocks", type=int, default=ANALYSED_CLOCKS, help="clocks analysed")
    run_command.add_argument("--level-dbfs", type=float, default=-3.0)
    run_command.add_argument("--no-noise", action="store_true")
    run_command.add_argument("--workers", type=int, default=1, help="tones run at once, one thread each")
    run_command.add_argument("--out", default="build/model/run", help="folder for the compiled model and codes")
    plan = commands.add_parser("plan-params", help="write a parameter file of the plan's values")
    plan.add_argument("file")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    if args.command == "plan-params":
        write_params(args.file, plan_values(), "Plan values: ideal layout (cvx = C1 + C2), 300 MHz opamp, budgeted noise")
        return
    if args.clocks < 1024:
        raise ValueError(f"--clocks {args.clocks} is below 1024")
    cli.emit(three_tones(args.params, args.out, args.clocks, args.level_dbfs, not args.no_noise, args.workers))


if __name__ == "__main__":
    sys.exit(cli.run(main))
