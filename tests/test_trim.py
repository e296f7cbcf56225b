import numpy as np
import pytest

from ctdsm import resonance, trim

TABLE = """* bank codes
.param code_typical = 6
.param code_high = 2
.param code_low = 12

.param code = {rc_corner > 0.5 ? code_high : (rc_corner < -0.5 ? code_low : code_typical)}
"""


def resonances(f0_of_code):
    return {code: {"f0": f0_of_code(code), "q": 15.0} for code in trim.CODES}


def test_nearest_code_on_a_known_bank():
    # f0 falls as 1/(14 + code), with 0.577 MHz placed at code 6
    results = resonances(lambda code: 0.577e6 * 20 / (14 + code))
    assert trim.nearest_code(results, 0.577e6) == 6


@pytest.mark.parametrize("order", [(5, 7), (7, 5)])
def test_nearest_of_two_unequal_neighbours(order):
    # the target sits 1 kHz from one code and 3 kHz from the other, in either order
    near, far = order
    f0 = {code: 2e6 - 1e5 * code for code in trim.CODES}
    f0[near] = 0.577e6 + 1e3
    f0[far] = 0.577e6 - 3e3
    results = {code: {"f0": f0[code], "q": 10.0} for code in trim.CODES}
    assert trim.nearest_code(results, 0.577e6) == near


@pytest.mark.parametrize("edge", [0, 15])
def test_search_refuses_the_ends_of_the_range(edge):
    results = resonances(lambda code: 0.577e6 * (1 + abs(code - edge)))
    with pytest.raises(ValueError, match="end of the bank range"):
        trim.nearest_code(results, 0.577e6)


def test_missing_code_fails():
    results = resonances(lambda code: 0.577e6 * 20 / (14 + code))
    del results[9]
    with pytest.raises(ValueError, match="no resonance"):
        trim.nearest_code(results, 0.577e6)


def test_table_reads_each_corner(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(TABLE)
    assert trim.read_table(path) == {"typical": 6, "high": 2, "low": 12}


@pytest.mark.parametrize(
    "line, message",
    [
        (".param code_high = two", "not a code"),
        (".param code_high = 16", "not a code"),
        (".param code_high 2", "unreadable"),
    ],
)
def test_garbled_table_fails(tmp_path, line, message):
    path = tmp_path / "codes.spice"
    path.write_text(TABLE.replace(".param code_high = 2", line))
    with pytest.raises(ValueError, match=message):
        trim.read_table(path)


def test_table_without_a_corner_fails(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(TABLE.replace(".param code_low = 12\n", ""))
    with pytest.raises(ValueError, match="no code_low"):
        trim.read_table(path)


def test_write_keeps_the_rest_of_the_table(tmp_path):
    path = tmp_path / "codes.spice"
    path.write_text(TABLE)
    trim.write_table(path, {"typical": 7, "high": 3, "low": 11})
    assert trim.read_table(path) == {"typical": 7, "high": 3, "low": 11}
    assert path.read_text() == TABLE.replace("= 6", "= 7").replace("= 2", "= 3").replace("= 12", "= 11")


def test_found_code_takes_the_single_code_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code = 4\nf0_mhz = 0.58\ntable_error_codes = 1\n")
    assert trim.found_code(log) == 4
    log.write_text("f0_mhz = 0.58\n")
    with pytest.raises(ValueError, match="0 'code =' lines"):
        trim.found_code(log)
    with pytest.raises(ValueError, match="cannot read"):
        trim.found_code(tmp_path / "missing.log")


def test_unstable_fit_gives_negative_q_only_when_asked():
    frequency = np.geomspace(0.1e6, 3e6, 400)
    s = 2j * np.pi * frequency
    w0, q = 2 * np.pi * 0.58e6, -40.0
    response = (1 + s / (2 * np.pi * 5e6)) / (1 + s / (q * w0) + (s / w0) ** 2)
    result = resonance.fit_resonance(frequency, response, unstable=True)
    assert result["f0"] == pytest.approx(0.58e6, rel=1e-3)
    assert result["q"] == pytest.approx(-40.0, rel=1e-2)
    with pytest.raises(ValueError, match="stable"):
        resonance.fit_resonance(frequency, response)
