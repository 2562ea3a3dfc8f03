"""The run plan: one pool, longest first; results kept by deck content; a
re-run redoes nothing; an interrupt stops every worker and ngspice within
seconds, keeps finished results and earlier Liberty, and says so in one line;
a malformed corner is a one-line error before any run."""
from __future__ import annotations

import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from astel import store
from astel.pool import Pool
from astel.liberty import read as libread

ROOT = Path(__file__).parents[1]


def echo(x):
    """A pool task: its argument back, no stats."""
    return x, None


def test_pool_runs_longest_first_and_gathers_in_order():
    pool, order, got = Pool(workers=1), [], []
    for cost in (1.0, 5.0, 3.0):
        pool.add(echo, cost, order.append, cost=cost)
    pool.gather([(echo, i, float(i), None) for i in range(4)], got.append)
    pool.run()
    assert order == [5.0, 3.0, 1.0]
    assert got == [[0, 1, 2, 3]]


def test_store_key_follows_content_not_path(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text("* models\n")
    b.write_text("* models\n")
    deck = lambda p: f'* deck\n.include "{p}"\n.tran 1p 1n\n'
    assert store.key(deck(a)) == store.key(deck(b))
    time.sleep(0.01)
    b.write_text("* models, changed\n")
    assert store.key(deck(a)) != store.key(deck(b))
    s = store.Store(tmp_path / "results")
    s.put("ab" * 32, {"x": [1.0, 2.0], "y": 3.0})
    back = s.get("ab" * 32)
    assert list(back["x"]) == [1.0, 2.0] and back["y"] == 3.0 and s.get("cd" * 32) is None


def test_malformed_corner_is_one_line_before_any_run(tmp_path):
    r = subprocess.run([sys.executable, "-m", "astel", "characterize", "--corners", "tt_25C_1.8V",
                        "--cells", "inv_1", "--out", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 2
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "tt_25C_1.8V" in lines[0]
    assert "ss_125C_1v60" in lines[0] and "tt_025C_1v80" in lines[0]   # the form and the defaults
    assert not (tmp_path / "results").exists()


def _ngspice_under(work: Path) -> list[int]:
    pids = []
    for p in Path("/proc").iterdir():
        if not p.name.isdigit():
            continue
        try:
            if (p / "comm").read_text().strip() == "ngspice" and \
                    str(work) in os.readlink(p / "cwd"):
                pids.append(int(p.name))
        except OSError:
            pass
    return pids


@pytest.mark.parametrize("sig, rerun", [(signal.SIGTERM, True), (signal.SIGINT, False)],
                         ids=["SIGTERM", "SIGINT"])
def test_interrupt_stops_within_seconds_and_keeps_results(tmp_path, sig, rerun):
    out, work = tmp_path / "out", tmp_path / "work"
    out.mkdir()
    earlier = out / "astel_sky130_fd_sc_hd__tt_025C_1v80.lib"
    earlier.write_text("/* an earlier library */\n")
    env = dict(os.environ, ASTEL_WORK=str(work), ASTEL_JOBS="2")
    cmd = [sys.executable, "-m", "astel", "characterize", "--corners", "tt_025C_1v80",
           "--netlists", "schematic", "--cells", "clkbuf_8", "--out", str(out)]
    p = subprocess.Popen(cmd, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                         text=True)
    results = out / "results"
    t0 = time.time()
    while len(store.Store(results)) < 2 and time.time() - t0 < 300:
        time.sleep(0.5)
    assert len(store.Store(results)) >= 2, "no deck finished in 300 s"
    assert _ngspice_under(work), "no ngspice running to interrupt"
    p.send_signal(sig)
    t1 = time.time()
    _, err = p.communicate(timeout=30)
    assert time.time() - t1 < 10
    assert p.returncode == 130
    last = err.strip().splitlines()[-1]
    assert last.startswith("astel: interrupted") and "kept" in last
    time.sleep(0.5)
    assert _ngspice_under(work) == []                      # no orphan ngspice
    assert earlier.read_text() == "/* an earlier library */\n"
    kept = len(store.Store(results))
    assert kept >= 2
    if not rerun:
        return
    # the re-run takes every stored result and runs only the rest
    r = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
    assert r.returncode == 0, r.stderr[-500:]
    progress = [x for x in r.stderr.splitlines() if x.endswith(" reused)")]
    reused = int(progress[-1].split(", ")[-1].split()[0])
    assert reused >= kept
    # the gates judge what the re-run wrote: inv_1 (characterised in every run, the unit
    # of the flop loads) and clkbuf_8, unless they left it out, which the Liberty says
    # (a buffer, not a flop: the re-run's characterisation and full harness stay short)
    assert "library" in earlier.read_text()
    cells = set(libread.read(earlier).cells)
    if "left out: sky130_fd_sc_hd tt_025C_1v80 schematic clkbuf_8:" in r.stderr:
        assert cells == {"sky130_fd_sc_hd__inv_1"}
        assert "left out by ASTEL's gates: clkbuf_8" in earlier.read_text().split("\n", 1)[0]
    else:
        assert "sky130_fd_sc_hd__clkbuf_8" in cells
