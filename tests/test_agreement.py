import numpy as np
import pytest

from ctdsm import agreement
from ctdsm.sinc import sinc2_decimate


def test_compare_is_the_rms_of_the_sinc2_difference():
    rng = np.random.default_rng(3)
    first = rng.choice([-1, 0, 1], size=512)
    second = first.copy()
    assert agreement.compare(first, second) == 0.0
    second[100:140] = -second[100:140]
    expected = 100 * np.sqrt(np.mean((sinc2_decimate(first) - sinc2_decimate(second)) ** 2))
    assert agreement.compare(first, second) == pytest.approx(expected, rel=1e-12)
    assert agreement.compare(second, first) == pytest.approx(expected, rel=1e-12)


def test_compare_of_a_constant_offset():
    # every code one unit apart: every sinc2/32 output differs by exactly 1, that is 100 % FS
    assert agreement.compare(np.ones(512), np.zeros(512)) == pytest.approx(100.0, rel=1e-12)


def test_compare_refuses_unequal_lengths():
    with pytest.raises(ValueError, match="against"):
        agreement.compare(np.zeros(512), np.zeros(511))


def test_transistor_deck_puts_the_corner_after_the_deck_defaults(tmp_path):
    body = tmp_path / "deck.sp"
    body.write_text("* title\n.include ../top/ctdsm.spice\n.param vdd=1.8 rc_corner=0\nr1 a 0 1\n.control\ntran 1n 2n\n.endc\n.end\n")
    deck = agreement.transistor_deck(tmp_path, "deck.sp", "/h.spice", "/n.spice", ["top/x.spice"]).splitlines()
    assert deck[0] == "* title"
    assert not any("../top/ctdsm.spice" in line for line in deck)
    assert deck.index(".include /h.spice") > deck.index(".param vdd=1.8 rc_corner=0")
    assert deck.index(f".include {tmp_path / 'top/x.spice'}") < deck.index(".control")


def test_transistor_deck_needs_a_control_section(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\nr1 a 0 1\n.end\n")
    with pytest.raises(ValueError, match="control"):
        agreement.transistor_deck(tmp_path, "deck.sp", "/h.spice", "/n.spice", [])
