"""Tests of scripts/sim_time.py, the summed simulation time that .ci/run
prints: known sums from files whose times are set here, the benches' order in
both orders of their sizes, and roots or run folders that must fail."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import sim_time  # noqa: E402

T0 = 1_800_000_000.0


def run_folder(path, start, seconds, post=None):
    """A run folder as signoff leaves it: run.log.cmd at the start, run.log at
    the end, post.log (after a post script) later still; a symlink like the
    d_cosim one, whose target's time must not count."""
    path.mkdir(parents=True)
    for name, when in (("run.sp", start - 0.5), ("run.log.cmd", start), ("run.log", start + seconds)):
        (path / name).write_text(name)
        os.utime(path / name, (when, when))
    if post is not None:
        (path / "post.log.cmd").write_text("post")
        os.utime(path / "post.log.cmd", (start + seconds, start + seconds))
        (path / "post.log").write_text("post")
        os.utime(path / "post.log", (start + seconds + post, start + seconds + post))
    target = path.parent / "far.vvp"
    if not target.exists():
        target.write_text("vvp")
    os.utime(target, (start + 10_000, start + 10_000))
    os.symlink(target, path / "cosim1")
    os.utime(path / "cosim1", (start, start), follow_symlinks=False)


def test_known_sums(tmp_path):
    top = tmp_path / "badge"
    run_folder(top / "spec" / "cal" / "tt_sample_1", T0, 100.0)
    run_folder(top / "spec" / "cal" / "tt_sample_2", T0 + 5, 50.0)
    run_folder(top / "spec" / "ac" / "tt", T0, 30.0, post=2.0)
    sums = sim_time.bench_times([top])
    assert sums["badge/spec/cal"][0] == 2
    assert sums["badge/spec/cal"][1] == pytest.approx(150.0, abs=1e-3)
    assert sums["badge/spec/ac"][1] == pytest.approx(32.0, abs=1e-3)
    lines = sim_time.report(sums)
    assert lines[-1] == "sim_time_total runs=3 s=182.0 h=0.051"


@pytest.mark.parametrize("big, small", [("aa", "zz"), ("zz", "aa")])
def test_longest_first_either_order(tmp_path, big, small):
    top = tmp_path / "badge"
    run_folder(top / "spec" / big / "tt", T0, 300.0)
    run_folder(top / "spec" / small / "tt", T0, 20.0)
    lines = sim_time.report(sim_time.bench_times([top]))
    assert lines[0] == f"sim_time badge/spec/{big} runs=1 s=300.0"
    assert lines[1] == f"sim_time badge/spec/{small} runs=1 s=20.0"


def test_two_roots_add(tmp_path):
    run_folder(tmp_path / "badge" / "spec" / "thd" / "tt", T0, 40.0)
    run_folder(tmp_path / "core" / "spec" / "core_range" / "tt", T0, 10.0)
    lines = sim_time.report(sim_time.bench_times([tmp_path / "badge", tmp_path / "core"]))
    assert "sim_time core/spec/core_range runs=1 s=10.0" in lines
    assert lines[-1].startswith("sim_time_total runs=2 s=50.0 ")


def test_missing_root_fails(tmp_path):
    with pytest.raises(sim_time.BadRun):
        sim_time.bench_times([tmp_path / "nothing"])


def test_root_without_runs_fails(tmp_path):
    (tmp_path / "badge" / "spec").mkdir(parents=True)
    with pytest.raises(sim_time.BadRun):
        sim_time.bench_times([tmp_path / "badge"])


def test_run_that_never_logged_fails(tmp_path):
    folder = tmp_path / "badge" / "spec" / "cal" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice")
    os.utime(folder / "run.log.cmd", (T0, T0))
    with pytest.raises(sim_time.BadRun):
        sim_time.bench_times([tmp_path / "badge"])


def test_command_line_fails_on_missing_root(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "sim_time.py"), str(tmp_path / "none")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "no such folder" in done.stderr


def test_a_fault_wrapping_its_rerun_is_not_counted_twice(tmp_path):
    top = tmp_path / "badge"
    run_folder(top / "faults" / "f1" / "run" / "spec" / "stab" / "tt", T0 + 1, 40.0)
    run_folder(top / "faults" / "f1" / "run" / "spec" / "stab" / "ss_hot", T0 + 1, 60.0)
    wrapper = top / "faults" / "f1"
    for name, when in (("run.log.cmd", T0), ("run.log", T0 + 62)):
        (wrapper / name).write_text(name)
        os.utime(wrapper / name, (when, when))
    sums = sim_time.bench_times([top])
    assert sums == {"badge/faults/f1/run/spec/stab": [2, pytest.approx(100.0, abs=1e-3)]}
