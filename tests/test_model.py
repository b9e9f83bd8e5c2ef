import numpy as np
import pytest

from olegd import model, rawfile
from olegd.logicbench import BenchError
from rawfiles import write_raw

R = 100e3
# the normalised ladder's C1, L2, C3, L4 at R = 100 kOhm and 0.75 us
BESSEL_PF = tuple(value * 7.5 for value in (1.0598, 0.5116, 0.3181, 0.1104))
BAND = np.array([1e3, 1e5, 1e6, 3e6])


def ideal_unit(g22=0.0):
    flat = np.ones(len(BAND), dtype=complex)
    return model.Unit(np.full(64, 1 / (2 * R)), np.full(64, g22), BAND, flat, flat)


def ideal_filter(dc_gain=1e9, gbw=1e15, g22=0.0):
    unit = ideal_unit(g22)
    return model.Filter(unit, unit, unit, [model.Opamp(dc_gain, gbw)] * 4, [c * 1e-12 for c in BESSEL_PF])


# ideal ladder

def test_ideal_ladder_delay_and_gain():
    ideal = ideal_filter()
    assert ideal.delay(0, 100e3) == pytest.approx(750.0e-9, abs=0.5e-9)
    assert ideal.delay(0, 400e3) == pytest.approx(743.7e-9, abs=0.5e-9)
    assert abs(ideal.response(0, 1e3)[0]) == pytest.approx(1.0, abs=1e-4)
    assert 20 * np.log10(abs(ideal.response(0, 450e3)[0])) == pytest.approx(-3.03, abs=0.05)


def test_output_conductance_and_finite_gbw_add_delay():
    # F/Req through 1/A acts as capacitance at each summing node, so the delay grows
    loaded = ideal_filter(dc_gain=1e4, gbw=80e6, g22=-10 / (2 * R))
    assert loaded.delay(0) > ideal_filter().delay(0) * 1.05


# group delay

def test_group_delay_of_first_order_lowpass():
    tau = 1e-6
    first_order = lambda f: 1 / (1 + 2j * np.pi * f * tau)  # noqa: E731
    w = 2 * np.pi * 100e3
    assert model.group_delay(first_order, 100e3) == pytest.approx(tau / (1 + (w * tau) ** 2), rel=1e-4)


def test_group_delay_sign_of_a_pure_delay():
    delay = 0.75e-6
    late = lambda f: np.exp(-2j * np.pi * f * delay)  # noqa: E731
    early = lambda f: np.exp(2j * np.pi * f * delay)  # noqa: E731
    assert model.group_delay(late, 100e3) == pytest.approx(delay, rel=1e-6)
    assert model.group_delay(early, 100e3) == pytest.approx(-delay, rel=1e-6)


# trim procedure

def falling(start=0.9e-6, step=0.006e-6):
    return start - step * np.arange(64)


def test_trim_lands_on_the_nearer_code():
    delays = falling()
    code = model.trim(delays)
    assert abs(delays[code] - model.TARGET) <= 0.003e-6
    assert abs(delays[code] - model.TARGET) <= abs(delays[code + 1] - model.TARGET)
    assert abs(delays[code] - model.TARGET) <= abs(delays[code - 1] - model.TARGET)


def test_trim_picks_the_nearer_neighbour_in_both_orders():
    delays = falling()
    target = model.TARGET
    delays[20], delays[21] = target + 0.002e-6, target - 0.001e-6
    delays[:20] = np.linspace(0.9e-6, 0.76e-6, 20)
    delays[22:] = np.linspace(0.745e-6, 0.6e-6, 42)
    assert model.trim(delays) == 21
    delays[20], delays[21] = target + 0.001e-6, target - 0.002e-6
    assert model.trim(delays) == 20


def test_trim_rails_at_the_ends():
    assert model.trim(falling(start=0.95e-6, step=0.001e-6)) == 63
    assert model.trim(falling(start=0.74e-6, step=0.001e-6)) == 0


def test_trim_rejects_short_or_broken_curves():
    with pytest.raises(model.ModelError):
        model.trim(falling()[:63])
    broken = falling()
    broken[5] = np.nan
    with pytest.raises(model.ModelError):
        model.trim(broken)


# op-amp fit

def test_opamp_fit_recovers_gain_and_bandwidth():
    f = np.logspace(3, 6.3, 67)
    truth = model.Opamp(10 ** (78 / 20), 85e6)
    fitted = model.fit_opamp(f, truth.gain(f))
    assert fitted.dc_gain == pytest.approx(truth.dc_gain, rel=1e-6)
    assert fitted.gbw == pytest.approx(85e6, rel=1e-6)


def test_opamp_fit_separates_a_high_gain_from_the_second_pole():
    # 88 dB with a second pole at 60 MHz: at 1 MHz the pole's real term is about six times 1/A0
    f = np.logspace(3, 6.3, 67)
    gbw, pole = 85e6, 60e6
    truth = model.Opamp(10 ** (88 / 20), gbw, 1 / (gbw * pole))
    fitted = model.fit_opamp(f, truth.gain(f))
    assert fitted.dc_gain == pytest.approx(truth.dc_gain, rel=1e-6)
    assert fitted.gbw == pytest.approx(gbw, rel=1e-6)
    assert fitted.second_order == pytest.approx(1 / (gbw * pole), rel=1e-6)


def test_opamp_fit_rejects_an_inverted_or_empty_gain():
    f = np.logspace(3, 6.3, 67)
    with pytest.raises(model.ModelError):
        model.fit_opamp(f, -model.Opamp(1e4, 85e6).gain(f))
    with pytest.raises(model.ModelError):
        model.fit_opamp(f[:5], model.Opamp(1e4, 85e6).gain(f[:5]))


# noise

def test_noise_of_the_input_units_at_low_frequency():
    # At DC a current into I1's summing node reaches the output through R
    ideal = ideal_filter()
    f = np.array([1e3])
    density = 1e-12
    out = ideal.output_noise_density(0, f, np.zeros(1), np.full(1, density), np.zeros(1))
    assert out[0] == pytest.approx(np.sqrt(2) * density * R, rel=1e-3)


def test_rms_of_a_flat_density():
    f = np.linspace(1e3, 1e6, 1000)
    assert model.rms_noise(f, np.full(f.size, 1e-7)) == pytest.approx(1e-7 * np.sqrt(999e3), rel=1e-6)
    with pytest.raises(model.ModelError):
        model.rms_noise(f[:1], np.ones(1))


# netlist and deck output

FILTER = """Xi1 s1p s1n v1p v1n vcm ibn1 vc1 vc2 pwr_on pwr_on_b vdd vss integ_lossy cap_side=49.31u
Xi3 v2p v2n outp outn v3p v3n vcm ibn3 vc1 vc2 pwr_on pwr_on_b vdd vss integ_lossless cap_side=26.21u
Xi4 s4p s4n outp outn vcm ibn4 vc1 vc2 pwr_on pwr_on_b vdd vss integ_lossy cap_side=12.99u
"""
DRAWN = """.subckt integ2 pp pn mp mn oap oan outp outn vcm ibn vc1 vc2 pwr_on pwr_on_b vdd vss
X77 vgp outn cap_cmim l=34.2u w=34.2u
X83 vgn outp cap_cmim l=34.2u w=34.2u
X136 vgp outn cap_cmim l=34.2u w=34.2u
X137 vgn outp cap_cmim l=34.2u w=34.2u
Cw161 outp vgn 1.8e-14
Cw158 outn vgp 1.4e-14
Cw231 vgn vgp 1.2e-14
.ends
"""


def test_cap_sizes_as_netlisted():
    sizes = model.cap_sizes(FILTER, DRAWN)
    assert sizes[0] == [(49.31e-6, 49.31e-6)] * 2
    assert sizes[3] == [(12.99e-6, 12.99e-6)] * 2
    assert np.allclose(sizes[1][:2], [(34.2e-6, 34.2e-6)] * 2, rtol=1e-9, atol=0)
    assert sizes[1][2] == pytest.approx(1.6e-14)


def test_cap_sizes_reject_missing_or_unequal_sides():
    with pytest.raises(model.ModelError):
        model.cap_sizes(FILTER.replace("cap_side=26.21u", ""), DRAWN)
    with pytest.raises(model.ModelError):
        model.cap_sizes(FILTER, DRAWN.replace("X137 vgn outp cap_cmim l=34.2u w=34.2u\n", ""))
    with pytest.raises(model.ModelError):
        model.cap_sizes(FILTER, DRAWN.replace("integ2", "integ3"))


def test_printed_figures_once_each():
    assert model.printed("code = 34\ndelay = 7.48448E-07\n", ("code", "delay")) == {"code": 34, "delay": 7.48448e-07}
    with pytest.raises(model.ModelError):
        model.printed("code = 34\n", ("delay",))
    with pytest.raises(model.ModelError):
        model.printed("delay = 1e-6\ndelay = 2e-6\n", ("delay",))


def write_units(folder, codes=64, g22_sign=-1.0):
    code = np.arange(codes, dtype=float)
    dc = {name: (1 + 0.01 * code) / (2 * R) for name in ("g21", "g21_in", "g21_first")}
    dc.update({name: g22_sign * 10 / (2 * R) * np.ones(codes) for name in ("g22", "g22_in", "g22_first")})
    write_raw(str(folder / "unit_dc.raw"), code, dc, plotname="Transient Analysis")
    flat = np.full(len(BAND), 1 / (2 * R), dtype=complex)
    write_raw(str(folder / "unit_ac.raw"), BAND, {"y21": flat, "y21_in": flat, "y22": -flat, "y22_in": -flat})


def test_units_load_from_rawfiles(tmp_path):
    write_units(tmp_path)
    (input_unit, first_unit, unit), _ = model.load_units(str(tmp_path))
    assert unit.req(0) == pytest.approx(R)
    assert unit.req(10) == pytest.approx(R / 1.1)
    assert unit.output_factor(5) == pytest.approx(10 / 1.05)


def test_units_reject_short_sweeps_and_wrong_signs(tmp_path):
    write_units(tmp_path, codes=63)
    with pytest.raises(model.ModelError):
        model.load_units(str(tmp_path))
    write_units(tmp_path, g22_sign=1.0)
    with pytest.raises(model.ModelError):
        model.load_units(str(tmp_path))


def test_units_reject_a_truncated_rawfile(tmp_path):
    write_units(tmp_path)
    path = tmp_path / "unit_dc.raw"
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(rawfile.RawfileError):
        model.load_units(str(tmp_path))


def test_trim_by_function_matches_trim_by_table():
    delays = falling()
    looked = []
    code = model.trim(lambda c: looked.append(c) or delays[c])
    assert code == model.trim(delays)
    assert len(set(looked)) <= 9


def test_unit_scale_per_code_acts_at_its_own_code():
    flat = ideal_filter()
    per_code = np.ones((len(model.UNITS), 64))
    per_code[:, 5] = 1.1
    scaled = model.Filter(flat.input_unit, flat.first_unit, flat.unit, flat.opamps, flat.caps, per_code, per_code)
    # every conductance 10% up at code 5 alone shortens its delay by 1/1.1
    assert scaled.delay(5) == pytest.approx(flat.delay(5) / 1.1, rel=1e-6)
    assert scaled.delay(4) == pytest.approx(flat.delay(4), rel=1e-12)
    one_each = model.Filter(flat.input_unit, flat.first_unit, flat.unit, flat.opamps, flat.caps,
                            np.full(len(model.UNITS), 1.1), np.full(len(model.UNITS), 1.1))
    assert one_each.delay(5) == pytest.approx(scaled.delay(5), rel=1e-12)


def test_unit_scale_of_the_wrong_shape_fails():
    flat = ideal_filter()
    for wrong in (np.ones(len(model.UNITS) - 1), np.ones((len(model.UNITS), 63)), np.full(len(model.UNITS), np.nan)):
        with pytest.raises(model.ModelError):
            model.Filter(flat.input_unit, flat.first_unit, flat.unit, flat.opamps, flat.caps, wrong)


def test_transistor_delay_comes_from_the_search_record_where_it_tried_the_code():
    called = []
    own, delay = model.transistor_figures(33, lambda: (34, {33: 0.752843, 34: 0.746365}), called.append)
    assert own == 34
    assert delay == pytest.approx(0.752843e-6)
    assert called == []


def test_transistor_delay_is_simulated_at_a_code_the_search_did_not_try():
    own, delay = model.transistor_figures(31, lambda: (33, {32: 0.759386, 33: 0.752843}), lambda at: at * 1e-8)
    assert own == 33
    assert delay == pytest.approx(0.31e-6)


def test_filter_without_a_trim_is_still_judged_at_the_model_code(capsys):
    def search():
        raise BenchError("search: ngspice failed, see search.log")

    own, delay = model.transistor_figures(33, search, lambda at: -0.15e-6)
    assert own is None
    assert delay == pytest.approx(-0.15e-6)
    assert "no trim code" in capsys.readouterr().err


def test_failed_delay_simulation_still_fails():
    def delay_at(at):
        raise BenchError("model_delay: ngspice failed")

    with pytest.raises(BenchError):
        model.transistor_figures(33, lambda: (33, {32: 0.759386}), delay_at)
