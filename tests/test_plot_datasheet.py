import importlib.util
import os
import shutil

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("plot_datasheet", os.path.join(ROOT, "scripts", "plot_datasheet.py"))
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


def test_ideal_bessel_known_answers():
    gain, delay = plot_datasheet.ideal_bessel([10.0, 100e3, 400e3, 450e3])
    assert gain[0] == pytest.approx(0, abs=1e-6)
    assert delay * 1e9 == pytest.approx([750.0, 750.0, 743.7, 736.2], abs=0.05)
    assert gain[3] == pytest.approx(-3.03, abs=0.005)


@pytest.mark.parametrize("name, corner, value", [("values_thd_fast_worst.csv", "fast", -59.0),
                                                 ("values_thd_tt_worst.csv", "tt", -59.0)])
def test_worst_thd_corner(name, corner, value):
    values = plot_datasheet.read_values(os.path.join(CASES, name))
    assert plot_datasheet.worst_thd_corner(values) == (corner, value)


def test_garbled_values_fail():
    with pytest.raises(plot_datasheet.DatasheetError, match="not a number"):
        plot_datasheet.read_values(os.path.join(CASES, "values_garbled.csv"))


def test_values_without_a_corner_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nthd,tt,-60,dB,schematic\nthd,fast,-61,dB,schematic\n")
    with pytest.raises(plot_datasheet.DatasheetError, match="slow"):
        plot_datasheet.worst_thd_corner(plot_datasheet.read_values(path))


def make_run(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    shutil.copy(os.path.join(CASES, "values_thd_fast_worst.csv"), run / "spec" / "values.csv")
    doc = tmp_path / "doc"
    doc.mkdir()
    return run, doc


def test_missing_values_file_fails(tmp_path, capsys):
    run, doc = make_run(tmp_path)
    os.remove(run / "spec" / "values.csv")
    assert plot_datasheet.main(["plot_datasheet.py", str(run), str(doc)]) == 1
    assert "values.csv" in capsys.readouterr().err
    assert not os.listdir(doc)


def test_missing_rawfile_fails(tmp_path, capsys):
    run, doc = make_run(tmp_path)
    assert plot_datasheet.main(["plot_datasheet.py", str(run), str(doc)]) == 1
    assert "ac.raw" in capsys.readouterr().err
    assert not os.listdir(doc)


def test_truncated_rawfile_fails(tmp_path, capsys):
    run, doc = make_run(tmp_path)
    folder = run / "spec" / "ac" / "tt"
    folder.mkdir(parents=True)
    header = ("Title: cut\nDate: none\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\n"
              "No. Points: 50\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(outp)\tvoltage\nBinary:\n")
    (folder / "ac.raw").write_bytes(header.encode() + np.zeros(10, dtype=np.complex128).tobytes())
    assert plot_datasheet.main(["plot_datasheet.py", str(run), str(doc)]) == 1
    assert "cut off" in capsys.readouterr().err
    assert not os.listdir(doc)
