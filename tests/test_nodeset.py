import pytest

from olegd import nodeset

NODES = [
    ("v(vdd)", 3.3),
    ("v(xdut.vc1)", 2.52563297156),
    ("v(xdut.xvcgen.ma_1)", 0.26349616007),
    ("v(n.xdut.xm1.nsg13_hv_nmos#bi)", 0.1),
    ("v(xdut.xbias.xr1.dt)", 0.0),
    ("v(xdut.xota.tail)", -0.0421),
    ("v(xdut.oap)", 1.19711791733),
    ("v(xdut.outp)", 1.19711791733),
    ("i(v.xdut.vprobe)", 2.5e-6),
]

LISTING = """\t* loop bench
  3653 : vdd vdd 0    3.300000000000000e+00
  3656 : rvcm vcmref vcm 100k
  3602 : v.xdut.vprobep xdut.oap xdut.outp 0
  3658 : iref refsup refout 10u
"""


def op_raw(nodes=NODES, plotname="Operating Point"):
    lines = ["Title: test", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(nodes)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, (name, _) in enumerate(nodes)]
    lines.append("Values:")
    lines.append(" 0\t" + "\n\t".join(f"{value:.15e}" for _, value in nodes))
    return "\n".join(lines) + "\n\n"


@pytest.fixture
def files(tmp_path):
    raw = tmp_path / "nodes.raw"
    raw.write_text(op_raw())
    listing = tmp_path / "listing.txt"
    listing.write_text(LISTING)
    return raw, listing, tmp_path / "nodeset.inc"


def test_known_nodesets(files):
    raw, listing, out = files
    assert nodeset.write(raw, listing, out, leave_out=[r"\.dt$"]) == 3
    assert out.read_text().splitlines() == [
        ".nodeset v(xdut.vc1)=2.52563297156",
        ".nodeset v(xdut.xvcgen.ma_1)=0.26349616007",
        ".nodeset v(xdut.xota.tail)=-0.0421",
    ]


def test_values_keep_their_sign_and_size(files):
    raw, _, _ = files
    voltages = nodeset.node_voltages(raw)
    assert voltages["xdut.xota.tail"] == pytest.approx(-0.0421, rel=1e-12)
    assert voltages["xdut.vc1"] == pytest.approx(2.52563297156, rel=1e-12)
    assert not any("#" in node for node in voltages)
    assert "v.xdut.vprobe" not in voltages


def test_source_terminals_of_the_listing():
    assert nodeset.source_terminals(LISTING) == {"vdd", "xdut.oap", "xdut.outp"}


def test_leave_out_patterns(files):
    raw, _, _ = files
    lines = nodeset.nodeset_lines(nodeset.node_voltages(raw), {"vdd"}, [r"\.dt$", r"^xdut\.xvcgen\."])
    assert [line.split("=")[0] for line in lines] == [
        ".nodeset v(xdut.vc1)", ".nodeset v(xdut.xota.tail)", ".nodeset v(xdut.oap)", ".nodeset v(xdut.outp)"]


@pytest.mark.parametrize("plotname", ["AC Analysis", "Transient Analysis", "DC transfer characteristic"])
def test_refuses_other_analyses(tmp_path, plotname):
    raw = tmp_path / "nodes.raw"
    raw.write_text(op_raw(plotname=plotname))
    with pytest.raises(nodeset.NodesetError, match="not an operating point"):
        nodeset.node_voltages(raw)


@pytest.mark.parametrize("keep", [0.3, 0.8, 0.95])
def test_refuses_a_cut_file(tmp_path, keep):
    text = op_raw()
    raw = tmp_path / "nodes.raw"
    raw.write_text(text[:int(len(text) * keep)])
    with pytest.raises(ValueError):
        nodeset.node_voltages(raw)


def test_refuses_a_cut_in_the_last_value(tmp_path):
    raw = tmp_path / "nodes.raw"
    raw.write_text(op_raw().rstrip("\n")[:-8])
    with pytest.raises(nodeset.NodesetError, match="cut off"):
        nodeset.node_voltages(raw)


def test_refuses_a_non_finite_voltage(tmp_path):
    raw = tmp_path / "nodes.raw"
    raw.write_text(op_raw(NODES[:2] + [("v(xdut.vcm)", float("nan"))]))
    with pytest.raises(nodeset.NodesetError, match="nan"):
        nodeset.node_voltages(raw)


def test_missing_files_fail(files, tmp_path):
    raw, listing, out = files
    with pytest.raises(OSError):
        nodeset.write(tmp_path / "absent.raw", listing, out)
    with pytest.raises(OSError):
        nodeset.write(raw, tmp_path / "absent.txt", out)


def test_listing_without_sources_fails(files):
    raw, listing, out = files
    listing.write_text("  3656 : rvcm vcmref vcm 100k\n")
    with pytest.raises(nodeset.NodesetError, match="no voltage source"):
        nodeset.write(raw, listing, out)


def test_nothing_left_fails(files):
    raw, _, _ = files
    with pytest.raises(nodeset.NodesetError, match="left out"):
        nodeset.nodeset_lines(nodeset.node_voltages(raw), set(), [r"."])
