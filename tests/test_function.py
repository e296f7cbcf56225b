import numpy as np
import pytest

from ctdsm import TS, ideal, wrdata
from ctdsm.function import read_codes, sinc2_error
from ctdsm.sinc import sinc2_decimate, sinc2_window

FIRST_EDGE = 3.1e-9
OFFSETS = np.array([-0.05, 0.05, 0.95, 1.05, 4.0, 7.7625, 7.8625, 12.0]) * 1e-9
CLOCK_HIGH = np.array([0, 1, 1, 1, 1, 1, 0, 0], dtype=bool)
STF_GAIN = 0.995  # signal transfer of the ideal loop at 250 kHz
NEW_CODE = np.array([0, 0, 0, 1, 1, 1, 1, 1], dtype=bool)  # up and dn move 1 ns after the rising edge


def waveform(codes, vdd=1.8, clock_low=0.05, clock_high=1.75, both_high=()):
    """Time points and columns of a function run whose rising edges decide the given codes."""
    codes = np.asarray(codes)
    count = len(codes)
    time = (FIRST_EDGE + np.arange(count)[:, None] * TS + OFFSETS[None, :]).ravel()
    clock = np.where(np.tile(CLOCK_HIGH, count), clock_high, clock_low)
    previous = np.concatenate([[0], codes[:-1]])
    level = np.where(np.tile(NEW_CODE, count), np.repeat(codes, len(OFFSETS)), np.repeat(previous, len(OFFSETS)))
    up = np.where(level > 0, vdd, 0.0)
    dn = np.where(level < 0, vdd, 0.0)
    for k in both_high:
        held = (time > FIRST_EDGE + k * TS + 1.0e-9) & (time < FIRST_EDGE + (k + 1) * TS + 1.0e-9)
        up[held] = dn[held] = vdd
    end = FIRST_EDGE + count * TS
    time = np.concatenate([[0.0], time, [end]])
    columns = {"time": time, "v(clk)": np.concatenate([[clock_low], clock, [clock_low]])}
    columns["v(up)"] = np.concatenate([[0.0], up, up[-1:]])
    columns["v(dn)"] = np.concatenate([[0.0], dn, dn[-1:]])
    columns["v(vdd)"] = np.full(len(time), vdd)
    return columns


def ideal_codes():
    codes, _ = ideal.simulate(ideal.function_stimulus(), 576)
    return codes


def t0():
    return FIRST_EDGE + 64 * TS


def function_file(path, codes, drop=None):
    columns = waveform(codes)
    time = columns["time"]
    columns["i(vvdd)"] = np.where(time < t0() - 0.1e-9, -5e-3, -1e-3)
    columns["v(vrefp)"] = np.full(len(time), 1.5)
    columns["i(vvrefp)"] = np.full(len(time), 0.02e-3)
    if drop:
        del columns[drop]
    wrdata.write(path, columns)
    return path


def function_args(path):
    return [path, "--t0", repr(t0()), "--source", "v(vdd)", "i(vvdd)", "--source", "v(vrefp)", "i(vvrefp)"]


# CODE READING


def test_codes_read_at_falling_edge_and_stamped_at_rising(generated):
    codes = np.array([1, 0, -1, -1, 1, 1, 0, 1, -1, 0])
    path = generated / "codes.txt"
    wrdata.write(path, waveform(codes, both_high=[6]))
    stamps, read, ambiguous = read_codes(wrdata.read(path))
    assert np.array_equal(read, codes)  # clock 6 has up and dn high, which counts 0
    assert np.allclose(stamps, FIRST_EDGE + np.arange(len(codes)) * TS, atol=1e-12)
    assert not ambiguous.any()


def test_clock_threshold_from_own_levels(generated):
    # a clock between 1.0 and 1.7 V would never cross vdd/2 = 0.9 V
    codes = np.array([1, -1, 0, 1])
    path = generated / "clock_levels.txt"
    wrdata.write(path, waveform(codes, clock_low=1.0, clock_high=1.7))
    stamps, read, _ = read_codes(wrdata.read(path))
    assert np.array_equal(read, codes)
    assert np.allclose(stamps, FIRST_EDGE + np.arange(len(codes)) * TS, atol=1e-12)


def test_logic_levels_follow_vdd(generated):
    codes = np.array([1, -1, 1, 0])
    columns = waveform(codes, vdd=1.71)
    path = generated / "vdd_level.txt"
    wrdata.write(path, columns)
    assert np.array_equal(read_codes(wrdata.read(path), vdd=1.71)[1], codes)
    assert np.array_equal(read_codes(wrdata.read(path), vdd=3.3)[2], codes != 0)


# SINC2 COMPARISON


def test_sinc2_window():
    window = sinc2_window()
    assert len(window) == 63
    assert window.sum() == pytest.approx(1.0)
    assert window[31] == pytest.approx(32 / 1024)
    assert window[0] == pytest.approx(1 / 1024)
    assert len(sinc2_decimate(np.zeros(512))) == 15


def test_sinc2_decimation_phase():
    impulse = np.zeros(512)
    impulse[100] = 1.0
    expected = np.zeros(15)
    expected[2] = 27 / 1024
    expected[3] = 5 / 1024
    assert np.allclose(sinc2_decimate(impulse), expected)


def test_ideal_codes_and_shifts_directly():
    codes = ideal_codes()
    stamps = FIRST_EDGE + np.arange(576) * TS
    amplitude = 10 ** (-6 / 20)

    def error(sequence):
        return 100 * np.max(np.abs(sinc2_error(stamps[64:], sequence[64:], t0(), 250e3, amplitude, 0.76, TS)))

    assert error(codes) <= 0.4
    delayed = np.concatenate([[codes[0]], codes[:-1]])
    advanced = np.concatenate([codes[1:], [codes[-1]]])
    assert error(delayed) >= 1.0
    assert error(advanced) >= 1.0


# COMMAND LINE


def test_cli_on_ideal_codes(generated, run_cli):
    path = function_file(generated / "function_ideal.txt", ideal_codes())
    result = run_cli("function", *function_args(path))
    assert result.returncode == 0, result.stderr
    figures = result.figures
    assert figures["mean_code_dc"] == pytest.approx(0.5, abs=0.01)
    assert figures["gain"] == pytest.approx(STF_GAIN, abs=0.005)
    assert figures["gain_error_pct"] == pytest.approx((figures["gain"] - 1) * 100, abs=1e-4)
    assert abs(figures["offset_pct_fs"]) < 0.2
    assert figures["error_pct_fs"] <= 0.4
    assert 0 < figures["error_pct_fs_rms"] <= figures["error_pct_fs"]
    assert figures["power_mw"] == pytest.approx(1.8 + 0.03, rel=1e-6)


@pytest.mark.parametrize("shift", [1, -1])
def test_cli_on_shifted_codes(generated, run_cli, shift):
    codes = ideal_codes()
    shifted = np.concatenate([[codes[0]], codes[:-1]]) if shift > 0 else np.concatenate([codes[1:], [codes[-1]]])
    path = function_file(generated / f"function_shift{shift:+d}.txt", shifted)
    result = run_cli("function", *function_args(path))
    assert result.returncode == 0, result.stderr
    assert result.figures["error_pct_fs"] >= 1.0


def test_cli_advance_is_used(generated, run_cli):
    path = function_file(generated / "function_ideal.txt", ideal_codes())
    result = run_cli("function", *function_args(path), "--advance", "0")
    assert result.returncode == 0, result.stderr
    assert result.figures["error_pct_fs"] >= 0.8


def test_cli_mean_code_of_dc_segment(generated, run_cli):
    codes = ideal_codes()
    codes[16:64] = np.where(np.arange(48) % 5 == 0, 0, codes[16:64])  # fewer +1 codes in the DC window
    path = function_file(generated / "function_low_dc.txt", codes)
    result = run_cli("function", *function_args(path))
    assert result.figures["mean_code_dc"] == pytest.approx(np.mean(codes[16:64]), rel=1e-5)


@pytest.mark.parametrize("scale", [0.97, 1.04])
def test_cli_gain_from_sine(generated, run_cli, scale):
    amplitude = scale * 10 ** (-6 / 20)
    codes, _ = ideal.simulate(ideal.function_stimulus(amplitude=amplitude), 576)
    path = function_file(generated / f"function_gain{scale}.txt", codes)
    result = run_cli("function", *function_args(path))
    assert result.returncode == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(scale * STF_GAIN, abs=0.005)


def test_cli_gain_of_inverted_codes(generated, run_cli):
    codes = ideal_codes()
    codes[64:] = -codes[64:]
    path = function_file(generated / "function_inverted.txt", codes)
    result = run_cli("function", *function_args(path))
    assert result.figures["gain"] == pytest.approx(-STF_GAIN, abs=0.01)


def test_gain_fit_known_answer():
    from ctdsm.function import fitted_gain

    reference = np.sin(np.linspace(0, 6, 15))
    gain, offset = fitted_gain(0.5 * reference + 0.01, reference)
    assert gain == pytest.approx(0.5, abs=1e-12)
    assert offset == pytest.approx(0.01, abs=1e-12)
    with pytest.raises(ValueError):
        fitted_gain(np.zeros(15), np.zeros(15))


def test_cli_dc_skip_is_used(generated, run_cli):
    codes = ideal_codes()
    codes[:16] = -1  # settling codes that must stay out of the mean
    path = function_file(generated / "function_skip.txt", codes)
    kept = run_cli("function", *function_args(path))
    assert kept.figures["mean_code_dc"] == pytest.approx(np.mean(codes[16:64]), rel=1e-5)
    counted = run_cli("function", *function_args(path), "--dc-skip", "0")
    assert counted.figures["mean_code_dc"] == pytest.approx(np.mean(codes[:64]), rel=1e-5)


@pytest.mark.parametrize("column", ["v(dn)", "v(clk)", "i(vvdd)", "v(vdd)"])
def test_cli_missing_column_fails(generated, run_cli, column):
    path = function_file(generated / "function_missing.txt", ideal_codes(), drop=column)
    result = run_cli("function", *function_args(path))
    assert result.returncode != 0, result.stdout
    assert result.figures == {}
    assert "no column" in result.stderr, result.stderr


def test_cli_garbled_file_fails(generated, run_cli):
    path = function_file(generated / "function_garbled.txt", ideal_codes())
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000][:40]
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("function", *function_args(path))
    assert result.returncode != 0 and result.figures == {}


def test_cli_missing_file_fails(generated, run_cli):
    result = run_cli("function", *function_args(generated / "no_function_run.txt"))
    assert result.returncode != 0 and result.figures == {}


def test_cli_short_record_fails(generated, run_cli):
    path = function_file(generated / "function_short.txt", ideal_codes()[:500])
    result = run_cli("function", *function_args(path))
    assert result.returncode != 0 and result.figures == {}
    assert "needed" in result.stderr


def test_cli_t0_too_early_fails(generated, run_cli):
    path = function_file(generated / "function_ideal.txt", ideal_codes())
    result = run_cli("function", path, "--t0", repr(FIRST_EDGE + 10 * TS))
    assert result.returncode != 0 and result.figures == {}


def test_cli_missing_clock_pulse_fails(generated, run_cli):
    columns = waveform(ideal_codes())
    time = columns["time"]
    gap = (time > FIRST_EDGE + 300 * TS - 1e-9) & (time < FIRST_EDGE + 301 * TS - 1e-9)
    columns["v(clk)"][gap] = 0.05
    path = generated / "function_gap.txt"
    wrdata.write(path, columns)
    result = run_cli("function", path, "--t0", repr(t0()))
    assert result.returncode != 0 and result.figures == {}


def test_cli_undecided_level_fails(generated, run_cli):
    columns = waveform(ideal_codes())
    time = columns["time"]
    late = (time > FIRST_EDGE + 200 * TS + 1e-9) & (time < FIRST_EDGE + 201 * TS)
    columns["v(up)"][late] = 0.95
    path = generated / "function_undecided.txt"
    wrdata.write(path, columns)
    result = run_cli("function", path, "--t0", repr(t0()))
    assert result.returncode != 0 and result.figures == {}
    assert "between logic levels" in result.stderr
