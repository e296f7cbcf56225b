import pytest

from ctdsm import crossings


@pytest.mark.parametrize("order", [(3, 13), (13, 3)])
def test_highest_code_takes_the_larger_in_either_order(order):
    codes = dict(zip(["slow_cold", "slow_cold_passives_low"], order))
    assert crossings.highest_code(codes) == 13


def test_a_failed_search_leaves_the_highest_code_unknown():
    with pytest.raises(ValueError, match="slow_cold_passives_low"):
        crossings.highest_code({"slow_cold": 6, "slow_cold_passives_low": None})
    with pytest.raises(ValueError, match="any crossing"):
        crossings.highest_code({})


def test_high_code_file_is_one_param_line(tmp_path):
    path = tmp_path / "loop_code.spice"
    crossings.write_high_code(path, {"slow_cold": 7, "fast_hot_passives_high": 2, "slow_cold_passives_low": 13},
                              "commit abc1234")
    params = [line for line in path.read_text().splitlines() if line.startswith(".param")]
    assert params == [".param code_crossing_high = 13"]
    assert "make crossings" in path.read_text()


def test_tables_give_each_bench_named_columns():
    rows = [("slow_cold", "trim", {"code": "7", "q": "15.7"}),
            ("slow_cold", "loop", {"ugb_mhz": "339.5", "pm_deg": "77.8"}),
            ("fast_hot_passives_high", "trim", {"code": "2", "q": "10.9"}),
            ("fast_hot_passives_high", "loop", "failed: exit 1")]
    text = crossings.tables(rows, "Crossing")
    assert "### trim" in text and "### loop" in text
    assert "| Crossing | code | q |" in text
    assert "| fast_hot_passives_high | 2 | 10.9 |" in text
    assert "| Crossing | ugb_mhz | pm_deg |" in text
    assert "- fast_hot_passives_high: failed: exit 1" in text
    assert not any(line.startswith("| fast_hot_passives_high") and "failed" in line for line in text)


def test_tables_keep_a_column_that_one_row_lacks():
    rows = [("tt", "dac", {"ron_vcm_ohm": "200"}), ("ss_cold", "dac", {"ron_vcm_ohm": "388", "power_uw": "24"})]
    text = crossings.tables(rows, "Corner")
    assert "| Corner | ron_vcm_ohm | power_uw |" in text
    assert "| tt | 200 |  |" in text
