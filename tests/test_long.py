import math

import numpy as np
import pytest

from ctdsm import TS, long, model, spectrum, wrdata


def sine_codes(frequency, clocks, amplitude=0.5, phase=0.0):
    return np.sign(amplitude * np.sin(2 * np.pi * frequency * TS * np.arange(clocks) + phase) + 1e-12)


def test_records_take_coherent_tones_and_refuse_twins():
    plan = long.record_plan([150, 250, 350, 250], [0, 0, 0, 90], 4096)
    for record in plan:
        cycles = record["frequency"] * 4096 * TS
        assert cycles == pytest.approx(round(cycles), abs=1e-9)
    assert [record["phase_deg"] for record in plan] == [0, 0, 0, 90]
    with pytest.raises(ValueError, match="same tone and phase"):
        long.record_plan([250, 250], [0, 0], 4096)
    with pytest.raises(ValueError, match="2 tones against 1 phases"):
        long.record_plan([150, 250], [0], 4096)


def test_octaves_start_above_the_dc_bins():
    assert long.octave_edges(4096)[:2] == [62.5e3, 125e3]
    assert long.octave_edges(1024)[0] == 250e3
    assert long.octave_edges(4096)[-1] == 32e6


def test_octave_power_leaves_the_tone_out_and_finds_a_spur():
    clocks = 4096
    frequency = model.coherent_frequency(clocks, TS, 250e3)
    spur = 5e6 + 1 / (clocks * TS) * 7
    time = np.arange(clocks) * TS
    codes = 0.5 * np.sin(2 * np.pi * frequency * time) + 0.01 * np.sin(2 * np.pi * spur * time)
    edges = long.octave_edges(clocks)
    power = long.octave_power(codes, frequency, edges)
    spur_band = next(index for index, (low, high) in enumerate(zip(edges[:-1], edges[1:])) if low < spur <= high)
    assert power[spur_band] == pytest.approx(20 * math.log10(0.01), abs=0.5)  # a unit sine is 0 dBFS
    assert max(power[:spur_band] + power[spur_band + 1:]) < power[spur_band] - 60


def test_summary_and_mean_power():
    found = long.summary([64.0, 66.0, 65.0, 61.0])
    assert found["mean"] == pytest.approx(64.0)
    assert found["spread"] == pytest.approx(5.0)
    assert long.mean_power_db([[-60.0, -10.0], [-60.0, -20.0]])[0] == pytest.approx(-60.0)
    assert long.mean_power_db([[-60.0, -10.0], [-60.0, -20.0]])[1] == pytest.approx(10 * math.log10(0.055))


def test_record_deck_sets_tone_phase_and_length(tmp_path):
    root = long.Path(__file__).resolve().parents[1]
    record = long.record_plan([450], [90], 1024)[0]
    deck = long.record_deck(root, tmp_path / "header.spice", tmp_path / "cells.spice", record, 1024, 256)
    assert f".param fsig={record['frequency']!r} phase={math.pi / 2!r}" in deck
    assert f"tran 100p {(1024 + 256 + 1) * TS:.6e} 0 1n" in deck
    assert deck.index(f".include {tmp_path / 'header.spice'}") < deck.rindex(".param fsig=")
    assert "../top/ctdsm.spice" not in deck


def test_transistor_codes_refuse_a_short_record(generated):
    from ctdsm import wrdata
    path = generated / "long_short.txt"
    time = np.arange(0, 20 * TS, TS / 20)
    clock = np.where((time % TS) < TS / 2, 1.8, 0.0)
    wrdata.write(path, {"time": time, "v(clk)": clock, "v(up)": np.full_like(time, 1.8),
                        "v(dn)": np.zeros_like(time), "v(vdds)": np.full_like(time, 1.8)})
    codes = long.transistor_codes(path, 10, 5)
    assert list(codes) == [1] * 10
    with pytest.raises(ValueError, match="codes, 40 expected"):
        long.transistor_codes(path, 30, 10)


def test_write_doc_says_its_generator_and_the_means(tmp_path):
    record = {"command": "python -m ctdsm.long", "commit": "abc1234", "dirty": False, "date": "2026-12-23",
              "minutes": 3.0, "clocks": 1024, "settle": 256, "level_dbfs": -3.0, "corners": {"tt": {
                  "records": [{"frequency": 437.5e3, "phase_deg": 0, "transistor_sndr_db": 60.0, "model_sndr_db": 61.0,
                               "code_mismatch_pct": 40.0, "minutes": 10},
                              {"frequency": 687.5e3, "phase_deg": 0, "error": "ngspice failed"}],
                  "transistor": long.summary([60.0]), "model": long.summary([61.0]),
                  "octave_edges_hz": [250e3, 500e3], "transistor_octaves": [-70.0], "model_octaves": [-71.0],
                  "figures": {"network_error_64mhz_pct": 1.3}}}}
    path = tmp_path / "long.md"
    long.write_doc(path, record)
    text = path.read_text()
    assert "written by `python -m ctdsm.long`" in text and "abc1234" in text
    assert "The means differ by -1.00 dB" in text
    assert "| 1 | 687.5 | 0 | failed |" in text
    assert "- record 1: ngspice failed" in text
    assert "| 32 to 64 MHz | 1.30 |" in text


def test_reused_record_needs_the_same_deck_and_a_clean_log(tmp_path):
    folder = tmp_path / "record_0"
    assert long.reused_record(folder, "deck") is None
    folder.mkdir()
    (folder / "long.sp").write_text("deck")
    assert long.reused_record(folder, "deck") is None
    (folder / "long.txt").write_text("time v(clk)\n")
    (folder / "long.log").write_text("done\n")
    assert long.reused_record(folder, "deck") == 0.0
    assert long.reused_record(folder, "other deck") is None
    (folder / "long.log").write_text("Error: timestep too small\n")
    assert long.reused_record(folder, "deck") is None


def loop_run(path, start=8.2e-9, end=16.0e-9, delay=0.6e-9, drop=()):
    # up decided at edges 1 and 3, the DAC pulse between start and end after each
    time_axis = np.arange(0, 6 * TS, 10e-12)
    clock = np.where((time_axis % TS) < TS / 2, 1.8, 0.0)
    up = np.zeros_like(time_axis)
    dac = np.zeros_like(time_axis)
    for edge in (1, 3):
        up[(time_axis > edge * TS + delay) & (time_axis < (edge + 1) * TS + delay)] = 1.8
        dac[(time_axis > edge * TS + start) & (time_axis < edge * TS + end)] = -1.2
    vq = np.full_like(time_axis, 0.05)
    columns = {"time": time_axis, "v(clk)": clock, "v(up)": up, "v(dn)": np.zeros_like(time_axis),
               "v(vdds)": np.full_like(time_axis, 1.8), "v(xdut.dacp)": 0.9 + dac / 2, "v(xdut.dacn)": 0.9 - dac / 2,
               "v(xdut.vop)": 0.9 - vq / 2, "v(xdut.von)": 0.9 + vq / 2}
    for name in drop:
        del columns[name]
    wrdata.write(path, columns)
    return wrdata.read(path)


def test_loop_timing_finds_the_pulses_and_the_delay(generated):
    found = long.loop_timing(loop_run(generated / "long_loop.txt"), 0.04)
    assert found["pulses"] == 2 and found["decisions"] == 2
    assert found["dac_start"] == pytest.approx(8.2e-9, abs=15e-12)
    assert found["dac_end"] == pytest.approx(16.0e-9, abs=15e-12)
    assert found["dac_plateau"] == pytest.approx(1.2, rel=1e-6)
    assert found["comp_delay_mean"] == pytest.approx(0.6e-9, abs=15e-12)
    assert found["comp_delay_10mv"] == pytest.approx(0.6e-9, abs=15e-12)
    later = long.loop_timing(loop_run(generated / "long_loop_late.txt", start=8.6e-9, end=15.0e-9), 0.04)
    assert later["dac_start"] > found["dac_start"] and later["dac_end"] < found["dac_end"]


def test_loop_timing_needs_the_dac_outputs(generated):
    with pytest.raises(wrdata.DataError):
        long.loop_timing(loop_run(generated / "long_loop_cut.txt", drop=("v(xdut.dacn)",)), 0.04)


def test_record_plan_refuses_a_tone_too_near_dc():
    with pytest.raises(ValueError, match="too close to DC"):
        long.record_plan([150, 250], [0, 0], 2048)
    assert len(long.record_plan([150, 250], [0, 0], 4096)) == 2
