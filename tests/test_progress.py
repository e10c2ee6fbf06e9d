# ======================================================================================================
# test_progress.py: progress lines from ngspice's reference values
# ======================================================================================================
"""toril/progress.py and spicerun's reading of ngspice on made-up streams with known values."""
import io
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from toril import progress, spicerun  # noqa: E402

# ngspice's stdout with `set norefvalue` (its form: blank lines, a node table, the end marker)
QUIET = (b"\nCircuit: * test\n\nInitial Transient Solution\n--------------------------\n\n"
         b"Node                                   Voltage\na                                            0\n\n\n"
         b"No. of Data Rows : 2000008\ndone_x = 1\nngspice-45 done\n")
VALUES = [4.86193e-09, 1.00941e-08, 2.4e-08, 3.32e-08]


def fragment(value):
    return b" Reference value : " + f"{value: 12.5e}".encode() + b"\r"


def loud():
    """QUIET with the fragments ngspice prints without `set norefvalue`, the last just before a newline."""
    at = QUIET.index(b"\nNo. of Data Rows")
    return QUIET[:at] + b"".join(fragment(v) for v in VALUES) + QUIET[at:]


class Clock:
    """A clock that moves on by step seconds at each reading."""

    def __init__(self, step):
        self.now, self.step = 0.0, step

    def __call__(self):
        self.now += self.step
        return self.now


def reporter(step=10.0):
    stream = io.StringIO()
    return progress.Progress("lane", "tt", stream=stream, clock=Clock(step)), stream


# ---------------------------------------------------------------- the stream

def test_stripped_stream_is_the_quiet_log():
    assert progress.strip_references(loud()) == QUIET
    # the text as subprocess.run(text=True) decodes the same bytes
    assert spicerun.as_text(QUIET) == QUIET.decode()
    assert spicerun.as_text(b"a\r\nb\rc\n") == "a\nb\nc\n"


@pytest.mark.parametrize("cut", range(1, 60, 7))
def test_values_found_once_in_any_chunking(cut):
    data = loud()
    follower = reporter()[0].follow("lane_run", 33.2e-9)
    found = []
    for i in range(0, len(data), cut):
        found += follower.feed(data[i:i + cut])
    assert found == VALUES


def test_garbled_fragments_are_no_progress_and_stay_in_the_log():
    garbled = (b" Reference value : 1.2x3e-09\r" + b" Reference value : \r" + b" Reference value :  5.0e-09\n"
               + b"Reference value :  6.0e-09\r")
    follower = reporter()[0].follow("lane_run", 33.2e-9)
    assert follower.feed(garbled + fragment(7e-9)) == [7e-9]
    assert follower.reached == 7e-9
    assert progress.strip_references(QUIET + garbled) == QUIET + garbled


# ---------------------------------------------------------------- the lines

def test_transient_lines_every_step_with_the_right_time():
    bench, stream = reporter(step=10.0)
    follower = bench.follow("lane_run", 33.2e-9)
    for value in (1e-9, 2.4e-9, 2.5e-9, 10e-9):
        follower.feed(fragment(value))
    lines = stream.getvalue().splitlines()
    # 1.0 ns is 3 % (no line), 2.4 ns 7.2 % (a line), 2.5 ns within the same 5 % step, 10 ns 30 %
    assert lines == ["[lane tt] lane_run: transient 2.4 of 33.2 ns", "[lane tt] lane_run: transient 10.0 of 33.2 ns"]


def test_no_line_within_the_least_interval():
    bench, stream = reporter(step=1.0)
    follower = bench.follow("lane_run", 10e-9)
    for value in (5e-9, 9e-9):
        follower.feed(fragment(value))
    assert stream.getvalue() == ""


def test_a_run_with_no_transient_says_it_is_running():
    bench, stream = reporter(step=20.0)
    follower = bench.follow("op_run", None)
    follower.tick()         # 20 s: under MOST_S
    follower.tick()         # 40 s
    assert stream.getvalue() == "[lane tt] op_run: running, 40 s\n"


def test_phase_tag_without_and_with_corner():
    stream = io.StringIO()
    progress.Progress("flow", stream=stream).phase("lane: 1_2_yosys")
    progress.Progress("lane", "ss_hot wscale 2", stream=stream).phase("blocks")
    assert stream.getvalue() == "[flow] lane: 1_2_yosys\n[lane ss_hot wscale 2] blocks\n"


# ---------------------------------------------------------------- the deck's stop time

@pytest.mark.parametrize("deck, stop", [
    (".control\nsave v(a)\ntran 0.50p 33210.0p 0 2.25p\nlinearize\n.endc\n", 33.21e-9),
    ("* deck\n.tran 1n 10u\n.end\n", 10e-6),
    ("tran 0.25p 1.5NS 0 1p\n", 1.5e-9),
    ("tran 1p 2m\n", 2e-3),
    ("tran 1p 2meg\n", 2e6),
])
def test_transient_stop(deck, stop):
    assert progress.transient_stop(deck) == pytest.approx(stop, rel=1e-12)


@pytest.mark.parametrize("deck", ["op\nprint all\n", "tran 1p 1n\nac lin 1 1g 1g\n", "tran 1p\n",
                                  "tran 1p abc\n", "tran 1p 1n\ntran 1p 2n\n", "* no analysis\n"])
def test_no_stop_where_the_reference_is_not_one_transient(deck):
    assert progress.transient_stop(deck) is None


# ---------------------------------------------------------------- spicerun with a stand-in ngspice

STAND_IN = """#!/usr/bin/env python3
import sys, time
out = sys.stdout.buffer
out.write(b"\\nCircuit: * test\\n\\n")
for value in (1.1e-9, 2.2e-9, 3.3e-9):
    out.write(b" Reference value : %12.5e\\r" % value)
    out.flush()
    time.sleep(0.05)
out.write(b"\\nx_done = 1\\n")
sys.stderr.write("Note: a stand-in\\n")
"""


def test_run_deck_strips_and_follows(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(STAND_IN)
    (bin_dir / "ngspice").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    stream = io.StringIO()
    monkeypatch.setattr(progress, "_current", progress.Progress("lane", "tt", stream=stream, clock=Clock(10.0)))
    log = spicerun.run_deck("tran 1p 3.3n\n", tmp_path / "run", header_text="* h\n")
    assert log == "\nCircuit: * test\n\n\nx_done = 1\nNote: a stand-in\n"
    assert (tmp_path / "run" / "run.log").read_text() == log
    assert "set norefvalue" not in (tmp_path / "run" / ".spiceinit").read_text()
    assert stream.getvalue().splitlines()[-1] == "[lane tt] run: transient 3.3 of 3.3 ns"
    # with no reporter ngspice stays quiet, as before
    monkeypatch.setattr(progress, "_current", None)
    spicerun.run_deck("tran 1p 3.3n\n", tmp_path / "run2", header_text="* h\n")
    assert "set norefvalue" in (tmp_path / "run2" / ".spiceinit").read_text()


def test_run_deck_fails_on_a_nonzero_exit(tmp_path, monkeypatch):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text("#!/bin/sh\necho 'x = 1'\nexit 3\n")
    (bin_dir / "ngspice").chmod(stat.S_IRWXU)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(progress, "_current", None)
    with pytest.raises(RuntimeError, match="exit 3"):
        spicerun.run_deck("op\n", tmp_path / "run", header_text="* h\n")


def test_as_text_matches_subprocess(tmp_path):
    path = tmp_path / "log.bin"
    path.write_bytes(loud())
    expected = subprocess.run(["cat", str(path)], capture_output=True, text=True).stdout
    assert spicerun.as_text(loud()) == expected


# ---------------------------------------------------------------- the flow's steps

def test_flow_names_each_step_once_in_flow_order(tmp_path):
    sys.path.insert(0, str(ROOT / "bench"))
    import flow
    lane_logs = flow.folders(tmp_path, "toril_lane")["logs"]
    lane_logs.mkdir(parents=True)
    seen = set()
    assert flow.started_steps(tmp_path, seen) == []
    (lane_logs / "1_2_yosys.log").write_text("")
    (lane_logs / "1_1_yosys_canonicalize.tmp.log").write_text("")
    assert flow.started_steps(tmp_path, seen) == [("lane", "1_1_yosys_canonicalize"), ("lane", "1_2_yosys")]
    assert flow.started_steps(tmp_path, seen) == []
    top_logs = flow.folders(tmp_path, "toril")["logs"]
    top_logs.mkdir(parents=True)
    (top_logs / "5_2_route.log").write_text("")
    (top_logs / "notes.txt").write_text("")          # not a step's log
    assert flow.started_steps(tmp_path, seen) == [("top", "5_2_route")]


def test_flow_watch_says_each_step_and_the_long_one_again(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "bench"))
    import flow
    logs = flow.folders(tmp_path, "toril")["logs"]
    logs.mkdir(parents=True)
    stream = io.StringIO()
    monkeypatch.setattr(progress, "_current", progress.Progress("flow", stream=stream))

    class Polls:
        """done.wait: False (poll again) three times, a new step's log at the first; then True (stop)."""
        count = 0

        def wait(self, seconds):
            self.count += 1
            if self.count == 1:
                (logs / "5_2_route.log").write_text("")
            return self.count > 3

    flow.watch(tmp_path, Polls(), clock=Clock(20.0))
    assert stream.getvalue().splitlines() == ["[flow] top: 5_2_route running",
                                              "[flow] top: 5_2_route running, 0.7 min"]


def test_corner_tag_names_what_a_run_by_hand_changes():
    assert progress.corner_tag("tt") == "tt"
    assert progress.corner_tag("tt", 1.0) == "tt"
    assert progress.corner_tag("ss_hot", 2.0) == "ss_hot wscale 2"
    assert progress.corner_tag("tt", None, 0.735, 0.665) == "tt vdd_tx 0.735 vdd_rx 0.665"
