"""Deliberate test mutants (tests/mutants/<name>.patch), each applied to its own
copy of the project: the tests its header names must fail on it.

A patch opens with these lines, then its git diff:

    Deliberate test mutant (not a fix): <what it changes, in words>.
    Killed by: tests/test_x.py::test_name [tests/test_y.py::test_other ...]
    <a blank line>
    diff --git a/astel/... b/astel/...

A mutant no test kills says `Killed by: none`, then a line `Equivalent: <why it
cannot change behaviour>` or `Survives: <reason>` naming (tests/<file>.py::<test>)
the tests that still pass with it, and stands in GAPS.md as a row
`check.mutant.<name>`: a listed miss, checked to still survive, that does not
fail CI. A diff changes the product (astel/) or a checker the tests run as a
check of their own (CHECKERS: the planted faults' verdict), nothing else.

How it runs:
- the project (git ls-files -co --exclude-standard, less build/; samples kept)
  is copied once, and that pristine copy once per mutant;
- in the copies, tests/conftest.py's ngspice session fixtures (job_result,
  written) are replaced by ones that fail: a killer must not need
  the characterisation run, and one that asks for it errors in the baseline;
- the baseline: every killer and every survivor's named tests, on an unpatched
  copy, must pass (exit 0, each one PASSED);
- a mutant: `git apply` (a patch that does not apply fails, named), then
  `python3 -m pytest -q -p no:cacheprovider -x <killers>` in its copy (cwd and
  PYTHONPATH the copy, ASTEL_WORK and ASTEL_CACHE in its own tmp, ASTEL_JOBS=1).
  Exit 1 (tests failed) kills it; 0 (it survives) fails; 2-5 (interrupted or a
  collection error, internal error, usage error or a killer id that does not
  exist, no tests) are no kill and fail with the output's last lines;
- a `none` mutant: its GAPS.md row, and its named tests pass (exit 0) with it.
Two pytest subprocesses at once (CI's two cores).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from astel import gaps

ROOT = Path(__file__).resolve().parent.parent
MUTANTS = ROOT / "tests" / "mutants"
NAMES = sorted(p.stem for p in MUTANTS.glob("*.patch"))
# Test code that is itself a check whose verdict gates CI: its mutants must be
# killed like the product's.
CHECKERS = ("tests/faultrun.py",)
FIRST = "Deliberate test mutant (not a fix): "
KILLED_BY = "Killed by: "
TEST_ID = re.compile(r"tests/[\w/]+\.py::\w+(?:\[[^\s\]]*\])?")
NGSPICE_FIXTURES = ("job_result", "written")
WORKERS = 2             # pytest subprocesses at once
TIMEOUT_S = 150         # one pytest subprocess
TAIL = 25               # output lines shown on a failure
EXIT = {2: "interrupted or a collection error", 3: "internal error",
        4: "usage error or a test id that does not exist", 5: "no tests collected"}


class MutantError(ValueError):
    """A patch file whose header is not in the format above."""


@dataclass(frozen=True)
class Mutant:
    name: str
    what: str
    kind: str                    # killed / Equivalent / Survives
    reason: str                  # the Equivalent or Survives line's text
    tests: tuple[str, ...]       # the killers, or the tests a survivor passes
    files: tuple[str, ...]       # what the diff changes

    @property
    def killed(self) -> bool:
        return self.kind == "killed"


def parse(text: str, name: str) -> Mutant:
    """The header of one patch file; MutantError names what is wrong."""
    lines = text.splitlines()
    if not text.strip():
        raise MutantError(f"{name}: empty file, no header and no diff")
    if not lines[0].startswith(FIRST) or not lines[0].endswith(".") or len(lines[0]) < len(FIRST) + 2:
        raise MutantError(f"{name}: the first line must be '{FIRST}<what it changes>.'")
    if len(lines) < 2 or not lines[1].startswith(KILLED_BY):
        raise MutantError(f"{name}: the second line must be '{KILLED_BY}<test ids>' or "
                          f"'{KILLED_BY}none'")
    ids = lines[1][len(KILLED_BY):].split()
    if ids == ["none"]:
        m = re.fullmatch(r"(Equivalent|Survives): (\S.*)", lines[2]) if len(lines) > 2 else None
        if not m:
            raise MutantError(f"{name}: '{KILLED_BY}none' needs a third line 'Equivalent: <why it "
                              f"cannot change behaviour>' or 'Survives: <reason>'")
        kind, reason = m.group(1), m.group(2)
        tests = tuple(dict.fromkeys(TEST_ID.findall(reason)))
        if not tests:
            raise MutantError(f"{name}: its {kind} line names no test that passes with it "
                              f"(tests/<file>.py::<test>)")
        body = 3
    else:
        bad = [i for i in ids if not TEST_ID.fullmatch(i)]
        if not ids or bad:
            raise MutantError(f"{name}: killers {bad or '(none given)'} are not test ids "
                              f"tests/<file>.py::<test>")
        kind, reason, tests, body = "killed", "", tuple(ids), 2
    if len(lines) <= body or lines[body].strip():
        raise MutantError(f"{name}: a blank line must end the header")
    diff = "\n".join(lines[body + 1:])
    if not diff.startswith("diff --git a/"):
        raise MutantError(f"{name}: the diff must follow the header's blank line ('diff --git a/...')")
    files = tuple(re.findall(r"^diff --git a/(\S+) b/\S+$", diff, re.M))
    outside = [f for f in files if not f.startswith("astel/") and f not in CHECKERS]
    if not files or outside:
        raise MutantError(f"{name}: a mutant changes the product (astel/) or a checker "
                          f"({', '.join(CHECKERS)}) only, not {outside or 'nothing'}")
    if not re.search(r"^(\+(?!\+\+ )|-(?!-- ))", diff, re.M):
        raise MutantError(f"{name}: the diff changes no line")
    return Mutant(name, lines[0][len(FIRST):], kind, reason, tests, files)


def _tail(out: str) -> str:
    return "\n".join(out.rstrip().splitlines()[-TAIL:])


# --- the copies -------------------------------------------------------------------

STUB = "\n\n# Added by tests/test_mutants.py to its copy: a mutant's killers run without the\n" \
       "# characterisation run (ngspice); a killer that asks for it errors in the baseline.\n" \
       "import pytest as _mutants_pytest\n" + "".join(
           f"\n\n@_mutants_pytest.fixture(scope=\"session\")\ndef {f}():\n"
           f"    _mutants_pytest.fail(\"a mutant's killer must not use the ngspice session fixture "
           f"{f}\", pytrace=False)\n" for f in NGSPICE_FIXTURES)


def copy_project(dst: Path) -> None:
    out = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                         capture_output=True, check=True).stdout.decode()
    for rel in filter(None, out.split("\0")):
        src = ROOT / rel
        if rel.startswith("build/") or not src.is_file():      # build/ left out; deleted, unstaged
            continue
        (dst / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst / rel)
    conftest = dst / "tests" / "conftest.py"
    conftest.write_text(conftest.read_text() + STUB)


def _env(work: Path, copy: Path) -> dict:
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    env.update(PYTHONPATH=str(copy), ASTEL_WORK=str(work / "runs"), ASTEL_CACHE=str(work / "cache"),
               ASTEL_JOBS="1", PYTHONDONTWRITEBYTECODE="1",
               GIT_CEILING_DIRECTORIES=str(copy.parent))       # git apply: the copy, no repository above
    return env


def _pytest(work: Path, copy: Path, ids, first_failure: bool) -> tuple[int | None, str]:
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-rA",
           *(["-x"] if first_failure else []), *ids]
    try:
        p = subprocess.run(cmd, cwd=copy, env=_env(work, copy), capture_output=True, text=True,
                           timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as e:
        return None, f"timed out after {TIMEOUT_S} s\n{e.stdout or ''}"
    return p.returncode, p.stdout + p.stderr


def apply(copy: Path, patch: Path) -> tuple[int, str]:
    p = subprocess.run(["git", "apply", str(patch)], cwd=copy, env=_env(copy.parent, copy),
                       capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def outcomes(out: str) -> dict[str, str]:
    """node id -> PASSED / FAILED / ERROR / ..., from pytest's -rA summary."""
    return {m.group(2): m.group(1) for m in
            re.finditer(r"^(PASSED|FAILED|ERROR|SKIPPED|XFAIL|XPASS) (\S+)", out, re.M)}


def _of(test_id: str, seen: dict[str, str]) -> list[str]:
    return [o for n, o in seen.items() if n == test_id or n.startswith(test_id + "[")]


class Lab:
    """The copies and their pytest runs, two at a time, started at once."""

    def __init__(self, tmp: Path, names: list[str]):
        self.tmp = tmp
        self.pristine = tmp / "pristine"
        copy_project(self.pristine)
        self.parsed: dict[str, Mutant | MutantError] = {}
        for n in NAMES:
            try:
                self.parsed[n] = parse((MUTANTS / f"{n}.patch").read_text(), n)
            except MutantError as e:
                self.parsed[n] = e
        good = [m for m in self.parsed.values() if isinstance(m, Mutant)]
        self.baseline_ids = sorted({t for m in good for t in m.tests})
        self.pool = ThreadPoolExecutor(WORKERS)
        self.baseline = self.pool.submit(self._baseline)
        self.runs = {n: self.pool.submit(self._mutant, self.parsed[n]) for n in names
                     if isinstance(self.parsed[n], Mutant)}

    def _copy(self, name: str) -> Path:
        dst = self.tmp / name / "project"
        shutil.copytree(self.pristine, dst)
        return dst

    def _baseline(self) -> tuple[int | None, str]:
        copy = self._copy("baseline")
        return _pytest(copy.parent, copy, self.baseline_ids, first_failure=False)

    def _mutant(self, m: Mutant) -> tuple[str, int | None, str]:
        copy = self._copy(m.name)
        rc, out = apply(copy, MUTANTS / f"{m.name}.patch")
        if rc:
            return "apply", rc, out
        rc, out = _pytest(copy.parent, copy, m.tests, first_failure=m.killed)
        return "run", rc, out


@pytest.fixture(scope="module")
def lab(request, tmp_path_factory):
    wanted = sorted({it.callspec.params["name"] for it in request.session.items
                     if getattr(it, "originalname", None) == "test_mutant"
                     and it.module.__name__ == __name__ and hasattr(it, "callspec")})
    lb = Lab(tmp_path_factory.mktemp("mutants"), wanted)
    yield lb
    lb.pool.shutdown(wait=True, cancel_futures=True)


def test_the_copy_imports_its_own_astel(lab):
    p = subprocess.run([sys.executable, "-c", "import astel; print(astel.__file__)"],
                       cwd=lab.pristine, env=_env(lab.tmp, lab.pristine), capture_output=True, text=True)
    assert p.returncode == 0 and Path(p.stdout.strip()).is_relative_to(lab.pristine), p.stdout + p.stderr


def test_copies_refuse_the_ngspice_fixtures_and_unknown_ids(lab):
    """In a copy a test asking for an ngspice session fixture errors, and a test
    id that does not exist is pytest's usage error (exit 4), never a kill."""
    copy = lab._copy("self_check")
    (copy / "tests" / "test_zz_mutant_self_check.py").write_text(
        "".join(f"def test_{f}({f}):\n    pass\n\n\n" for f in NGSPICE_FIXTURES))
    rc, out = _pytest(copy.parent, copy, ["tests/test_zz_mutant_self_check.py"], first_failure=False)
    assert rc == 1 and out.count("must not use the ngspice session fixture") >= len(NGSPICE_FIXTURES), out
    assert list(outcomes(out).values()) == ["ERROR"] * len(NGSPICE_FIXTURES), out
    rc, out = _pytest(copy.parent, copy, ["tests/test_mutants.py::test_no_such_test"], first_failure=True)
    assert rc == 4, out
    stale = copy.parent / "stale.patch"       # context the project does not hold
    stale.write_text(f"{FIRST}nothing.\nKilled by: none\n\n" + DIFF.replace("astel/x.py", "astel/gaps.py"))
    rc, out = apply(copy, stale)
    assert rc != 0 and "gaps.py" in out, out


def test_killers_pass_unpatched(lab):
    """Every killer and every survivor's named test passes on the unpatched copy
    (where the ngspice session fixtures fail)."""
    assert lab.baseline_ids
    rc, out = lab.baseline.result()
    assert rc == 0, f"baseline pytest exit {rc}:\n{_tail(out)}"


@pytest.mark.parametrize("name", NAMES)
def test_mutant(name, lab):
    m = lab.parsed[name]
    if isinstance(m, MutantError):
        pytest.fail(str(m), pytrace=False)
    seen = outcomes(lab.baseline.result()[1])
    for t in m.tests:
        got = _of(t, seen)
        if not got or set(got) != {"PASSED"}:
            pytest.fail(f"{name}: {t} does not pass unpatched ({got or 'not run'}): "
                        f"see test_killers_pass_unpatched", pytrace=False)
    stage, rc, out = lab.runs[name].result()
    if stage == "apply":
        pytest.fail(f"{name}.patch does not apply to the project (git apply exit {rc}):\n{_tail(out)}",
                    pytrace=False)
    if not m.killed:
        assert f"check.mutant.{name}" in gaps.listed(), \
            f"{name}: Killed by none, but GAPS.md has no row check.mutant.{name}"
        if rc == 1:
            pytest.fail(f"{name}: listed as {m.kind.lower()}, but {' '.join(m.tests)} now fail with "
                        f"it: name them as its killers and drop its GAPS.md row\n{_tail(out)}",
                        pytrace=False)
        assert rc == 0, (f"{name}: its named tests, pytest exit {rc} "
                         f"({EXIT.get(rc, 'timed out')}):\n{_tail(out)}")
        return
    if rc == 0:
        pytest.fail(f"{name} survives: {' '.join(m.tests)} pass with it\n{_tail(out)}", pytrace=False)
    if rc != 1:
        pytest.fail(f"{name}: pytest exit {rc} ({EXIT.get(rc, 'timed out' if rc is None else '?')}), "
                    f"not a kill:\n{_tail(out)}", pytrace=False)


def test_gap_rows_of_mutants_are_the_survivors():
    """Each check.mutant.<name> row of GAPS.md is a patch that no test kills."""
    rows = {r[len("check.mutant."):] for r in gaps.listed() if r.startswith("check.mutant.")}
    parsed = {}
    for n in NAMES:
        try:
            parsed[n] = parse((MUTANTS / f"{n}.patch").read_text(), n)
        except MutantError:
            continue                            # fails in its own test_mutant
    survivors = {n for n, m in parsed.items() if not m.killed}
    assert not survivors - rows, f"Killed by none, no GAPS.md row: {sorted(survivors - rows)}"
    stale = {r for r in rows if r not in survivors and (r in parsed or r not in NAMES)}
    assert not stale, f"GAPS.md rows check.mutant.* of no surviving patch: {sorted(stale)}"


# --- the header's own parsing -----------------------------------------------------------

DIFF = "diff --git a/astel/x.py b/astel/x.py\n--- a/astel/x.py\n+++ b/astel/x.py\n@@ -1 +1 @@\n-a\n+b\n"
K = "tests/test_x.py::test_y"


@pytest.mark.parametrize("text, says", [
    ("", "empty file"),
    ("\n\n", "empty file"),
    (f"{FIRST}x is y.\n\n{DIFF}", "second line"),
    (f"{FIRST}x is y.\n", "second line"),
    (f"A fix: x is y.\nKilled by: {K}\n\n{DIFF}", "first line"),
    (f"{FIRST}x is y\nKilled by: {K}\n\n{DIFF}", "first line"),
    (f"{FIRST}x is y.\nKilled by:\n\n{DIFF}", "second line"),
    (f"{FIRST}x is y.\nKilled by: \n\n{DIFF}", "none given"),
    (f"{FIRST}x is y.\nKilled by: test_y\n\n{DIFF}", "not test ids"),
    (f"{FIRST}x is y.\nKilled by: {K} tests/test_x.py\n\n{DIFF}", "not test ids"),
    (f"{FIRST}x is y.\nKilled by: none\n\n{DIFF}", "Equivalent"),
    (f"{FIRST}x is y.\nKilled by: none\nSurvives: no test named\n\n{DIFF}", "names no test"),
    (f"{FIRST}x is y.\nKilled by: none\nEquivalent:\n\n{DIFF}", "Equivalent"),
    (f"{FIRST}x is y.\nKilled by: {K}\n{DIFF}", "blank line"),
    (f"{FIRST}x is y.\nKilled by: {K}\n\n", "diff must follow"),
    (f"{FIRST}x is y.\nKilled by: {K}\n\nsome words\n{DIFF}", "diff must follow"),
    (f"{FIRST}x is y.\nKilled by: {K}\n\n{DIFF.replace('astel/x.py', 'tests/test_x.py')}", "astel/"),
    (f"{FIRST}x is y.\nKilled by: {K}\n\n{DIFF.replace('+b', ' b').replace('-a', ' a')}", "changes no line"),
])
def test_header_parsing_rejects_garbled(text, says):
    with pytest.raises(MutantError, match=re.escape(says)):
        parse(text, "garbled")


def test_header_parsing_reads_well_formed():
    m = parse(f"{FIRST}x is y.\nKilled by: {K} tests/test_z.py::test_w[a-1]\n\n{DIFF}", "ok")
    assert m.killed and m.tests == (K, "tests/test_z.py::test_w[a-1]") and m.files == ("astel/x.py",)
    assert m.what == "x is y."
    s = parse(f"{FIRST}x is y.\nKilled by: none\nEquivalent: same value either way; {K} passes.\n\n{DIFF}",
              "s")
    assert not s.killed and s.kind == "Equivalent" and s.tests == (K,)
    assert outcomes("PASSED tests/test_x.py::test_y[1]\nERROR tests/test_x.py::test_v - boom\n") == \
        {"tests/test_x.py::test_y[1]": "PASSED", "tests/test_x.py::test_v": "ERROR"}
    assert _of(K, {K + "[1]": "PASSED", K + "_2": "FAILED"}) == ["PASSED"]
