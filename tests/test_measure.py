import shutil
import subprocess

import numpy as np
import pytest

from olegd import measure, rawfile
from rawfiles import write_raw

TAU = 0.5e-6
PIN_SHARE = 0.96


def sweep():
    return np.logspace(1, 6.3, 213)


def filter_vectors(response, pin_share=PIN_SHARE):
    """The DAC drives +-0.5 V, and the pins see pin_share of it."""
    return {"v(srcp)": np.full(response.shape, 0.5), "v(srcn)": np.full(response.shape, -0.5),
            "v(inp)": np.full(response.shape, 0.5 * pin_share), "v(inn)": np.full(response.shape, -0.5 * pin_share),
            "v(outp)": response * pin_share / 2, "v(outn)": -response * pin_share / 2}


def figures_of(vectors):
    freq, at_pins = measure.differential_response(vectors)
    return measure.ac_figures(freq, at_pins, measure.differential_response(vectors, measure.SOURCE)[1])


def first_order(freq, gain=0.5):
    return gain / (1 + 2j * np.pi * freq * TAU)


def test_first_order_known_delay(tmp_path):
    freq = sweep()
    path = tmp_path / "rc.raw"
    write_raw(path, freq, filter_vectors(first_order(freq)))
    _, vectors = rawfile.read(path)
    figures = figures_of(vectors)
    omega_tau = 2 * np.pi * 100e3 * TAU
    assert figures["delay_us"] == pytest.approx(TAU / (1 + omega_tau**2) * 1e6, rel=2e-3)
    at_400k = TAU / (1 + (2 * np.pi * 400e3 * TAU) ** 2)
    assert figures["delay_dev_ns"] == pytest.approx((TAU / (1 + omega_tau**2) - at_400k) * 1e9, rel=1e-2)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(0.5 * PIN_SHARE), abs=1e-3)
    assert figures["source_loss_db"] == pytest.approx(-0.3546, abs=1e-3)


@pytest.mark.parametrize("share, loss_db", [(0.95, -0.4455), (0.99, -0.0873)])
def test_dc_gain_is_taken_from_the_source(share, loss_db):
    freq = sweep()
    vectors = filter_vectors(first_order(freq, gain=1.0), pin_share=share)
    figures = figures_of({"frequency": freq, **vectors})
    assert figures["dc_gain_db"] == pytest.approx(loss_db, abs=1e-3)
    assert figures["source_loss_db"] == pytest.approx(loss_db, abs=1e-3)


def test_inverted_output_is_rejected():
    freq = sweep()
    with pytest.raises(measure.MeasureError, match="inverted"):
        figures_of({"frequency": freq, **filter_vectors(-first_order(freq))})


def test_swapped_source_wires_are_rejected():
    freq = sweep()
    vectors = {"frequency": freq, **filter_vectors(first_order(freq))}
    vectors["v(srcp)"], vectors["v(srcn)"] = vectors["v(srcn)"], vectors["v(srcp)"]
    with pytest.raises(measure.MeasureError, match="inverted"):
        figures_of(vectors)


def test_missing_source_fails(tmp_path):
    freq = sweep()
    vectors = filter_vectors(first_order(freq))
    del vectors["v(srcn)"]
    write_raw(tmp_path / "nosource.raw", freq, vectors)
    assert measure.main(["measure", str(tmp_path / "nosource.raw")]) == 1


def test_ascii_rawfile_reads_the_same(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "a.raw", freq, filter_vectors(first_order(freq)), binary=False)
    write_raw(tmp_path / "b.raw", freq, filter_vectors(first_order(freq)))
    first = figures_of(rawfile.read(tmp_path / "a.raw")[1])
    second = figures_of(rawfile.read(tmp_path / "b.raw")[1])
    assert first == pytest.approx(second, rel=1e-9)


def test_swapped_sign_phase_is_rejected(tmp_path):
    freq = sweep()
    path = tmp_path / "swapped.raw"
    write_raw(path, freq, filter_vectors(np.conj(first_order(freq))))
    with pytest.raises(measure.MeasureError, match="sign"):
        figures_of(rawfile.read(path)[1])


def test_truncated_rawfile_is_rejected(tmp_path):
    freq = sweep()
    path = tmp_path / "whole.raw"
    write_raw(path, freq, filter_vectors(first_order(freq)))
    blob = path.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(rawfile.RawfileError, match="cut off"):
        rawfile.read(cut)
    assert measure.main(["measure", str(cut)]) == 1


def test_truncated_ascii_rawfile_is_rejected(tmp_path):
    freq = sweep()
    path = tmp_path / "whole.raw"
    write_raw(path, freq, filter_vectors(first_order(freq)), binary=False)
    text = path.read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawfileError):
        rawfile.read(tmp_path / "cut.raw")


def test_ascii_rawfile_cut_inside_its_last_value_is_rejected(tmp_path):
    freq = sweep()
    path = tmp_path / "whole.raw"
    write_raw(path, freq, filter_vectors(first_order(freq)), binary=False)
    (tmp_path / "cut.raw").write_text(path.read_text().rstrip("\n")[:-4])
    with pytest.raises(rawfile.RawfileError, match="cut off"):
        rawfile.read(tmp_path / "cut.raw")


def test_missing_file_and_vector_fail(tmp_path):
    assert measure.main(["measure", str(tmp_path / "none.raw")]) == 1
    freq = sweep()
    vectors = filter_vectors(first_order(freq))
    del vectors["v(outn)"]
    write_raw(tmp_path / "short.raw", freq, vectors)
    assert measure.main(["measure", str(tmp_path / "short.raw")]) == 1


def test_garbled_header_fails(tmp_path):
    (tmp_path / "bad.raw").write_bytes(b"Title: x\nPlotname: AC Analysis\nNo. Variables: 2\n")
    with pytest.raises(rawfile.RawfileError):
        rawfile.read(tmp_path / "bad.raw")


def delay_shaped(freq, rise_ns, dip_ns):
    """A response whose group delay is 1 us plus a bump at 50 kHz and a dip at 300 kHz."""
    delay = 1e-6 + rise_ns * 1e-9 * np.exp(-((freq - 50e3) / 20e3) ** 2) \
        - dip_ns * 1e-9 * np.exp(-((freq - 300e3) / 30e3) ** 2)
    omega = 2 * np.pi * freq
    phase = -np.concatenate(([delay[0] * omega[0]], delay[0] * omega[0]
                             + np.cumsum(0.5 * (delay[1:] + delay[:-1]) * np.diff(omega))))
    return np.exp(1j * phase)


@pytest.mark.parametrize("rise_ns, dip_ns", [(30, 10), (10, 30)])
def test_flatness_takes_the_larger_departure_of_either_sign(rise_ns, dip_ns):
    freq = np.logspace(1, 6.3, 4000)
    response = delay_shaped(freq, rise_ns, dip_ns)
    figures = measure.ac_figures(freq, response, response)
    assert figures["delay_dev_ns"] == pytest.approx(max(rise_ns, dip_ns), abs=0.5)


def test_real_ngspice_rawfile(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* first-order lowpass with a 0.5 us time constant, driven through 1 kOhm into 1 MOhm\n"
        "Vp srcp 0 dc 0 ac 0.5\nVn srcn 0 dc 0 ac 0.5 180\n"
        "Rsp srcp inp 1k\nRsn srcn inn 1k\nRip inp 0 1meg\nRin inn 0 1meg\n"
        "Ep bp 0 inp 0 1\nEn bn 0 inn 0 1\n"
        "Rp bp outp 50k\nCp outp 0 10p\nRn bn outn 50k\nCn outn 0 10p\n"
        ".control\nset num_threads=1\nac dec 40 10 2meg\n"
        "write rc.raw v(srcp) v(srcn) v(inp) v(inn) v(outp) v(outn)\n.endc\n.end\n")
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    _, vectors = rawfile.read(tmp_path / "rc.raw")
    figures = figures_of(vectors)
    omega_tau = 2 * np.pi * 100e3 * TAU
    assert figures["delay_us"] == pytest.approx(TAU / (1 + omega_tau**2) * 1e6, rel=2e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(1000 / 1001), abs=1e-5)


def test_code_wanted_inside_the_string():
    # one code is 0.006 us here, so 0.0021 us of delay left is 0.35 of a code above code 40
    target = measure.TARGET_US
    assert measure.code_wanted(40, target + 0.0021, target + 0.0081, target - 0.0039) == pytest.approx(40.35, abs=1e-9)
    assert measure.code_wanted(40, target - 0.0021, target + 0.0039, target - 0.0081) == pytest.approx(39.65, abs=1e-9)


def test_code_wanted_past_the_top_code_is_not_clipped():
    # at code 63 the step comes from codes 62 and 63 alone
    target = measure.TARGET_US
    assert measure.code_wanted(63, target + 0.0945, target + 0.1020, target + 0.0945) == pytest.approx(75.6, abs=1e-9)
    assert measure.code_wanted(0, target - 0.0200, target - 0.0200, target - 0.0260) == pytest.approx(-3.3333333,
                                                                                                   abs=1e-6)


def test_code_wanted_with_neighbours_swapped_fails():
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.code_wanted(40, 0.7521, 0.7461, 0.7581)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.code_wanted(40, 0.7521, 0.7500, 0.7500)


@pytest.mark.parametrize("code", [64, -1, 12.5])
def test_code_wanted_outside_the_string_fails(code):
    with pytest.raises(measure.MeasureError, match="not one of"):
        measure.code_wanted(code, 0.75, 0.76, 0.74)


def test_trim_record_reads_and_feeds_main(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "ac.raw", freq, filter_vectors(first_order(freq)))
    record = tmp_path / "trim.txt"
    # 0.003 us over the target at a step of 0.0065 us
    target = measure.TARGET_US
    record.write_text(f"code = 57\ndelay_code_us = {target + 0.003:.4f}\ndelay_below_us = {target + 0.0097:.4f}\n"
                      f"delay_above_us = {target - 0.0033:.4f}\n")
    assert measure.read_trim(record)["code"] == 57
    result = subprocess.run(["python3", "-m", "olegd.measure", str(tmp_path / "ac.raw"), str(record)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "code_wanted = 57.4615" in result.stdout


@pytest.mark.parametrize("text, message", [
    ("code = 57\ndelay_code_us = 0.7530\ndelay_below_us = 0.7597\n", "no delay_above_us"),
    ("code = 57\ndelay_code_us = 0.7530\ndelay_below_us = 0.7597\ndelay_above_us = nan?x\n", "cannot read"),
    ("", "no code"),
    ("code = 57\ndelay_code_us = nan\ndelay_below_us = 0.7597\ndelay_above_us = 0.7467\n", "cannot read"),
])
def test_garbled_or_short_trim_record_fails(tmp_path, text, message):
    record = tmp_path / "trim.txt"
    record.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_trim(record)
    freq = sweep()
    write_raw(tmp_path / "ac.raw", freq, filter_vectors(first_order(freq)))
    assert measure.main(["measure", str(tmp_path / "ac.raw"), str(record)]) == 1


def test_missing_trim_record_fails(tmp_path):
    freq = sweep()
    write_raw(tmp_path / "ac.raw", freq, filter_vectors(first_order(freq)))
    assert measure.main(["measure", str(tmp_path / "ac.raw"), str(tmp_path / "none.txt")]) == 1
