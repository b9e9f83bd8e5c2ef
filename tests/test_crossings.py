import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("crossings", os.path.join(ROOT, "scripts", "crossings.py"))
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def write_run(folder, run_log, post_log):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(run_log)
    (folder / "post.log").write_text(post_log)
    return str(folder)


def test_sample_figures_known_answer(tmp_path):
    folder = write_run(tmp_path / "run", "gd100 = 7.5e-07\ncode = 8\ncode = 9\n",
                       "thd_db = -59.221\nhd2_db = -109.39\nhd3_db = -59.3\ninput_vpp = 1.65\n")
    figures = crossings.sample_figures(folder)
    assert figures == {"code": 9, "thd_db": -59.221, "hd2_db": -109.39, "hd3_db": -59.3}


def test_sample_figures_missing_harmonic_fails(tmp_path):
    folder = write_run(tmp_path / "run", "code = 8\n", "thd_db = -59.2\nhd3_db = -59.3\n")
    with pytest.raises(ValueError, match="hd2_db"):
        crossings.sample_figures(folder)


def test_sample_figures_garbled_value_fails(tmp_path):
    folder = write_run(tmp_path / "run", "code = eight\n", "thd_db = -59.2\nhd2_db = -90\nhd3_db = -59.3\n")
    with pytest.raises(ValueError):
        crossings.sample_figures(folder)


def test_sample_figures_missing_log_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "run.log").write_text("code = 8\n")
    with pytest.raises(OSError):
        crossings.sample_figures(str(tmp_path / "run"))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_crossing_is_highest_thd_in_either_order(order):
    values = {"a": -59.2, "b": -70.7}
    assert crossings.worst_crossing({name: values[name] for name in order}) == "a"


def test_samples_section_flags_a_miss_and_a_failed_run():
    runs = [("nominal", {"code": 8, "thd_db": -59.2, "hd2_db": -109.0, "hd3_db": -59.2}),
            ("sample 1", {"code": 3, "thd_db": -54.5, "hd2_db": -60.0, "hd3_db": -55.1}),
            ("sample 2", "run.log prints no code")]

    class Result:
        returncode = 1

    lines, missed = crossings.samples_section("ff_cold_low_3v6", "cmd", Result(), 60, runs, -55)
    assert missed == ["sample 1 at -54.5 dB", "sample 2 did not run"]
    assert any(line.startswith("| sample 1 | 3 | -54.5 |") for line in lines)
