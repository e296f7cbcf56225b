import json
import shutil
import subprocess

import pytest

from ctdsm.logic import (check_frames, decode_frame, read_drc_count, read_figures, read_frames,
                         read_route_violations, read_slacks)
from conftest import ROOT

NAMES = ("minus_half", "zero", "plus_half", "window")


@pytest.mark.parametrize("bits, value", [
    ("000000000101", 5),
    ("111111111011", -5),
    ("111000000000", -512),
    ("001000000000", 512),
    ("011111111111", 2047),
    ("100000000000", -2048),
    ("000000000001", 1),
])
def test_known_frames(bits, value):
    assert decode_frame(bits) == value


@pytest.mark.parametrize("bits", ["00000000010", "0000000001010", "", "0000000x0101", "00000z000101", "none"])
def test_truncated_or_garbled_frame_fails(bits):
    with pytest.raises(ValueError):
        decode_frame(bits)


def record(name, nominal, expected, bits, decisions=1024):
    return f"frame {name} {nominal} {expected} {decisions} {bits}"


def bench_output(frames):
    return "\n".join(["failed at 0 ps: nothing", *frames, "bench_failures = 0"])


GOOD = [
    record("minus_half", -512, -510, "111000000010"),
    record("zero", 0, -1, "111111111111"),
    record("plus_half", 512, 511, "000111111111"),
    record("window", 0, 0, "000000000000"),
]


def test_good_frames_pass():
    failures, sums = check_frames(read_frames(bench_output(GOOD), "bench"), NAMES, 1024)
    assert failures == []
    assert sums == {"minus_half": -510, "zero": -1, "plus_half": 511, "window": 0}


def test_sum_off_by_one_fails_once():
    frames = list(GOOD)
    frames[2] = record("plus_half", 512, 510, "000111111111")
    failures, _ = check_frames(read_frames(bench_output(frames), "bench"), NAMES, 1024)
    assert len(failures) == 1 and "plus_half" in failures[0]


def test_swapped_sign_fails_the_nominal_check_too():
    frames = list(GOOD)
    frames[0] = record("minus_half", -512, -510, "000111111110")
    failures, _ = check_frames(read_frames(bench_output(frames), "bench"), NAMES, 1024)
    assert len(failures) == 2


def test_lost_frame_fails_three_checks():
    frames = list(GOOD)
    frames[1] = record("zero", 0, 0, "none")
    failures, sums = check_frames(read_frames(bench_output(frames), "bench"), NAMES, 1024)
    assert len(failures) == 3 and "zero" not in sums


def test_missing_frame_or_short_window_is_an_error():
    with pytest.raises(ValueError):
        check_frames(read_frames(bench_output(GOOD[:3]), "bench"), NAMES, 1024)
    frames = list(GOOD)
    frames[3] = record("window", 0, 0, "000000000000", decisions=1023)
    with pytest.raises(ValueError):
        check_frames(read_frames(bench_output(frames), "bench"), NAMES, 1024)


def test_garbled_frame_record_is_an_error():
    with pytest.raises(ValueError):
        read_frames("frame zero 0 zero 1024 000000000000", "bench")


def test_figures_missing_repeated_or_garbled():
    assert read_figures("unknown_outputs = 3\n", ("unknown_outputs",), "log") == {"unknown_outputs": 3}
    with pytest.raises(ValueError):
        read_figures("frames = 2\n", ("unknown_outputs",), "log")
    with pytest.raises(ValueError):
        read_figures("unknown_outputs = 0\nunknown_outputs = 0\n", ("unknown_outputs",), "log")
    with pytest.raises(ValueError):
        read_figures("unknown_outputs = x\n", ("unknown_outputs",), "log")


def timing_log(path, corner, setup="8.1234", hold="0.3210", drop=None):
    lines = ["[INFO] some report", "worst slack max 1.0",
             f"corner {corner} setup_slack_ns {setup}", f"corner {corner} hold_slack_ns {hold}"]
    if drop:
        lines = [line for line in lines if drop not in line]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_slacks(generated):
    assert read_slacks(timing_log(generated / "slow.log", "slow"), "slow") == {"setup": 8.1234, "hold": 0.321}
    assert read_slacks(timing_log(generated / "neg.log", "fast", setup="-0.0500"), "fast")["setup"] == -0.05


@pytest.mark.parametrize("corner, keywords", [
    ("slow", {"drop": "hold_slack"}),
    ("fast", {}),
    ("slow", {"setup": "nan(x)"}),
    ("slow", {"setup": "nan"}),
    ("slow", {"hold": "1e+30"}),
])
def test_bad_timing_log_fails(generated, corner, keywords):
    path = timing_log(generated / "bad.log", "slow", **keywords)
    with pytest.raises(ValueError):
        read_slacks(path, corner)
    with pytest.raises(ValueError):
        read_slacks(generated / "absent.log", "slow")


def test_route_and_drc_counts(generated):
    metrics = generated / "route.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 3, "other": 1}))
    assert read_route_violations(metrics) == 3
    metrics.write_text(json.dumps({"detailedroute__route__wirelength": 300}))
    with pytest.raises(ValueError):
        read_route_violations(metrics)
    metrics.write_text('{"detailedroute__route__drc_errors": 3')
    with pytest.raises(ValueError):
        read_route_violations(metrics)

    count = generated / "drc_count.rpt"
    count.write_text("12\n")
    assert read_drc_count(count) == 12
    for text in ("", "twelve\n", "1 2\n"):
        count.write_text(text)
        with pytest.raises(ValueError):
            read_drc_count(count)


def test_figures_command(generated, run_cli):
    metrics = generated / "route_ok.json"
    metrics.write_text(json.dumps({"detailedroute__route__drc_errors": 2}))
    count = generated / "drc_ok.rpt"
    count.write_text("1\n")
    slow = timing_log(generated / "slow_ok.log", "slow", "7.5", "0.25")
    fast = timing_log(generated / "fast_ok.log", "fast", "11.0", "0.125")
    arguments = ["figures", "--slow", slow, "--fast", fast, "--route-metrics", metrics, "--drc-count", count]
    result = run_cli("logic", *arguments)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"setup_slack_slow_ns": 7.5, "hold_slack_slow_ns": 0.25,
                              "setup_slack_fast_ns": 11.0, "hold_slack_fast_ns": 0.125, "violations": 3}

    arguments[4] = slow
    result = run_cli("logic", *arguments)
    assert result.returncode != 0 and result.figures == {}


def test_reset_clean(generated, run_cli):
    result = run_cli("logic", "reset", "--out", generated / "reset")
    assert result.returncode == 0, result.stderr
    assert result.figures["unknown_outputs"] == 0
    assert result.figures["frames"] == 2


def test_reset_catches_an_output_without_reset(generated, run_cli):
    source = (ROOT / "logic" / "testmode.sv").read_text()
    reset_lines = "      sdo   <= 1'b0;\n      frame <= 1'b0;\n"
    assert reset_lines in source
    mutant = generated / "testmode_no_output_reset.sv"
    mutant.write_text(source.replace(reset_lines, ""))
    result = run_cli("logic", "reset", "--out", generated / "reset_mutant", "--logic", mutant)
    assert result.returncode == 0, result.stderr
    assert result.figures["unknown_outputs"] > 0


def test_bench_passes_and_catches_the_rising_capture(generated, run_cli):
    clean = run_cli("logic", "bench", "--out", generated / "bench")
    assert clean.returncode == 0, clean.stderr
    assert clean.figures["failures"] == 0
    assert clean.figures["sum_minus_half"] < -480 and clean.figures["sum_plus_half"] > 480

    copy = generated / "capture_rising"
    shutil.rmtree(copy, ignore_errors=True)
    (copy / "logic").mkdir(parents=True)
    shutil.copy(ROOT / "logic" / "testmode.sv", copy / "logic")
    patch = ROOT / "tests" / "faults" / "capture_rising.patch"
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    faulty = run_cli("logic", "bench", "--out", generated / "bench_fault", "--logic", copy / "logic" / "testmode.sv")
    assert faulty.returncode == 0, faulty.stderr
    assert faulty.figures["failures"] > 0
