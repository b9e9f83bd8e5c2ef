import pytest

from olegd import ctrl

BENCH_RUN = """mismatch at 4750.00 ns: mid-cycle: pwr_on fast_charge ready = 110, model 100
mismatch at 4875.00 ns: mid-cycle: pwr_on fast_charge ready = 110, model 100
ctrl_tb: checks = 13843, wakes = 66, mismatches = 2
"""

RESET_RUN = """unknown at 86.30 ns: pwr_on fast_charge ready = x00, en 0 rst_n 0 clk 0
ctrl_reset: start = 1, samples = 1825, unknown = 17
"""

LIBRARY = """module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule

module sg13g2_lgcp_1 (GCLK, CLK, GATE);
	output GCLK;
	input CLK, GATE;
	and (GCLK, CLK, GATE);
endmodule

module sg13g2_lgcp_1_wide (GCLK, CLK, GATE);
endmodule
"""


def test_bench_known_answer():
    assert ctrl.parse_bench(BENCH_RUN) == 2
    assert ctrl.parse_bench("ctrl_tb: checks = 5, wakes = 9, mismatches = 0\n") == 0
    assert ctrl.parse_bench("ctrl_tb: checks = 9, wakes = 0, mismatches = 5\n\n") == 5


@pytest.mark.parametrize("text", [
    "",
    "mismatch at 1.00 ns: mid-cycle\n",
    "ctrl_tb: checks = 13843, wakes = 66\n",
    "ctrl_tb: checks = 13843, wakes = 66, mismatches = -2\n",
    "ctrl_tb: checks = 13843, wakes = 66, mismatches = 2x\n",
    "ctrl_tb: checks = 13843, wakes = 66, mismatches = 2\nmismatch at 1.00 ns: mid-cycle\n",
    "ctrl_tb: checks = 0, wakes = 0, mismatches = 0\n",
    "failures = 0\n",
])
def test_bench_missing_or_garbled_fails(text):
    with pytest.raises(ctrl.BenchError):
        ctrl.parse_bench(text)


def test_reset_known_answer():
    assert ctrl.parse_reset(RESET_RUN, 1) == 17
    assert ctrl.parse_reset("ctrl_reset: start = 0, samples = 17, unknown = 0\n", 0) == 0


@pytest.mark.parametrize("text, start", [
    ("", 0),
    (RESET_RUN, 2),
    ("ctrl_reset: start = 1, samples = 0, unknown = 0\n", 1),
    ("ctrl_reset: start = 1, samples = 1825\n", 1),
    ("ctrl_reset: start = 1, samples = 1825, unknown = x\n", 1),
    ("ctrl_reset: start = 1, samples = 1825, unknown = 3\nFATAL: boom\n", 1),
])
def test_reset_missing_or_garbled_fails(text, start):
    with pytest.raises(ctrl.BenchError):
        ctrl.parse_reset(text, start)


def test_kit_cells_cuts_only_the_instantiated_cell():
    rtl = "module top;\n    sg13g2_lgcp_1 gate (\n        .GCLK(g)\n    );\nendmodule\n"
    models = ctrl.kit_cells(rtl, LIBRARY)
    assert models.startswith("module sg13g2_lgcp_1 (GCLK, CLK, GATE);")
    assert models.rstrip().endswith("endmodule")
    assert "sg13g2_inv_1" not in models and "sg13g2_lgcp_1_wide" not in models


def test_kit_cells_fails_on_a_missing_cell():
    with pytest.raises(ctrl.BenchError):
        ctrl.kit_cells("    sg13g2_dfrbp_1 flop (\n", LIBRARY)
    with pytest.raises(ctrl.BenchError):
        ctrl.kit_cells("module top;\nendmodule\n", LIBRARY)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ctrl.main(["ctrl"]) == 1


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ctrl.main(["ctrl"]) == 1


def fake_tools(folder, vvp_body, iverilog_body="exit 0\n"):
    """An iverilog and a vvp that run the given shell lines."""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    (bin_folder / "iverilog").write_text("#!/bin/sh\n" + iverilog_body)
    (bin_folder / "vvp").write_text("#!/bin/sh\n" + vvp_body)
    for tool in ("iverilog", "vvp"):
        (bin_folder / tool).chmod(0o755)
    return bin_folder


@pytest.fixture
def fake_project(monkeypatch, tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "bessel_ctrl.sv").write_text("module bessel_ctrl;\n    sg13g2_lgcp_1 gate (\n);\nendmodule\n")
    kit = tmp_path / "pdk" / ctrl.KIT_MODELS
    kit.mkdir(parents=True)
    (kit / "sg13g2_stdcell.v").write_text(LIBRARY)
    (kit / "sg13g2_udp.v").write_text("primitive ihp_latch (q, v, clk, d);\nendprimitive\n")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    return tmp_path


# Start 4 runs only from the build with en and rst_n declared low, and the others only from the plain one
SUMMARIES = r"""case "$*" in
  *ctrl_reset_declared_low.vvp\ +start=4|*ctrl_reset.vvp\ +start=[0-3])
    start=${3#+start=}; echo "ctrl_reset: start = $start, samples = 40, unknown = $((start * 2 + 1))" ;;
  *start=*) exit 1 ;;
  *default*) echo "ctrl_tb: checks = 100, wakes = 7, mismatches = 3" ;;
  *) echo "ctrl_tb: checks = 100, wakes = 7, mismatches = 5" ;;
esac
"""


def test_main_adds_every_run(fake_project, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(fake_tools(fake_project, SUMMARIES)) + ":/usr/bin:/bin")
    assert ctrl.main(["ctrl"]) == 0
    assert capsys.readouterr().out == "failures = 13\nreset_unknown = 25\n"
    assert "sg13g2_lgcp_1" in (fake_project / "run" / "kit_cells.v").read_text()


@pytest.mark.parametrize("body", [
    "exit 1\n",
    "echo 'ctrl_tb: checks = 100, wakes = 7, mismatches = 0'; exit 134\n",
    "echo 'ctrl_tb: checks = 100, wakes = 7, mismatches = 0'; echo 'VVP error' >&2\n",
    "echo 'ctrl_tb: checks = 100, wakes = 7, mism'\n",
])
def test_main_fails_on_a_crash_or_garbled_run(fake_project, monkeypatch, capsys, body):
    monkeypatch.setenv("PATH", str(fake_tools(fake_project, body)) + ":/usr/bin:/bin")
    assert ctrl.main(["ctrl"]) == 1
    assert "failures" not in capsys.readouterr().out


@pytest.mark.parametrize("body", [
    "echo 'rtl/bessel_ctrl.sv:40: warning: implicit definition of wire' >&2\n",
    "echo 'tb/ctrl_tb.sv:12: syntax error' >&2; exit 3\n",
])
def test_main_fails_on_a_compile_message(fake_project, monkeypatch, capsys, body):
    monkeypatch.setenv("PATH", str(fake_tools(fake_project, SUMMARIES, body)) + ":/usr/bin:/bin")
    assert ctrl.main(["ctrl"]) == 1
    assert "failures" not in capsys.readouterr().out
