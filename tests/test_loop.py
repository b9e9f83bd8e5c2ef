import numpy as np
import pytest

from olegd import loop
from rawfiles import write_raw

FREQ = np.logspace(3, 9.3, 400)


def runs(forward, output_impedance, load_admittance):
    """Driver vL = -H vR - Zo iL into a load iR = YL vR, probed in voltage and in current."""
    h, zo, yl = forward, output_impedance, load_admittance
    v_right = -1.0 / (1.0 + h + zo * yl)
    voltage_run = (v_right + 1.0, yl * v_right)
    # current run: vR = vL, iR = iL + 1 = YL vR, vL = -H vR - Zo iL
    v_right = zo / (yl * zo + 1.0 + h)
    current_run = (v_right, yl * v_right - 1.0)
    return voltage_run, current_run


def two_pole(freq, dc, first_hz, second_hz):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))


def exact_margin(gain):
    k = np.argmin(np.abs(np.abs(gain) - 1))
    return 180 + np.degrees(np.unwrap(np.angle(gain)))[k]


def test_recovers_the_loop_gain_behind_an_output_impedance():
    h = two_pole(FREQ, 3000, 10e3, 40e6)
    zo, yl = 200.0, 1 / 5e3 + 2j * np.pi * FREQ * 2e-12
    voltage_run, current_run = runs(h, zo, yl)
    assert loop.loop_gain(voltage_run, current_run) == pytest.approx(h / (1 + zo * yl), rel=1e-9)


def test_known_margin():
    h = two_pole(FREQ, 3000, 10e3, 40e6)
    margin = loop.phase_margin(FREQ, h)
    # crossing near 30 MHz: 180 - 90 - atan(f/40 MHz) at the unity crossing
    assert margin == pytest.approx(exact_margin(h), abs=0.3)
    assert 45 < margin < 60


def test_positive_feedback_and_no_crossing_fail():
    h = two_pole(FREQ, 3000, 10e3, 40e6)
    with pytest.raises(loop.LoopError, match="positive"):
        loop.phase_margin(FREQ, -h)
    with pytest.raises(loop.LoopError, match="never"):
        loop.phase_margin(FREQ, two_pole(FREQ, 1e9, 1e9, 1e12))


def write_probe(folder, name, gain_h, single=False):
    voltage_run, current_run = runs(gain_h, 100.0, 1 / 1e5)
    for tag, (v_left, i_left) in (("v", voltage_run), ("i", current_run)):
        if single:
            vectors = {"vl": v_left, "il": i_left}
        elif name.startswith("dm"):
            vectors = {"vlp": v_left, "vln": -v_left, "ilp": i_left, "iln": -i_left}
        else:
            vectors = {"vlp": v_left, "vln": v_left, "ilp": i_left, "iln": i_left}
        write_raw(folder / f"loop_{name}_{tag}.raw", FREQ, vectors)


@pytest.mark.parametrize("worst_stage", [1, 4])
def test_least_margin_is_picked_in_either_order(tmp_path, worst_stage):
    for stage in loop.STAGES:
        second = 8e6 if stage == worst_stage else 80e6
        write_probe(tmp_path, f"dm{stage}", two_pole(FREQ, 3000, 10e3, second))
        write_probe(tmp_path, f"cm{stage}", two_pole(FREQ, 300, 100e3, 200e6 if stage != 5 - worst_stage else 20e6))
    write_probe(tmp_path, "vcm", two_pole(FREQ, 1000, 1e3, 50e6), single=True)
    write_probe(tmp_path, "cgm", core_loop(0.6), single=True)
    write_kicks(tmp_path, {stage: 20e-9 for stage in loop.STAGES})
    values = loop.figures(tmp_path)
    assert values["dm_pm_deg"] == pytest.approx(values[f"dm_pm_i{worst_stage}_deg"])
    assert values["dm_pm_deg"] < min(values[f"dm_pm_i{s}_deg"] for s in loop.STAGES if s != worst_stage) - 10
    assert values["cm_pm_deg"] == pytest.approx(values[f"cm_pm_i{5 - worst_stage}_deg"])
    assert values["loop_gain_i1_db"] == pytest.approx(20 * np.log10(abs(two_pole(np.array([1e5]), 3000, 10e3, 80e6 if worst_stage != 1 else 8e6)[0])), abs=0.05)


def core_loop(dc):
    """vcgen's core: positive feedback, |T| = dc at low frequency, falling above 2 MHz."""
    return -dc / (1 + 2j * np.pi * FREQ / (2 * np.pi * 2e6))


@pytest.mark.parametrize("dc", [0.5, 0.8])
def test_core_loop_gain_known_answer(dc):
    assert loop.positive_loop_gain_db(core_loop(dc)) == pytest.approx(20 * np.log10(dc), abs=0.01)


@pytest.mark.parametrize("peak_at", [10, 300])
def test_core_loop_gain_takes_the_peak_wherever_it_sits(peak_at):
    gain = core_loop(0.3)
    gain[peak_at] = -0.9
    assert loop.positive_loop_gain_db(gain) == pytest.approx(20 * np.log10(0.9), abs=0.01)


def test_core_loop_of_the_wrong_sign_or_empty_fails():
    with pytest.raises(loop.LoopError, match="negative feedback"):
        loop.positive_loop_gain_db(-core_loop(0.6))
    with pytest.raises(loop.LoopError, match="finite"):
        loop.positive_loop_gain_db(np.array([np.nan, -0.5]))
    with pytest.raises(loop.LoopError, match="finite"):
        loop.positive_loop_gain_db(np.array([]))


def test_missing_probe_file_fails(tmp_path):
    write_probe(tmp_path, "dm1", two_pole(FREQ, 3000, 10e3, 40e6))
    assert loop.main(["loop", "sweeps", str(tmp_path)]) == 1


def test_open_loop_rhp_pole_is_read_at_the_crossing():
    s = 2j * np.pi * FREQ
    # -K (1 + s/z) / ((1 - s/p) (1 + s/p2)): starts at -180 deg, crosses near 5 MHz at -90 deg
    gain = -1000 * (1 + s / (2 * np.pi * 2e3)) / ((1 - s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 1e4)))
    with pytest.raises(loop.LoopError, match="positive"):
        loop.phase_margin(FREQ, gain)
    assert loop.phase_margin(FREQ, gain, open_loop_rhp=True) == pytest.approx(90, abs=1)


TIME = np.linspace(0, 9e-6, 9001)


def kick_response(time, start, decay, ring_hz=0.0):
    """Common mode of a stage kicked for 0.5 us: a first-order (or ringing) rise and fall."""
    def step(t):
        t = np.clip(t, 0, None)
        shape = 1 - np.exp(-t / decay) * np.cos(2 * np.pi * ring_hz * t)
        return np.where(t > 0, shape, 0.0)
    return 1.2 + 0.01 * (step(time - start) - step(time - start - 0.5e-6))


def write_op(folder, offsets_mv):
    vectors = {"v(vcm)": np.array([1.2])}
    for stage in loop.STAGES:
        common = 1.2 + offsets_mv.get(stage, 1.0) * 1e-3
        vectors[f"v(xdut.xfilter.xi{stage}.oap)"] = np.array([common + 0.01])
        vectors[f"v(xdut.xfilter.xi{stage}.oan)"] = np.array([common - 0.01])
    write_raw(folder / "loop_op.raw", np.array([0.0]), vectors, plotname="Transient Analysis")


def write_kicks(folder, decays, ring=None):
    ring = ring or {}
    vectors = {f"cm{stage}": kick_response(TIME, loop.KICK_START_US[stage] * 1e-6, decays[stage], ring.get(stage, 0.0))
               for stage in loop.STAGES}
    write_raw(folder / "loop_kick.raw", TIME, vectors, plotname="Transient Analysis")


def test_kick_residual_of_a_known_decay():
    response = kick_response(TIME, 1e-6, 0.5e-6)
    # 1 us after the kick ends, exp(-2) of the (1 - exp(-1)) peak is left
    expected = np.exp(-2.0) * (1 - np.exp(-1.0)) / (1 - np.exp(-1.0)) * 100
    assert loop.kick_residual(TIME, response, 1e-6) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("worst_stage", [1, 4])
def test_worst_kick_is_picked_in_either_order(tmp_path, worst_stage):
    decays = {stage: 20e-9 for stage in loop.STAGES}
    decays[worst_stage] = 0.4e-6
    write_kicks(tmp_path, decays)
    for stage in loop.STAGES:
        write_probe(tmp_path, f"dm{stage}", two_pole(FREQ, 3000, 10e3, 40e6))
        write_probe(tmp_path, f"cm{stage}", two_pole(FREQ, 300, 100e3, 200e6))
    write_probe(tmp_path, "vcm", two_pole(FREQ, 1000, 1e3, 50e6), single=True)
    write_probe(tmp_path, "cgm", core_loop(0.6), single=True)
    values = loop.figures(tmp_path)
    assert values["cm_kick_residual_pct"] == pytest.approx(values[f"cm_kick_i{worst_stage}_pct"])
    assert values["cm_kick_residual_pct"] > 5 > max(values[f"cm_kick_i{s}_pct"] for s in loop.STAGES if s != worst_stage)


def test_missing_kick_run_fails(tmp_path):
    for stage in loop.STAGES:
        write_probe(tmp_path, f"dm{stage}", two_pole(FREQ, 3000, 10e3, 40e6))
        write_probe(tmp_path, f"cm{stage}", two_pole(FREQ, 300, 100e3, 200e6))
    write_probe(tmp_path, "vcm", two_pole(FREQ, 1000, 1e3, 50e6), single=True)
    write_probe(tmp_path, "cgm", core_loop(0.6), single=True)
    assert loop.main(["loop", "sweeps", str(tmp_path)]) == 1


def test_unreadable_margin_leaves_its_least_figure_out(tmp_path):
    for stage in loop.STAGES:
        write_probe(tmp_path, f"dm{stage}", two_pole(FREQ, 3000, 10e3, 40e6))
        cm_gain = two_pole(FREQ, 0.5, 100e3, 200e6) if stage == 2 else two_pole(FREQ, 300, 100e3, 200e6)
        write_probe(tmp_path, f"cm{stage}", cm_gain)
    write_probe(tmp_path, "vcm", two_pole(FREQ, 1000, 1e3, 50e6), single=True)
    write_probe(tmp_path, "cgm", core_loop(0.6), single=True)
    write_kicks(tmp_path, {stage: 20e-9 for stage in loop.STAGES})
    problems = []
    values = loop.figures(tmp_path, problems)
    assert "cm_pm_deg" not in values and "cm_pm_i2_deg" not in values
    assert "dm_pm_deg" in values and "cm_pm_i1_deg" in values
    assert problems == ["cm2: loop gain is below one at the lowest frequency"]


@pytest.mark.parametrize("offsets", [{1: -30.0, 3: 12.0}, {1: 12.0, 3: -30.0}])
def test_largest_common_mode_error_of_either_sign(tmp_path, offsets):
    write_op(tmp_path, offsets)
    values = loop.common_mode_error(tmp_path / "loop_op.raw")
    assert values["cm_error_mv"] == pytest.approx(30.0, abs=1e-6)
    assert values["cm_error_i2_mv"] == pytest.approx(1.0, abs=1e-6)


def test_phase_lag_past_a_full_turn_gives_no_margin():
    s = 2j * np.pi * FREQ
    # a delay of 40 ns puts more than 360 deg of lag at the 30 MHz crossing
    gain = two_pole(FREQ, 3000, 10e3, 1e12) * np.exp(-s * 40e-9)
    assert loop.phase_margin(FREQ, gain) < 0


def test_operating_point_mode_prints_the_common_mode_error(tmp_path, capsys):
    write_op(tmp_path, {2: -7.5, 4: 4.0})
    assert loop.main(["loop", "op", str(tmp_path / "loop_op.raw")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["cm_error_mv"]) == pytest.approx(7.5, abs=1e-3)
    assert float(printed["cm_error_i2_mv"]) == pytest.approx(-7.5, abs=1e-3)
    assert float(printed["cm_error_i4_mv"]) == pytest.approx(4.0, abs=1e-3)


def test_operating_point_mode_fails_without_its_rawfile(tmp_path):
    assert loop.main(["loop", "op", str(tmp_path / "loop_op.raw")]) == 1


def test_usage_needs_a_mode(tmp_path):
    assert loop.main(["loop", str(tmp_path)]) == 2
