import numpy as np
import pytest

from olegd import transient
from rawfiles import write_raw

TIME = np.linspace(0, 50e-6, 20001)


def tone(time, delay=0.0, amplitude=0.8, hd3=0.0, offset=0.0):
    phase = 2 * np.pi * 100e3 * (time - delay)
    return offset + amplitude * (np.sin(phase) + hd3 * np.sin(3 * phase))


def test_known_distortion():
    figures = transient.thd_figures(TIME, tone(TIME, hd3=10 ** (-60 / 20)))
    assert figures["hd3_db"] == pytest.approx(-60, abs=0.05)
    assert figures["thd_db"] == pytest.approx(-60, abs=0.05)
    assert figures["hd2_db"] < -150


@pytest.mark.parametrize("hd2_db, hd3_db", [(-62, -66), (-66, -62)])
def test_second_and_third_harmonics_apart(hd2_db, hd3_db):
    phase = 2 * np.pi * 100e3 * TIME
    signal = 0.8 * (np.sin(phase) + 10 ** (hd2_db / 20) * np.cos(2 * phase) + 10 ** (hd3_db / 20) * np.sin(3 * phase))
    figures = transient.thd_figures(TIME, signal)
    assert figures["hd2_db"] == pytest.approx(hd2_db, abs=0.05)
    assert figures["hd3_db"] == pytest.approx(hd3_db, abs=0.05)
    assert figures["thd_db"] == pytest.approx(10 * np.log10(10 ** (hd2_db / 10) + 10 ** (hd3_db / 10)), abs=0.05)


def test_run_too_short_fails():
    with pytest.raises(transient.TransientError):
        transient.harmonics(TIME[:1000], tone(TIME[:1000]))


def test_known_tone_delay():
    ready = 12.3e-6
    assert transient.tone_delay(TIME, tone(TIME), tone(TIME, delay=0.75e-6), ready) == pytest.approx(0.75e-6, abs=2e-10)


def test_swapped_output_sign_is_caught():
    delay = transient.tone_delay(TIME, tone(TIME), -tone(TIME, delay=0.75e-6), 12.3e-6)
    assert abs(delay - 0.75e-6) > 4e-6


def test_offset_does_not_bias_the_mean_delay():
    delay = transient.tone_delay(TIME, tone(TIME), tone(TIME, delay=0.75e-6, offset=0.05), 12.3e-6)
    assert delay == pytest.approx(0.75e-6, abs=2e-9)


def test_first_period_after_ready_is_judged():
    # the output delay drifts from 1.0 us to 0.75 us during wake-up; ready at 16 us puts the judged
    # period at 20 to 30 us, where the output crosses near 20.78 and 25.77 us
    drift = 0.75e-6 + 0.25e-6 * np.exp(-TIME / 10e-6)
    phase = 2 * np.pi * 100e3 * (TIME - drift)
    delay = transient.tone_delay(TIME, tone(TIME), 0.8 * np.sin(phase), 16e-6)
    assert delay == pytest.approx(0.75e-6 + 0.25e-6 * (np.exp(-2.078) + np.exp(-2.577)) / 2, rel=0.002)


def test_settling_time_of_a_known_exponential():
    start = 1e-6
    signal = np.where(TIME < start, 0.0, 0.4 * (1 - np.exp(-(TIME - start) / 1e-6)))
    assert transient.settle_time(TIME, signal, start) * 1e6 == pytest.approx(np.log(100), rel=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_of_either_sign_and_late_glitch(sign):
    start = 1e-6
    signal = sign * np.where(TIME < start, 0.0, 0.4 * (1 - np.exp(-(TIME - start) / 1e-6)))
    signal = signal + sign * 0.02 * ((TIME > 20e-6) & (TIME < 21e-6))
    assert transient.settle_time(TIME, signal, start) == pytest.approx(20e-6, abs=0.01e-6)


def test_unsettled_run_fails():
    with pytest.raises(transient.TransientError):
        transient.settle_time(TIME, 0.4 * TIME / 5e-6 + 0.01, 1e-6)


@pytest.mark.parametrize("settle_us, code", [(9.9, 0), (10.5, 1)])
def test_wake_run_covers_the_settling_row(tmp_path, capsys, settle_us, code):
    # en at 1 us and a run to 12.1 us: the final value's last 1 us starts after the row's 10 us
    time = TIME[TIME <= 12.1e-6]
    start = 1e-6
    output = np.where(time < start, 0.0, 0.4 + 0.01 * (time < start + settle_us * 1e-6))
    vectors = {"v(en)": 1.2 * (time > start), "v(ready)": 1.2 * (time > 6.94e-6),
               "v(outp)": 1.2 + output / 2, "v(outn)": 1.2 - output / 2}
    write_raw(tmp_path / "wake.raw", time, vectors, plotname="Transient Analysis")
    assert transient.main(["transient", "wake", str(tmp_path / "wake.raw")]) == code
    if code == 0:
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["settle_us"]) == pytest.approx(settle_us, abs=0.01)
        assert float(printed["ready_us"]) == pytest.approx(5.94, abs=0.01)
        assert float(printed["ready_after_settle_us"]) == pytest.approx(5.94 - settle_us, abs=0.02)


def test_main_needs_ready(tmp_path):
    path = tmp_path / "main.raw"
    vectors = {"v(inp)": tone(TIME), "v(inn)": 0 * TIME, "v(outp)": tone(TIME, delay=0.75e-6), "v(outn)": 0 * TIME}
    write_raw(path, TIME, vectors, plotname="Transient Analysis")
    assert transient.main(["transient", "main", str(path)]) == 1


def test_main_reads_a_rawfile(tmp_path, capsys):
    path = tmp_path / "main.raw"
    ready = 1.2 * (TIME > 8e-6)
    vectors = {"v(inp)": tone(TIME), "v(inn)": 0 * TIME, "v(outp)": tone(TIME, delay=0.75e-6), "v(outn)": 0 * TIME,
               "v(ready)": ready}
    write_raw(path, TIME, vectors, plotname="Transient Analysis")
    assert transient.main(["transient", "main", str(path)]) == 0
    assert "delay_us = 0.75" in capsys.readouterr().out


@pytest.mark.parametrize("stop, code", [(16e-6, 0), (15.7e-6, 1)])
def test_main_run_ends_after_the_falling_output_crossing(tmp_path, capsys, stop, code):
    # ready at 6.94 us: the tone crosses at 10 and 15 us, and the output falls through zero at 15.75 us
    time = TIME[TIME <= stop]
    vectors = {"v(inp)": tone(time), "v(inn)": 0 * time, "v(outp)": tone(time, delay=0.75e-6), "v(outn)": 0 * time,
               "v(ready)": 1.2 * (time > 6.94e-6)}
    write_raw(tmp_path / "main.raw", time, vectors, plotname="Transient Analysis")
    assert transient.main(["transient", "main", str(tmp_path / "main.raw")]) == code
    if code == 0:
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["delay_us"]) == pytest.approx(0.75, abs=1e-4)
        assert float(printed["ready_us"]) == pytest.approx(6.94, abs=0.01)


def test_unit_resistance_and_distortion(tmp_path, capsys):
    current = tone(TIME, amplitude=8.25e-6, hd3=10 ** (-65 / 20))
    vectors = {"drivep": tone(TIME, amplitude=0.4125), "driven": -tone(TIME, amplitude=0.4125),
               "sinkp": current / 2, "sinkn": -current / 2}
    write_raw(tmp_path / "unit.raw", TIME, vectors, plotname="Transient Analysis")
    assert transient.main(["transient", "unit", str(tmp_path / "unit.raw")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["req_kohm"]) == pytest.approx(100, rel=1e-3)
    assert float(printed["hd3_db"]) == pytest.approx(-65, abs=0.05)
    assert float(printed["hd2_db"]) < -150


def thd_vectors(source_peak=0.4125, sign=1.0):
    output = sign * tone(TIME, delay=0.75e-6, amplitude=0.4, hd3=10 ** (-60 / 20))
    return {"v(srcp)": 1.2 + tone(TIME, amplitude=source_peak), "v(srcn)": 1.2 - tone(TIME, amplitude=source_peak),
            "v(outp)": 1.2 + output, "v(outn)": 1.2 - output}


def test_thd_reads_the_source_amplitude(tmp_path, capsys):
    write_raw(tmp_path / "thd.raw", TIME, thd_vectors(), plotname="Transient Analysis")
    assert transient.main(["transient", "thd", str(tmp_path / "thd.raw")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["input_vpp"]) == pytest.approx(1.65, abs=1e-3)
    assert float(printed["thd_db"]) == pytest.approx(-60, abs=0.05)


@pytest.mark.parametrize("source_peak", [0.4125 / 2, 0.4125 * 2, 0.4125 * 0.98])
def test_thd_refuses_a_source_off_full_scale(tmp_path, source_peak):
    write_raw(tmp_path / "thd.raw", TIME, thd_vectors(source_peak), plotname="Transient Analysis")
    assert transient.main(["transient", "thd", str(tmp_path / "thd.raw")]) == 1


def test_thd_refuses_an_inverted_output():
    vectors = thd_vectors(sign=-1.0)
    with pytest.raises(transient.TransientError, match="inverted"):
        transient.input_vpp(TIME, vectors["v(srcp)"] - vectors["v(srcn)"], vectors["v(outp)"] - vectors["v(outn)"])


def test_thd_needs_the_source(tmp_path):
    vectors = thd_vectors()
    del vectors["v(srcn)"]
    write_raw(tmp_path / "thd.raw", TIME, vectors, plotname="Transient Analysis")
    assert transient.main(["transient", "thd", str(tmp_path / "thd.raw")]) == 1


def integrator_vectors(ripples_mv):
    vectors = {}
    for (name, positive, negative), ripple_mv in zip(transient.INTEGRATOR_OUTPUTS, ripples_mv):
        differential = tone(TIME, amplitude=0.2)
        common = 1.2 + ripple_mv * 1e-3 * np.cos(2 * np.pi * 200e3 * TIME)
        vectors[positive] = common + differential
        vectors[negative] = common - differential
    return vectors


@pytest.mark.parametrize("ripples_mv", [(1.0, 2.0, 4.0, 8.0), (8.0, 4.0, 2.0, 1.0)])
def test_common_mode_at_twice_the_tone(tmp_path, capsys, ripples_mv):
    write_raw(tmp_path / "thd.raw", TIME, integrator_vectors(ripples_mv), plotname="Transient Analysis")
    assert transient.main(["transient", "cmfb", str(tmp_path / "thd.raw")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for (name, _, _), ripple_mv in zip(transient.INTEGRATOR_OUTPUTS, ripples_mv):
        assert float(printed[f"{name}_vpk"]) == pytest.approx(0.4, rel=1e-3)
        assert float(printed[f"{name}_cm_2f_mv"]) == pytest.approx(ripple_mv, rel=1e-3)
        assert float(printed[f"{name}_cm_2f_db"]) == pytest.approx(20 * np.log10(ripple_mv * 1e-3 / 0.4), abs=0.01)


def test_common_mode_ignores_a_differential_second_harmonic():
    differential = tone(TIME, amplitude=0.2) + 0.01 * np.sin(2 * np.pi * 200e3 * TIME)
    common = 1.2 + 0.5e-3 * np.sin(2 * np.pi * 200e3 * TIME)
    outputs = [("i1", common + differential, common - differential)]
    assert transient.common_mode_figures(TIME, outputs)["i1_cm_2f_mv"] == pytest.approx(0.5, rel=1e-3)


def test_common_mode_needs_every_integrator(tmp_path):
    vectors = integrator_vectors((1.0, 1.0, 1.0, 1.0))
    del vectors[transient.INTEGRATOR_OUTPUTS[1][2]]
    write_raw(tmp_path / "thd.raw", TIME, vectors, plotname="Transient Analysis")
    assert transient.main(["transient", "cmfb", str(tmp_path / "thd.raw")]) == 1


def test_garbled_thd_rawfile_fails(tmp_path):
    (tmp_path / "thd.raw").write_bytes(b"Title: x\nPlotname: Transient Analysis\nNo. Variables: 3\nVariables:\n")
    assert transient.main(["transient", "thd", str(tmp_path / "thd.raw")]) == 1
    assert transient.main(["transient", "cmfb", str(tmp_path / "thd.raw")]) == 1


def test_opamp_distortion_and_swing(tmp_path, capsys):
    output = tone(TIME, amplitude=0.4125, hd3=10 ** (-52 / 20))
    write_raw(tmp_path / "ota.raw", TIME, {"v(outp)": 1.2 + output, "v(outn)": 1.2 - output},
              plotname="Transient Analysis")
    assert transient.main(["transient", "opamp", str(tmp_path / "ota.raw")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["out_vpk"]) == pytest.approx(0.825, rel=1e-3)
    assert float(printed["hd3_db"]) == pytest.approx(-52, abs=0.05)


def test_opamp_needs_both_outputs(tmp_path):
    write_raw(tmp_path / "ota.raw", TIME, {"v(outp)": tone(TIME)}, plotname="Transient Analysis")
    assert transient.main(["transient", "opamp", str(tmp_path / "ota.raw")]) == 1
