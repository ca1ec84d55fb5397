"""Known answers for scripts/ci_times.py: run lengths from the run folders' file times."""

import os

import ci_times


def make_run(root, path, start, end, log="run.log"):
    folder = os.path.join(root, *path)
    os.makedirs(folder, exist_ok=True)
    for name, when in ((log + ".cmd", start), (log, end)):
        file = os.path.join(folder, name)
        open(file, "w").close()
        os.utime(file, (when, when))


def test_runs_grouped_by_configuration_and_bench(tmp_path):
    root = str(tmp_path)
    make_run(root, ["insdbl", "spec", "doubler", "tt_a"], 1000, 1120)
    make_run(root, ["insdbl", "spec", "doubler", "tt_b"], 1000, 1060)
    make_run(root, ["insdbl", "faults", "slip", "run", "spec", "startup", "tt"], 2000, 2030)
    make_run(root, ["insdbl", "faults", "slip"], 1990, 2040)
    make_run(root, ["insdbl_core", "spec", "core", "tt"], 3000, 3010)
    times = ci_times.bench_times(root)
    assert sorted(times[("insdbl", "doubler")]) == [60.0, 120.0]
    assert times[("insdbl", "fault slip: startup")] == [30.0]
    assert times[("insdbl_core", "core")] == [10.0]
    assert len(times) == 3


def test_folder_without_its_log_is_not_a_run(tmp_path):
    folder = tmp_path / "insdbl" / "spec" / "doubler" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("")
    assert ci_times.bench_times(str(tmp_path)) == {}


def test_command_benches_counted_and_flow_kept_apart(tmp_path, capsys):
    root = str(tmp_path)
    make_run(root, ["insdbl", "spec", "doubler", "tt"], 1000, 1060)
    make_run(root, ["insdbl", "spec", "model", "tt_a"], 1000, 1030, "command.log")
    make_run(root, ["insdbl", "spec", "flow", "tt"], 1000, 1090, "command.log")
    times = ci_times.bench_times(root)
    assert times[("insdbl", "model")] == [30.0]
    assert times[("insdbl", "flow")] == [90.0]
    import sys
    sys.argv = ["ci_times", root]
    assert ci_times.main() == 0
    out = capsys.readouterr().out
    assert "flow (not simulation)" in out
    assert out.strip().splitlines()[-1].split() == ["simulation", "2", "1.5"]
