import math
import os
import re
import shutil
import subprocess

import pytest

from olegd.logicbench import flatten

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
with open(os.path.join(ROOT, "benches", "trim_search.ctl")) as _handle:
    TARGET = float(re.search(r"^set target = (\S+)$", _handle.read(), re.M).group(1))

DECK = """* trim search on a stand-in delay
.param code=32
.param vddd=1.2
Vddd vddd 0 {vddd}
Vt0 t0 0 {vddd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vddd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vddd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vddd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vddd*(floor(code/16)-2*floor(code/32))}
Vt5 t5 0 {vddd*(floor(code/32)-2*floor(code/64))}
Bcode c 0 v=(v(t0)+2*v(t1)+4*v(t2)+8*v(t3)+16*v(t4)+32*v(t5))/1.2
Rcode c 0 1k
.control
set num_threads=1
.include $ROOT/benches/trim_search.ctl
echo "code = $code"
echo "evaluations = $&evaluations"
op
let applied = v(c)
echo "applied = $&applied"
.endc
.end
"""

# the delay at the applied code, by a law of the code in place of the filter; an included file's
# first line is its title
STAND_IN = """* stand-in delay
op
let c = v(c)
let gd = {law}
set delay100 = "$&gd"
destroy all
"""


def search(tmp_path, law):
    (tmp_path / "benches").mkdir(exist_ok=True)
    for name in ("trim_search.ctl", "set_code.ctl"):
        shutil.copy(os.path.join(ROOT, "benches", name), tmp_path / "benches")
    (tmp_path / "benches" / "delay100.ctl").write_text(STAND_IN.format(law=law))
    (tmp_path / "benches" / "deck.sp").write_text(DECK)
    (tmp_path / "run.sp").write_text(flatten(str(tmp_path), "benches/deck.sp", None))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    code = re.findall(r"^code = (\d+)\s*$", result.stdout, re.M)
    count = re.findall(r"^evaluations = (\d+)\s*$", result.stdout, re.M)
    applied = re.findall(r"^applied = (\S+)\s*$", result.stdout, re.M)
    if code:
        assert applied and float(applied[0]) == pytest.approx(int(code[0]), abs=1e-6)
    return result.returncode, (int(code[0]) if code else None), (int(count[0]) if count else None)


def nearest(delay):
    """The nearer code of the pair around the target, or the end code, by trying every code."""
    above = [c for c in range(64) if delay(c) > TARGET]
    lo = max(above) if above else -1
    if lo == 63:
        return 63
    if lo < 0:
        return 0
    return lo if abs(delay(lo) - TARGET) < abs(delay(lo + 1) - TARGET) else lo + 1


# Each law crosses the target at the code in its name
LAWS = {
    "linear at 33.4": (f"{TARGET} * (1 + 0.008 * (33.4 - c))", lambda c: TARGET * (1 + 0.008 * (33.4 - c)), 33),
    "steep at 57.7": (f"{TARGET} * exp(0.012 * (57.7 - c))", lambda c: TARGET * math.exp(0.012 * (57.7 - c)), 58),
    "shallow at 9.8": (f"{TARGET} * (1 + 0.003 * (9.8 - c))", lambda c: TARGET * (1 + 0.003 * (9.8 - c)), 10),
    "past code 63": (f"{TARGET} * (1 + 0.008 * (64.3 - c))", lambda c: TARGET * (1 + 0.008 * (64.3 - c)), 63),
    "below code 0": (f"{TARGET} * (1 + 0.008 * (-2.5 - c))", lambda c: TARGET * (1 + 0.008 * (-2.5 - c)), 0),
}


@pytest.mark.parametrize("name", LAWS)
def test_search_picks_the_nearer_code_of_the_pair(tmp_path, name):
    law, delay, expected = LAWS[name]
    assert nearest(delay) == expected
    status, code, count = search(tmp_path, law)
    assert status == 0
    assert code == expected
    assert count <= 5


def test_search_fails_without_a_delay(tmp_path):
    status, code, _ = search(tmp_path, "-1e-9")
    assert status != 0
    assert code is None


def test_search_that_never_finds_the_pair_fails(tmp_path):
    # a delay that rises with the code hides the target from every secant step
    status, code, _ = search(tmp_path, f"{TARGET} * (1 + 0.008 * (c - 40.5))")
    assert status != 0
    assert code is None


def test_the_model_and_the_code_measure_trim_to_the_same_target():
    from olegd import measure, model
    assert TARGET == pytest.approx(model.TARGET, rel=1e-9)
    assert TARGET == pytest.approx(measure.TARGET_US * 1e-6, rel=1e-9)
    assert 0.7425e-6 < TARGET < 0.7575e-6
