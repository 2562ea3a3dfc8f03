"""One characterisation run (astel/job.py) per test session, on CI's fixed sample: hd's inv_1, nand2_1,
xor2_1, clkbuf_8, dfxtp_1 and dfrtp_1 (every arc kind: combinational, a
non-unate input with a group per sense (xor2_1), input-pin power on a gate
(nand2_1), CLK->Q, the clear, hidden power, setup/hold, recovery/removal,
min_pulse_width) at tt 25 C, schematic and extracted netlists; ngspice
afresh, models written afresh into this session's own cache. dfxtp_4 (dfxtp_1's
arcs on a bigger output stage), o21ai_1 and mux2i_1 (more states of the same
arc kinds) and the other corners are checked through their committed samples
(test_samples.py), to keep CI inside its 2-core budget."""
from __future__ import annotations

import os

import pytest

CI_CORNERS = ("tt_025C_1v80",)
CI_CELLS = ("inv_1", "nand2_1", "xor2_1", "clkbuf_8", "dfxtp_1", "dfrtp_1")


@pytest.fixture(scope="session")
def job_result(tmp_path_factory):
    os.environ["ASTEL_CACHE"] = str(tmp_path_factory.mktemp("cache"))   # models afresh
    os.environ["ASTEL_WORK"] = str(tmp_path_factory.mktemp("runs"))
    from astel import job
    # the harness's fixed sample of points (every entry type; the main job checks every point)
    return job.run(tmp_path_factory.mktemp("job"), corners=CI_CORNERS, cells=CI_CELLS,
                     sample=True)


@pytest.fixture(scope="module")
def written(job_result):
    """The fresh schematic library as characterised (every cell, before the gates
    leave any out), its netlists by short name, the corner's models and
    Cin(inv_1): what the harness tests change in memory."""
    from astel.corner import conditions
    from astel.kit import Kit
    k = job_result.at("schematic")
    nets = {n.cell.split("__")[-1]: n for n in k.built.nets}
    kit = Kit()
    return k.candidate, nets, conditions(kit, kit.library("hd"), CI_CORNERS[0]).models, k.cin_inv
