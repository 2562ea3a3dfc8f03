"""Everything the specification asks ASTEL to build is either built, with the
test that proves it (tests/scope_items.py), or a row of GAPS.md with its state;
GAPS.md holds no accuracy gate; a release is refused while it holds a row."""
from __future__ import annotations

import copy
import os
import subprocess
import tomllib
from pathlib import Path

import pytest

import scope_items as scope
from astel import gaps

ROOT = Path(__file__).parents[1]
SPEC = tomllib.load(open(ROOT / "tests" / "fixtures" / "SPEC.toml", "rb"))


def test_every_scope_item_is_built_or_listed():
    assert scope.problems(SPEC, gaps.listed()) == []


def test_an_item_neither_built_nor_listed_fails():
    rows = gaps.listed()
    built = dict(scope.BUILT)
    built.pop("formats.liberty")
    assert scope.problems(SPEC, rows, built) == ["formats.liberty: neither built nor a row of GAPS.md"]
    spec = copy.deepcopy(SPEC)
    spec["scope"]["formats"].append("vcd")
    assert scope.problems(spec, rows) == ["formats.vcd: neither built nor a row of GAPS.md"]


def test_an_item_both_built_and_listed_fails():
    rows = dict(gaps.listed(), **{"scope.formats.liberty": "| scope.formats.liberty | x | y |"})
    assert scope.problems(SPEC, rows) == [
        f"formats.liberty: built ({scope.BUILT['formats.liberty']}) and still a row of GAPS.md"]


def test_a_proof_that_does_not_exist_fails():
    built = dict(scope.BUILT, **{"formats.liberty": "tests/test_samples.py::test_no_such_test"})
    assert scope.problems(SPEC, gaps.listed(), built) == [
        "formats.liberty: its proof tests/test_samples.py::test_no_such_test does not exist"]
    for proof in ("tests/no_such_file.py::test_x", "README.md::no such words here at all", "README.md"):
        assert not scope.proof_exists(proof)


def test_rows_and_built_items_the_spec_lacks_fail():
    rows = dict(gaps.listed(), **{"scope.formats.vcd": "| scope.formats.vcd | x | y |"})
    assert scope.problems(SPEC, rows) == ["scope.formats.vcd: a row of GAPS.md for an item not in the spec's scope"]
    built = dict(scope.BUILT, **{"formats.vcd": scope.BUILT["formats.liberty"]})
    assert scope.problems(SPEC, gaps.listed(), built) == ["formats.vcd: built here but not in the spec's scope"]


def test_gap_list_holds_no_accuracy_gate():
    """Only models left out (model.), items not built (scope.) and planted cases a
    check cannot catch (check.): a figure of an accuracy gate is never a row
    (gaps.listed refuses any other kind)."""
    rows = gaps.listed()
    assert all(r.startswith(("model.", "scope.", "check.")) for r in rows)


@pytest.mark.parametrize("rows, refused", [("", False), ("| scope.formats.sdf | not built | x |\n", True)])
def test_release_refused_while_the_gap_list_holds_a_row(tmp_path, rows, refused):
    repo = tmp_path / "repo"
    repo.mkdir()
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
               GIT_COMMITTER_EMAIL="t@t")
    (repo / "GAPS.md").write_text("| id | state | reason |\n|---|---|---|\n" + rows)
    (repo / "scripts").mkdir()
    (repo / "scripts" / "release.sh").write_text((ROOT / "scripts" / "release.sh").read_text())
    for cmd in (["git", "init", "-q"], ["git", "add", "."], ["git", "commit", "-qm", "x"]):
        subprocess.run(cmd, cwd=repo, check=True, env=env)
    p = subprocess.run(["bash", "scripts/release.sh", "v0.1"], cwd=repo, capture_output=True, text=True, env=env)
    tags = subprocess.run(["git", "tag"], cwd=repo, capture_output=True, text=True).stdout.split()
    if refused:
        assert p.returncode != 0 and "GAPS.md holds 1 row" in p.stderr and tags == []
    else:
        assert p.returncode == 0 and tags == ["v0.1"], p.stderr


def test_release_refused_without_a_gap_list(tmp_path):
    (tmp_path / "scripts").mkdir()
    (tmp_path / "scripts" / "release.sh").write_text((ROOT / "scripts" / "release.sh").read_text())
    p = subprocess.run(["bash", "scripts/release.sh", "v0.1"], cwd=tmp_path, capture_output=True, text=True)
    assert p.returncode != 0 and "GAPS.md" in p.stderr
