import os

import pytest

from argot import ci_cpu

LOG = """== pending
argot:spec:hold_drift   over
== build
time: 20.0 s wall, 11.5 s user, 1.5 s system
== signoff run signoff/argot.toml
SIGNOFF OPEN argot
time: 2400.0 s wall, 14000.0 s user, 400.0 s system
"""


def test_jobs_add_user_and_system():
    assert ci_cpu.jobs(LOG) == [("build", 20.0, 13.0), ("signoff run signoff/argot.toml", 2400.0, 14400.0)]


@pytest.mark.parametrize("text", [
    "== build\nmake: *** [all] Error 2\n",
    "== build\n== flow\ntime: 1.0 s wall, 1.0 s user, 0.0 s system\n",
    "time: 1.0 s wall, 1.0 s user, 0.0 s system\n",
    "== pending\nnothing timed\n",
])
def test_untimed_or_stray_lines_fail(text):
    with pytest.raises(ci_cpu.LogError):
        ci_cpu.jobs(text)


def test_runs_by_bench_and_fault(tmp_path):
    def run(path, start, end, marker):
        path.mkdir(parents=True)
        for name, stamp in ((marker, start), ("run.log", end)):
            (path / name).write_text("")
            os.utime(path / name, (stamp, stamp))

    run(tmp_path / "spec" / "oc" / "tt", 100, 160, "run.sp")
    run(tmp_path / "spec" / "oc" / "tt_sample_1", 100, 170, "run.sp")
    run(tmp_path / "spec" / "adc_dc" / "tt", 0, 1500, "command.log.cmd")
    run(tmp_path / "faults" / "cdac_bits_crossed" / "run" / "spec" / "model" / "tt", 0, 90, "command.log.cmd")
    found = ci_cpu.runs(tmp_path)
    assert sorted(found[("", "oc")]) == [60, 70]
    assert found[("", "adc_dc")] == [1500]
    assert found[("cdac_bits_crossed", "model")] == [90]


def test_empty_signoff_folder_fails(tmp_path):
    (tmp_path / "ci.log").write_text(LOG)
    with pytest.raises(ci_cpu.LogError, match="no run folders"):
        ci_cpu.table(tmp_path / "ci.log", [tmp_path])
