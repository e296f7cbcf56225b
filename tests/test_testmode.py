import numpy as np
import pytest

from ctdsm import testmode, wrdata

PERIOD = 15.625e-9
VDD = 1.8
EDGE = 100e-12
CLOCKS = 1130
FRAME_START = 1100  # the rising edge that launches the first bit


def levels_after(levels, delay):
    """Knots of a signal that takes levels[k] from delay after rising edge k, with a 100 ps ramp."""
    times, values = [0.0], [levels[0]]
    for k in range(1, len(levels)):
        times += [k * PERIOD + delay, k * PERIOD + delay + EDGE]
        values += [levels[k - 1], levels[k]]
    return np.array(times), np.array(values)


def twos_complement(value, bits=12):
    return [(value >> (bits - 1 - index)) & 1 for index in range(bits)]


def waveform(path, value, frame_clocks=12, frame_start=FRAME_START, bit_levels=None, codes=None):
    """wrdata file of a run whose frame carries value, with codes whose window sum is value too."""
    if codes is None:
        codes = np.zeros(CLOCKS, dtype=int)
        window = np.arange(frame_start - 1025, frame_start - 1)
        codes[window[: abs(value)]] = np.sign(value)
        # codes just outside the window, which the count must leave out
        codes[frame_start - 1026] = 1
        codes[frame_start - 1] = -1
    frame = np.zeros(CLOCKS)
    frame[frame_start : frame_start + frame_clocks] = VDD
    sdo = np.zeros(CLOCKS)
    if bit_levels is None:
        bit_levels = [VDD * bit for bit in twos_complement(value)]
    bit_levels = list(bit_levels) + [0.0] * (frame_clocks - len(bit_levels))
    shifted = sdo[frame_start : frame_start + frame_clocks]
    shifted[:] = bit_levels[: len(shifted)]

    clock_times = np.arange(CLOCKS)[:, None] * PERIOD + np.array([0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE])
    clock_values = np.tile([0.0, VDD, VDD, 0.0], (CLOCKS, 1))
    signals = {
        "frame": levels_after(frame, 0.3e-9),
        "sdo": levels_after(sdo, 0.3e-9),
        "up": levels_after(VDD * (codes > 0), 1.0e-9),
        "dn": levels_after(VDD * (codes < 0), 1.5e-9),
    }
    time = np.unique(np.concatenate([clock_times.ravel()] + [knots for knots, _ in signals.values()]))
    columns = {"time": time, "v(clk)": np.interp(time, clock_times.ravel(), clock_values.ravel())}
    for name, (knots, values) in signals.items():
        columns[f"v({name})"] = np.interp(time, knots, values)
    wrdata.write(path, columns)
    return path


def decoded(path):
    return testmode.decode(wrdata.read(path))


# DECODE

@pytest.mark.parametrize("value", [300, -700, 1, -1, 1024, -1024])
def test_known_frame_decodes(generated, value):
    result = decoded(waveform(generated / "testmode_frame.txt", value))
    assert result["sum"] == value
    assert result["counted"] == value
    assert result["difference"] == 0


def test_count_differs_when_codes_do(generated):
    codes = np.zeros(CLOCKS, dtype=int)
    codes[FRAME_START - 1025 : FRAME_START - 1025 + 298] = 1
    result = decoded(waveform(generated / "testmode_codes.txt", 300, codes=codes))
    assert (result["sum"], result["counted"], result["difference"]) == (300, 298, 2)


@pytest.mark.parametrize("clocks", [11, 13])
def test_frame_of_wrong_length_fails(generated, clocks):
    with pytest.raises(ValueError, match=f"high for {clocks} clocks, not 12"):
        decoded(waveform(generated / "testmode_length.txt", 300, frame_clocks=clocks))


def test_missing_frame_fails(generated):
    with pytest.raises(ValueError, match="no frame"):
        decoded(waveform(generated / "testmode_none.txt", 300, frame_clocks=0))


def test_frame_cut_by_the_end_of_the_run_fails(generated):
    with pytest.raises(ValueError, match="still high"):
        decoded(waveform(generated / "testmode_cut.txt", 300, frame_start=CLOCKS - 8))


def test_undecided_bit_fails(generated):
    levels = [VDD * bit for bit in twos_complement(300)]
    levels[4] = 0.5 * VDD
    with pytest.raises(ValueError, match="bit 7 on v\\(sdo\\) is between logic levels"):
        decoded(waveform(generated / "testmode_undecided.txt", 300, bit_levels=levels))


def test_missing_column_fails(generated):
    path = waveform(generated / "testmode_column.txt", 300)
    with pytest.raises(ValueError, match="no column"):
        testmode.decode(wrdata.read(path), sdo="v(sdo_pin)")


def test_cli_prints_sum_and_fails_on_garbled_file(generated, run_cli):
    path = waveform(generated / "testmode_cli.txt", -700)
    result = run_cli("testmode", "decode", path)
    assert result.returncode == 0, result.stderr
    assert result.figures == {"sum": -700, "counted": -700, "difference": 0}

    garbled = generated / "testmode_garbled.txt"
    garbled.write_text(path.read_text().replace("e-", "x-", 5))
    result = run_cli("testmode", "decode", garbled)
    assert result.returncode == 1
    assert "error:" in result.stderr


# GAIN AND OFFSET

def test_gain_and_offset_from_known_sums():
    gain, offset = testmode.gain_offset(-500, 4, 510)
    assert gain == pytest.approx(1010 / 1024)
    assert offset == pytest.approx(4 / 1024)

    gain, offset = testmode.gain_offset(-512, 0, 512)
    assert (gain, offset) == (1.0, 0.0)


def test_swapped_levels_give_negative_gain():
    gain, offset = testmode.gain_offset(510, -8, -500)
    assert gain == pytest.approx(-1010 / 1024)
    assert offset == pytest.approx(-8 / 1024)


# REPORT

def fake_runs(folder, sums, failed=()):
    for level, value in sums.items():
        run = folder / f"tt_{level}"
        (run / "spec" / "testmode" / "tt").mkdir(parents=True, exist_ok=True)
        waveform(run / "spec" / "testmode" / "tt" / "testmode.txt", value)
        (run / "exit.txt").write_text("1\n" if level in failed else "0\n")
        (run / "signoff_sim.log").write_text(f"testmode tt level={testmode.LEVELS[level]}: made up\n")


def test_report_tables_gain_and_offset(generated, run_cli):
    folder = generated / "testmode_runs"
    fake_runs(folder, {"minus": -507, "zero": 3, "plus": 507})
    out = generated / "testmode_report.md"
    result = run_cli("testmode", "report", "--build", folder, "--corners", "tt", "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "| Sum read from sdo | -507 | 3 | 507 |" in text
    assert "| Count of up - dn | -507 | 3 | 507 |" in text
    assert "| 0.9902 | +0.293 |" in text
    assert "extracted core" in text and "Icarus" in text


def test_report_refuses_a_run_that_signoff_failed(generated, run_cli):
    folder = generated / "testmode_failed_runs"
    fake_runs(folder, {"minus": -507, "zero": 0, "plus": 507}, failed=["plus"])
    out = generated / "testmode_failed.md"
    result = run_cli("testmode", "report", "--build", folder, "--corners", "tt", "--out", out)
    assert result.returncode == 1
    assert "signoff sim failed" in result.stderr
    assert "No figures" in out.read_text()
