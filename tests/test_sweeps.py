import threading
import time

import numpy as np
import pytest

from ctdsm import TS, ideal, model, sweeps

CORNERS = sweeps.CORNERS


def magnitude(values, frequency):
    s = 2j * np.pi * frequency
    gain = values["a0"]
    for pole, zero in zip(model.POLES, model.ZEROS):
        if values[pole]:
            gain = gain / (1 + s / (2 * np.pi * values[pole]))
        if values[zero]:
            gain = gain * (1 + s / (2 * np.pi * values[zero]))
    return abs(gain)


def opamp(a0, poles, zeros=()):
    values = {"a0": a0, **{name: 0.0 for name in model.POLES + model.ZEROS}}
    values.update(zip(model.POLES, poles))
    values.update(zip(model.ZEROS, zeros))
    return values


OPAMPS = [
    opamp(1000.0, [300e3, 1e9]),
    opamp(800.0, [250e3, 400e6], [900e6]),
    opamp(3000.0, [60e3]),
    opamp(1150.0, [1.5e6, 3.5e6, 15e6, 3.7e9], [4.8e6, 80e6, -850e6, 2.2e9]),
]


def test_single_pole_unity_frequency():
    values = opamp(1000.0, [100e3])
    expected = 100e3 * np.sqrt(1000.0**2 - 1)
    assert sweeps.unity_frequency(values) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("values", OPAMPS)
@pytest.mark.parametrize("target", [100e6, 150e6, 200e6, 300e6, 400e6])
def test_scaled_opamp_crosses_unity_at_target(values, target):
    values = {**values, "c3": 1e-12}
    scaled, factor = sweeps.scale_to_unity(values, target)
    assert magnitude(scaled, 0.995 * target) > 1 > magnitude(scaled, 1.005 * target)
    assert magnitude(scaled, target) == pytest.approx(1.0, abs=0.005)
    for name in model.POLES + model.ZEROS:
        assert scaled[name] == pytest.approx(factor * values[name])
    assert scaled["a0"] == values["a0"] and scaled["c3"] == 1e-12


def test_scale_follows_target():
    _, low = sweeps.scale_to_unity(OPAMPS[0], 100e6)
    _, high = sweeps.scale_to_unity(OPAMPS[0], 400e6)
    assert high / low == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("target", [-300e6, 0.0, float("nan")])
def test_scale_refuses_target_that_needs_negative_frequency(target):
    with pytest.raises(ValueError, match="negative or zero"):
        sweeps.scale_to_unity(OPAMPS[0], target)


@pytest.mark.parametrize("missing", ["a0", "p1_hz", "p4_hz", "z1_hz", "z4_hz"])
def test_scale_refuses_missing_parameter(missing):
    values = {name: value for name, value in OPAMPS[0].items() if name != missing}
    with pytest.raises(ValueError, match=f"{missing} missing"):
        sweeps.scale_to_unity(values, 300e6)


@pytest.mark.parametrize("values", [
    opamp(0.5, [1e6]),  # never above 1
    opamp(1000.0, [1e6], [100e6]),  # levels off at 10
    opamp(1000.0, [-1e6]),
    opamp(1000.0, [1e6, -3e6]),
])
def test_scale_refuses_opamp_without_one_crossing(values):
    with pytest.raises(ValueError):
        sweeps.scale_to_unity(values, 300e6)


def test_slots_never_exceed_their_count():
    slots = sweeps.Slots(2)
    held = []
    lock = threading.Lock()
    peak = [0]

    def job(weight):
        with slots.hold(weight):
            with lock:
                held.append(weight)
                peak[0] = max(peak[0], sum(held))
            time.sleep(0.02)
            with lock:
                held.remove(weight)

    threads = [threading.Thread(target=job, args=(weight,)) for weight in [2, 1, 1, 1, 2, 1, 2, 1]]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=10)
    assert not any(thread.is_alive() for thread in threads)
    assert peak[0] == 2


@pytest.mark.parametrize("rc_corner, code", [("0", 6), ("1", 2), ("-1", 12)])
def test_table_code_follows_rc_corner(tmp_path, rc_corner, code):
    header = tmp_path / "header.spice"
    header.write_text(f"* corner\n.temp 27\n.param rc_corner={rc_corner}\n")
    assert sweeps.table_code(header, {"typical": 6, "high": 2, "low": 12}) == code


def test_table_code_refuses_header_without_rc_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n")
    with pytest.raises(ValueError, match="rc_corner"):
        sweeps.table_code(header, {"typical": 6, "high": 2, "low": 12})


def test_read_figures_skips_other_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("note: something\nsndr_db = 64.25\nnoise_dbfs = -74.5\nbad = x\n")
    assert sweeps.read_figures(log) == {"sndr_db": 64.25, "noise_dbfs": -74.5}


def record(failed_corner=None):
    corners = {}
    for corner in CORNERS:
        levels = [{"level_dbfs": level, "sndr_db": 66.0 + level} for level in sweeps.LEVELS_DBFS]
        codes = [{"offset": offset, "code": 6 + offset, "sndr_db": 64.0 - abs(offset),
                  "figures": {"transistor_f0_mhz": 0.57, "transistor_q": 20.0}} for offset in sweeps.CODE_OFFSETS]
        run = {"code": 6, "figures": {"sndr_db": 63.0, "noise_dbfs": -74.5}}
        if corner == failed_corner:
            codes[0] = {"offset": -2, "code": 4, "error": "characterisation: the fit diverges"}
        corners[corner] = {"run": run, "levels": levels, "codes": codes}
    corners["tt"]["run"]["unity_mhz"] = 310.0
    corners["tt"]["ugb"] = [{"ugb_mhz": target, "factor": target / 310.0, "sndr_db": 60.0}
                            for target in sweeps.UGB_MHZ]
    return {"commit": "abc1234", "dirty": True, "date": "2026-12-22", "minutes": 30.0, "corners": corners,
            "sndr_row_db": 60.0}


def test_doc_lists_failures_and_source(tmp_path):
    path = tmp_path / "sweeps.md"
    sweeps.write_doc(path, record(failed_corner="ss_cold"))
    text = path.read_text()
    assert "commit abc1234 with uncommitted changes" in text
    assert "| -2 | 62.0 (4) | failed (4) | 62.0 (4) |" in text
    assert "ss_cold, codes -2: characterisation: the fit diverges" in text
    assert "| -60 | 6.0 | 6.0 | 6.0 |" in text
    assert "| 300 | 0.968 | 60.0 |" in text


def test_point_sndr_of_ideal_loop_and_silent_codes():
    clocks = 4096
    frequency = model.coherent_frequency(clocks)
    amplitude = 10 ** (-3 / 20)
    codes, _ = ideal.simulate(lambda tau: amplitude * np.sin(2 * np.pi * frequency * TS * tau),
                              model.SETTLE_CLOCKS + clocks)
    found = sweeps.point_sndr(codes, TS)
    assert found["signal_dbfs"] == pytest.approx(-3.0, abs=0.3)
    assert found["sndr_db"] > 55
    with pytest.raises(ValueError, match="every code is 0"):
        sweeps.point_sndr(np.zeros(model.SETTLE_CLOCKS + clocks, dtype=int), TS)


# RESISTOR SET
def test_resize_gives_the_plan_coefficients_against_the_drawn_capacitors():
    from ctdsm import ideal
    drawn = dict(model.plan_values(), cvx=3.97e-12, c2=3.2e-12, c3=0.817e-12, cm1=20e-15)
    assert model.loop_filter(drawn)["a0_ts2"] < 1.1
    resized = sweeps.resize(drawn)
    coefficients = model.loop_filter(resized)
    assert coefficients["a1_ts"] == pytest.approx(ideal.A1, rel=1e-9)
    assert coefficients["a0_ts2"] == pytest.approx(ideal.A0, rel=1e-9)
    assert coefficients["w0_ts"] == pytest.approx(ideal.W0, rel=1e-9)
    assert abs(coefficients["q"]) > 1e6
    assert resized["rin"] == resized["rdac"]
    for name in ("c3", "cvx", "c2"):
        assert resized[name] == drawn[name]
    assert resized["cm1"] == pytest.approx(20e-15 * resized["r1"] / drawn["r1"])
    # more g1 than the cancellation needs damps the resonator, less undamps it
    assert model.loop_filter(sweeps.resize(drawn, cancellation=1.03))["q"] < 0
    assert model.loop_filter(sweeps.resize(drawn, cancellation=0.97))["q"] > 0
    with pytest.raises(ValueError, match="no room for R3"):
        sweeps.resize(drawn, a0_ts2=0.05)


def test_carry_scales_another_corner_as_the_typical_one():
    typical = dict(model.plan_values(), cm2=100e-15)
    resized = dict(typical, r2=typical["r2"] * 1.1, cm2=110e-15, r3=typical["r3"] * 0.9)
    slow = dict(typical, r2=typical["r2"] * 1.2, r3=typical["r3"] * 1.2, cm2=90e-15)
    carried = sweeps.carry(slow, typical, resized)
    assert carried["r2"] == pytest.approx(typical["r2"] * 1.32)
    assert carried["r3"] == pytest.approx(typical["r3"] * 1.08)
    assert carried["cm2"] == pytest.approx(99e-15)
    assert carried["r1"] == slow["r1"]
