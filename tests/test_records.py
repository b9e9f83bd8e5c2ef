import numpy as np
import pytest

from olegd import records
from olegd.logicbench import BenchError

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.lib /kit/cornerMOShv.lib mos_tt
.lib /kit/cornerRES.lib res_typ
.lib /kit/cornerCAP.lib cap_typ
.lib /kit/cornerHBT.lib hbt_typ
.lib /kit/cornerDIO.lib dio_tt
.temp 27
"""


def test_mismatch_header_swaps_each_library_once():
    text = records.mismatch_header(HEADER)
    assert text.count("mos_tt_mismatch") == 2
    assert "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "hbt_typ\n" in text and "dio_tt\n" in text


def test_mismatch_header_rejects_a_missing_library():
    with pytest.raises(BenchError):
        records.mismatch_header(HEADER.replace("res_typ", "res_nokit"))


def test_pool_reads_each_instance_relative_to_the_mean():
    vectors = {}
    currents = [1.0e-6, 1.1e-6, 0.9e-6]
    for index, current in enumerate(currents):
        vectors[f"i(vunit{index}c)"] = np.array([current / 2])
        vectors[f"i(vunit{index}d)"] = np.array([-current / 2])
    assert np.allclose(records.pool(vectors, "unit", 3), np.array(currents) / 1.0e-6)
    # swapped sides give the same spread, mirrored around the mean
    swapped = {name.replace("c)", "x)").replace("d)", "c)").replace("x)", "d)"): value for name, value in vectors.items()}
    assert np.allclose(records.pool(swapped, "unit", 3), np.array(currents) / 1.0e-6)


def test_pool_rejects_a_missing_instance():
    vectors = {"i(vunit0c)": np.array([1e-6]), "i(vunit0d)": np.array([-1e-6])}
    with pytest.raises(BenchError):
        records.pool(vectors, "unit", 2)
