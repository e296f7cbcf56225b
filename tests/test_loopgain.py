import numpy as np
import pytest
from conftest import CASES

from ctdsm import wrdata
from ctdsm.loopgain import phase_margin, tian, unity_crossings

# TRANSCONDUCTOR LOOP
# gm from y drives o (10 mS into 10k || 100p), 1k from o to x, 10k from x to
# ground, 5k || 1n from y to ground. The loop is broken between x and y.


def loop_return_ratio(frequency):
    s = 2j * np.pi * frequency
    zy = 1 / (1 / 5e3 + s * 1e-9)
    zx = 1 / (1 / 10e3 + 1 / zy)
    zo = 1 / (1 / 10e3 + s * 100e-12)
    load = 1 / (1 / zo + 1 / (1e3 + zx))
    return 10e-3 * load * zx / (1e3 + zx)


def solve_probe(frequency, inject_at_x):
    """Nodal solution of both Tian runs of the transconductor loop, by hand."""
    s = 2j * np.pi * frequency
    x, y, o, branch = 0, 1, 2, 3
    a, b = (x, y) if inject_at_x else (y, x)
    result = {}
    for run, (vi, ii) in {1: (1.0, 0.0), 2: (0.0, 1.0)}.items():
        matrix = np.zeros((len(s), 4, 4), dtype=complex)
        rhs = np.zeros((len(s), 4), dtype=complex)
        matrix[:, y, y] = 1 / 5e3 + s * 1e-9
        matrix[:, o, o] = 1 / 10e3 + s * 100e-12 + 1 / 1e3
        matrix[:, o, x] = matrix[:, x, o] = -1 / 1e3
        matrix[:, x, x] = 1 / 1e3 + 1 / 10e3
        matrix[:, o, y] += 10e-3  # gm current leaves o
        # Vprobe b a: its current (into b, out at a) is the extra unknown
        matrix[:, b, branch] += 1
        matrix[:, a, branch] -= 1
        matrix[:, branch, b] = 1
        matrix[:, branch, a] = -1
        rhs[:, branch] = vi
        rhs[:, a] += ii
        solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
        result[run] = (solution[:, a], solution[:, b], solution[:, branch])
    return result


@pytest.mark.parametrize("inject_at_x", [True, False])
def test_tian_matches_return_ratio(inject_at_x):
    frequency = np.logspace(3, 9, 61)
    runs = solve_probe(frequency, inject_at_x)
    (va1, vb1, probe1), (va2, _, probe2) = runs[1], runs[2]
    loop = tian(va1, vb1, probe1, va2, probe2)
    assert np.allclose(loop, loop_return_ratio(frequency), rtol=1e-9)


def test_tian_on_ngspice_runs():
    for stem, a, b in (("tian", "v(x)", "v(y)"), ("tian_reversed", "v(y)", "v(x)")):
        run1 = wrdata.read(CASES / f"{stem}_v.txt")
        run2 = wrdata.read(CASES / f"{stem}_i.txt")
        loop = tian(run1.get(a), run1.get(b), run1.get("i(vprobe)"), run2.get(a), run2.get("i(vprobe)"))
        assert np.allclose(loop, loop_return_ratio(run1.scale), rtol=1e-4)


# MADE-UP LOOP GAINS

W0 = 2 * np.pi * 0.58e6


def notch_loop(frequency, crossing=150e6):
    """Loop gain with a notch at 0.58 MHz, scaled to cross 0 dB at the given frequency."""
    def shape(f):
        s = 2j * np.pi * f
        notch = (s**2 + s * W0 / 20 + W0**2) / (s**2 + s * W0 / 0.05 + W0**2)
        return notch / ((1 + s / (2 * np.pi * 5e6)) * (1 + s / (2 * np.pi * 400e6)))

    return shape(frequency) / abs(shape(np.array([crossing]))[0])


def fold(degrees):
    return -((-degrees + 180.0) % 360.0 - 180.0)


def test_notch_loop_has_three_crossings():
    frequency = np.logspace(4, 9.5, 276)
    crossings, _ = unity_crossings(frequency, notch_loop(frequency))
    assert len(crossings) == 3
    assert np.all(crossings[:2] < 1e6) and 0.2e6 < crossings[0] < 0.58e6 < crossings[1]


def test_phase_margin_at_the_crossing_above_10mhz():
    frequency = np.logspace(4, 9.5, 276)
    loop = notch_loop(frequency)
    crossing, margin = phase_margin(frequency, loop, above=10e6)
    expected = fold(180 + np.degrees(np.angle(notch_loop(np.array([150e6]))[0])))
    assert crossing == pytest.approx(150e6, rel=0.005)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 30 < expected < 90


def test_inverted_loop_reads_negative_margin():
    frequency = np.logspace(4, 9.5, 276)
    _, margin = phase_margin(frequency, -notch_loop(frequency), above=10e6)
    expected = fold(180 + np.degrees(np.angle(-notch_loop(np.array([150e6]))[0])))
    assert margin == pytest.approx(expected, abs=0.3)
    assert margin < 0


def test_two_crossings_above_10mhz_fail():
    frequency = np.logspace(4, 9.5, 276)
    s = 2j * np.pi * frequency
    loop = notch_loop(frequency) * (1 + s / (2 * np.pi * 500e6)) ** 3
    assert len(unity_crossings(frequency[frequency > 10e6], loop[frequency > 10e6])[0]) == 2
    with pytest.raises(ValueError, match="2 times"):
        phase_margin(frequency, loop, above=10e6)


def test_no_crossing_above_10mhz_fails():
    frequency = np.logspace(4, 9.5, 276)
    with pytest.raises(ValueError, match="0 times"):
        phase_margin(frequency, 0.01 * notch_loop(frequency), above=10e6)


def test_whole_sweep_needs_a_single_crossing():
    frequency = np.logspace(4, 9.5, 276)
    with pytest.raises(ValueError, match="3 times"):
        phase_margin(frequency, notch_loop(frequency), above=0.0)
    s = 2j * np.pi * frequency
    simple = 2 * np.pi * 40e6 / s / (1 + s / (2 * np.pi * 80e6))
    crossing, margin = phase_margin(frequency, simple, above=0.0)
    # (40/f)^2 = 1 + (f/80)^2 with f in MHz
    expected_crossing = 1e6 * np.sqrt(3200 * (np.sqrt(2) - 1))
    assert crossing == pytest.approx(expected_crossing, rel=0.005)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(crossing / 80e6)), abs=0.3)


# COMMAND LINE

def opamp_gain(frequency, unity=300e6, peak=False):
    s = 2j * np.pi * frequency
    gain = 1e3 / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * 900e6)))
    if peak:
        wr = 2 * np.pi * 2e9
        gain = gain * (s**2 + s * wr + wr**2) / (s**2 + s * wr / 30 + wr**2)
    return gain / abs(
        1e3 / ((1 + 2j * np.pi * unity / (2 * np.pi * 1e5)) * (1 + 2j * np.pi * unity / (2 * np.pi * 900e6)))
    )


def probe_runs(frequency, loop):
    """Both runs of a probe between a (current injected) and b, for a break with no reverse path."""
    s = 2j * np.pi * frequency
    z11 = 1 / (1 / 10e3 + s * 1e-12)
    z22 = np.full(len(s), 5e3 + 0j)
    z12 = -loop * (z11 + z22)
    delta = z11 + z22 - z12
    i1 = 1 / delta
    i2 = z11 / delta
    va1 = -z11 * i1 + z12 * i1
    va2 = z11 * (1 - i2) + z12 * i2
    return (va1, va1 + 1, -i1), (va2, va2, -i2)


def write_runs(folder, name, frequency, loop, gain=None, differential=False):
    run_files = []
    for run, (va, vb, probe) in enumerate(probe_runs(frequency, loop), start=1):
        if differential:
            columns = {"frequency": frequency, "v(ap)": va, "v(an)": -va, "v(bp)": vb, "v(bn)": -vb}
            columns.update({"i(vprobep)": probe, "i(vproben)": -probe})
        else:
            columns = {"frequency": frequency, "v(a)": va, "v(b)": vb, "i(vprobe)": probe}
        if gain is not None:
            columns["v(vg)"] = 0.01 * np.exp(0.3j) * np.ones(len(frequency))
            columns["v(vo)"] = columns["v(vg)"] * gain
        path = folder / f"{name}_{run}.txt"
        wrdata.write(path, columns)
        run_files.append(path)
    return run_files


PROBE = ["--a", "v(a)", "--b", "v(b)", "--probe", "i(vprobe)"]
GAIN = ["--out", "v(vo)", "--in", "v(vg)"]


def test_cli_notch_loop(generated, run_cli):
    frequency = np.logspace(4, 9.5, 276)
    files = write_runs(generated, "loop_notch", frequency, notch_loop(frequency), opamp_gain(frequency))
    result = run_cli("loop", *files, *PROBE, *GAIN)
    assert result.returncode == 0, result.stderr
    expected = fold(180 + np.degrees(np.angle(notch_loop(np.array([150e6]))[0])))
    assert result.figures["crossing_mhz"] == pytest.approx(150, rel=0.005)
    assert result.figures["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert result.figures["ugb_mhz"] == pytest.approx(300, rel=0.005)


def test_cli_differential_break(generated, run_cli):
    frequency = np.logspace(4, 9.5, 276)
    files = write_runs(generated, "loop_diff", frequency, notch_loop(frequency), differential=True)
    result = run_cli(
        "loop", *files, "--a", "v(ap) - v(an)", "--b", "v(bp) - v(bn)",
        "--probe", "i(vprobep) - i(vproben)", "--i-injected", "2",
    )
    assert result.returncode == 0, result.stderr
    expected = fold(180 + np.degrees(np.angle(notch_loop(np.array([150e6]))[0])))
    assert result.figures["crossing_mhz"] == pytest.approx(150, rel=0.005)
    assert result.figures["pm_deg"] == pytest.approx(expected, abs=0.3)

    wrong_scale = run_cli(
        "loop", *files, "--a", "v(ap) - v(an)", "--b", "v(bp) - v(bn)", "--probe", "i(vprobep) - i(vproben)"
    )
    assert wrong_scale.figures.get("crossing_mhz") != pytest.approx(150, rel=0.05)


def test_cli_common_mode_loop(generated, run_cli):
    frequency = np.logspace(4, 9.5, 276)
    s = 2j * np.pi * frequency
    loop = 2 * np.pi * 40e6 / s / (1 + s / (2 * np.pi * 80e6))
    files = write_runs(generated, "loop_cm", frequency, loop)
    result = run_cli("loop", *files, *PROBE, "--min-mhz", "0")
    assert result.returncode == 0, result.stderr
    assert "ugb_mhz" not in result.figures
    assert 30 < result.figures["crossing_mhz"] < 40

    notch_files = write_runs(generated, "loop_cm_notch", frequency, notch_loop(frequency))
    failed = run_cli("loop", *notch_files, *PROBE, "--min-mhz", "0")
    assert failed.returncode != 0 and failed.figures == {}


@pytest.mark.parametrize("case", ["two_loop_crossings", "no_loop_crossing", "gain_peaking", "gain_low"])
def test_cli_crossing_faults_fail(generated, run_cli, case):
    frequency = np.logspace(4, 9.5, 276)
    s = 2j * np.pi * frequency
    loop, gain = notch_loop(frequency), opamp_gain(frequency)
    if case == "two_loop_crossings":
        loop = loop * (1 + s / (2 * np.pi * 500e6)) ** 3
    elif case == "no_loop_crossing":
        loop = 0.01 * loop
    elif case == "gain_peaking":
        gain = opamp_gain(frequency, peak=True)
    else:
        gain = 1e-4 * gain
    files = write_runs(generated, f"loop_{case}", frequency, loop, gain)
    result = run_cli("loop", *files, *PROBE, *GAIN)
    assert result.returncode != 0 and result.figures == {}
    assert "crosses 0 dB" in result.stderr


def test_cli_swapped_runs_fail(generated, run_cli):
    frequency = np.logspace(4, 9.5, 276)
    run1, run2 = write_runs(generated, "loop_swap", frequency, notch_loop(frequency))
    result = run_cli("loop", run2, run1, *PROBE)
    assert result.returncode != 0 and result.figures == {}
    assert "swapped" in result.stderr


def test_cli_missing_column_and_file_fail(generated, run_cli):
    frequency = np.logspace(4, 9.5, 276)
    files = write_runs(generated, "loop_columns", frequency, notch_loop(frequency))
    result = run_cli("loop", *files, "--a", "v(a)", "--b", "v(b)", "--probe", "i(vnothere)")
    assert result.returncode != 0 and result.figures == {}
    result = run_cli("loop", files[0], generated / "no_such_run.txt", *PROBE)
    assert result.returncode != 0 and result.figures == {}


def test_cli_different_grids_fail(generated, run_cli):
    frequency = np.logspace(4, 9.5, 276)
    run1, _ = write_runs(generated, "loop_grid_a", frequency, notch_loop(frequency))
    _, run2 = write_runs(generated, "loop_grid_b", frequency * 1.01, notch_loop(frequency * 1.01))
    result = run_cli("loop", run1, run2, *PROBE)
    assert result.returncode != 0 and result.figures == {}


def test_cli_tag_names_the_second_run(generated, run_cli):
    frequency = np.logspace(4, 9.5, 276)
    files = write_runs(generated, "loop_tag", frequency, notch_loop(frequency), opamp_gain(frequency))
    plain = run_cli("loop", *files, *PROBE, *GAIN)
    tagged = run_cli("loop", *files, *PROBE, *GAIN, "--tag", "hi")
    assert tagged.returncode == 0, tagged.stderr
    assert set(tagged.figures) == {"ugb_hi_mhz", "crossing_hi_mhz", "pm_hi_deg"}
    assert tagged.figures["pm_hi_deg"] == plain.figures["pm_deg"]
    assert tagged.figures["ugb_hi_mhz"] == pytest.approx(300, rel=0.005)

    garbled = run_cli("loop", *files, *PROBE, *GAIN, "--tag", "hi mhz")
    assert garbled.returncode != 0 and garbled.figures == {}
