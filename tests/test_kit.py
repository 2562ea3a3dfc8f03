"""Kit lookup, nokit, missing cells, bad input: one-line errors."""
from __future__ import annotations

import subprocess
import sys

import pytest

from astel.kit import Kit, MissingCell, NoKit


def test_unset_kit_is_nokit(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(NoKit, match="^nokit: "):
        Kit()


def test_unknown_kit_is_nokit(tmp_path):
    with pytest.raises(NoKit, match="^nokit: .*does not hold sky130"):
        Kit(tmp_path)


def test_other_process_is_nokit():
    with pytest.raises(NoKit, match="^nokit: process kit 'nokit' is not sky130"):
        Kit(pdk="nokit")


def test_cli_on_unknown_kit_says_nokit(tmp_path):
    env = {"PDK_ROOT": str(tmp_path), "PATH": "/usr/bin:/bin"}
    r = subprocess.run([sys.executable, "-m", "astel", "characterize", "--cells", "inv_1"],
                       capture_output=True, text=True, env=env)
    assert r.returncode == 2
    assert r.stderr.startswith("astel: nokit:") and r.stderr.count("\n") == 1


def test_hdll_dfxtp_1_reported_missing_by_name():
    with pytest.raises(MissingCell, match=r"sky130_fd_sc_hdll__dfxtp_1: missing from sky130_fd_sc_hdll"):
        Kit().library("hdll").require("dfxtp_1")


def test_main_cells_found_in_hd():
    hd = Kit().library("hd")
    for c in ("inv_1", "nand2_1", "clkbuf_8", "dfxtp_1"):
        assert hd.require(c) == f"sky130_fd_sc_hd__{c}"
    assert hd.area("inv_1") == pytest.approx(1.38 * 2.72)


def test_unknown_library_is_nokit():
    with pytest.raises(NoKit, match="unknown cell library"):
        Kit().library("nokit")
