import subprocess
import sys

import pytest

sys.path.insert(0, "scripts")
import datasheet_table  # noqa: E402

ROWS = [
    {"name": "delay", "figure": "ac.delay_us", "min": 0.7425, "max": 0.7575, "unit": "us"},
    {"name": "noise", "figure": "noise.out_uvrms", "max": 200, "unit": "uV rms", "stretch": True},
    {"name": "model_agreement", "figure": "model.delay_error_pct", "max": 0.5, "unit": "%"},
]
VALUES = """row,where,value,unit,netlist
delay,tt,0.748449,us,schematic
delay,slow,0.74712,us,schematic
delay,fast,0.749864,us,schematic
delay,tt sample 1,0.7531,us,schematic
delay,tt sample 2,0.7468,us,schematic
noise,tt,551.47,uV rms,schematic
"""


def test_table_puts_each_corner_in_its_column(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    lines = datasheet_table.table(ROWS, datasheet_table.load_values(str(path)))
    assert lines[2] == ("| delay | 0.7425 to 0.7575 us | 0.7484 | 0.7471 | 0.7499 | 0.7468 to 0.7531 over 2 runs | "
                        "schematic with I2 extracted |")
    assert lines[3].startswith("| noise (stretch) | 200 uV rms at most | 551.5 |  |  |  |")
    assert lines[4].startswith("| model_agreement | 0.5 % at most | not measured |")


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("0.74712", "n/a"))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.load_values(str(path))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.load_values(str(tmp_path / "none.csv"))


def test_document_without_markers_is_refused(tmp_path):
    run = tmp_path / "run" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text(VALUES)
    target = tmp_path / "datasheet.md"
    target.write_text("# datasheet\n")
    result = subprocess.run([sys.executable, "scripts/datasheet_table.py", str(tmp_path / "run"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert target.read_text() == "# datasheet\n"
