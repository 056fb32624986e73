"""The Verilog-A model's output offset in three terms (model/badge_vga.va,
design review H1): input-referred vos (scaled by A1(x) A2(x) aout),
referred to S1's output vos1 (by A2(x) aout) and independent of x voso (at
the output). The model is compiled by OpenVAF and run in ngspice: one
operating point of a deck with one model instance for each case and x, the
input shorted (cal high) and the trim at its zero-current code."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
XS = (-0.7, 0.0, 0.7)
# a known card (not the fitted one), so that each term's law is plain here
CARD = dict(k1=1.5, np1=0.8, nd1=0.5, f1=0.1, k2=0.9, np2=0.7, nd2=0.3, f2=0.2, aout=8.0,
            vsat=1.5, cmid=32)
# three terms of one sample; unequal, with signs that partly cancel
TERMS = dict(vos=1.5e-3, vos1=-4e-3, voso=20e-3)
CASES = {"all": TERMS, "vos": {"vos": TERMS["vos"]}, "vos1": {"vos1": TERMS["vos1"]},
         "voso": {"voso": TERMS["voso"]}, "none": {}}


def expected(x, vos=0.0, vos1=0.0, voso=0.0):
    """The model header's law: vsat tanh((aout (A2 (A1 vos + vos1)) + voso) / vsat)."""
    c = CARD
    a1 = c["k1"] * (1 + x) ** c["np1"] / (1 - x + c["f1"]) ** c["nd1"]
    a2 = c["k2"] * (1 + x) ** c["np2"] / (1 - x + c["f2"]) ** c["nd2"]
    return c["vsat"] * math.tanh((c["aout"] * a2 * (a1 * vos + vos1) + voso) / c["vsat"])


def deck():
    lines = ["model offset test: three terms at x = -0.7, 0, +0.7",
             f"Vdd vdd 0 {VDD}", "Vocm vocm 0 0.9", "Vip inp 0 1.0", "Vim inm 0 1.0",
             f"Vcal cal 0 {VDD}",
             # code 32: t5 high, t4..t0 low; the card's cmid = 32 makes vtrim zero
             f"Vt5 t5 0 {VDD}"] + [f"Vt{k} t{k} 0 0" for k in range(5)]
    names = []
    for i, x in enumerate(XS):
        lines += [f"Vcp{i} cp{i} 0 {0.9 + x / 2}", f"Vcn{i} cn{i} 0 {0.9 - x / 2}"]
        for case, terms in CASES.items():
            name = f"{case}_{i}"
            params = " ".join(f"{k}={v}" for k, v in {**CARD, **terms}.items())
            lines += [f"N{name} inp inm op_{name} om_{name} vocm cp{i} cn{i} cal t5 t4 t3 t2 t1 t0 "
                      f"k_{name} vdd 0 m_{name}",
                      f".model m_{name} badge_vga {params}"]
            names.append(name)
    lines += [".control", "pre_osdi ./badge_vga.osdi", "op"]
    lines += [f"print v(op_{n}) - v(om_{n})" for n in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


@pytest.fixture(scope="module")
def offsets(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH: the test can't run")
    tmp = tmp_path_factory.mktemp("model_offset")
    subprocess.run(["openvaf", str(ROOT / "model/badge_vga.va"), "-o", str(tmp / "badge_vga.osdi")],
                   check=True, capture_output=True, timeout=120)
    text, names = deck()
    (tmp / "run.sp").write_text(text)
    (tmp / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(tmp)})
    out = done.stdout + done.stderr
    assert done.returncode == 0, out
    assert not re.search(r"^\s*(error|fatal)", out, re.I | re.M), out
    found = {}
    for name in names:
        match = re.search(rf"^v\(op_{name}\)\s*-\s*v\(om_{name}\)\s*=\s*(\S+)", out, re.M | re.I)
        assert match, f"no output of {name} in:\n{out}"
        found[name] = float(match[1])
    return found


@pytest.mark.parametrize("i,x", list(enumerate(XS)))
def test_three_terms_give_the_known_offset(offsets, i, x):
    want = expected(x, **TERMS)
    assert offsets[f"all_{i}"] == pytest.approx(want, rel=1e-4, abs=1e-7)


@pytest.mark.parametrize("term", ["vos", "vos1", "voso"])
def test_each_term_follows_its_own_law(offsets, term):
    got = [offsets[f"{term}_{i}"] for i in range(len(XS))]
    want = [expected(x, **{term: TERMS[term]}) for x in XS]
    assert got == pytest.approx(want, rel=1e-4, abs=1e-7)


def test_the_laws_differ_as_the_stages_gains(offsets):
    # voso does not move with x; vos's output over vos1's is A1(x) vos / vos1,
    # so it rises with x
    vo = [offsets[f"voso_{i}"] for i in range(len(XS))]
    assert max(vo) - min(vo) < 1e-6 * abs(vo[0])
    c = CARD
    for i, x in enumerate(XS):
        a1 = c["k1"] * (1 + x) ** c["np1"] / (1 - x + c["f1"]) ** c["nd1"]
        ratio = offsets[f"vos_{i}"] / offsets[f"vos1_{i}"]
        assert ratio == pytest.approx(a1 * TERMS["vos"] / TERMS["vos1"], rel=1e-3)


def test_default_card_has_no_offset(offsets):
    assert all(abs(offsets[f"none_{i}"]) < 1e-9 for i in range(len(XS)))


def test_known_answers_are_not_trivial():
    # the known answers tell a factor of 2 and a swapped sign in any one term
    for x in XS:
        base = expected(x, **TERMS)
        for term in TERMS:
            for factor in (2.0, -1.0):
                moved = expected(x, **{**TERMS, term: TERMS[term] * factor})
                assert abs(moved - base) > 1e-3 * abs(base) + 1e-6
