"""Decks of the crossings"""

import pytest

from vernotch import crossings

DECK = """* run at ss_cold, 1.08 V, -40 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp -40
.param vdd=1.08
.param vddd=1.08
Vdda vdda 0 {vdd}
"""


def test_rewrite_sets_process_passives_temperature_and_supply():
    deck = crossings.rewrite(DECK, crossings.CROSSINGS["ff_hot_wcs"])
    print(deck)
    assert "cornerMOSlv.lib mos_ff" in deck and "cornerMOShv.lib mos_ff" in deck and "dio_ff" in deck
    assert "res_wcs" in deck and "cap_wcs" in deck
    assert ".temp 85" in deck and ".param vdd=1.32" in deck and ".param vddd=1.32" in deck
    deck = crossings.rewrite(DECK, crossings.CROSSINGS["ss_cold_bcs"])
    assert "res_bcs" in deck and "cap_bcs" in deck and "mos_ss" in deck and ".temp -40" in deck


def test_rewrite_refuses_a_deck_without_a_corner():
    with pytest.raises(crossings.CrossingError):
        crossings.rewrite(DECK.replace(".temp -40\n", ""), crossings.CROSSINGS["ff_hot_low"])


def test_figures_keep_every_printed_value_in_order():
    log = "Circuit: x\nron_ohm = 90.6\nron_ohm = 1.2e+02\nwarning = something\nsettle_error_ppm = 9.7\n"
    assert crossings.figures(log) == [("ron_ohm", 90.6), ("ron_ohm", 120.0), ("settle_error_ppm", 9.7)]


def test_nominal_decks_take_each_setting_and_refuse_samples(tmp_path):
    for name in ("ff_hot_osr32_0", "ff_hot_osr32_1"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.sp").write_text(DECK)
    assert [folder.name for folder in crossings.nominal_decks(tmp_path, "ff_hot")] == ["ff_hot_osr32_0", "ff_hot_osr32_1"]
    (tmp_path / "ff_hot_sample_1").mkdir()
    (tmp_path / "ff_hot_sample_1" / "run.sp").write_text(DECK)
    with pytest.raises(crossings.CrossingError):
        crossings.nominal_decks(tmp_path, "ff_hot")


def test_nominal_decks_refuse_a_missing_deck(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.nominal_decks(tmp_path, "ss_cold")
    (tmp_path / "ss_cold").mkdir()
    with pytest.raises(crossings.CrossingError):
        crossings.nominal_decks(tmp_path, "ss_cold")
