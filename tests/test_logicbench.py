import pytest

from olegd import logicbench


def test_flatten_inlines_sets_the_code_and_points_at_the_local_library(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "part.inc").write_text(
        "* part\n.model ctrl d_cosim sim_args=[\"$ROOT/build/cosim/bessel_ctrl.vvp\"]\nR1 a b 1k\n")
    (tmp_path / "benches" / "deck.sp").write_text(
        "* deck\n.param code=32\n.include $ROOT/benches/part.inc\n.include $ROOT/spice/other.spice\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "other.spice").write_text("* other\nX1 a b sub\n")
    text = logicbench.flatten(str(tmp_path), "benches/deck.sp", 41)
    assert text.splitlines()[0] == "* deck"
    assert ".param code=41" in text and "code=32" not in text
    assert 'sim_args=["./bessel_ctrl.vvp"]' in text
    assert "R1 a b 1k" in text and "X1 a b sub" in text and "$ROOT" not in text


def test_flatten_fails_on_a_missing_include(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "deck.sp").write_text("* deck\n.include $ROOT/benches/none.inc\n")
    with pytest.raises(OSError):
        logicbench.flatten(str(tmp_path), "benches/deck.sp", None)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logicbench.main(["logicbench", "main"]) == 1



RECORD = "code = 33\nsearched 32 0.759386\nsearched 33 0.752843\nsearched 34 0.746365\n"


def test_search_record_reads_the_code_and_each_delay():
    code, delays = logicbench.search_record(RECORD)
    assert code == 33
    assert delays == {32: pytest.approx(0.759386), 33: pytest.approx(0.752843), 34: pytest.approx(0.746365)}


@pytest.mark.parametrize("output", ["", "searched 33 0.75\n", "code = 33\ncode = 34\nsearched 33 0.75\n",
                                    "code = 33\nsearched 32 0.76\n", "code = 33\nsearched 33 abc\n",
                                    "code = 33\nsearched 33 -0.75\n",
                                    "code = 33\nsearched 64 0.75\nsearched 33 0.75\n",
                                    "code = 33\nsearched 33 0.75\nsearched 33 0.76\n", "code = 33\nsearched 33\n"])
def test_missing_or_garbled_search_record_fails(output):
    with pytest.raises(logicbench.BenchError):
        logicbench.search_record(output)
