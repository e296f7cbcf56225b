import math

import numpy as np
import pytest

from conftest import CASES
from ctdsm import characterise, wrdata

FREQUENCY = np.logspace(4, 8, 41)

# The plan's network with a C2 that is wired mostly to its own half, so c2 < 0
NETWORK = {
    "rin": 50.1e3, "rdac": 50.3e3, "r1": 34.4e3, "r2": 804e3, "r3": 12.04e3,
    "c3": 0.86e-12, "cg": 0.35e-12, "cgx": 0.06e-12, "cvx": 3.9e-12, "c2": -1.7e-12,
}

# A doublet near the band edge, a left- and a right-half-plane zero, and no fourth section
OPAMP = {"a0": 1150.0, "p1_hz": 1.5e6, "p2_hz": 3.5e6, "p3_hz": 15e6, "p4_hz": 0.0,
         "z1_hz": 4.8e6, "z2_hz": 80e6, "z3_hz": -850e6, "z4_hz": 0.0}


def synthetic_runs(values=NETWORK):
    return [characterise.network_response(values, FREQUENCY, drive) for drive in ("vg", "vo", "vin")]


def write_network(path, run, drop=()):
    # half-circuit values as ngspice would write them for a differential drive
    columns = {"frequency": run["frequency"]}
    nodes = {"inp": run["vin"], "vgp": run["vg"], "xcore.vxp": run["vx"], "vop": run["vo"]}
    for node, value in nodes.items():
        columns[f"v({node})"] = value
        columns[f"v({node[:-1]}n)"] = -value
    columns["i(vdrvgp)"] = -run["ig"]
    columns["i(vdrvgn)"] = run["ig"]
    for name in drop:
        del columns[name]
    wrdata.write(path, columns)


# PASSIVE NETWORK

def test_network_fits_back_known_elements():
    fitted, errors = characterise.fit_network(synthetic_runs())
    for name, value in NETWORK.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name
    assert fitted["c2"] < 0
    assert errors["max"] < 1e-6


def test_network_fits_back_through_the_files(generated):
    paths = []
    for index, run in enumerate(synthetic_runs()):
        paths.append(generated / f"charact_network_{index}.txt")
        write_network(paths[-1], run)
    fitted, _ = characterise.fit_network([characterise.read_network(path) for path in paths])
    for name, value in NETWORK.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3), name


def test_network_refuses_a_swapped_current_sign():
    runs = synthetic_runs()
    for run in runs:
        run["ig"] = -run["ig"]
    with pytest.raises(ValueError, match="not positive"):
        characterise.fit_network(runs)


def test_network_needs_every_drive():
    with pytest.raises(ValueError, match="not excited|determine every element"):
        characterise.fit_network(synthetic_runs()[:1])


def test_missing_frequency_column_fails(generated):
    path = generated / "charact_no_frequency.txt"
    write_network(path, synthetic_runs()[0], drop=("frequency",))
    with pytest.raises(wrdata.DataError):
        characterise.read_network(path)


def test_missing_vector_fails(generated):
    path = generated / "charact_no_vx.txt"
    write_network(path, synthetic_runs()[0], drop=("v(xcore.vxn)",))
    with pytest.raises(wrdata.DataError, match="no column 'v\\(xcore.vxn\\)'"):
        characterise.read_network(path)


def test_network_of_the_extracted_core():
    # ngspice output of benches/model/network.sp at tt on the extracted core
    runs = [characterise.read_network(CASES / f"charact_network_{drive}.txt") for drive in ("vg", "vo", "in")]
    in_band = [{name: value[run["frequency"] <= 1.001e6] for name, value in run.items()} for run in runs]
    fitted, errors = characterise.fit_network(in_band)
    assert errors["rms"] < 0.002
    assert fitted["r1"] == pytest.approx(34.4e3, rel=0.01)
    assert fitted["r2"] == pytest.approx(804e3, rel=0.01)
    assert fitted["rin"] == pytest.approx(50e3, rel=0.01)
    assert fitted["c2"] / fitted["c3"] == pytest.approx(3.92, rel=0.01)


def test_ngspice_output_with_a_missing_vector_fails():
    with pytest.raises(wrdata.DataError, match="no column"):
        characterise.read_network(CASES / "charact_network_vg.txt", vx=("v(xcore.vxq)", "v(xcore.vxn)"))


# OPAMP GAIN

def test_gain_fits_back_known_poles_and_zeros():
    frequency = np.logspace(4, math.log10(2e9), 150)
    fitted, errors = characterise.fit_gain(frequency, characterise.gain_model(frequency, **OPAMP))
    for name in ("a0", "p1_hz", "p2_hz", "p3_hz", "z1_hz", "z2_hz", "z3_hz"):
        assert fitted[name] == pytest.approx(OPAMP[name], rel=0.01), name
    # the spare section cancels itself
    assert fitted["p4_hz"] == pytest.approx(fitted["z4_hz"], rel=1e-3)
    assert errors["max"] < 1e-3


def test_gain_with_a_resonance_shows_its_error():
    frequency = np.logspace(4, math.log10(2e9), 150)
    s, w = 2j * np.pi * frequency, 2 * np.pi * 200e6
    gain = characterise.gain_model(frequency, **OPAMP) * w**2 / (s**2 + s * w / 3 + w**2)
    _, errors = characterise.fit_gain(frequency, gain)
    assert errors["max"] > 0.1


def test_gain_bands_split_the_error_by_frequency():
    frequency = np.logspace(4, math.log10(2e9), 150)
    exact = characterise.gain_model(frequency, **OPAMP)
    off = exact * np.where(frequency > 100e6, 1.05, 1.0) * np.where(frequency < 1e5, 0.98, 1.0)
    bands = characterise.gain_bands_of(OPAMP, frequency, off)
    assert bands[(0, 1e6)] == pytest.approx(1 / 0.98 - 1, rel=1e-6)
    assert bands[(1e6, 8e6)] < 1e-12 and bands[(8e6, 64e6)] < 1e-12
    assert bands[(64e6, 300e6)] == pytest.approx(1 - 1 / 1.05, rel=1e-6)


def test_gain_fit_refuses_a_short_sweep():
    frequency = np.logspace(4, 8, 50)
    with pytest.raises(ValueError, match="below"):
        characterise.fit_gain(frequency, characterise.gain_model(frequency, **OPAMP))


# NOISE

def test_noise_refers_the_output_to_the_input():
    frequency = np.linspace(10e3, 1e6, 100)
    gain = 50 * (1 + 1j * frequency / 2e6)
    density = characterise.input_noise(frequency, np.abs(gain) * 80e-9, gain)
    assert density == pytest.approx((80e-9) ** 2, rel=1e-9)


@pytest.mark.parametrize("bad", [0.0, float("nan")])
def test_noise_refuses_zero_or_nan(bad):
    # what .noise leaves behind where the solver does not support it
    frequency = np.linspace(10e3, 1e6, 10)
    noise = np.full(10, 1e-6)
    noise[4] = bad
    with pytest.raises(ValueError, match="noise"):
        characterise.input_noise(frequency, noise, np.ones(10))


def test_noise_deck_leaves_klu():
    deck = (characterise.Path(__file__).resolve().parents[1] / "benches/model/noise.sp").read_text()
    options = [line.split()[1:] for line in deck.splitlines() if line.lower().startswith(".option")]
    assert ["sparse"] in options


# COMPARATOR AND DAC

def clock(time_axis, edges_at=2.05e-9):
    phase = ((time_axis - edges_at) % characterise.TS) / characterise.TS
    return np.where(phase < 0.5, 1.8, 0.0)


def transient(path, time_axis, **columns):
    wrdata.write(path, {"time": time_axis, "v(vdd)": np.full_like(time_axis, 1.8),
                        "v(clk)": clock(time_axis), **columns})
    return characterise.read(path, "time")


def test_comparator_delay_from_known_edges(generated):
    time_axis = np.arange(0, 160e-9, 5e-12)
    edges = 2.05e-9 + np.arange(11) * characterise.TS
    up = np.zeros_like(time_axis)
    dn = np.zeros_like(time_axis)
    for index, delay in ((1, 0.6e-9), (3, 0.6e-9)):
        up[(time_axis > edges[index] + delay) & (time_axis < edges[index + 1] + delay)] = 1.8
    for index, delay in ((5, 0.8e-9), (7, 0.8e-9)):
        dn[(time_axis > edges[index] + delay) & (time_axis < edges[index + 1] + delay)] = 1.8
    table = transient(generated / "charact_delay.txt", time_axis, **{"v(up)": up, "v(dn)": dn})
    delay, delays = characterise.comparator_delay(table, {"up": [1, 3], "dn": [5, 7]}, {"up": [2], "dn": [6]})
    assert delays["up_rise_1"] == pytest.approx(0.6e-9, abs=6e-12)
    assert delays["dn_fall_6"] == pytest.approx(0.8e-9, abs=6e-12)
    assert delay == pytest.approx(0.7e-9, abs=6e-12)


def test_comparator_delay_refuses_a_missed_decision(generated):
    time_axis = np.arange(0, 160e-9, 5e-12)
    flat = np.zeros_like(time_axis)
    table = transient(generated / "charact_missed.txt", time_axis, **{"v(up)": flat, "v(dn)": flat})
    with pytest.raises(ValueError, match="does not rise"):
        characterise.comparator_delay(table, {"up": [1], "dn": []}, {"up": [], "dn": []})


def test_offset_from_shifted_trip_points():
    # a ramp of 0.5 mV steps across a trip point at 102.1 mV and back
    vq = np.concatenate([np.linspace(0.095, 0.105, 21), np.linspace(0.105, 0.095, 21)])
    up = vq > 0.1021
    rising, falling = characterise.trip_points(vq, up)
    assert rising == pytest.approx(0.1021, abs=2.5e-4)
    assert falling == pytest.approx(0.1021, abs=2.5e-4)
    with pytest.raises(ValueError, match="twice expected"):
        characterise.trip_points(vq, np.zeros_like(up))


def test_dac_pulse_area_start_and_end(generated):
    time_axis = np.arange(0, 145e-9, 5e-12)
    edges = 2.05e-9 + np.arange(10) * characterise.TS
    current = np.zeros_like(time_axis)
    resistance = 50e3
    codes = {1: -1, 2: 1}
    for index, sign in codes.items():
        start, end = edges[index] + 8.4e-9, edges[index] + 16.2e-9
        ramp = np.clip((time_axis - start) / 0.2e-9 + 0.5, 0, 1) * np.clip((end - time_axis) / 0.2e-9 + 0.5, 0, 1)
        current += sign * 1.2 / resistance * ramp
    # the outputs lead the current by the line's delay of 0.3 ns
    outputs = np.interp(time_axis + 0.3e-9, time_axis, current) * resistance
    table = transient(generated / "charact_dac.txt", time_axis,
                      **{"i(vvgp)": current / 2 + 1e-9, "i(vvgn)": -current / 2 + 1e-9,
                         "v(dacp)": 0.9 + outputs / 2, "v(dacn)": 0.9 - outputs / 2})
    pulses = characterise.dac_pulses(table, resistance, codes)
    result = characterise.dac_parameters(pulses)
    assert result["dac_start"] == pytest.approx(8.1e-9, abs=10e-12)
    assert result["dac_end"] == pytest.approx(15.9e-9, abs=10e-12)
    assert pulses[0]["current_start"] == pytest.approx(8.4e-9, abs=10e-12)
    assert pulses[0]["current_area"] == pytest.approx(pulses[0]["area"], rel=1e-3)
    assert pulses[1]["current_end"] == pytest.approx(16.2e-9, abs=10e-12)
    assert result["dac_volts"] == pytest.approx(1.2, rel=2e-3)
    assert result["dac_volts"] * (result["dac_end"] - result["dac_start"]) == pytest.approx(pulses[0]["area"], rel=1e-3)

    without_outputs = transient(generated / "charact_dac_no_outputs.txt", time_axis,
                                **{"i(vvgp)": current / 2 + 1e-9, "i(vvgn)": -current / 2 + 1e-9})
    with pytest.raises(wrdata.DataError):
        characterise.dac_pulses(without_outputs, resistance, codes)

    with pytest.raises(ValueError, match="wrong sign"):
        characterise.dac_pulses(table, resistance, {1: 1, 2: 1})


# NETWORK UP TO THE CLOCK FREQUENCY

WIDE = {**NETWORK, "c2": 3.2e-12, "cm_in": 45e-15, "cm_dac": 0.0, "cm1": 20e-15, "cm2": 110e-15, "cm3": 0.0,
        "c3s": 0.27e-12, "r3s": 6.3e3, "c2s": 1.3e-12, "r2s": 770.0}
WIDE_SWEEP = np.logspace(4, math.log10(64e6), 50)


def wide_runs(values=WIDE):
    return [characterise.network_response(values, WIDE_SWEEP, drive) for drive in ("vg", "vo", "vin")]


def test_wide_network_without_its_extra_elements_is_the_lumped_one():
    lumped = characterise.lumped(WIDE)
    for ours, theirs in zip(characterise.network_response(lumped, FREQUENCY, "vo").values(),
                            characterise.network_response({**NETWORK, "c2": 3.2e-12}, FREQUENCY, "vo").values()):
        assert np.allclose(ours, theirs, rtol=1e-12, atol=0)
    rows, right = characterise.network_equations(synthetic_runs({**NETWORK, "c2": 3.2e-12})[1])
    x = np.array([1 / NETWORK["rin"], 1 / NETWORK["rdac"], 1 / NETWORK["r1"], 1 / NETWORK["r2"], 1 / NETWORK["r3"],
                  NETWORK["c3"], NETWORK["cg"], NETWORK["cvx"], 3.2e-12, NETWORK["cgx"]])
    assert np.max(np.abs(rows @ x - right)) < 1e-12 * np.max(np.abs(right))


def test_switched_part_falls_away_above_its_corner():
    # vg driven, vo and vin held: C3's current is s c3 vg below the corner and s (c3 - c3s) vg above it
    values = {**WIDE, "cm_in": 0.0, "cm1": 0.0, "cm2": 0.0}
    corner = 1 / (2 * math.pi * WIDE["r3s"] * WIDE["c3s"])
    s = 2j * np.pi * np.array([corner / 1e3, corner * 1e3])
    without = {**values, "c3": 0.0, "c3s": 0.0}
    into_g = characterise.inflow(values, s, 0 * s, 1 + 0 * s, 0 * s, 0 * s)[0]
    into_g_without = characterise.inflow(without, s, 0 * s, 1 + 0 * s, 0 * s, 0 * s)[0]
    c3_seen = -(into_g - into_g_without) / s
    assert c3_seen[0].real == pytest.approx(WIDE["c3"], rel=1e-3)
    assert c3_seen[1].real == pytest.approx(WIDE["c3"] - WIDE["c3s"], rel=1e-3)


def test_wide_fit_finds_the_network_back():
    runs = wide_runs()
    start, _ = characterise.fit_network([characterise.below(run, 1e6) for run in runs])
    scales = characterise.run_scales(start, runs)
    assert characterise.network_residual(characterise.lumped(start), runs, scales) > 0.05
    fitted = characterise.fit_wide(characterise.lumped(start), runs, scales)
    assert characterise.network_residual(fitted, runs, scales) < 1e-3
    for name in ("rin", "r1", "r2", "r3", "c3", "c2", "cm_in", "c3s", "r3s"):
        assert fitted[name] == pytest.approx(WIDE[name], rel=0.05), name


def test_residual_bands_split_the_error_by_frequency():
    runs = wide_runs()
    start, _ = characterise.fit_network([characterise.below(run, 1e6) for run in runs])
    scales = characterise.run_scales(start, runs)
    bands = characterise.residual_bands(characterise.lumped(start), runs, scales)
    values = list(bands.values())
    assert values[0] < 0.01 < values[-1]
    assert values == sorted(values)


# MODEL RESPONSE

def test_model_loop_gain_at_dc():
    # with a near-ideal opamp vg is a virtual ground, so vq/vin = gs (g1 + g2 + g3) / (g1 g2)
    values = {**NETWORK, **OPAMP, "a0": 1e9, "p1_hz": 1e12, "p2_hz": 1e13, "p3_hz": 0.0,
              "z1_hz": 1e14, "z2_hz": 0.0, "z3_hz": 0.0}
    g1, g2, g3 = (1 / NETWORK[name] for name in ("r1", "r2", "r3"))
    expected = (g1 + g2 + g3) / (g1 * g2) / (100 + NETWORK["rin"])
    response = characterise.loop_response(values, np.array([1.0, 10.0]))
    assert response[0] == pytest.approx(expected, rel=1e-4)


# CALIBRATION TO THE TRANSISTORS' RESONANCE

RESONATOR = {**NETWORK, "c2": 3.2e-12, "c3": 0.817e-12, "cvx": 3.97e-12, **OPAMP}
RESONANCE_SWEEP = np.logspace(5, 6.5, 121)


def resonance_of(values):
    from ctdsm import resonance
    return resonance.fit_resonance(RESONANCE_SWEEP, characterise.loop_response(values, RESONANCE_SWEEP), unstable=True)


@pytest.mark.parametrize("c3_scale, c2_scale", [(1.03, 0.98), (0.98, 1.03)])
def test_calibration_finds_the_scales_back(c3_scale, c2_scale):
    target = resonance_of(RESONATOR)
    assert target["q"] > 5
    off = {**RESONATOR, "c3": RESONATOR["c3"] * c3_scale, "c2": RESONATOR["c2"] * c2_scale}
    calibrated, scales = characterise.calibrate_resonance(off, RESONANCE_SWEEP, target)
    assert scales[0] == pytest.approx(1 / c3_scale, rel=1e-3)
    assert scales[0] * scales[1] == pytest.approx(1 / c2_scale, rel=1e-3)
    assert resonance_of(calibrated)["f0"] == pytest.approx(target["f0"], rel=1e-4)


def test_calibration_refuses_a_far_fit():
    target = resonance_of(RESONATOR)
    off = {**RESONATOR, "c3": RESONATOR["c3"] * 1.2, "c2": RESONATOR["c2"] * 1.2}
    with pytest.raises(ValueError, match="more than"):
        characterise.calibrate_resonance(off, RESONANCE_SWEEP, target)


# RDAC LINE

def test_rdac_line_delays_the_dac_current_by_rc_over_six():
    values = {**WIDE, "cm_dac": 200e-15}
    frequency = np.array([1e5, 2e5])
    run = characterise.network_response(values, frequency, "vdac")
    transfer = -run["ig"] / run["vdac"]
    delay = -np.angle(transfer) / (2 * np.pi * frequency)
    assert delay == pytest.approx(np.full(2, values["rdac"] * 200e-15 / 6), rel=1e-3)
    assert abs(transfer[0]) == pytest.approx(1 / values["rdac"], rel=1e-3)


def test_dac_run_reads_the_dac_outputs(generated):
    run = characterise.network_response(WIDE, FREQUENCY, "vdac")
    path = generated / "charact_network_dac.txt"
    columns = {"frequency": run["frequency"]}
    for node, key in (("inp", "vin"), ("vgp", "vg"), ("xcore.vxp", "vx"), ("vop", "vo"), ("dacp", "vdac")):
        columns[f"v({node})"] = run[key]
        columns[f"v({node[:-1]}n)"] = -run[key]
    columns["i(vdrvgp)"] = -run["ig"]
    columns["i(vdrvgn)"] = run["ig"]
    wrdata.write(path, columns)
    read = characterise.read_network(path, dac=True)
    assert np.allclose(read["vdac"], run["vdac"]) and np.allclose(read["ig"], run["ig"])
    del columns["v(dacn)"]
    wrdata.write(path, columns)
    with pytest.raises(wrdata.DataError):
        characterise.read_network(path, dac=True)
