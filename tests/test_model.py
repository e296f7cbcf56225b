import subprocess

import numpy as np
import pytest

from ctdsm import TS, ideal, model

FULL_SCALE = model.FULL_SCALE


def ideal_resonator(values):
    """Element values that realise ideal.py's loop exactly, with an opamp far beyond the loop's speed.

    Rin, Rdac, R1 and R2 stay at the plan's values. C3 sets a1, R3 sets a0/w0^2,
    cvx sets w0, and C2 cancels the first-order term.
    """
    a1, a0, w0 = ideal.A1 / TS, ideal.A0 / TS**2, ideal.W0 / TS
    c3 = values["dac_volts"] / (2 * values["vth"] * values["rdac"] * a1)
    g1, g2 = 1 / values["r1"], 1 / values["r2"]
    g = a0 / w0**2 * g1 * g2 / (a1 * c3)
    return dict(
        values,
        c3=c3,
        r3=1 / (g - g1 - g2),
        cvx=g1 * g2 / (c3 * w0**2),
        c2=c3 * g / g1,
        a0=1e8,
        p1_hz=1e5,
        **{name: 0.0 for name in model.POLES[1:] + model.ZEROS},
        noise_v2_hz=0.0,
        comp_offset=0.0,
        comp_delay=0.0,
    )


@pytest.fixture
def plan(generated):
    path = generated / "model_plan.txt"
    model.write_params(path, model.plan_values(), "plan")
    return path


def write_variant(generated, name, **changes):
    path = generated / f"model_{name}.txt"
    model.write_params(path, dict(model.plan_values(), **changes), name)
    return path


def edge_values(trace, times, column):
    """Trace column at each rising edge, the edges being step boundaries."""
    index = np.searchsorted(trace["time"], times - 1e-15)
    assert np.allclose(trace["time"][index[1:]], times[1:], rtol=0, atol=1e-15)
    return np.concatenate([[0.0], trace[column][index[1:]]])


# LOOP COEFFICIENTS
def test_plan_elements_realise_the_loop_within_one_percent():
    coefficients = model.loop_filter(model.plan_values())
    assert coefficients["a1_ts"] == pytest.approx(ideal.A1, rel=0.01)
    assert coefficients["a0_ts2"] == pytest.approx(ideal.A0, rel=0.01)
    assert coefficients["w0_ts"] == pytest.approx(ideal.W0, rel=0.01)
    # C2/C3 is 0.5% above 1 + R1/R2 + R1/R3, which undamps the ideal resonator slightly
    assert -25 < coefficients["q"] < -15


def test_derived_elements_realise_the_loop_exactly():
    coefficients = model.loop_filter(ideal_resonator(model.plan_values()))
    assert coefficients["a1_ts"] == pytest.approx(ideal.A1, rel=1e-9)
    assert coefficients["a0_ts2"] == pytest.approx(ideal.A0, rel=1e-9)
    assert coefficients["w0_ts"] == pytest.approx(ideal.W0, rel=1e-9)
    assert abs(coefficients["q"]) > 1e6


# IDEAL RESONATOR AGAINST THE DISCRETE-TIME LOOP
def test_ideal_resonator_follows_the_discrete_time_loop(generated, tmp_path):
    path = generated / "model_ideal.txt"
    model.write_params(path, ideal_resonator(model.plan_values()), "ideal resonator")
    level = 0.3
    times, codes = model.run(path, tmp_path, 60, dc=level * FULL_SCALE, t0=1e-6, noise=False, rsource=0.0, trace=True)
    expected_codes, samples = ideal.simulate(lambda tau: np.full(np.shape(tau), level), 60)
    vq = edge_values(model.read_trace(tmp_path), times, "vq")
    assert np.max(np.abs(vq / 0.2 - samples)) < 1e-3  # ideal.py's threshold 0.5 is vth = 0.1 V
    assert np.array_equal(codes, expected_codes)


def test_ideal_resonator_sqnr(generated, tmp_path):
    path = generated / "model_ideal.txt"
    model.write_params(path, ideal_resonator(model.plan_values()), "ideal resonator")
    clocks = model.SETTLE_CLOCKS + model.ANALYSED_CLOCKS
    frequency = model.coherent_frequency(model.ANALYSED_CLOCKS)
    amplitude = 10 ** (-3 / 20)
    _, codes = model.run(path, tmp_path, clocks, amplitude=amplitude * FULL_SCALE, frequency=frequency,
                         t0=TS / 2, noise=False, rsource=0.0)
    expected, _ = ideal.simulate(lambda tau: amplitude * np.sin(2 * np.pi * frequency * TS * tau), clocks)
    result = model.sndr(codes)
    assert result["sndr_db"] == pytest.approx(model.sndr(expected)["sndr_db"], abs=1.0)
    assert result["signal_dbfs"] == pytest.approx(-3.0, abs=0.2)


# DC TRANSFER
@pytest.mark.parametrize("level", [0.5, -0.25])
def test_dc_mean_code(plan, tmp_path, level):
    clocks = 2048
    _, codes = model.run(plan, tmp_path, clocks, dc=level * FULL_SCALE, t0=1.0)
    assert np.mean(codes[256:]) == pytest.approx(level, abs=0.01)


# NOISE SOURCE
def test_noise_off_ignores_seed(plan, tmp_path):
    frequency = model.coherent_frequency(512)
    runs = {}
    for seed, noise in [(1, False), (2, False), (2, True)]:
        _, runs[seed, noise] = model.run(plan, tmp_path / f"{seed}{noise}", 512, amplitude=0.4, frequency=frequency,
                                         seed=seed, noise=noise, trace=not noise)
        if not noise:
            assert np.all(model.read_trace(tmp_path / f"{seed}{noise}")["noise"] == 0.0)
    assert np.array_equal(runs[1, False], runs[2, False])
    assert not np.array_equal(runs[2, False], runs[2, True])


def test_noise_density(plan, tmp_path):
    density = model.plan_values()["noise_v2_hz"]
    model.run(plan, tmp_path, 640, trace=True)
    trace = model.read_trace(tmp_path)
    step = trace["step"][0]
    assert np.allclose(trace["step"], TS / 50, rtol=1e-12)

    # One-sided density of the held sequence by averaged Hann periodograms, below a tenth of its Nyquist frequency
    segment = 1024
    noise = trace["noise"][: len(trace["noise"]) // segment * segment].reshape(-1, segment)
    window = np.hanning(segment)
    spectra = np.abs(np.fft.rfft(noise * window, axis=1)) ** 2 * 2 * step / np.sum(window**2)
    low = spectra[:, 1 : segment // 20].mean()
    assert low == pytest.approx(density, rel=0.10, abs=0)
    assert np.mean(noise) == pytest.approx(0.0, abs=4 * np.std(noise) / np.sqrt(noise.size))


def test_noise_floor_follows_density(generated, tmp_path):
    floors = {}
    for density in (4e-12, 8e-12):
        path = write_variant(generated, f"noise_{density:g}", noise_v2_hz=density)
        codes = model.standard_run(path, tmp_path / f"{density:g}", clocks=4096, level_dbfs=-6.0, seed=3)
        result = model.sndr(codes)
        floors[density] = result["signal_dbfs"] - result["sndr_db"]
    assert floors[8e-12] - floors[4e-12] == pytest.approx(3.0, abs=0.5)


# DAC PULSE
@pytest.mark.parametrize("steps, start, end", [(50, TS / 2, TS), (37, 7.9e-9, 15.3e-9)])
def test_dac_pulse_area(generated, tmp_path, steps, start, end):
    path = write_variant(generated, f"dac_{steps}", dac_start=start, dac_end=end, noise_v2_hz=0.0)
    # Twice full scale overloads the loop, so every code after the first few is up
    times, codes = model.run(path, tmp_path, 48, dc=2 * FULL_SCALE, t0=1.0, steps=steps, trace=True)
    trace = model.read_trace(tmp_path)
    assert np.all(codes[8:] == 1)
    area = np.diff(edge_values(trace, times, "dac_area"))[8:]
    assert np.allclose(area, -1.2 * (end - start), rtol=1e-4, atol=0)
    assert np.allclose(trace["step"], TS / steps, rtol=1e-6)


# PARAMETER FILES
def test_plan_params_command(generated, run_cli):
    path = generated / "model_plan_command.txt"
    result = run_cli("model", "plan-params", path)
    assert result.returncode == 0, result.stderr
    assert model.read_params(path) == pytest.approx(model.plan_values(), rel=1e-15, abs=0)


def test_write_refuses_missing_and_unknown_names(generated):
    values = model.plan_values()
    with pytest.raises(ValueError, match="rdac missing"):
        model.write_params(generated / "model_refused.txt", {k: v for k, v in values.items() if k != "rdac"}, "")
    with pytest.raises(ValueError, match="unknown name r4"):
        model.write_params(generated / "model_refused.txt", dict(values, r4=1e3), "")


def bad_files(generated, plan):
    lines = plan.read_text().splitlines()
    cases = {
        "missing_name": ([line for line in lines if not line.startswith("c3 ")], "c3 .*missing"),
        "unknown_name": (lines + ["c4 1e-12"], "unknown name c4"),
        "repeated_name": (lines + ["vth 0.1"], "vth is given twice"),
        "garbled_value": ([line.replace("50000.0", "50k0") if line.startswith("rdac") else line for line in lines],
                          "value '50k0' of rdac"),
        "trailing_text": ([line + " Ohm" if line.startswith("r1 ") else line for line in lines], "expected 'name value'"),
        "infinite_value": ([line.replace("1000.0", "1e400") if line.startswith("a0") else line for line in lines],
                           "value '1e400' of a0"),
    }
    paths = {}
    for name, (content, message) in cases.items():
        path = generated / f"model_bad_{name}.txt"
        path.write_text("\n".join(content) + "\n")
        paths[name] = (path, message)
    return paths


def test_read_params_refuses_bad_files(generated, plan):
    with pytest.raises(ValueError, match="cannot read"):
        model.read_params(generated / "model_no_such_file.txt")
    for path, message in bad_files(generated, plan).values():
        with pytest.raises(ValueError, match=message):
            model.read_params(path)


def test_model_refuses_bad_files(generated, plan, tmp_path):
    with pytest.raises(ValueError, match="cannot open parameter file"):
        model.run(generated / "model_no_such_file.txt", tmp_path, 8)
    for name, (path, message) in bad_files(generated, plan).items():
        with pytest.raises(ValueError, match=message):
            model.run(path, tmp_path / name, 8)


def test_model_refuses_missing_params_plusarg(tmp_path):
    program = model.compile_model(tmp_path)
    process = subprocess.run(["vvp", "-n", program.name], capture_output=True, text=True, cwd=tmp_path)
    assert process.returncode != 0
    assert "no +params=FILE" in process.stdout + process.stderr


# RUNNER AND COMMAND LINE
def test_codes_file_checks(generated):
    path = generated / "model_codes.txt"
    path.write_text("7.8125e-09 1 0\n2.34375e-08 0 1\n3.90625e-08 1 1\n")
    times, codes = model.read_codes(path, 3)
    assert list(codes) == [1, -1, 0]
    assert times[1] == pytest.approx(1.5 * TS, rel=1e-9, abs=0)
    with pytest.raises(ValueError, match="3 codes, 4 expected"):
        model.read_codes(path, 4)
    path.write_text("7.8125e-09 1 0\n2.34375e-08 x 1\n")
    with pytest.raises(ValueError, match="unreadable code line"):
        model.read_codes(path, 2)


def test_sndr_of_the_discrete_time_loop():
    frequency = model.coherent_frequency(model.ANALYSED_CLOCKS)
    assert frequency * model.ANALYSED_CLOCKS * TS == pytest.approx(67)
    amplitude = 10 ** (-3 / 20)
    codes, _ = ideal.simulate(lambda tau: amplitude * np.sin(2 * np.pi * frequency * TS * tau),
                              model.SETTLE_CLOCKS + model.ANALYSED_CLOCKS)
    result = model.sndr(codes)
    assert result["sndr_db"] == pytest.approx(67, abs=1.5)
    assert result["signal_hz"] == pytest.approx(frequency)
    with pytest.raises(ValueError, match="settling clocks"):
        model.sndr(codes[:1000])


def test_run_command(plan, run_cli, tmp_path):
    result = run_cli("model", "run", "--params", plan, "--clocks", 4096, "--no-noise", "--out", tmp_path,
                     "--workers", 3)
    assert result.returncode == 0, result.stderr
    tones = [result.figures[f"sndr_{tone}_db"] for tone in (150, 250, 350)]
    assert result.figures["sndr_db"] == min(tones)
    assert result.figures["sndr_mean_db"] == pytest.approx(np.mean(tones), abs=1e-3)
    assert len(set(tones)) == 3
    assert 55 < result.figures["sndr_db"] < 75
    for tone in (150, 250, 350):
        assert result.figures[f"signal_{tone}_dbfs"] == pytest.approx(-3.0, abs=0.2)


def test_three_tones_lie_near_their_targets():
    found = [model.coherent_frequency(model.ANALYSED_CLOCKS, TS, tone) for tone in model.TONES_HZ]
    assert [round(frequency / 1e3) for frequency in found] == [145, 262, 348]
    assert len(set(model.TONE_SEEDS)) == 3


# NETWORK ABOVE THE BAND
def test_switched_bank_part_behind_a_short_or_an_open_switch(plan, generated, tmp_path):
    values = model.plan_values()
    frequency = model.coherent_frequency(2048)
    runs = {}
    variants = {
        "lumped": values,
        "short": dict(values, c3s=0.4e-12, r3s=1e-3, c2s=1.5e-12, r2s=1e-3),
        "open": dict(values, c3s=0.4e-12, r3s=1e12, c2s=1.5e-12, r2s=1e12),
        "removed": dict(values, c3=values["c3"] - 0.4e-12, c2=values["c2"] - 1.5e-12, cvx=values["cvx"] - 1.5e-12),
    }
    for name, variant in variants.items():
        path = generated / f"model_switch_{name}.txt"
        model.write_params(path, variant, name)
        runs[name] = model.run(path, tmp_path / name, 300, amplitude=0.3, frequency=frequency, noise=False,
                               trace=True)[1]
    traces = {name: model.read_trace(tmp_path / name)["vq"] for name in variants}
    assert np.max(np.abs(traces["short"] - traces["lumped"])) < 1e-4
    assert np.max(np.abs(traces["open"] - traces["removed"])) < 1e-4
    assert np.max(np.abs(traces["open"] - traces["lumped"])) > 1e-2


def test_midpoint_capacitance_delays_the_resistor(generated, tmp_path):
    values = model.plan_values()
    frequency = model.coherent_frequency(2048)
    traces = {}
    for name, capacitance in (("none", 0.0), ("tiny", 1e-21), ("large", 2e-12)):
        path = generated / f"model_midpoint_{name}.txt"
        model.write_params(path, dict(values, cm_in=capacitance, cm1=capacitance, cm2=capacitance), name)
        model.run(path, tmp_path / name, 200, amplitude=0.3, frequency=frequency, noise=False, trace=True)
        traces[name] = model.read_trace(tmp_path / name)["vq"]
    assert np.max(np.abs(traces["tiny"] - traces["none"])) < 1e-6
    assert np.max(np.abs(traces["large"] - traces["none"])) > 1e-3


def test_run_command_fails_on_bad_params(generated, plan, run_cli, tmp_path):
    path, _ = bad_files(generated, plan)["unknown_name"]
    result = run_cli("model", "run", "--params", path, "--clocks", 2048, "--out", tmp_path)
    assert result.returncode == 1
    assert "unknown name c4" in result.stderr
    assert "sndr_db" not in result.stdout


def test_opamp_sections_that_cancel_change_nothing(generated, tmp_path):
    values = model.plan_values()
    frequency = model.coherent_frequency(2048)
    traces = {}
    variants = {
        "two": values,
        "cancelled": dict(values, p3_hz=20e6, z3_hz=20e6, p4_hz=300e6, z4_hz=300e6),
        "doublet": dict(values, p3_hz=2e6, z3_hz=6e6),
        "right_half_plane": dict(values, p3_hz=2e9, z3_hz=-2e9),
    }
    for name, variant in variants.items():
        path = generated / f"model_opamp_{name}.txt"
        model.write_params(path, variant, name)
        model.run(path, tmp_path / name, 200, amplitude=0.3, frequency=frequency, noise=False, trace=True)
        traces[name] = model.read_trace(tmp_path / name)["vq"]
    assert np.max(np.abs(traces["cancelled"] - traces["two"])) < 1e-6
    assert np.max(np.abs(traces["doublet"] - traces["two"])) > 1e-3
    # an all-pass section delays vo, so vq moves
    assert np.max(np.abs(traces["right_half_plane"] - traces["two"])) > 1e-3


def test_unstable_opamp_ends_the_run(generated, tmp_path):
    # a 20 MHz all-pass section inside a 300 MHz loop
    path = generated / "model_opamp_unstable.txt"
    model.write_params(path, dict(model.plan_values(), p3_hz=20e6, z3_hz=-20e6), "unstable")
    with pytest.raises(ValueError, match="unstable"):
        model.run(path, tmp_path, 200, amplitude=0.3, frequency=model.coherent_frequency(2048), noise=False)


def test_zero_without_its_pole_is_refused(generated, tmp_path):
    path = generated / "model_opamp_lonely_zero.txt"
    with pytest.raises(ValueError, match="z3_hz needs p3_hz"):
        model.write_params(path, dict(model.plan_values(), z3_hz=10e6), "zero without pole")
