import numpy as np
import pytest

from olegd import model, records
from olegd.logicbench import BenchError

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.temp 27
"""


def test_mismatch_header_swaps_each_library_once():
    text = records.mismatch_header(HEADER)
    assert text.count("mos_tt_mismatch") == 2
    assert "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "hbt_typ\n" in text and "dio_tt\n" in text


def test_mismatch_header_rejects_a_missing_library():
    with pytest.raises(BenchError):
        records.mismatch_header(HEADER.replace("res_typ", "res_nokit"))


def test_pool_reads_each_instance_relative_to_the_mean():
    vectors = {}
    currents = [1.0e-6, 1.1e-6, 0.9e-6]
    for index, current in enumerate(currents):
        vectors[f"i(vunit{index}c)"] = np.array([current / 2])
        vectors[f"i(vunit{index}d)"] = np.array([-current / 2])
    assert np.allclose(records.pool(vectors, "unit", 3), np.array(currents) / 1.0e-6)
    # swapped sides give the same spread, mirrored around the mean
    swapped = {name.replace("c)", "x)").replace("d)", "c)").replace("x)", "d)"): value for name, value in vectors.items()}
    assert np.allclose(records.pool(swapped, "unit", 3), np.array(currents) / 1.0e-6)


def test_pool_rejects_a_missing_instance():
    vectors = {"i(vunit0c)": np.array([1e-6]), "i(vunit0d)": np.array([-1e-6])}
    with pytest.raises(BenchError):
        records.pool(vectors, "unit", 2)


def test_seeded_sets_the_one_seed():
    header = ".option seed=1 method=gear reltol=1e-4\n.temp 27\n"
    assert ".option seed=102 method=gear" in records.seeded(header, 102)
    with pytest.raises(BenchError):
        records.seeded(".temp 27\n", 5)
    with pytest.raises(BenchError):
        records.seeded(header + ".option seed=3\n", 5)


# unit sensitivities

CODES = np.arange(64)
SLOPES = {"vc1": 2.0, "vc2": -1.5, "drive": 0.8, "sum": -0.6}


def source_pair(vectors, name, conductance, current=0.0):
    """Output-side sources that read a conductance over the 2 STEP drive and a common-mode current."""
    vectors[f"i(v{name}c)"] = current + conductance * 2 * records.STEP
    vectors[f"i(v{name}d)"] = current - conductance * 2 * records.STEP


def sensitivity_run(base, sign=1.0, codes=64):
    """Every case of every kind: conductance base(code) moved by SLOPES per volt, and a common-mode
    current that rises 30 uA/V with the input side and falls 20 uA/V with the output side."""
    vectors = {}
    base = base[:codes]
    for kind in records.KINDS:
        source_pair(vectors, f"{kind}_base", base)
        for name, slope in SLOPES.items():
            for way, step in (("up", records.SHIFT), ("down", -records.SHIFT)):
                current = {"drive": 30e-6 * step, "sum": -20e-6 * step}.get(name, 0.0)
                source_pair(vectors, f"{kind}_{name}_{way}", base * (1 + sign * slope * step), current)
    return vectors


def test_sensitivities_recover_known_slopes_at_every_code():
    base = 5e-6 * (1 + 0.01 * CODES)
    found = records.sensitivities(sensitivity_run(base), sensitivity_run(-12 * base))
    for kind in records.KINDS:
        for name, slope in SLOPES.items():
            assert np.allclose(found[kind].forward[name], slope, rtol=1e-9)
            assert np.allclose(found[kind].load[name], slope, rtol=1e-9)
        assert np.allclose(found[kind].cm_drive, 30e-6) and np.allclose(found[kind].cm_sum, -20e-6)
    # a step the other way reads as the opposite slope
    flipped = records.sensitivities(sensitivity_run(base, sign=-1), sensitivity_run(base))
    assert np.allclose(flipped["unit"].forward["vc1"], -2.0)


def test_sensitivity_factor_adds_each_shift():
    base = np.full(64, 5e-6)
    unit = records.sensitivities(sensitivity_run(base), sensitivity_run(base))["unit"]
    factor = unit.factor("forward", {"vc1": 0.01, "vc2": 0.0, "drive": -0.005, "sum": 0.002})
    assert np.allclose(factor, 1 + 2.0 * 0.01 + 0.8 * -0.005 + -0.6 * 0.002)


def test_sensitivities_reject_a_missing_case_or_a_short_sweep():
    base = np.full(64, 5e-6)
    broken = sensitivity_run(base)
    del broken["i(vfirst_sum_downd)"]
    with pytest.raises(BenchError):
        records.sensitivities(broken, sensitivity_run(base))
    with pytest.raises(BenchError):
        records.sensitivities(sensitivity_run(base, codes=40), sensitivity_run(base, codes=40))
    zero = sensitivity_run(base)
    source_pair(zero, "input_base", np.zeros(64))
    with pytest.raises(BenchError):
        records.sensitivities(zero, sensitivity_run(base))


def test_sensitivity_include_saves_what_is_read():
    text = records.sensitivity_include()
    for kind in records.KINDS:
        for case in ["base"] + [f"{name}_{way}" for name in records.SHIFTS for way in ("up", "down")]:
            assert f".save i(v{kind}_{case}c) i(v{kind}_{case}d)" in text
    assert "Xinput_base input_basea input_baseb input_basec input_based input_baseg1 input_baseg2 0 rmos_in" in text
    assert "Vunit_vc2_downg2 unit_vc2_downg2 vc2 -0.005" in text


# common mode at the summing nodes

def even_sensitivity(drive=10e-6, held=-10e-6):
    flat = {name: np.zeros(64) for name in records.SHIFTS}
    return records.Sensitivity(flat, flat, np.full(64, drive), np.full(64, held))


def test_summing_nodes_follow_their_drivers():
    # op-amp output shifts from one mismatch sample of the filter (seed 1, tt, operating point):
    # the summing nodes sat at 0.91, -10.8 and -5.3 mV for I2 to I4, and at a quarter of v1 + v2 for
    # I1, whose input units come from the DAC
    outputs = [-14.6e-3, 5.5e-3, 16.4e-3, -27.1e-3]
    even = {kind: even_sensitivity() for kind in records.KINDS}
    shifts = records.summing_shifts(outputs, even)
    assert np.allclose([shift[0] for shift in shifts], [-2.275e-3, 0.9e-3, -10.8e-3, -5.35e-3])


def test_summing_node_weights_units_by_conductance_in_both_orders():
    uneven = {"input": even_sensitivity(), "first": even_sensitivity(30e-6, -30e-6), "unit": even_sensitivity()}
    first = records.summing_shifts([0.01, 0.0, 0.0, 0.0], uneven)[0]
    second = records.summing_shifts([0.0, 0.01, 0.0, 0.0], uneven)[0]
    assert np.allclose(first, 0.01 * 30 / 80) and np.allclose(second, first)
    heavier_input = {"input": even_sensitivity(30e-6, -30e-6), "first": even_sensitivity(), "unit": even_sensitivity()}
    assert np.allclose(records.summing_shifts([0.01, 0.0, 0.0, 0.0], heavier_input)[0], 0.01 * 10 / 80)


def test_summing_node_without_conductance_fails():
    dead = {kind: even_sensitivity(0.0, 0.0) for kind in records.KINDS}
    with pytest.raises(BenchError):
        records.summing_shifts([0.0] * 4, dead)


# vcgen pool

def vcgen_run(indices, codes=64, swap=False):
    vectors = {}
    for index in indices:
        vc = 0.3 * 1.009 ** np.arange(codes) * (1 + 0.01 * index)
        high, low = 2.4 + vc / 2, 2.4 - vc / 2
        vectors[f"vc1x{index}"], vectors[f"vc2x{index}"] = (low, high) if swap else (high, low)
        for line in range(4):
            vectors[f"i(vline{line}x{index})"] = np.full(codes, -10e-6 * (1 + 0.001 * line))
    return vectors


def test_vcgen_pool_reads_each_instance():
    vc1, vc2, lines = records.vcgen_pool(vcgen_run([10, 11]), [10, 11])
    assert vc1.shape == (2, 64)
    assert np.allclose(vc1[1] - vc2[1], 0.3 * 1.009 ** np.arange(64) * 1.11)
    assert np.allclose(lines[0], 10e-6 * np.array([1, 1.001, 1.002, 1.003]))


def test_vcgen_pool_rejects_missing_short_or_crossed_sweeps():
    with pytest.raises(BenchError):
        records.vcgen_pool(vcgen_run([0]), [0, 1])
    with pytest.raises(BenchError):
        records.vcgen_pool(vcgen_run([0], codes=63), [0])
    with pytest.raises(BenchError):
        records.vcgen_pool(vcgen_run([0], swap=True), [0])
    broken = vcgen_run([0])
    broken["vc1x0"] = broken["vc1x0"].copy()
    broken["vc1x0"][7] = np.nan
    with pytest.raises(BenchError):
        records.vcgen_pool(broken, [0])


def test_vcgen_include_numbers_from_the_batch_start():
    text = records.vcgen_include(20, 2)
    assert "Xvcgenx21 " in text and "Xvcgenx22" not in text and "Xvcgenx19" not in text
    assert ".save v(vc1x20) v(vc2x20)" in text and ".save i(vline3x21)" in text


# op-amp pool

def opamp_run(opamps, common_modes):
    frequency = np.logspace(3, np.log10(2e6), 67)
    operating, ac = {}, {"frequency": frequency.astype(complex)}
    for index, (opamp, cm) in enumerate(zip(opamps, common_modes)):
        gain = opamp.gain(frequency)
        ac[f"inpx{index}"], ac[f"innx{index}"] = np.full(67, 0.5 + 0j), np.full(67, -0.5 + 0j)
        ac[f"outpx{index}"], ac[f"outnx{index}"] = gain / 2, -gain / 2
        operating[f"outpx{index}"], operating[f"outnx{index}"] = np.array([cm + 0.004]), np.array([cm - 0.004])
        operating[f"inpx{index}"] = operating[f"innx{index}"] = np.array([1.2])
    return operating, ac


def test_opamp_pool_fits_each_instance_in_either_order():
    low, high = model.Opamp(10 ** (73 / 20), 80e6), model.Opamp(10 ** (76 / 20), 90e6)
    for order in ((low, high), (high, low)):
        gain, gbw, cm = records.opamp_pool(*opamp_run(order, (1.19, 1.21)), 2)
        assert np.allclose(gain, [opamp.dc_gain for opamp in order], rtol=1e-6)
        assert np.allclose(gbw, [opamp.gbw for opamp in order], rtol=1e-6)
        assert np.allclose(cm, [1.19, 1.21])


def test_opamp_pool_rejects_a_missing_instance_or_frequency():
    operating, ac = opamp_run([model.Opamp(1e4, 80e6)], [1.2])
    with pytest.raises(BenchError):
        records.opamp_pool(operating, ac, 2)
    del ac["frequency"]
    with pytest.raises(BenchError):
        records.opamp_pool(operating, ac, 1)


# draws

R = 100e3


def nominal_filter():
    band = np.array([1e3, 1e5, 1e6, 3e6])
    flat = np.ones(len(band), dtype=complex)
    unit = model.Unit(np.full(64, 1 / (2 * R)) * 1.009 ** np.arange(64), np.full(64, -1e-6), band, flat, flat)
    caps = [c * 7.5e-12 for c in (1.0598, 0.5116, 0.3181, 0.1104)]
    return model.Filter(unit, unit, unit, [model.Opamp(5e3, 85e6)] * 4, caps)


def spread_of(vc1=0.0, output_cm=0.0, gain=1.0):
    ones = np.ones(1)
    return records.Spread({"unit": ones, "input": ones}, {"unit": ones, "input": ones}, {(1e-5, 1e-5): np.ones(4)},
                          np.full((1, 64), vc1), np.zeros((1, 64)), np.ones((1, 4)), np.full(1, gain), np.ones(1),
                          np.full(1, output_cm), 0.5, 0.5, 0.001)


def picks():
    return records.Picks([0] * len(model.UNITS), [((1e-5, 1e-5), np.zeros(4, dtype=int))] * 4, 0, [0] * 4)


def test_compose_scales_every_unit_by_its_vc1_sensitivity():
    base = np.full(64, 5e-6)
    sensitivity = records.sensitivities(sensitivity_run(base), sensitivity_run(base))
    drawn = records.compose(nominal_filter(), spread_of(vc1=0.01), sensitivity, picks(), records.GROUPS)
    assert np.allclose(drawn.forward_scale, 1 + 2.0 * 0.01)
    # vcgen left out: nothing moves
    alone = records.compose(nominal_filter(), spread_of(vc1=0.01), sensitivity, picks(), ("opamps",))
    assert np.allclose(alone.forward_scale, 1)


def test_compose_moves_units_by_the_op_amp_common_mode():
    base = np.full(64, 5e-6)
    sensitivity = records.sensitivities(sensitivity_run(base), sensitivity_run(base))
    drawn = records.compose(nominal_filter(), spread_of(output_cm=0.01, gain=1.5), sensitivity, picks(),
                            ("opamps",))
    # input units: DAC side held, summing node at half the output shift (equal conductances both ways)
    node = 0.01 * 30e-6 * 2 / (20e-6 * 4)
    assert np.allclose(drawn.forward_scale[0], 1 - 0.6 * node)
    assert np.allclose(drawn.forward_scale[4], 1 + 0.8 * 0.01 - 0.6 * 0.01 * 30 / 20)
    assert drawn.opamps[2].dc_gain == pytest.approx(5e3 * 1.5)


def test_a_draw_with_no_spread_trims_as_the_nominal_model():
    nominal = nominal_filter()
    base = np.full(64, 5e-6)
    sensitivity = records.sensitivities(sensitivity_run(base), sensitivity_run(base))
    drawn = records.compose(nominal, spread_of(), sensitivity, picks(), records.GROUPS)
    assert drawn.delay(20) == pytest.approx(nominal.delay(20), rel=1e-12)


# code spread, the model's and the transistors'

def test_code_spread_in_both_orders():
    assert records.code_spread([30, 39]) == (30, 39, pytest.approx(6.364, abs=1e-3))
    assert records.code_spread([39, 30]) == (30, 39, pytest.approx(6.364, abs=1e-3))
    with pytest.raises(BenchError):
        records.code_spread([34])
    with pytest.raises(BenchError):
        records.code_spread([34, np.nan])


def linear_delay(code):
    # 0.05 us over the target at code 0, falling 0.01 us a code, so code 5 is exactly on target
    return model.TARGET + (0.05 - 0.01 * code) * 1e-6


def test_wanted_code_on_a_known_line():
    assert records.wanted_code(linear_delay, 5) == pytest.approx(5.0)
    # trimmed one code short: the delay is 0.01 us long, one whole step
    assert records.wanted_code(linear_delay, 4) == pytest.approx(5.0)
    assert records.wanted_code(linear_delay, 7) == pytest.approx(5.0)


def test_wanted_code_at_the_ends_of_the_string():
    # past the top end: the code asks for more than 63
    assert records.wanted_code(lambda code: model.TARGET + (0.04 - 0.0005 * code) * 1e-6, 63) == pytest.approx(80.0)
    assert records.wanted_code(linear_delay, 0) == pytest.approx(5.0)


def test_wanted_code_rejects_a_delay_that_rises_with_the_code():
    with pytest.raises(BenchError):
        records.wanted_code(lambda code: (0.70 + 0.01 * code) * 1e-6, 5)


def test_wanted_spread_in_both_orders():
    assert records.wanted_spread([53.5, 64.3]) == (53.5, 64.3, pytest.approx(7.637, abs=1e-3))
    assert records.wanted_spread([64.3, 53.5]) == (53.5, 64.3, pytest.approx(7.637, abs=1e-3))
    with pytest.raises(BenchError):
        records.wanted_spread([57.2])
    with pytest.raises(BenchError):
        records.wanted_spread([57.2, np.inf])


SIM = """ac tt: code=34, delay_us=0.74845
ac tt mismatch: gd100=7.002e-07..8.5714e-07(sigma 3.24e-08), code=28..52(sigma 7.6), delay_us=0.7468..0.7531(sigma 0.00172)
row delay_mismatch, met on the schematic: 0.7531 us
"""


def test_mismatch_figures_read_from_signoff():
    figures = records.mismatch_figures(SIM, "ac", "tt", ("code", "delay_us"))
    assert figures == {"code": ("28", "52", "7.6"), "delay_us": ("0.7468", "0.7531", "0.00172")}


@pytest.mark.parametrize("broken", [SIM.replace("ac tt mismatch", "ac slow mismatch"),
                                    SIM + SIM.splitlines()[1] + "\n",
                                    SIM.replace("code=28..52(sigma 7.6)", "code=28..52"),
                                    SIM.replace("code=28..52", "code=2x..52"),
                                    SIM.replace("code=28..52", "code=52..28"),
                                    SIM.replace("code=28..52(sigma 7.6), ", "")])
def test_mismatch_figures_missing_or_garbled_fail(broken):
    with pytest.raises(BenchError):
        records.mismatch_figures(broken, "ac", "tt", ("code", "delay_us"))


# mismatch budget and spare codes

def test_budget_shares_add_as_squares():
    assert records.TOTAL_SHARE == pytest.approx(1.5, abs=1e-12)
    assert set(records.DRAWN["rest"]) == {"units", "bias"}


def test_against_budget_judges_each_group_and_leaves_the_loop_unbuilt():
    rows = records.against_budget({"vcgen": 1.3, "opamps": 0.7, "rest": 0.5, "units": 0.2})
    assert rows == [("vcgen", 1.3, 1.0, False), ("opamps", 0.7, 1.0, True), ("loop", None, 0.3, None),
                    ("rest", 0.5, 0.4, False)]
    # the other way about: vcgen within, op-amps and rest over
    rows = records.against_budget({"vcgen": 0.7, "opamps": 1.3, "rest": 0.3})
    assert [row[3] for row in rows] == [True, False, None, True]


@pytest.mark.parametrize("sigmas", [{"vcgen": 0.5, "opamps": 0.5}, {"vcgen": 0.5, "opamps": np.nan, "rest": 0.1},
                                    {"vcgen": -0.5, "opamps": 0.5, "rest": 0.1}])
def test_against_budget_missing_or_garbled_sigma_fails(sigmas):
    with pytest.raises(BenchError):
        records.against_budget(sigmas)


def test_spare_codes_at_each_end():
    assert records.spare_codes(11, 1.5) == (pytest.approx(6.5), pytest.approx(47.5))
    assert records.spare_codes(57, 1.5) == (pytest.approx(52.5), pytest.approx(1.5))
    # short at the top end
    assert records.spare_codes(57, 2.5) == (pytest.approx(49.5), pytest.approx(-1.5))
    assert records.spare_codes(np.int64(0), 0.0) == (0.0, 63.0)


@pytest.mark.parametrize("nominal, sigma", [(64, 1.0), (-1, 1.0), (11.5, 1.0), ("11", 1.0), (True, 1.0), (None, 1.0),
                                            (11, np.nan), (11, -0.1)])
def test_spare_codes_reject_a_code_off_the_string_or_a_bad_sigma(nominal, sigma):
    with pytest.raises(BenchError):
        records.spare_codes(nominal, sigma)


def printed_yield(**changes):
    values = {"nominal_code": "57", "code_min": "41", "code_max": "63", "code_sigma": "6.10", "share_total": "1.5", "within_share_total": "0",
              "spare_below": "38.70", "spare_above": "-12.30", "share_vcgen": "1", "code_sigma_vcgen": "5.22",
              "within_share_vcgen": "0", "share_opamps": "1", "code_sigma_opamps": "0.90", "within_share_opamps": "1",
              "share_loop": "0.3", "share_rest": "0.4", "code_sigma_rest": "0.31", "within_share_rest": "1",
              "code_sigma_units": "0.25"}
    values.update(changes)
    return {name: value for name, value in values.items() if value is not None}


def test_yield_row_reads_the_printed_figures():
    row = records.yield_row(printed_yield())
    assert row["nominal_code"] == 57 and row["spare_above"] == -12.3 and row["spare_below"] == 38.7
    assert row["code_sigma_vcgen"] == 5.22 and row["within_share_vcgen"] == 0 and row["within_share_opamps"] == 1
    assert "code_sigma_loop" not in row and row["share_loop"] == 0.3


@pytest.mark.parametrize("changes", [{"code_sigma_rest": None}, {"spare_below": None}, {"code_sigma": "nan"},
                                     {"code_sigma_vcgen": "5.2x"}, {"nominal_code": "57.5"}, {"code_max": None}, {"code_min": "40.5"},
                                     {"within_share_rest": "2"}, {"within_share_total": "0.5"}, {"spare_above": ""}])
def test_yield_row_missing_or_garbled_fails(changes):
    with pytest.raises(BenchError):
        records.yield_row(printed_yield(**changes))


def corner_row(sigma, vcgen, opamps, rest, below, above):
    return {"code_sigma": sigma, "code_sigma_vcgen": vcgen, "code_sigma_opamps": opamps, "code_sigma_rest": rest,
            "spare_below": below, "spare_above": above}


def test_worst_corners_pick_greatest_sigma_and_least_spare_in_both_orders():
    slow = corner_row(6.1, 5.2, 0.8, 0.3, 38.7, -12.3)
    fast = corner_row(6.4, 4.9, 1.1, 0.2, -8.2, 32.8)
    for rows in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = records.worst_corners(rows)
        assert worst["code_sigma"] == ("fast", 6.4)
        assert worst["code_sigma_vcgen"] == ("slow", 5.2)
        assert worst["code_sigma_opamps"] == ("fast", 1.1)
        assert worst["code_sigma_rest"] == ("slow", 0.3)
        assert worst["spare_below"] == ("fast", -8.2)
        assert worst["spare_above"] == ("slow", -12.3)


def test_worst_corners_missing_or_garbled_fail():
    with pytest.raises(BenchError):
        records.worst_corners({})
    broken = corner_row(6.1, 5.2, 0.8, 0.3, 38.7, -12.3)
    del broken["code_sigma_rest"]
    with pytest.raises(BenchError):
        records.worst_corners({"slow": broken, "fast": corner_row(6.4, 4.9, 1.1, 0.2, -8.2, 32.8)})
    with pytest.raises(BenchError):
        records.worst_corners({"slow": corner_row(6.1, 5.2, np.nan, 0.3, 38.7, -12.3)})


# figures from a record's own log

LOG = """nominal_code = 57
code_sigma = 6.10
loop: not built, no code sigma
spare_above = -12.30
ngspice-45 done
"""


def test_printed_figures_keep_each_number_as_printed():
    assert records.printed_figures(LOG) == {"nominal_code": "57", "code_sigma": "6.10", "spare_above": "-12.30"}


@pytest.mark.parametrize("broken", ["", "loop: not built\n", LOG + "code_sigma = 6.20\n", LOG + "spare_below = 3.1x\n",
                                    LOG + "spare_below = nan\n", LOG + "spare_below = inf\n"])
def test_printed_figures_missing_repeated_or_garbled_fail(broken):
    with pytest.raises(BenchError):
        records.printed_figures(broken)


# the spread deck's load run

def test_load_steps_move_each_drive_from_input_to_output():
    steps = records.spread_load_steps().splitlines()
    assert len(steps) == 2 * 4 * (records.UNIT_POOL + records.INPUT_POOL)
    assert steps[:2] == [f"let level = @vunit0a[dc] + {-records.STEP}", "alter vunit0a dc = $&level"]
    assert steps[4:6] == [f"let level = @vunit0c[dc] + {records.STEP}", "alter vunit0c dc = $&level"]
    assert steps[-2:] == [f"let level = @vinput{records.INPUT_POOL - 1}d[dc] + {-records.STEP}",
                          f"alter vinput{records.INPUT_POOL - 1}d dc = $&level"]


def test_same_operating_point_holds_a_tiny_move_and_fails_a_collapse():
    first = {"v(vc1)": np.array([2.41937]), "v(vc2)": np.array([2.19004])}
    records.same_operating_point(first, {"v(vc1)": np.array([2.41943]), "v(vc2)": np.array([2.18996])})
    records.same_operating_point(first, {"v(vc1)": np.array([2.41937]), "v(vc2)": np.array([2.19084])})
    with pytest.raises(records.BenchError):
        records.same_operating_point(first, {"v(vc1)": np.array([2.41937]), "v(vc2)": np.array([2.19164])})
    collapsed = {"v(vc1)": np.array([1.68446]), "v(vc2)": np.array([1.67321])}
    for one, two in ((first, collapsed), (collapsed, first)):
        with pytest.raises(records.BenchError):
            records.same_operating_point(one, two)
    with pytest.raises(records.BenchError):
        records.same_operating_point(first, {"v(vc1)": np.array([2.41937])})
    with pytest.raises(records.BenchError):
        records.same_operating_point(first, {"v(vc1)": np.array([np.nan]), "v(vc2)": np.array([2.19004])})
