"""Tests of the calibration logic's d_cosim wrapper through ngspice
(tests/cases/cosim_smoke.sp, behavioural plant, no kit models): the code found
on the trim outputs and on the read port, and the timing from en. recal,
force_en and the forced code are tied low there (their behaviour is the logic
bench's: benches/logic.sh)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
VVP = ROOT / "build" / "logic" / "badge_cal.vvp"
TIMEOUT_S = 120  # a missing or broken .vvp makes ngspice hang


def build_logic():
    for tool in ("make", "iverilog", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH: the logic test can't run")
    subprocess.run(["make", "-f", "rtl/logic.mk", "logic"], cwd=ROOT, check=True,
                   capture_output=True, text=True, timeout=TIMEOUT_S)


def run_smoke(tmp_path, vos, root=ROOT):
    """Run the smoke deck with output offset vos (V); return its figures."""
    vvp = Path(root) / "build" / "logic" / "badge_cal.vvp"
    if not vvp.is_file():
        raise FileNotFoundError(f"{vvp} is missing (make logic)")
    text = DECK.read_text()
    text, n = re.subn(r"^\.param vos=\S+", f".param vos={vos}", text, flags=re.M)
    if n != 1:
        raise ValueError("the deck has no '.param vos=' line")
    # ngspice lowers the case of a path in sim_args, so a project folder with a
    # capital letter in its path would make it hang: link the logic here and
    # name it by a relative path, as signoff does for its runs.
    link = tmp_path / "badge_cal.vvp"
    link.symlink_to(vvp)
    if "$ROOT/build/logic/badge_cal.vvp" not in text:
        raise ValueError("the deck does not load $ROOT/build/logic/badge_cal.vvp")
    text = text.replace("$ROOT/build/logic/badge_cal.vvp", "./badge_cal.vvp")
    deck = tmp_path / "cosim_smoke.sp"
    deck.write_text(text)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    return figures(proc.stdout, proc.returncode)


def figures(log, returncode=0):
    """The 'name = number' lines the deck echoes; a missing one is an error."""
    if returncode != 0:
        raise RuntimeError(f"ngspice exited {returncode}")
    found = {}
    for name in ("final_code", "read_code", "done_us", "cal_us"):
        m = re.search(rf"^{name} = (\S+)\s*$", log, flags=re.M)
        if m is None:
            raise ValueError(f"{name} not printed")
        found[name] = float(m.group(1))
    return found


@pytest.fixture(scope="module", autouse=True)
def built():
    build_logic()


# Plant: out = vos + 10.5 mV * (code - 32); the search keeps the largest code
# whose output is below zero. Codes typed from that rule: +137 mV -> 18.95 -> 18;
# -200 mV -> 51.05 -> 51; beyond both ends of the +-336 mV span -> 0 and 63.
# A swapped comparator sign gives 63 and 0 for the first two, a doubled LSB 25 and 41.
@pytest.mark.parametrize("vos, code", [(0.137, 18), (-0.200, 51), (0.5, 0), (-0.5, 63)])
def test_known_code(tmp_path, vos, code):
    result = run_smoke(tmp_path, vos)
    assert result["final_code"] == code
    # The read port (c0..c5, the new output vector's low bits) holds the same
    # code: a port map shifted by one or in the wrong order gives another.
    assert result["read_code"] == code


def test_done_time(tmp_path):
    # en at 100 ns, clk edges at 10 + 50k ns, bias_ok at 400 ns: bias_ok is
    # synchronised at the 460 ns edge, 16 cycles later (1260 ns) the first trial,
    # 12 cycles of search later (1860 ns) cal_done, plus 0.5 ns of d_cosim delay
    # and two 0.2 ns bridges: 1.761 us from en. One cycle more or less is 0.05 us.
    result = run_smoke(tmp_path, 0.137)
    assert result["done_us"] == pytest.approx(1.761, abs=0.005)
    assert result["done_us"] < 2.0
    # cal rises at the third edge after en (two of synchroniser, one of state).
    assert result["cal_us"] == pytest.approx(0.111, abs=0.005)


def test_missing_logic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_smoke(tmp_path, 0.137, root=tmp_path)


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        figures("final_code = 18\n")
    with pytest.raises(RuntimeError):
        figures("final_code = 18\nread_code = 18\ndone_us = 1.76\ncal_us = 0.11\n",
                returncode=1)
