import os
import re
import stat

import pytest

from olegd import loopbench
from test_nodeset import LISTING, op_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("node, left_out", [
    ("xdut.xbias.xr1.dt", True),
    ("xdut.xvcgen.x1.s17", False),
    ("xdut.xvcgen.x1.xr3.dt", True),
    ("xdut.xvcgen.ma_1", False),
    ("xdut.xvcgen.top", False),
    ("xdut.xfilter.xi2.xcore.xota_tail", False),
    ("xdut.xfilter.xi1.xota.zp", False),
])
def test_leave_out(node, left_out):
    assert any(re.search(pattern, node) for pattern in loopbench.LEAVE_OUT) == left_out


def fake_ngspice(folder, script):
    """An ngspice stand-in on PATH that runs SCRIPT in the deck's folder."""
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.fixture
def bench(tmp_path, monkeypatch):
    run = tmp_path / "run"
    run.mkdir()
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    (kit / "psp103.osdi").write_text("")
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.chdir(ROOT)
    return tmp_path, run


def test_fails_without_its_environment(monkeypatch):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert loopbench.main() == 1


def test_fails_when_ngspice_fails(bench, monkeypatch):
    tmp_path, _ = bench
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", fake_ngspice(bin_folder, "exit 1") + os.pathsep + os.environ["PATH"])
    assert loopbench.main() == 1


@pytest.mark.parametrize("plotname", ["AC Analysis", "Operating Point"])
def test_fails_on_a_garbled_operating_point(bench, monkeypatch, plotname):
    tmp_path, run = bench
    text = op_raw(plotname=plotname)
    if plotname == "Operating Point":
        text = text[:len(text) // 2]
    (tmp_path / "nodes.raw").write_text(text)
    (tmp_path / "listing.txt").write_text(LISTING)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = f"cp {tmp_path}/nodes.raw loop_nodes.raw\ncp {tmp_path}/listing.txt loop_listing.txt"
    monkeypatch.setenv("PATH", fake_ngspice(bin_folder, script) + os.pathsep + os.environ["PATH"])
    assert loopbench.main() == 1
    assert not (run / "loop.sp").exists()


def test_runs_the_sweeps_with_the_nodesets(bench, monkeypatch):
    tmp_path, run = bench
    (tmp_path / "nodes.raw").write_text(op_raw())
    (tmp_path / "listing.txt").write_text(LISTING)
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = (f'case "$2" in *loop_nodes.sp) cp {tmp_path}/nodes.raw loop_nodes.raw; '
              f'cp {tmp_path}/listing.txt loop_listing.txt;; esac')
    monkeypatch.setenv("PATH", fake_ngspice(bin_folder, script) + os.pathsep + os.environ["PATH"])

    # the fake sweeps leave no rawfiles, so the figures fail after both decks have run
    assert loopbench.main() == 1
    deck = (run / "loop.sp").read_text().splitlines()
    assert deck[1:4] == [f".include {tmp_path}/header.spice", f".include {tmp_path}/cells.spice",
                         f".include {run}/loop_nodeset.inc"]
    assert (run / "loop_nodeset.inc").read_text().splitlines()[0] == ".nodeset v(xdut.vc1)=2.52563297156"
    assert not (run / "loop_listing.txt").exists()
