import pytest

from conftest import CASES
from ctdsm.imbalance import capacitors, pair_figures, spice_number, worst

CASE = CASES / "imbalance_core.spice"
PAIRS = [("vg", "vgp", "vgn"), ("vo", "vop", "von"), ("vx", "xopen_vxp", "xopen_vxn")]


def core():
    return capacitors(CASE.read_text(), "core")


def test_spice_numbers():
    assert spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert spice_number("2.5f") == pytest.approx(2.5e-15)
    assert spice_number("3MEG") == pytest.approx(3e6)
    assert spice_number("4mF") == pytest.approx(4e-3)


def test_known_netlist():
    figures = pair_figures(core(), PAIRS)
    # vgp: 12 + 3 + 0.5 fF, vgn: 10 + 3 + 0.25 fF (the last on a continuation line)
    assert figures["vg"]["positive"] == pytest.approx(15.5e-15)
    assert figures["vg"]["negative"] == pytest.approx(13.25e-15)
    assert figures["vg"]["imbalance"] == pytest.approx(2.25e-15)
    assert figures["vg"]["coupling"] == pytest.approx(3e-15)
    assert figures["vo"]["imbalance"] == pytest.approx(3.5e-15)
    assert figures["vo"]["coupling"] == pytest.approx(0.4e-15)
    assert figures["vx"]["imbalance"] == 0.0
    assert worst(figures) == ("vo", pytest.approx(3.5e-15))


def test_other_cell_is_ignored():
    assert capacitors(CASE.read_text(), "leaf") == [("a", "vss", pytest.approx(50e-15))]


def test_unequal_halves_in_both_orders():
    # the larger half on the positive side (vg) and on the negative side (vo)
    forward = pair_figures(core(), PAIRS)
    swapped = pair_figures(core(), [(name, negative, positive) for name, positive, negative in PAIRS])
    for name in ("vg", "vo"):
        assert swapped[name]["imbalance"] == pytest.approx(forward[name]["imbalance"])
    assert worst(swapped) == ("vo", pytest.approx(3.5e-15))
    assert worst(pair_figures(core(), PAIRS[::-1])) == ("vo", pytest.approx(3.5e-15))
    assert worst(pair_figures(core(), PAIRS[:1])) == ("vg", pytest.approx(2.25e-15))


def test_command_prints_figures(run_cli):
    result = run_cli("imbalance", CASE, "--cell", "core", *[word for pair in PAIRS for word in ("--pair", *pair)])
    assert result.returncode == 0, result.stderr
    assert result.figures["vg_p_fF"] == pytest.approx(15.5)
    assert result.figures["vo_imbalance_fF"] == pytest.approx(3.5)
    assert result.figures["imbalance_fF"] == pytest.approx(3.5)


def test_missing_file_fails(run_cli, generated):
    result = run_cli("imbalance", generated / "absent.spice", "--cell", "core", "--pair", "vg", "vgp", "vgn")
    assert result.returncode != 0
    assert "imbalance_fF" not in result.figures


def test_garbled_netlist_fails(generated):
    garbled = CASE.read_text().replace("Cw1 vgn vss 1.0e-14", "Cw1 vgn vss 1.0e-1x4")
    with pytest.raises(ValueError, match="not a number"):
        capacitors(garbled, "core")
    with pytest.raises(ValueError, match="two nets"):
        capacitors(CASE.read_text().replace("Cw5 vop vss 20f", "Cw5 vop"), "core")


def test_missing_cell_or_net_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        capacitors(CASE.read_text(), "ctdsm_core")
    with pytest.raises(ValueError, match="vgq"):
        pair_figures(core(), [("vg", "vgp", "vgq")])
    with pytest.raises(ValueError):
        capacitors("", "core")
