import os
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "tools" / "run_budget.py"


def make_run(spec, bench, where, start, end):
    folder = spec / bench / where
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("* deck\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


def run(spec, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(spec), *options], capture_output=True, text=True)


def table_rows(spec):
    """The budget table of a run, each row split into its cells by its first cell."""
    result = run(spec)
    assert result.returncode == 0
    return {line.split()[0]: line.split() for line in result.stdout.splitlines() if line.strip()}


def test_budget_sums_runs_per_bench(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "cmrr", "tt_sample_1", 1000, 1060)
    make_run(spec, "cmrr", "slow_cold_sample_1", 1000, 1120)
    make_run(spec, "gain", "tt", 1000, 1030)
    rows = table_rows(spec)
    assert rows["cmrr"] == ["cmrr", "2", "3.0", "120", "120"]
    assert rows["gain"] == ["gain", "1", "0.5", "30", "none"]
    assert rows["all"] == ["all", "3", "3.5"]


def test_budget_keeps_other_corners_out_of_the_slow_cold_column(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "startup", "slow_cold", 1000, 1040)
    make_run(spec, "startup", "slow_cold_bcs", 1000, 1300)
    make_run(spec, "leak", "slow_cold_bcs", 1000, 1600)
    rows = table_rows(spec)
    assert rows["startup"] == ["startup", "2", "5.7", "300", "40"]
    assert rows["leak"] == ["leak", "1", "10.0", "600", "none"]


def test_budget_fails_without_runs(tmp_path):
    (tmp_path / "spec").mkdir()
    result = run(tmp_path / "spec")
    assert result.returncode != 0
    assert "no bench runs" in result.stderr


def test_budget_fails_without_folder(tmp_path):
    result = run(tmp_path / "missing")
    assert result.returncode != 0


def test_replay_starts_benches_in_the_order_the_rows_name_them(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "gain", "tt", 1000, 1060)
    make_run(spec, "gain", "slow_cold", 1000, 1060)
    make_run(spec, "long", "tt", 1000, 1300)
    # As in the project, the configurations sit in signoff/ and name their includes from the root.
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text('[[spec]]\nname = "g"\nfigure = "gain.g"\n')
    (tmp_path / "signoff" / "own.toml").write_text('include = "signoff/limits.toml"\n[[spec]]\nname = "l"\n'
                                                   'figure = "long.l"\n[[spec]]\nname = "g2"\nfigure = "gain.g2"\n')
    result = run(spec, "--replay", str(tmp_path / "signoff" / "own.toml"), "--cores", "2")
    assert result.returncode == 0, result.stderr
    # Both gain runs go first, one to each worker; the long run waits a minute for one.
    assert "2 cores" in result.stdout
    assert ": 6.0 minutes; long, the bench of the longest run, starts at 1.0 minutes" in result.stdout


def test_replay_fails_on_a_bench_that_no_row_names(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "gain", "tt", 1000, 1060)
    make_run(spec, "stray", "tt", 1000, 1060)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "own.toml").write_text('[[spec]]\nname = "g"\nfigure = "gain.g"\n')
    result = run(spec, "--replay", str(tmp_path / "signoff" / "own.toml"))
    assert result.returncode != 0
    assert "stray" in result.stderr
