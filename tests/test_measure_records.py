import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.records import gather, statistics  # noqa: E402


def write_run(bench, run, lines, log="post.log"):
    folder = bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text("\n".join(lines) + "\n")


def bench_with_samples(tmp_path, values):
    bench = tmp_path / "ac"
    write_run(bench, "tt", ["f0_a_hz = 5000", "q_a = 2"])
    for number, (f0, q) in enumerate(values, 1):
        write_run(bench, f"tt_sample_{number}", [f"f0_a_hz = {f0}", f"q_a = {q}"])
    return bench


@pytest.mark.parametrize("values", [[(4900, 1.8), (5100, 2.2), (5000, 2.0)],
                                    [(5100, 2.2), (5000, 2.0), (4900, 1.8)]])
def test_statistics_of_samples_in_either_order(tmp_path, values):
    bench = bench_with_samples(tmp_path, values)
    table = gather(bench, ["f0_a_hz", "q_a"], samples=True)
    assert sorted(table) == ["tt_sample_1", "tt_sample_2", "tt_sample_3"]
    count, mean, sigma, least, greatest = statistics(table, ["f0_a_hz", "q_a"])["f0_a_hz"]
    assert (count, least, greatest) == (3, 4900, 5100)
    assert mean == pytest.approx(5000)
    assert sigma == pytest.approx(100)
    assert statistics(table, ["q_a"])["q_a"][2] == pytest.approx(0.2)


def test_corner_runs_leave_samples_out(tmp_path):
    bench = bench_with_samples(tmp_path, [(4900, 1.8)])
    write_run(bench, "fast_hot", ["f0_a_hz = 5300", "q_a = 2.1"], log="run.log")
    table = gather(bench, ["f0_a_hz"], samples=False)
    assert table == {"fast_hot": {"f0_a_hz": 5300.0}, "tt": {"f0_a_hz": 5000.0}}


@pytest.mark.parametrize("line, fault", [
    ("q_a = 2.x", "no figure q_a"),
    ("q_a 2.0", "no figure q_a"),
    ("q_a = nan", "q_a is nan"),
])
def test_bad_figure_fails(tmp_path, line, fault):
    bench = tmp_path / "ac"
    write_run(bench, "tt_sample_1", ["f0_a_hz = 5000", line])
    with pytest.raises(MeasureError, match=fault):
        gather(bench, ["f0_a_hz", "q_a"], samples=True)


def test_missing_folder_and_no_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such bench folder"):
        gather(tmp_path / "none", ["q_a"], samples=True)
    bench = tmp_path / "ac"
    write_run(bench, "tt", ["q_a = 2"])
    with pytest.raises(MeasureError, match="holds no sample runs"):
        gather(bench, ["q_a"], samples=True)


def test_command_line_exits_2_on_a_failed_run(tmp_path):
    bench = bench_with_samples(tmp_path, [(4900, 1.8), (5100, 2.2)])
    (bench / "tt_sample_2" / "post.log").write_text("Error: timestep too small\n")
    result = subprocess.run([sys.executable, "-m", "measure", "samples", str(bench), "q_a"],
                            cwd=ROOT, capture_output=True, text=True)
    assert (result.returncode, result.stdout) == (2, "")
    assert "tt_sample_2" in result.stderr
