import argparse
import json
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import cli, loop, loopgain, model, spectrum, wrdata

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (7, 4.2)  # inches at 100 dpi, 700 x 420 pixels
DPI = 100


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _save(fig, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI)
    _pyplot().close(fig)


# SWEEPS RECORD
def read_sweeps(path):
    """The sweeps' JSON record, refusing one without every corner's level sweep."""
    try:
        record = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    corners = record.get("corners") if isinstance(record, dict) else None
    if not isinstance(corners, dict):
        raise ValueError(f"{path}: no corners")
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ValueError(f"{path}: corner {', '.join(missing)} missing")
    for corner in CORNERS:
        levels = corners[corner].get("levels")
        if not isinstance(levels, list) or not levels:
            raise ValueError(f"{path}: no level sweep at {corner}")
        for row in levels:
            if "level_dbfs" not in row or ("sndr_db" not in row and "error" not in row):
                raise ValueError(f"{path}: a level point at {corner} has neither an SNDR nor an error")
    for key in ("commit", "sndr_row_db"):
        if key not in record:
            raise ValueError(f"{path}: no {key}")
    return record


# PLOTS
def sndr_level(record, path):
    """SNDR against input level, a line for each corner, with the sndr row marked."""
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = sorted((row for row in record["corners"][corner]["levels"] if "sndr_db" in row),
                      key=lambda row: row["level_dbfs"])
        if rows:
            ax.plot([row["level_dbfs"] for row in rows], [row["sndr_db"] for row in rows], marker="o",
                    markersize=3, linewidth=1, label=corner)
    failed = sorted({row["level_dbfs"] for corner in CORNERS for row in record["corners"][corner]["levels"]
                     if "sndr_db" not in row})
    if failed:
        ax.plot(failed, [0.02] * len(failed), "x", color="black", transform=ax.get_xaxis_transform())
        ax.text(0.02, 0.04, "x: no SNDR at some corner (see doc/sweeps.md)", transform=ax.transAxes, fontsize=7)
    row_db = record["sndr_row_db"]
    ax.axhline(row_db, color="gray", linestyle="--", linewidth=0.8)
    ax.plot([-3], [row_db], marker="v", color="black", markersize=6)
    ax.annotate(f"sndr row: {row_db:g} dB at -3 dBFS", (-3, row_db), textcoords="offset points", xytext=(-10, -14),
                ha="right", fontsize=8)
    ax.set_xlabel("Input level (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_xlim(-63, 3)
    ax.grid(True, linewidth=0.3)
    ax.legend(loc="upper left", fontsize=8)
    dirty = " with uncommitted changes" if record.get("dirty") else ""
    ax.set_title(f"SNDR against input level: model characterised from the extracted core\n"
                 f"model bench parameters at each corner, commit {record['commit']}{dirty}", fontsize=9)
    fig.tight_layout()
    _save(fig, path)


def model_spectrum(codes, ts, path, caption):
    """Spectrum of a standard model run with its SNDR and the band edge marked."""
    analysed = np.asarray(codes)[model.SETTLE_CLOCKS:]
    found = model.sndr(codes, ts)
    frequency, level = spectrum.hann_spectrum(analysed, 1 / ts)
    plt = _pyplot()
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(frequency[1:], level[1:], linewidth=0.5)
    ax.axvline(model.BAND, color="gray", linestyle="--", linewidth=0.8)
    ax.annotate("band edge, 1 MHz", (model.BAND, -20), textcoords="offset points", xytext=(4, 0), fontsize=8)
    ax.text(0.02, 0.96, f"sndr_db = {found['sndr_db']:.1f}\nsignal {found['signal_dbfs']:.1f} dBFS at "
            f"{found['signal_hz'] / 1e3:.1f} kHz\n{len(analysed)} clocks, Hann window",
            transform=ax.transAxes, va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "gray"})
    ax.set_xlabel("Frequency (Hz)")
    ax.set_ylabel("Power per bin (dBFS)")
    ax.set_xlim(frequency[1], frequency[-1])
    floor = level[1:][np.isfinite(level[1:])]
    ax.set_ylim(max(-160.0, float(np.min(floor)) - 5), 5)
    ax.grid(True, which="both", linewidth=0.3)
    ax.set_title(caption, fontsize=9)
    fig.tight_layout()
    _save(fig, path)
    return found


def loop_gain(frequency, loop_response, opamp, path, caption, above_hz=10e6):
    """Magnitude and phase of the loop gain and the loaded opamp gain, with the
    crossing that the margin is taken at and the opamp's unity crossing marked."""
    crossing, margin = loopgain.phase_margin(frequency, loop_response, above=above_hz)
    ugb, _ = loopgain.single_crossing(frequency, opamp, what="opamp gain")
    low, _ = loopgain.unity_crossings(frequency, loop_response)
    low = low[low <= above_hz]

    plt = _pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    loop_db = 20 * np.log10(np.abs(loop_response))
    opamp_db = 20 * np.log10(np.abs(opamp))
    top.semilogx(frequency, loop_db, linewidth=1, label="loop gain T (two injections)")
    top.semilogx(frequency, opamp_db, linewidth=1, label="opamp gain vo/vg")
    top.axhline(0, color="gray", linewidth=0.6)
    top.plot([crossing], [0], "o", color="C0", markersize=5)
    top.annotate(f"{crossing / 1e6:.0f} MHz, PM {margin:.0f} deg", (crossing, 0), textcoords="offset points",
                 xytext=(6, 8), fontsize=8, color="C0")
    top.plot([ugb], [0], "s", color="C1", markersize=5)
    top.annotate(f"ugb row: {ugb / 1e6:.0f} MHz", (ugb, 0), textcoords="offset points", xytext=(14, -20),
                 fontsize=8, color="C1", arrowprops={"arrowstyle": "-", "color": "C1", "linewidth": 0.6})
    for value in low:
        top.plot([value], [0], "x", color="gray", markersize=5)
    if len(low):
        top.annotate("resonance: no margin here", (low[0], 0), textcoords="offset points", xytext=(-10, -16),
                     fontsize=7, color="gray")
    top.set_ylabel("Magnitude (dB)")
    top.grid(True, which="both", linewidth=0.3)
    top.legend(loc="upper right", fontsize=8)

    # Whole turns are taken off the loop phase so that it reads between -360 and 0
    # degrees at the crossing, where the margin is measured from -180.
    loop_phase = np.degrees(np.unwrap(np.angle(loop_response)))
    at_crossing = np.interp(np.log10(crossing), np.log10(frequency), loop_phase)
    turns = np.ceil(at_crossing / 360)
    loop_phase -= 360 * turns
    at_crossing -= 360 * turns
    opamp_phase = np.degrees(np.unwrap(np.angle(opamp)))
    bottom.semilogx(frequency, loop_phase, linewidth=1, color="C0")
    bottom.semilogx(frequency, opamp_phase, linewidth=1, color="C1")
    bottom.axhline(-180, color="gray", linewidth=0.6)
    bottom.plot([crossing, crossing], [-180, at_crossing], color="C0", linewidth=2)
    bottom.annotate(f"PM {margin:.0f} deg", (crossing, at_crossing), textcoords="offset points", xytext=(6, 0),
                    fontsize=8, color="C0")
    low_phase = min(float(np.min(loop_phase)), float(np.min(opamp_phase)), -180.0)
    high_phase = max(float(np.max(loop_phase)), float(np.max(opamp_phase)))
    bottom.set_ylim(low_phase - 45, high_phase + 20)
    bottom.set_ylabel("Phase (deg)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.set_xlim(frequency[0], frequency[-1])
    bottom.grid(True, which="both", linewidth=0.3)
    top.set_title(caption, fontsize=9)
    fig.tight_layout()
    _save(fig, path)
    return {"crossing_mhz": crossing / 1e6, "pm_deg": margin, "ugb_mhz": ugb / 1e6}


# RUNS
def simulate(config, bench, corner, out):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", "1", "--samples", "0"]
    process = subprocess.run(command, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "plots_signoff.log").write_text(process.stdout + process.stderr)
    return Path(out) / "spec" / bench / corner


def loop_arguments(benches, folder):
    """ctdsm.loop's arguments from the loop bench's post command, with the run files in folder."""
    config = tomllib.loads(Path(benches).read_text())
    posts = [bench["post"] for bench in config.get("bench", []) if bench.get("name") == "loop"]
    if len(posts) != 1:
        raise ValueError(f"{benches}: no single loop bench with a post command")
    tokens = shlex.split(posts[0])
    if "ctdsm.loop" not in tokens:
        raise ValueError(f"{benches}: the loop bench's post does not run ctdsm.loop")
    tokens = tokens[tokens.index("ctdsm.loop") + 1:]
    if "&&" in tokens:
        tokens = tokens[:tokens.index("&&")]
    tokens = [token.replace("$SIGNOFF_DIR", str(folder)) for token in tokens]
    args = loop.parser().parse_args(tokens)
    if not args.out or not args.inp:
        raise ValueError(f"{benches}: the loop bench's post gives no opamp output and input")
    return args


def read_loop(args):
    run1, run2 = wrdata.read(args.run1), wrdata.read(args.run2)
    if len(run2) != len(run1) or not np.allclose(run2.scale, run1.scale, rtol=1e-9):
        raise ValueError("the two loop runs have different frequency points")
    va1, vb1, va2, vb2 = run1.get(args.a), run1.get(args.b), run2.get(args.a), run2.get(args.b)
    loopgain.check_runs(va1, vb1, va2, vb2)
    response = loopgain.tian(va1, vb1, run1.get(args.probe), va2, run2.get(args.probe), args.i_injected)
    opamp = run1.get(args.out) / run1.get(args.inp)
    return run1.scale, response, opamp


def first_existing(paths):
    for path in paths:
        if Path(path).is_file():
            return Path(path)
    return None


def spectrum_plot(args):
    candidates = [Path(args.scratch) / "tt" / "signoff" / "spec" / "model" / "tt",
                  Path(args.scratch) / "model_tt" / "spec" / "model" / "tt"]
    found = None if args.fresh else first_existing(model.tone_folder(folder / "run", model.TONE_HZ) / "codes.txt"
                                                      for folder in candidates)
    if found is None:
        folder = simulate(args.config, "model", "tt", Path(args.scratch) / "model_tt")
        found = model.tone_folder(folder / "run", model.TONE_HZ) / "codes.txt"
        if not found.is_file():
            raise ValueError(f"the model bench at tt left no {found}; see {folder / 'command.log'}")
    folder = found.parent.parent.parent
    values = model.read_params(folder / "model.params")
    clocks = model.SETTLE_CLOCKS + model.ANALYSED_CLOCKS
    _, codes = model.read_codes(found, clocks)
    if len(codes) != clocks:
        raise ValueError(f"{found}: {len(codes)} codes, {clocks} expected for a standard run")
    caption = f"Model at tt, -3 dBFS: model bench, characterised from the extracted core\n{found}"
    figures = model_spectrum(codes, values["ts"], Path(args.plots) / "model_spectrum.png", caption)
    printed = model.sndr(codes, values["ts"])["sndr_db"]
    logged = _logged_sndr(folder / "command.log")
    if logged is not None and abs(logged - printed) > 0.01:
        raise ValueError(f"{found}: SNDR {printed:.2f} dB differs from the bench's {logged:.2f} dB")
    return figures


def _logged_sndr(path):
    if not Path(path).is_file():
        return None
    for line in Path(path).read_text(errors="replace").splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() == f"sndr_{model.TONE_HZ / 1e3:.0f}_db":
            return float(value)
    return None


def loop_plot(args):
    folder = Path(args.scratch) / "loop_tt" / "spec" / "loop" / "tt"
    if args.fresh or not (folder / "loop_v.txt").is_file() or not (folder / "loop_i.txt").is_file():
        folder = simulate(args.config, "loop", "tt", Path(args.scratch) / "loop_tt")
    arguments = loop_arguments(args.benches, folder)
    frequency, response, opamp = read_loop(arguments)
    caption = f"Loop gain at tt: loop bench, extracted core (ctdsm_core_open), two-injection runs\n{folder}"
    return loop_gain(frequency, response, opamp, Path(args.plots) / "loop_gain.png", caption, arguments.min_mhz * 1e6)


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.plots", description="The datasheet's curves.")
    p.add_argument("--config", default="signoff/ctdsm.toml")
    p.add_argument("--benches", default="benches/benches.toml")
    p.add_argument("--scratch", default="build/scratch/sweeps")
    p.add_argument("--sweeps", default="build/sweeps/sweeps.json")
    p.add_argument("--plots", default="doc/plots")
    p.add_argument("--fresh", action="store_true", help="run the benches again rather than use runs found in build")
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    figures = {}
    figures.update({f"spectrum_{name}": value for name, value in spectrum_plot(args).items() if name != "signal_hz"})
    figures.update(loop_plot(args))
    if Path(args.sweeps).is_file():
        sndr_level(read_sweeps(args.sweeps), Path(args.plots) / "sndr_level.png")
    cli.emit(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main))
