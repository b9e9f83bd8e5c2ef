import numpy as np
import pytest

from olegd import integ_loop, loop
from rawfiles import write_raw
from test_loop import FREQ, exact_margin, two_pole, write_probe


def ac_coupled(freq, dc, first_hz, second_hz, zero_hz=5e4):
    """A lossless integrator's own loop: no DC feedback, so T rises from zero below zero_hz."""
    s = 2j * np.pi * freq
    return two_pole(freq, dc, first_hz, second_hz) * (s / (s + 2 * np.pi * zero_hz))


def test_margin_of_a_known_loop(tmp_path):
    gain = ac_coupled(FREQ, 30, 2e5, 4e6)
    assert abs(gain[0]) < 1
    write_probe(tmp_path, "dm", gain)
    values = integ_loop.figures(tmp_path)
    # falling crossing near 4 MHz, where the 4 MHz pole has taken about 45 deg
    assert values["dm_pm_deg"] == pytest.approx(exact_margin(gain[FREQ > 1e6]), abs=0.3)
    assert 40 < values["dm_pm_deg"] < 55
    assert values["dm_peak_gain_db"] == pytest.approx(20 * np.log10(np.max(np.abs(gain))), abs=0.01)


def test_a_slower_second_pole_gives_less_margin(tmp_path):
    margins = []
    for second in (20e6, 2e6):
        write_probe(tmp_path, "dm", ac_coupled(FREQ, 30, 2e5, second))
        margins.append(integ_loop.figures(tmp_path)["dm_pm_deg"])
    assert margins[0] > margins[1] + 10


def test_positive_feedback_fails(tmp_path):
    write_probe(tmp_path, "dm", -ac_coupled(FREQ, 30, 2e5, 4e6))
    assert integ_loop.main(["integ_loop", str(tmp_path)]) == 1


def test_loop_still_rising_at_the_end_fails():
    gain = 1j * FREQ / 1e6
    with pytest.raises(loop.LoopError, match="rises"):
        integ_loop.falling_part(FREQ, gain)


def test_missing_run_fails(tmp_path):
    write_probe(tmp_path, "dm", ac_coupled(FREQ, 30, 2e5, 4e6))
    (tmp_path / "loop_dm_i.raw").unlink()
    assert integ_loop.main(["integ_loop", str(tmp_path)]) == 1


def test_truncated_run_fails(tmp_path):
    write_probe(tmp_path, "dm", ac_coupled(FREQ, 30, 2e5, 4e6))
    path = tmp_path / "loop_dm_v.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert integ_loop.main(["integ_loop", str(tmp_path)]) == 1


def test_run_without_its_vectors_fails(tmp_path):
    write_probe(tmp_path, "dm", ac_coupled(FREQ, 30, 2e5, 4e6))
    write_raw(tmp_path / "loop_dm_v.raw", FREQ, {"vl": np.ones_like(FREQ)})
    assert integ_loop.main(["integ_loop", str(tmp_path)]) == 1
