# ======================================================================================================
# test_cost.py: the cost table and a bench's own CPU time
# ======================================================================================================
"""bench/cost_table.py and toril/cost.py on made-up run folders with known times."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import cost_table  # noqa: E402
from toril import cost  # noqa: E402


def make_run(folder, start, end, cpu=None, blocks=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log.cmd").write_text("cd x && python3 bench/x.py\n")
    (folder / "command.log").write_text("a = 1\n" + (f"bench_cpu_s = {cpu}\n" if cpu is not None else ""))
    if blocks is not None:
        (folder / "model_run").mkdir()
        (folder / "model_run" / "blocks.json").write_text('{"cpu_s": %s}' % blocks)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))


def test_runs_in_start_order_with_wall_and_cpu(tmp_path):
    make_run(tmp_path / "spec" / "lane" / "tt", 1000, 2200, cpu=1190.5)
    make_run(tmp_path / "spec" / "flow" / "tt", 940, 1600, cpu=2400)
    make_run(tmp_path / "faults" / "f" / "run" / "spec" / "model" / "ss_hot", 2300, 2420, cpu=118,
             blocks='{"cmp_trip": 10.0, "drv": 30.5}')
    make_run(tmp_path / "faults" / "g", 2500, 2510, cpu=9.5)
    (tmp_path / "faults" / "g" / "command.log.cmd").rename(tmp_path / "faults" / "clean-1.log.cmd")
    (tmp_path / "faults" / "g" / "command.log").rename(tmp_path / "faults" / "clean-1.log")
    make_run(tmp_path / "faults" / "g", 2510, 2530, cpu=10.0)
    runs = cost_table.collect(tmp_path)
    assert [(r["phase"], r["bench"], r["corner"]) for r in runs] == [
        ("spec", "flow", "tt"), ("spec", "lane", "tt"), ("fault f", "model", "ss_hot"),
        ("faults, clean run", "command", "-"), ("fault g", "command", "-")]
    assert cost_table.blocks_shares(runs) == [("fault f model ss_hot", {"cmp_trip": 10.0, "drv": 30.5})]
    runs = [r for r in runs if r["bench"] != "command"]
    assert runs[1]["end"] - runs[1]["start"] == 1200 and runs[1]["cpu_s"] == 1190.5
    lines = cost_table.table(runs)
    assert "| spec | flow | tt | 0.0 | 11.0 | 40.0 |" in lines
    assert "| fault f | model | ss_hot | 22.7 | 2.0 | 2.0 |" in lines
    total = [x for x in cost_table.summary(runs) if x.startswith("| all |")]
    assert total == ["| all | | 3 | 61.8 | | 24.7 |"]
    shares = cost_table.blocks_shares(runs)
    assert shares == [("fault f model ss_hot", {"cmp_trip": 10.0, "drv": 30.5})]
    assert cost_table.blocks_table(shares)[-1] == "| fault f model ss_hot | 10.0 | 30.5 | 40.5 |"


def test_missing_cpu_is_listed_not_zero(tmp_path):
    make_run(tmp_path / "spec" / "logic" / "tt", 0, 60)
    runs = cost_table.collect(tmp_path)
    assert runs[0]["cpu_s"] is None
    assert "not printed" in cost_table.table(runs)[-1]
    assert "(1 not printed)" in cost_table.summary(runs)[-1]


def test_missing_log_or_folder_fails(tmp_path):
    with pytest.raises(cost_table.TableError):
        cost_table.collect(tmp_path)
    (tmp_path / "spec" / "lane" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "lane" / "tt" / "command.log").write_text("x = 1\n")
    with pytest.raises(cost_table.TableError):
        cost_table.collect(tmp_path)
    assert cost_table.main([str(tmp_path / "none")]) == 1


def test_bench_figures_add_children():
    times = os.times_result((2.0, 0.5, 30.0, 1.5, 0.0))
    got = cost.figures(times, now=cost._START + 12.0)
    assert got == {"bench_cpu_s": 34.0, "bench_wall_s": 12.0}
