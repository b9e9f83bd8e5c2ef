import io
import os
import random
import subprocess
import sys

import pytest

from cases import make_rule_cases
from olegd import rules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# nonzero figures of each case, every other figure is zero
EXPECTED = {
    "lu_b_19p9": {},
    "lu_b_20p1": {"lu_b_violations": 1},
    "lu_b_19p9_left": {},
    "lu_b_20p1_left": {"lu_b_violations": 1},
    "lu_b_diagonal_19p9": {},
    "lu_b_diagonal_20p1": {"lu_b_violations": 1},
    "lu_b_strip_part_beyond": {"lu_b_violations": 1},
    "lu_b_tie_without_contact": {"lu_b_violations": 1},
    "lu_b_tie_in_nwell": {"lu_b_violations": 1},
    "lu_b_ntap_in_nwell": {},
    "lu_b_nsd_block": {},
    "lu_b_two_beyond": {"lu_b_violations": 2},
    "m1_0p21": {"m1_space_violations": 1},
    "m1_0p21_left": {"m1_space_violations": 1},
    "m1_0p23": {},
    "m1_narrow_0p29": {},
    "m1_run_0p9": {},
    "m1_two_wide": {"m1_space_violations": 1},
    "m1_at_0p23_beside_0p40": {},
    "m1_both_sides": {"m1_space_violations": 2},
    "m1_step_closer": {"m1_space_violations": 1},
    "m1_beside_narrow_stub": {},
    "m1_wide_part_0p5": {},
    "m1_wide_part_1p5": {"m1_space_violations": 1},
    "mx_m2_0p23": {"mx_space_violations": 1},
    "mx_m5_0p23_left": {"mx_space_violations": 1},
    "mx_m3_0p25": {},
    "mx_m4_narrow_0p38": {},
    "mx_m3_run_0p9": {},
    "wide10_m2_0p59": {"wide10_space_violations": 1},
    "wide10_m2_0p59_left": {"wide10_space_violations": 1},
    "wide10_m2_0p61": {},
    "wide10_m2_run_9p9": {},
    "wide10_m2_width_9p9": {},
    "wide10_m1_0p59": {"wide10_space_violations": 1},
    "wide10_m4_0p23": {"mx_space_violations": 1, "wide10_space_violations": 1},
    "tm2_4p9": {"tm2_space_violations": 1},
    "tm2_4p9_left": {"tm2_space_violations": 1},
    "tm2_5p1": {},
    "tm2_width_4p9": {},
    "tm2_run_49p5": {},
    "labelled_ports": {},
}

FIGURES = ["lu_b_violations", "m1_space_violations", "mx_space_violations", "wide10_space_violations",
           "tm2_space_violations"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    path = tmp_path_factory.mktemp("rules") / "cases.gds"
    names = make_rule_cases.write(path)
    return path, names


def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "olegd.rules", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


def test_every_case_has_an_answer(cases):
    _, names = cases
    assert set(names) - {"nothing_read"} == set(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_counts(cases, name):
    path, _ = cases
    figures = rules.measure(path, name, report=io.StringIO())
    assert figures == {figure: EXPECTED[name].get(figure, 0) for figure in FIGURES}


def test_report_gives_the_place_and_space(cases):
    path, _ = cases
    report = io.StringIO()
    rules.measure(path, "m1_0p21_left", report=report)
    assert "Metal1 space 0.210 um below 0.22 um, (-0.210, 0.000) to (0.000," in report.getvalue()


def test_command_prints_figures(cases):
    path, _ = cases
    result = run(path, "wide10_m4_0p23")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "lu_b_violations = 0",
        "m1_space_violations = 0",
        "mx_space_violations = 1",
        "wide10_space_violations = 1",
        "tm2_space_violations = 0",
    ]


def assert_fails(result, words):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert words in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(run(tmp_path / "none.gds", "integ2"), "no layout file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert_fails(run(path), "cannot read")


def test_truncated_file_fails(cases, tmp_path):
    path, _ = cases
    truncated = tmp_path / "truncated.gds"
    data = path.read_bytes()
    truncated.write_bytes(data[:len(data) // 2])
    assert_fails(run(truncated, "m1_0p21"), "cannot read")


def test_missing_cell_fails(cases):
    path, _ = cases
    assert_fails(run(path, "integ2"), "has no cell integ2")


def test_unnamed_cell_among_several_fails(cases):
    path, _ = cases
    assert_fails(run(path), "top cells")


def test_cell_without_read_layers_fails(cases):
    path, _ = cases
    assert_fails(run(path, "nothing_read"), "holds no shape")


def test_garbled_layer_map_fails(cases, tmp_path):
    path, _ = cases
    layer_map = tmp_path / "garbled.lyp"
    layer_map.write_text("<layer-properties><properties><name>Activ.drawing</name>")
    assert_fails(run(path, "m1_0p21", "--layers", layer_map), "cannot load the layer map")


def test_layer_map_without_a_layer_fails(cases, tmp_path):
    path, _ = cases
    layer_map = tmp_path / "short.lyp"
    layer_map.write_text("<layer-properties><properties><name>Activ.drawing</name><source>1/0</source>"
                         "</properties></layer-properties>")
    assert_fails(run(path, "m1_0p21", "--layers", layer_map), "no GDS layer for Cont.drawing")


def test_wrong_kit_root_fails(cases, tmp_path):
    path, _ = cases
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    assert_fails(run(path, "m1_0p21", env=env), "cannot load the layer map")


def test_unset_kit_root_fails(cases):
    path, _ = cases
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_fails(run(path, "m1_0p21", env=env), "PDK_ROOT is not set")


def test_netlist_ports_labelled_pass(cases, tmp_path):
    path, _ = cases
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt LABELLED_PORTS inp\n+ outp w=1\nR1 inp outp 1k\n.ends\n")
    result = run(path, "labelled_ports", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert "lu_b_violations = 0" in result.stdout


def test_netlist_port_without_label_fails(cases, tmp_path):
    path, _ = cases
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt labelled_ports inp outp vss\n.ends\n")
    assert_fails(run(path, "labelled_ports", "--netlist", netlist), "no label for the ports vss")


def test_netlist_without_the_cell_fails(cases, tmp_path):
    path, _ = cases
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt other inp outp\n.ends\n")
    assert_fails(run(path, "labelled_ports", "--netlist", netlist), "no subcircuit labelled_ports")


def test_missing_netlist_fails(cases, tmp_path):
    path, _ = cases
    assert_fails(run(path, "labelled_ports", "--netlist", tmp_path / "none.spice"), "cannot read the netlist")


def test_kit_layer_map_gives_the_kit_numbers():
    layers = rules.read_layer_map(rules.kit_layer_map())
    assert layers["Activ"] == (1, 0)
    assert layers["pSD"] == (14, 0)
    assert layers["NWell"] == (31, 0)
    assert layers["Metal3"] == (30, 0)
    assert layers["TopMetal2"] == (134, 0)
