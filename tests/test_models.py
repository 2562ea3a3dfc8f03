"""The trimmed model files load exactly what the kit's full .lib sections load.

For each model set and process, one hand-written deck (inv_1, dfxtp_1 for the
special nfet, dlrtp_1 for the special hvt pfet) runs once on the kit's whole
`sky130.lib.spice` section with the set's options and once on the trimmed
file with the options `models.spiceinit` gives; every measured delay must
agree to 1e-9 relative. Then: the ngspice set's `ngbehavior=hsa` takes effect
from the run folder's `.spiceinit` (a W = 1.0 um hvt pfet changes bin); a
missing or edited source file; the Liberty's model-set mark.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from astel import models, spice
from astel.corner import conditions
from astel.flow import model_set_of, note
from astel.kit import Kit
from astel.netlist.schematic import schematic

KIT = Kit()
HD = KIT.library("hd")
CORNERS = {"tt": (25, 1.80), "ss": (100, 1.60), "ff": (-40, 1.95)}
CELLS = ("inv_1", "dfxtp_1", "dlrtp_1")
# name -> (trigger node and edge, target node and edge, target's delay from 0);
# 50 % thresholds. The flop is first clocked with D low, so Q's start does not matter.
MEAS = {
    "inv_rise": ("a", "fall=1", "y", "rise=1", 0), "inv_fall": ("a", "rise=1", "y", "fall=1", 0),
    "ff_q_rise": ("clk", "rise=2", "qf", "rise=1", "2.9n"), "ff_q_fall": ("clk", "rise=3", "qf", "fall=1", "5.9n"),
    "lat_q_rise": ("d", "rise=1", "ql", "rise=1", "1.9n"), "lat_q_fall": ("d", "fall=1", "ql", "fall=1", "4.9n"),
}


def _instance(cell: str, nodes: dict[str, str]) -> tuple[str, str]:
    net = schematic(HD, cell)
    rails = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    ports = " ".join(nodes[p] if p in nodes else rails[p] for p in net.ports)
    return f'.include "{net.path}"', f"X{cell} {ports} {net.cell}"


def deck(load: str, process: str) -> str:
    """inv_1 (A -> Y), dfxtp_1 (CLK -> Q: D low, high, low at three rising
    edges), dlrtp_1 (D -> Q while GATE is high), each into 5 fF, at the
    process's corner."""
    temp, v = CORNERS[process]
    inc, inst = zip(*(_instance("inv_1", {"A": "a", "Y": "y"}),
                      _instance("dfxtp_1", {"CLK": "clk", "D": "dff", "Q": "qf"}),
                      _instance("dlrtp_1", {"D": "d", "GATE": "g", "RESET_B": "vdd", "Q": "ql"})))
    meas = "\n".join(f"meas tran {n} trig v({a}) val={v / 2} {ea} targ v({b}) val={v / 2} td={td} {eb}"
                     for n, (a, ea, b, eb, td) in MEAS.items())
    return f"""* model file equality: {process}
{load}
{chr(10).join(inc)}
.temp {temp}
.options reltol=1e-6
VDD vdd 0 {v}
VA a 0 pwl(0 0 1n 0 1.1n {v} 4n {v} 4.1n 0)
VCLK clk 0 pwl(0 0 1n 0 1.05n {v} 2n {v} 2.05n 0 3n 0 3.05n {v} 4n {v} 4.05n 0 6n 0 6.05n {v} 7n {v} 7.05n 0)
VDFF dff 0 pwl(0 0 2n 0 2.05n {v} 4.5n {v} 4.55n 0)
VG g 0 pwl(0 0 0.5n 0 0.55n {v} 8n {v} 8.05n 0)
VD d 0 pwl(0 0 2n 0 2.1n {v} 5n {v} 5.1n 0)
{chr(10).join(inst)}
CY y 0 5f
CQF qf 0 5f
CQL ql 0 5f
.control
tran 2p 9n
{meas}
set numdgt=15
print {' '.join(MEAS)}
wrdata wave.txt v(y) v(qf) v(ql) v(xdfxtp_1.a_634_159#)
.endc
.end
"""


def run(text: str, spiceinit: str, where: Path) -> dict[str, float]:
    where.mkdir(parents=True)
    (where / "deck.sp").write_text(text)
    (where / ".spiceinit").write_text(spiceinit)
    p = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=600)
    vals = {m.group(1): float(m.group(2)) for m in
            re.finditer(r"^(\w+) = ([-+\d.eE]+)\s*$", p.stdout, re.M)}
    missing = [n for n in MEAS if n not in vals]
    assert p.returncode == 0 and not missing, f"{where}: {missing or p.returncode}\n{p.stdout[-2000:]}{p.stderr[-2000:]}"
    # .meas keeps 7 digits; the waveforms (15 digits) show any difference below that
    return vals, np.loadtxt(where / "wave.txt")


@pytest.fixture(scope="module")
def loads(tmp_path_factory):
    """(set, process) -> (full load's delays, trimmed file's delays); 12 runs,
    at most ASTEL_JOBS at once."""
    root = tmp_path_factory.mktemp("models")
    jobs = {}
    for ms in models.SETS:
        for pr in CORNERS:
            full = f'.lib "{models.full_lib(KIT, ms)}" {pr}'
            trim = models.model_file(KIT, pr, ms)
            jobs[(ms, pr, "full")] = (deck(full, pr), models.full_spiceinit(KIT, ms), root / f"{ms}_{pr}_full")
            jobs[(ms, pr, "trim")] = (deck(f'.include "{trim}"', pr), models.spiceinit(trim),
                                      root / f"{ms}_{pr}_trim")
    with ThreadPoolExecutor(spice.workers()) as ex:
        got = dict(zip(jobs, ex.map(lambda a: run(*a), jobs.values())))
    return {(ms, pr): (got[(ms, pr, "full")], got[(ms, pr, "trim")]) for ms in models.SETS for pr in CORNERS}


@pytest.mark.parametrize("ms", models.SETS)
@pytest.mark.parametrize("pr", list(CORNERS))
def test_trimmed_file_equals_full_load(loads, ms, pr):
    (full, fw), (trim, tw) = loads[(ms, pr)]
    for n in MEAS:
        assert 0 < full[n] < 5e-9, (n, full[n])
        assert abs(trim[n] - full[n]) <= 1e-9 * abs(full[n]), (ms, pr, n, full[n], trim[n])
    # every time point and node voltage, to 1e-9 of the supply (measured: bit-identical)
    assert fw.shape == tw.shape and fw.shape[0] > 1000
    assert np.abs(tw - fw).max() <= 1e-9 * CORNERS[pr][1], (ms, pr, np.abs(tw - fw).max())


def test_the_sets_differ_where_the_kit_notes_say(loads):
    """The two sets are not the same file by mistake: at ff the ngspice set's
    hvt pfet drives harder (KIT_NOTES, "Two model sets"), so inv_1 rises faster."""
    assert loads[("ngspice", "ff")][1][0]["inv_rise"] < 0.95 * loads[("combined", "ff")][1][0]["inv_rise"]


def test_hsa_takes_effect_from_the_run_folder(tmp_path):
    """ngspice batch mode reads .spiceinit from its working folder: with the
    ngspice set's lines a W = 1.0 um hvt pfet takes the bin from 1.0 um up
    (wmin 1e-06), without them the bin up to 1.0 um (wmax 1e-06)."""
    trim = models.model_file(KIT, "ff", "ngspice")
    text = f""".include "{trim}"
VD d 0 0
VG g 0 0
VS s 0 1.8
X1 d g s s sky130_fd_pr__pfet_01v8_hvt w=1000000u l=150000u
.control
op
showmod m.x1.msky130_fd_pr__pfet_01v8_hvt : wmin wmax
.endc
.end
"""
    got = {}
    for name, init in (("hsa", models.spiceinit(trim)), ("plain", models.THREADS + "\n")):
        d = tmp_path / name
        d.mkdir()
        (d / "deck.sp").write_text(text)
        (d / ".spiceinit").write_text(init)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL, timeout=300).stdout
        got[name] = tuple(float(re.search(rf"^\s*{w}\s+(\S+)", out, re.M).group(1)) for w in ("wmin", "wmax"))
    assert "set ngbehavior=hsa" in models.spiceinit(trim)
    assert got["hsa"][0] == pytest.approx(1e-6) and got["plain"][1] == pytest.approx(1e-6), got


def test_spiceinit_per_set():
    assert models.spiceinit(models.model_file(KIT, "tt", "combined")) == "set num_threads=1\n"
    init = models.spiceinit(models.model_file(KIT, "tt", "ngspice")).splitlines()
    assert init[-1] == "set num_threads=1" and "set ngbehavior=hsa" in init
    deck_text = f'* x\n.include "{models.model_file(KIT, "ss", "ngspice")}"\n.end\n'
    assert models.spiceinit_of_deck(deck_text) == "\n".join(init) + "\n"


def test_not_a_trimmed_file(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("* some models\n")
    with pytest.raises(models.ModelError, match="not an ASTEL trimmed model file"):
        models.spiceinit(p)


def _mirror(src: Path, dst: Path, skip: set[str] = frozenset()) -> None:
    """dst holds a symlink to every file under src but those named in skip."""
    for dirpath, _, files in os.walk(src):
        out = dst / Path(dirpath).relative_to(src)
        out.mkdir(parents=True, exist_ok=True)
        for f in files:
            if f not in skip:
                (out / f).symlink_to(Path(dirpath) / f)


@pytest.fixture
def mirror_kit(tmp_path, monkeypatch):
    """A kit of symlinks to the real one; make(skip) leaves files out."""
    monkeypatch.setenv("ASTEL_CACHE", str(tmp_path / "cache"))

    def make(skip=frozenset()):
        root = tmp_path / "pdk"
        for sub in ("libs.tech/ngspice", "libs.tech/combined", "libs.ref/sky130_fd_pr/spice"):
            _mirror(KIT.pdk / sub, root / "sky130A" / sub, set(skip))
        return Kit(root)
    return make


@pytest.mark.parametrize("ms,gone", [("ngspice", "sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice"),
                                     ("combined", "models_fet.spice")])
def test_missing_source_is_one_line_naming_it(mirror_kit, ms, gone):
    kit = mirror_kit({gone})
    with pytest.raises(models.ModelError) as e:
        models.model_file(kit, "tt", ms)
    assert gone in str(e.value) and "\n" not in str(e.value)


def test_edited_source_is_never_read_stale(mirror_kit):
    kit = mirror_kit()
    first = models.model_file(kit, "tt", "ngspice")
    f = kit.pdk / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice"
    text = f.read_text()
    f.unlink()
    f.write_text(text + "\n* edited\n")
    second = models.model_file(kit, "tt", "ngspice")
    assert second != first and second.exists()


def test_liberty_names_its_model_set():
    for ms in models.SETS:
        cond = conditions(KIT, HD, "tt_025C_1v80", ms)
        assert cond.model_set == ms and models.model_set_of(cond.models) == ms
        assert model_set_of(f"/* {note(HD, cond, 'schematic')} */\nlibrary (x) {{") == ms
    with pytest.raises(ValueError, match="names no model set"):
        model_set_of("/* sky130_fd_sc_hd tt_025C_1v80 */\nlibrary (x) {")
    with pytest.raises(ValueError, match="model set 'nokit'"):
        conditions(KIT, HD, "tt_025C_1v80", "nokit")


def test_model_set_report_compares_both_sets_and_names_the_default():
    """reports/model_sets.md (scripts/model_sets.py): both sets against the kit's
    tables at the kit's three main shipped hd corners, on both netlists, every
    gated class, no cell left uncharacterised; its default is the spec's."""
    from astel.check import shipped as sh
    from astel.corner import MODEL_SET
    text = (Path(__file__).parents[1] / "reports" / "model_sets.md").read_text()
    rows = {tuple(c.strip() for c in line.split("|")[1:5]) for line in text.splitlines()
            if line.startswith("| combined |") or line.startswith("| ngspice |")}
    gated = [c for c in sh.CLASSES if sh.bound(c, "extracted") is not None]
    cells = re.search(r"^Cells: (.*?) \(", text, re.M).group(1).split(", ")
    if "o21ai_1" not in cells:
        # made before the gates' every-state arcs and input-pin power: the study
        # stands in GAPS.md for them, and holds every other gated class
        from astel import gaps
        assert "scope.reports.model_set_compared" in gaps.listed()
        gated.remove("input_energy")
    for ms in ("combined", "ngspice"):
        for corner in ("tt_025C_1v80", "ff_n40C_1v95", "ss_100C_1v60"):
            for kind in ("schematic", "extracted"):
                for cls in gated:
                    assert (ms, corner, kind, cls) in rows, (ms, corner, kind, cls)
    assert "not characterised" not in text
    assert f"Default: the **{MODEL_SET}** set" in text and "names it" in text
