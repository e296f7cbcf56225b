import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from . import cli

ROOT = Path(__file__).resolve().parents[2]
FRAME_BITS = 12
NOMINAL_WINDOW = 32  # counts either side of level x 1024
UNCONSTRAINED_NS = 1e6
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
FRAME_LINE = re.compile(r"^frame\s+(\w+)\s+(-?\d+)\s+(-?\d+)\s+(\d+)\s+(\S+)\s*$")
SLACK_LINE = re.compile(r"^corner\s+(\w+)\s+(setup|hold)_slack_ns\s+(\S+)\s*$")


def decode_frame(bits):
    """Two's-complement value of the bits read from sdo, MSB first."""
    if len(bits) != FRAME_BITS:
        raise ValueError(f"frame of {len(bits)} bits, {FRAME_BITS} expected")
    if any(bit not in "01" for bit in bits):
        raise ValueError(f"frame '{bits}' holds a bit that is neither 0 nor 1")
    value = int(bits, 2)
    if bits[0] == "1":
        value -= 1 << FRAME_BITS
    return value


def read_figures(text, names, source):
    """Figures printed as 'name = number', each of the names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{source}: {name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{source}: {name} = '{value}' is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{source}: no {', '.join(missing)}")
    return found


def read_frames(text, source):
    """Frame records of the logic bench: name, nominal, expected sum, decisions counted, bits."""
    frames = []
    for line in text.splitlines():
        if not line.startswith("frame "):
            continue
        match = FRAME_LINE.match(line)
        if not match:
            raise ValueError(f"{source}: unreadable frame record '{line.strip()}'")
        name, nominal, expected, decisions, bits = match.groups()
        frames.append({"name": name, "nominal": int(nominal), "expected": int(expected),
                       "decisions": int(decisions), "bits": bits})
    return frames


def check_frames(frames, names, decisions):
    """Failed checks of the frames and the decoded sums, by frame name.

    Each frame holds three checks: its bits decode, the sum equals the bench's
    own count, and it lies near its nominal. A frame that does not decode fails
    all three.
    """
    if [frame["name"] for frame in frames] != list(names):
        raise ValueError(f"frames {[frame['name'] for frame in frames]}, {list(names)} expected")
    failures = []
    sums = {}
    for frame in frames:
        name = frame["name"]
        if frame["decisions"] != decisions:
            raise ValueError(f"frame {name}: the bench counted {frame['decisions']} decisions, {decisions} expected")
        try:
            value = decode_frame(frame["bits"])
        except ValueError as error:
            failures += [f"{name}: {error}", f"{name}: no sum to compare", f"{name}: no sum to compare"]
            continue
        sums[name] = value
        if value != frame["expected"]:
            failures.append(f"{name}: sum {value}, the bench counted {frame['expected']}")
        if abs(value - frame["nominal"]) > NOMINAL_WINDOW:
            failures.append(f"{name}: sum {value} is more than {NOMINAL_WINDOW} from {frame['nominal']}")
    return failures, sums


def read_slacks(path, corner):
    """Worst setup and hold slack that the timing script printed for one corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line)
        if not match:
            continue
        name, check, value = match.groups()
        if name != corner:
            raise ValueError(f"{path}: slack of corner {name}, {corner} expected")
        if check in slacks:
            raise ValueError(f"{path}: {check} slack is printed twice")
        try:
            slacks[check] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {check} slack '{value}' is not a number") from None
        # OpenSTA reports an enormous slack where no path is constrained
        if not abs(slacks[check]) < UNCONSTRAINED_NS:
            raise ValueError(f"{path}: {check} slack {value} ns means that no path was timed")
    missing = [check for check in ("setup", "hold") if check not in slacks]
    if missing:
        raise ValueError(f"{path}: no {' or '.join(missing)} slack")
    return slacks


def read_route_violations(path):
    """Violations left by the detailed router, from the flow's metrics of that step."""
    try:
        metrics = json.loads(Path(path).read_text())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg})") from None
    key = "detailedroute__route__drc_errors"
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ValueError(f"{path}: no count under {key}")
    return value


def read_drc_count(path):
    """Marker count of the flow's final DRC (a single integer)."""
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    if not re.fullmatch(r"\d+", text):
        raise ValueError(f"{path}: '{text[:40]}' is not a count")
    return int(text)


# COMMANDS

def run_folder(args, name):
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "scratch" / "logic" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def simulate(folder, sources, plusargs=(), timeout=1800):
    """Compile with Icarus into the folder and run; the simulator's output."""
    compiled = folder / "bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(compiled), *map(str, sources)]
    try:
        build = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ValueError(f"iverilog did not run: {error}") from None
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ValueError(f"iverilog failed:\n{build.stderr.strip()}")
    try:
        run = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True,
                             cwd=folder, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ValueError(f"vvp did not finish: {error}") from None
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise ValueError(f"vvp failed (exit {run.returncode}), see {folder / 'vvp.log'}")
    return run.stdout


def reset(args):
    folder = run_folder(args, "reset")
    output = simulate(folder, [Path(args.logic).resolve(), ROOT / "logic" / "reset_tb.sv"])
    figures = read_figures(output, ("checked_clocks", "frames", "unknown_outputs"), folder / "vvp.log")
    if figures["checked_clocks"] < 1:
        raise ValueError("the reset test checked no clock")
    cli.emit({name: figures[name] for name in ("unknown_outputs", "checked_clocks", "frames")})


def bench(args):
    folder = run_folder(args, "bench")
    params = args.params
    if params is None:
        params = folder / "model_plan.params"
        environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
        made = subprocess.run([sys.executable, "-m", "ctdsm.model", "plan-params", str(params)],
                              capture_output=True, text=True, cwd=ROOT, env=environment)
        if made.returncode != 0 or not params.is_file():
            raise ValueError(f"the model's plan-params command failed:\n{made.stderr.strip()}")
    params = Path(params).resolve()
    if not params.is_file():
        raise ValueError(f"no parameter file {params}")

    logic = Path(args.logic).resolve()
    sources = [ROOT / "model" / "ctdsm_model.sv", logic, ROOT / "logic" / "logic_tb.sv"]
    plusargs = [f"+params={params}", f"+seed={args.seed}", f"+noise={args.noise}", f"+delay_seed={args.delay_seed}"]
    output = simulate(folder, sources, plusargs)

    figures = read_figures(output, ("bench_failures",), folder / "vvp.log")
    frames = read_frames(output, folder / "vvp.log")
    failures, sums = check_frames(frames, ("minus_half", "zero", "plus_half", "window"), 1024)
    for line in output.splitlines():
        if line.startswith("failed at "):
            print(line, file=sys.stderr)
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    result = {"failures": figures["bench_failures"] + len(failures)}
    result.update({f"sum_{name}": value for name, value in sums.items()})
    result.update({f"expected_{frame['name']}": frame["expected"] for frame in frames})
    cli.emit(result)


def figures(args):
    slow = read_slacks(args.slow, "slow")
    fast = read_slacks(args.fast, "fast")
    cli.emit({
        "setup_slack_slow_ns": slow["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_fast_ns": fast["hold"],
        "violations": read_route_violations(args.route_metrics) + read_drc_count(args.drc_count),
    })


def parser():
    p = argparse.ArgumentParser(prog="python -m ctdsm.logic", description="Test-mode logic benches.")
    sub = p.add_subparsers(dest="action", required=True)

    r = sub.add_parser("reset", help="power-up and reset test")
    r.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    r.add_argument("--logic", default=str(ROOT / "logic" / "testmode.sv"), help="logic under test")
    r.set_defaults(run=reset)

    b = sub.add_parser("bench", help="self-checking bench around the model")
    b.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    b.add_argument("--params", help="model parameter file (default: the plan's, written into the run folder)")
    b.add_argument("--logic", default=str(ROOT / "logic" / "testmode.sv"), help="logic under test")
    b.add_argument("--seed", type=int, default=1, help="model noise seed")
    b.add_argument("--noise", type=int, choices=(0, 1), default=1)
    b.add_argument("--delay-seed", type=int, default=11, help="seed of the up and dn delays")
    b.set_defaults(run=bench)

    f = sub.add_parser("figures", help="slacks and violations of a flow run")
    f.add_argument("--slow", required=True, help="timing script log at the slow corner")
    f.add_argument("--fast", required=True, help="timing script log at the fast corner")
    f.add_argument("--route-metrics", required=True, help="metrics JSON of the detailed route step")
    f.add_argument("--drc-count", required=True, help="DRC count report of the flow")
    f.set_defaults(run=figures)
    return p


def main(argv=None):
    args = parser().parse_args(argv)
    args.run(args)


if __name__ == "__main__":
    sys.exit(cli.run(main))
