import pytest

from olegd import drift
from olegd.logicbench import BenchError

HEADER = """* run at slow, 3.0 V, -20 C
.lib /kit/cornerMOShv.lib mos_ss
.temp -20
.param vdd=3.0
.param vddd=1.08
"""


def test_header_takes_the_trim_temperature_and_supply():
    text = drift.retarget(HEADER, 27, 3.3)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text
    assert ".temp -20" not in text and ".param vdd=3.0" not in text
    assert ".param vddd=1.08" in text and "mos_ss" in text


@pytest.mark.parametrize("broken", [HEADER.replace(".temp -20\n", ""), HEADER.replace(".param vdd=3.0\n", ""),
                                    HEADER + ".temp 85\n"])
def test_header_without_one_temperature_or_supply_fails(broken):
    with pytest.raises(BenchError):
        drift.retarget(broken, 27, 3.3)


def test_known_departures():
    pct, worst = drift.departures(0.75, {"cold": 0.735, "hot": 0.765})
    assert pct["cold"] == pytest.approx(-2.0)
    assert pct["hot"] == pytest.approx(2.0)
    assert worst == pytest.approx(2.0)


@pytest.mark.parametrize("delays", [{"cold": 0.72, "hot": 0.76}, {"cold": 0.76, "hot": 0.72}])
def test_worst_departure_is_the_largest_of_either_sign_in_either_order(delays):
    _, worst = drift.departures(0.75, delays)
    assert worst == pytest.approx(4.0)


@pytest.mark.parametrize("reference, delays", [(0.0, {"cold": 0.75}), (0.75, {"cold": -0.1}),
                                               (0.75, {"cold": float("nan")}), (0.75, {})])
def test_bad_delays_fail(reference, delays):
    with pytest.raises(BenchError):
        drift.departures(reference, delays)


@pytest.mark.parametrize("log", ["", "delay_us = 0.75\ndelay_us = 0.76\n", "delay_us = nan-ish\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(BenchError):
        drift.one_number(log, "delay_us")


def test_one_figure_is_read():
    assert drift.one_number("x\ndelay_us = 0.7512\n", "delay_us") == pytest.approx(0.7512)


def test_known_held_range():
    low, high = drift.held_range(0.7512, {"cold_low": 0.7470, "hot_low": 0.7640, "hot_high": 0.7590})
    assert low == pytest.approx(0.7470)
    assert high == pytest.approx(0.7640)


@pytest.mark.parametrize("delays", [{"cold_low": 0.745, "hot_low": 0.762}, {"hot_low": 0.762, "cold_low": 0.745}])
def test_held_range_in_either_order(delays):
    assert drift.held_range(0.75, delays) == (pytest.approx(0.745), pytest.approx(0.762))


def test_held_range_counts_the_trim_point():
    assert drift.held_range(0.7440, {"cold_low": 0.7450, "hot_low": 0.7460}) == (0.7440, 0.7460)
    assert drift.held_range(0.7600, {"cold_low": 0.7450, "hot_low": 0.7460}) == (0.7450, 0.7600)


@pytest.mark.parametrize("reference, delays", [(0.75, {}), (0.75, {"hot_low": float("nan")}),
                                               (float("nan"), {"hot_low": 0.75}), (0.75, {"hot_low": 0.0})])
def test_held_range_of_bad_delays_fails(reference, delays):
    with pytest.raises(BenchError):
        drift.held_range(reference, delays)


PASSIVES = """* slow
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.temp -20
.param vdd=3.0
"""


def test_crossing_moves_resistors_and_capacitors_to_the_other_end_only():
    text = drift.cross_passives(PASSIVES)
    assert "cornerRES.lib res_bcs\n" in text and "cornerCAP.lib cap_bcs\n" in text
    assert "res_wcs" not in text and "cap_wcs" not in text
    assert "mos_ss" in text and "hbt_wcs" in text and ".temp -20" in text


def test_crossing_from_low_passives_and_back():
    low = PASSIVES.replace("res_wcs", "res_bcs").replace("cap_wcs", "cap_bcs")
    text = drift.cross_passives(low)
    assert "res_wcs" in text and "cap_wcs" in text and "res_bcs" not in text and "cap_bcs" not in text
    assert drift.cross_passives(text) == low


def test_crossing_keeps_a_mismatch_sample_drawn():
    sample = PASSIVES.replace("res_wcs", "res_wcs_mismatch").replace("cap_wcs", "cap_wcs_mismatch")
    text = drift.cross_passives(sample)
    assert "cornerRES.lib res_bcs_mismatch\n" in text and "cornerCAP.lib cap_bcs_mismatch\n" in text
    assert "res_wcs" not in text and "cap_wcs" not in text


@pytest.mark.parametrize("broken", [PASSIVES.replace(".lib /kit/cornerRES.lib res_wcs\n", ""),
                                    PASSIVES.replace("res_wcs", "res_wcs_extra"),
                                    PASSIVES.replace(".lib /kit/cornerCAP.lib cap_wcs\n", ""),
                                    PASSIVES.replace("res_wcs", "res_typ"),
                                    PASSIVES + ".lib /kit/cornerCAP.lib cap_bcs\n"])
def test_crossing_without_one_end_for_each_passive_fails(broken):
    with pytest.raises(BenchError):
        drift.cross_passives(broken)


@pytest.mark.parametrize("argv", [["drift", "crosed"], ["drift", "crossed", "extra"]])
def test_unknown_form_is_refused(argv):
    assert drift.main(argv) == 2
