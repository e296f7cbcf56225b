import json
from pathlib import Path

import numpy as np
import pytest

from ctdsm import TS, ideal, model, plots

ROOT = Path(__file__).resolve().parents[1]
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


def sweeps_record():
    levels = [{"level_dbfs": level, "sndr_db": 66.0 + level} for level in (-60, -30, -6, -3, 0)]
    return {
        "commit": "abc1234",
        "dirty": False,
        "sndr_row_db": 60.0,
        "corners": {corner: {"levels": levels + [{"level_dbfs": -12, "error": "vvp failed"}]}
                    for corner in plots.CORNERS},
    }


def test_read_sweeps(tmp_path):
    path = tmp_path / "sweeps.json"
    path.write_text(json.dumps(sweeps_record()))
    assert set(plots.read_sweeps(path)["corners"]) == set(plots.CORNERS)


@pytest.mark.parametrize("corner", plots.CORNERS)
def test_read_sweeps_refuses_missing_corner(tmp_path, corner):
    record = sweeps_record()
    del record["corners"][corner]
    path = tmp_path / "sweeps.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match=f"corner {corner} missing"):
        plots.read_sweeps(path)


def test_read_sweeps_refuses_garbled_or_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        plots.read_sweeps(tmp_path / "none.json")
    path = tmp_path / "sweeps.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(ValueError, match="not JSON"):
        plots.read_sweeps(path)
    record = sweeps_record()
    record["corners"]["tt"]["levels"][0] = {"level_dbfs": -60}
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="neither"):
        plots.read_sweeps(path)


def test_sndr_level_png(tmp_path):
    path = tmp_path / "sndr_level.png"
    plots.sndr_level(sweeps_record(), path)
    assert png_size(path) == (700, 420)


def test_model_spectrum_png(tmp_path):
    clocks = 4096
    frequency = model.coherent_frequency(clocks)
    amplitude = 10 ** (-3 / 20)
    codes, _ = ideal.simulate(lambda tau: amplitude * np.sin(2 * np.pi * frequency * TS * tau),
                              model.SETTLE_CLOCKS + clocks)
    path = tmp_path / "spectrum.png"
    found = plots.model_spectrum(codes, TS, path, "ideal loop")
    assert found["sndr_db"] > 55
    assert png_size(path) == (700, 420)


def test_loop_gain_png_and_margin(tmp_path):
    # an integrator crossing at 100 MHz with a second pole there too, so the margin is 45 degrees
    frequency = np.logspace(4, 10, 601)
    s = 1j * frequency
    loop = 100e6 * np.sqrt(2) / s / (1 + s / 100e6)
    opamp = 1000 / (1 + s / 300e3)
    path = tmp_path / "loop.png"
    figures = plots.loop_gain(frequency, loop, opamp, path, "synthetic")
    assert figures["crossing_mhz"] == pytest.approx(100.0, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(45.0, abs=0.5)
    assert figures["ugb_mhz"] == pytest.approx(300.0, rel=0.01)
    assert png_size(path) == (700, 420)


def test_loop_arguments_follow_the_bench(tmp_path):
    args = plots.loop_arguments(ROOT / "benches" / "benches.toml", tmp_path)
    assert args.run1 == str(tmp_path / "loop_v.txt") and args.run2 == str(tmp_path / "loop_i.txt")
    assert args.i_injected == 2 and args.out and args.inp and args.min_mhz == 10.0
