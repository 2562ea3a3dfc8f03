# ASTEL

ASTEL characterises sky130 standard cells with ngspice, writes its own Liberty
(timing, internal, hidden and leakage power, setup/hold, recovery/removal,
min_pulse_width), and uses it as a delay and
energy calculator that checks itself against OpenSTA `report_dcalc`, direct
transistor-level runs and the kit's shipped tables.

## Two commands on a fresh machine

```sh
bash scripts/main.sh    # set up, then the main job on its embedded default (hd's cells at the specification's corners)
bash scripts/test.sh    # set up, then every test (CI runs this through .ci/run)
```

`scripts/main.sh` characterises inv_1, nand2_1, o21ai_1, xor2_1, mux2i_1,
clkbuf_8, dfxtp_1, dfxtp_4 and dfrtp_1 of sky130_fd_sc_hd at the specification's corners (tt 25 C 1.80 V, ss 125 C 1.60 V,
ff -40 C 1.95 V, and ss 150 C 1.60 V marked as model extrapolation) from two
netlists (the kit's schematic, and a Magic extraction of the kit's layout
that netgen matches to it; ss 150 C from the schematic only) with the kit's
ngspice model set, checks every library with the independent harness and
the kit's tables, writes the models the gates keep to
`samples/astel_sky130_fd_sc_hd__<corner>[_ext].lib` and `reports/characterization.md`
with its histograms and the OpenSTA `report_power` comparison, and lists
what it left out (GAPS.md). With the six cells it then had, from nothing
(no stored result, no model or extraction cache) at commit 670c853 on
2026-12-17 it took 1 h 21 min wall on 8 cores and 38,478 CPU seconds
(`/usr/bin/time -v bash scripts/main.sh`; the command was then
`python -m astel spine`). The nine cells' samples and report (2026-12-17,
committed with the change that added o21ai_1, xor2_1 and mux2i_1) come from
the same command run three times on one result store, not from one run
from nothing: a first pass (a copy of the tree with the harness of the
time) stopped after 56 min on 5 cores (not timed); a
second, 1 h 35 min wall on 7 cores and 38,545 CPU s (`/usr/bin/time -v`),
which left the three gates out at ss for an energy window too short
(`astel/arcs/stimulus.py` COMB_OHMS); and a third after that fix, 24 min
and 9,023 CPU s with 4,235 decks taken from the store. One run of the nine
cells from nothing has not been timed. A re-run takes every stored deck
result from `build/characterize/results` and redoes nothing.

`.ci/run` runs `scripts/test.sh` on a clean clone and prints `GAPS.md`.
Measured on 2026-12-17 with an empty HOME on a clean clone of commit
a88f3bf with `taskset -c 0,1` (2 cores): 1093 tests passed in 2702 s (45
min, `.ci/run`'s own clock 2704 s): inside the specification's 60-minute
limit, past the 40-minute target. The fresh characterisation is 1953 s of
it (1192 s at b74ed12, before xor2_1 joined CI's sample, the gates' windows
doubled and the harness ran every state; how the 761 s split between these
was not measured), the samples' harness 251 s, the four planted
faults 142 s and the interrupt tests 77 s; `scripts/test.sh` prints the 25
slowest tests. It runs ngspice afresh
on CI's fixed sample (inv_1, nand2_1, xor2_1, clkbuf_8, dfxtp_1 and dfrtp_1
at tt, both netlists: every arc kind, xor2_1's group per sense and nand2_1's
input-pin power among them), runs the planted faults as patches on a
copy, applies every mutant to a copy, and checks every committed sample at
its own corner, dfxtp_4 included (OpenSTA, Yosys, the calculator, the
specification, and a fixed set of independent-harness points on fresh
direct runs).

## Running many corners

```sh
python3 -m astel characterize [--libs hd] [--corners ss_105C_1v60 ...] [--netlists schematic extracted]
                              [--cells inv_1 ...] [--out build/characterize] [--samples DIR] [--reports DIR]
                              [--fresh] [--models ngspice|combined]
```

One command characterises, checks and writes: every candidate library goes
through the independent harness and, where the kit ships the corner, the
kit's tables; the gates keep what passes (below). `--samples` copies the
written libraries, `--reports` writes `characterization.md` with its plots
and OpenSTA `report_power` beside the kit's; `scripts/main.sh` passes both.

- A corner is a name in the kit's spelling: process (`tt`/`ss`/`ff`, the
  model section), temperature (`n40C` is -40 C) and supply (`1v60`). Any
  temperature and supply works; a malformed name is a one-line error giving
  the form and the defaults (the specification's corners). Units, thresholds and derate
  come from the library's shipped header (all its shipped corners agree);
  operating conditions, `nom_*` and `voltage_map` are the corner's; each
  cell's grids come from the shipped corner of the same process nearest in
  supply, then temperature (named in the Liberty's comment and the report).
- The models are meant for -40..125 C and supplies up to 1.95 V (the
  SkyWater device pages give the voltages; no temperature range is published,
  so the specification's -40..125 C is taken). A corner outside is marked MODEL
  EXTRAPOLATION in its Liberty's comment and in every report.
- The kit's tables are compared only where the kit ships that exact corner
  (hd tt_025C_1v80 and ff_n40C_1v95); elsewhere the report says "no shipped
  table" and the figures rest on the independent harness.
- One pool runs everything (`astel/pool.py`): extractions first, then every
  deck longest first (setup/hold values spread over every worker, several
  to a deck), then the harness on each library as soon as it is written.
  It prints a line per
  finished cell, corner and netlist with the share done. Finished deck
  results are kept under `OUT/results`, keyed by the deck's content (models
  and netlist included), so a re-run or an interrupted run redoes nothing
  already done (`--fresh` starts over), provided it has as many workers: a
  sweep is cut into one deck per worker (`ASTEL_JOBS`), so another count
  makes other decks (seen on 2026-12-17: a re-run with 8 workers after one
  with 7 ran the flops' sweeps again). Ctrl-C or SIGTERM stops the workers
  and ngspice within seconds and says so in one line; finished results and
  earlier Liberty files stay. Defaults: the specification's corners and both
  netlists; hd and its nine built cells (hdll waits for CDL conversion:
  GAPS.md).
- Constraints are found by bisection with a fixed step count, every kind on
  one deck template (`astel/arcs/bisect.py`), values spread over every worker,
  several to a deck. One deck per value cost 27 % more ngspice CPU on
  dfxtp_1's six tt values (30.5 against 24.0 CPU s: a value run after another
  in one ngspice starts from a solved circuit) and 9 % more CPU on the whole
  four-corner job (4959 against 4531 CPU s), `python3 scripts/bench_pool.py`
  at 9b618f5 (`reports/pool.md`); and a bracket taken from a neighbouring entry saves
  only log2(wide / narrow) of 15 transients (3 of 15 for a bracket 8x
  narrower), while neighbouring entries of the kit's 3x3 grids differ by a
  median 99 ps and up to 1.15 ns (1176 pairs, every constraint table of the
  seven committed libraries at 1804ca8, measured on 2026-12-17): a bracket narrow enough to pay would miss, and a
  miss costs a wide search on top.

## What is needed

- Python 3.11 with numpy, matplotlib, liberty-parser and pytest
  (`requirements.txt` lists only what ASTEL imports; scipy and pandas come with
  the fitting and study work).
- ngspice 45, OpenSTA (`sta`), Yosys, Magic and Netgen on `PATH`.
- sky130 under `$PDK_ROOT` (`sky130A` with sky130_fd_sc_hd; `sky130_fd_sc_hdll`
  beside it). Anything else stops with a one-line `nokit` error.

## How it works

Data flows one way: kit -> netlist -> deck -> ngspice -> table -> Liberty -> check.

- `astel/kit.py`: the kit, its libraries, cells (a missing cell is reported by
  name, never invented), LEF areas, shipped Liberty files and corners, OpenRCX
  rule files.
- `astel/models.py`: a trimmed per-corner model file (the fet sections the
  cells use) generated into `~/.cache/astel` (`ASTEL_CACHE`). An ngspice
  process loads it with a cell's netlist in 0.2 CPU s (the report's
  benchmark, `load_cost` of `astel/job.py`, at fa460ea), where the kit's
  whole tt section takes 18 CPU s (ngspice set, `ngspice -b` of a deck holding
  only its `.lib` line, 2026-12-17). Never committed.
- `astel/netlist/`: the kit's schematic subcircuit; Magic extraction of the
  kit layout (with ad/as/pd/ps and parasitic capacitance) checked by netgen.
- `astel/decks/*.sp`: deck templates. Each deck loads the models once; its
  `.control` block loops over the points (slew, load, temperature, input state),
  altering sources and loads in place (`alter @v_a[pwl]`, `alter cl`, `option
  temp`; no `reset`), with `tran`/`meas`, and writes results with `wrdata`.
  Leakage decks `alterparam` their `.nodeset`s, `reset` and run `op`. A
  failed `meas` is an error naming cell, arc and point.
- `astel/spice.py`: renders and runs decks, one thread per ngspice, one run
  folder per deck. `astel/pool.py`: the one process pool of a run, at most
  `nproc` workers (`ASTEL_JOBS` caps it), longest task first; `astel/store.py`:
  finished deck results keyed by the deck's content.
- `astel/corner.py`: a corner from its name (process, temperature, supply, RC
  pair, the extrapolation mark), its operating conditions and grid source.
- `astel/flow.py`: the run plan (`plan_run`) for libraries x corners x
  netlists x cells; `astel/job.py` runs it with the checks and the gates.
- `astel/arcs/`: one small module per arc kind: combinational arcs, CLK->Q,
  the clear (RESET_B->Q), hidden power (`hidden.py`), setup/hold and
  recovery/removal (`constraint.py`), min_pulse_width (`pulse_width.py`),
  all three by bisection on one deck (`bisect.py`, fixed step count),
  leakage per `when` state from a DC operating point (gmin 1e-18 S, a
  flop's stored state set by `.nodeset` from a loading transient); `edges.py`
  holds the energy bookkeeping; `input_power.py` a gate's input-pin power
  per still state; `stimulus.py` the numerics (reltol 1e-6, max
  step a twentieth of the input edge within 5-50 ps, chosen by
  `scripts/numerics.py`, see `reports/numerics.md`).
- `astel/liberty/`: header values read from the kit's Liberty (units,
  thresholds, derate, operating conditions, grids), the writer, and the reader
  (liberty-parser).
- `astel/calc/`: NLDM lookup as OpenSTA does it and a per-stage delay/slew
  calculator on a Yosys netlist (the clear arc included, as OpenSTA times it).
- `astel/check/power.py`: OpenSTA `report_power` on the all-cells design with
  ASTEL's library and with the kit's, and each flop's internal power rebuilt
  group by group from the Liberty tables (it must sum to report_power's), so
  the difference between the libraries is read per group.
- `astel/check/`: OpenSTA and Yosys runs, shipped-table comparison, and `direct/`, the independent harness: plain hand-style decks
  (written-out PWL, `.meas` in the deck, `.op` for DC), one point per deck,
  sharing no template, stimulus or measurement code with `astel/arcs/`. It
  reads the written Liberty as a user would (thresholds, derate, functions,
  senses, `when`, `violation_delay_degrade_pct`) and checks every entry type:
  delay, transition and internal energy at points the tables never saw, by
  fixed rule (`direct/view.py`): combinational arcs on a lattice off the grid
  in both axes with the last cell always among them, flops' CLK->Q and clear
  arcs at 4, 16, 64 x Cin(inv_1) at a slew in every interval and on a lattice
  between the table's loads; a combinational group in every side state
  that shows its sense (each its own deck; the largest must match the
  table), the output's internal_power as the largest over every
  sensitising state, and one group per sense the function implies, no
  more, no fewer (`comb_sense`); a flop edge that switches Q as the pin's
  share plus Q's table against one direct run of the event; hidden power per
  `when`, and a gate's input-pin power per `when` with the output held
  (`direct/input_power.py`); pin capacitance at its defining point; setup, hold, recovery,
  removal and min_pulse_width by probes at the written value +-10 ps, at
  every entry and inside every cell of each table (read between entries as
  a timing tool reads it); leakage per `when` by `.op`.

Two model sets: the kit installs `libs.tech/combined` (the continuous
models, converted in 2021) and `libs.tech/ngspice` (the micro-binned discrete
models, loaded with the kit's `spinit`: `set ngbehavior=hsa`, which changes
the bin a W = 1.0 um pfet takes). `astel/models.py` trims either into the
cache (its name keyed by the set and a hash of every source file) and gives
the `.spiceinit` lines the set needs, which every run folder gets;
`tests/test_models.py` shows each trimmed file gives bit-identical waveforms
to the full section at tt, ss and ff. `astel/spec.toml` `[project] model_set`
names the default, `--models` another; each Liberty's comment names its set.
The choice is measured: `scripts/model_sets.py` characterises the main cells'
arcs with both sets at shipped hd corners and compares each class with the
kit's tables (`reports/model_sets.md`).

Combinational cells are characterised under every side-input state that
sensitises each input (o21ai_1 B1 under A1A2 = 01, 10, 11; xor2_1 A under B
low and high; mux2i_1 S under A0 != A1), one sweep per state. Timing groups
are written as the kit writes them, one per related pin and `timing_sense`
(xor2_1 A->X and B->X, mux2i_1 S->Y: a `positive_unate` and a
`negative_unate` group), each table the largest value over the states of its
sense at every point: the worst case a timing tool must see. The output's
`internal_power` is one group per related pin, as the kit writes it, each
table the largest over every sensitising state per output edge (the same
choice, stated in every Liberty's comment). `reports/characterization.md`
gives per arc what the largest hides: the widest gap between states, where
and which state is largest. An input pin's own `internal_power` (1-D over its
transition) holds the energy of its edges in each state that leaves the
output still, one group per state with its `when` (nand2_1 A "!B"; o21ai_1
A1 "!A2&!B1", "A2&!B1", "A2&B1"): an edge in a sensitising state is booked
whole on the output's arc, so a group without `when` would count the pin
twice there (`astel/arcs/input_power.py`). Inputs every state of which moves
the output (inv_1, clkbuf_8, xor2_1) have none. Leakage is written for every
input state.

Table grids are the kit's own for each cell; combinational arcs split each
slew interval in 4 and each load interval in 2 (measured need: the held-out
error on the kit's 7x7 grid reached 4x the tolerance at slow slews and light
loads), the clear arc both in 2. Constraint tables keep the kit's 3x3 grids:
read between entries they miss the 10 ps probe margin at every corner, and
a grid that meets it needs 10-16 points an axis at ss (`reports/grids.md`,
`scripts/grid_study.py`), so those checks are left out where they miss. Internal energy follows the kit's accounting (supply energy of the
edge, less leakage, less half C V^2 of the load). On a flop, as in the kit's
split, an edge that switches Q books the input pin's own share under that pin
and the rest on Q: the share is the same edge with Q already at its new value,
at the same transition (a clock edge making Q rise: the "D&Q" CLK rise energy;
making it fall: the "!D&!Q" one; the clear of a high Q: the clear's fall with
Q low), so CLK->Q and RESET_B->Q hold the edge's energy less that share.
Input edges that leave Q as it is are booked wholly on the pin. The pin's
groups, one per `when`: CLK with D, Q "!D&!Q", "D&Q", "D&!Q", "!D&Q" (rise
and fall; the rise of the last two is the share), D with "!CLK" and "CLK",
RESET_B with "!Q" (rise and fall) and "Q" (fall: the share; the clear's
hidden power is run on the clear arc's own slews) (dfrtp_1's `when`s add
RESET_B); pins a `when` does not name sit low. OpenSTA weighs each group by
the probability of its `when` and counts an uncovered state as 0, so the
groups cover every state. The harness checks each share group against its
defining edge and each switching event against the sum of the pin's share
and Q's table (`astel/arcs/edges.py` states the bookkeeping). Constraints follow the kit's
`violation_delay_degrade_pct` (10 %): Q takes its new value by the check edge
+ 1.1 x its delay with the event far away; removal: Q never crosses 50 %.
Recovery/removal take the worse of two histories of the clear (held from the
start, or having just cleared a high Q: 63-69 ps apart on removal at tt in
the committed samples), and
CLK's min_pulse_width the worse of Q rising and Q falling; a pulse narrower
than its full 0-100 % ramp never reaches the rail, so that ramp is the floor
(the kit writes the same). Pin capacitance is the
charge the pin's source delivers over its linear ramp, over VDD, at the middle
transition and load of the pin's delay table (other inputs sensitising; a
flop's D with its clock low; a clear at its clear arc's middle point, falling
with Q high, rising with Q low). Limits follow the kit's convention from ASTEL's
own tables: every input's `max_transition` is the library's
`default_max_transition`, and an output's `max_capacitance` is the load where
its worst output transition reaches it (the grid's last load if it never
does). Studies behind the settings:
`python3 scripts/numerics.py` (transient numerics) and
`python3 scripts/leak_gmin.py` (gmin for leakage).

## Specification and bounds

- `astel/spec.toml` holds every corner, load multiple, SDC value and
  tolerance the code uses, under the keys of the specification
  (`shared/SPEC.toml`), plus ASTEL's own decisions in `[project]` (pin
  capacitance 5 %, leakage max(2 %, 0.1 fW), setup/hold probe margin 10 ps,
  each with its measured reason, and the numeric criteria of the checks
  themselves: the report_power rebuild's reconciliation, the digits the
  kit prints, a DC point's supply and ground sides). `astel/bounds.py` reads
  it. What stays in code are the decks' own settle and state criteria (an
  output within 2 % of its rail at the end of a window, a DC state's output
  within 10 % of its rail): each decides only that the circuit reached the
  state it measures, and one that fails is an error naming the point, never
  a value.
- `bash scripts/copy_spec.sh` copies the specification into
  `tests/fixtures/SPEC.toml`. `tests/test_spec.py` compares it with
  `astel/spec.toml`, with corner names as ASTEL parses them, with the derate
  and thresholds of every shipped header and of the written Liberty, with the
  written `max_transition`/`max_capacitance` against the kit's grids and
  convention, with each corner's RC pair and the kit's OpenRCX rules, with the
  all-cells design's SDC (rendered from `tests/cases/all_cells.sdc.in`: clock, input
  transitions, output loads of 4, 16, 64 x Cin(inv_1) of the library in use)
  and with the flop loads; a changed value in a copy fails, naming it.
- `tests/test_gates.py` tries every gate just inside (must pass) and just
  past (must fail) its bound, too high and too low, relative and absolute:
  held-out delay, transition, energy, capacitance, leakage, setup/hold
  (recovery/removal) probes, min_pulse_width probes off and at the ramp
  floor, shipped medians, the gates that leave a model out (one cell just
  past among cells well inside, in either order, ASTEL above and below the
  kit), the calculator against `report_dcalc`, OpenSTA warnings, Yosys
  `check`, the gap list (missing, garbled, stale rows).

## Tests that catch what they claim

- **Planted faults are patches on a copy**, never code or a switch in the
  product: `tests/faults/<name>.patch`, each opening with lines saying it is
  a deliberate test bug and what it breaks. `tests/faultrun.py` copies the
  project (or, for a netlist fault, the kit: a folder of symlinks with the
  one file patched, read through `PDK_ROOT`), applies the patch, has the
  copy characterise the fault's cell (hd, tt, schematic netlist) and takes it
  from the copy's candidate library; this tree's unchanged harness then
  checks it against the kit's own netlist. Caught means: values out of
  tolerance, all on the fault's arc, in each entry it names, with every
  other row of that cell checked and within tolerance (at least one, so the
  verdict is never vacuous); a simulator error is no catch. The fixed list
  (`tests/test_faults.py`, every CI run): internal energy x1000 on nand2_1
  A->Y (`astel/arcs/edges.py`), `negative_unate` on clkbuf_8 A->X
  (`astel/liberty/write.py`), dfxtp_1's output PMOS twice as long (the
  kit's netlist), o21ai_1 A1->Y's rise and fall swapped
  (`astel/arcs/combinational.py`; rise exceeds fall there by at least
  37.9 ps, 10.6x the tolerance). `bash scripts/faults.sh`
  writes `reports/faults.md`: each fault with the value that caught it.
- **Mutants** (`tests/mutants/*.patch`, 94): each a deliberate change of one
  comparison, index, min/max or median in `astel/` (or in the faults'
  verdict), naming the tests that must fail with it. `tests/test_mutants.py`
  applies each to a copy of the project, runs its named tests there (no
  ngspice session run) and requires them to fail, and the same tests to pass
  unpatched. They cover the median against a mean, max and min; the worst
  row of every summary; each max/min that is judged, reported or written
  (recovery/removal histories, min_pulse_width's Q rising and falling,
  `max_capacitance`, a net's slew in the calculator, the switching load, the
  nearest shipped corner, the kit split, the report's columns, the largest
  over a gate's states in characterisation and in the harness, a sense
  written under the other, the sense pairing and input-pin coverage, the
  calculator's and the kit comparison's pairing of a pin's two groups); the NLDM
  lookup's last interval and `interp1`'s weights; a bound's `<=`; and the 23
  survivors of a seeded draw of 40 mutants (seed 20261217) by file and line,
  each with its killing test in `tests/test_survivors.py`. One is
  equivalent and stands in `GAPS.md` with the reason.
- **Min and max in both orders** (`tests/test_orders.py`) and
  **interpolation** (`tests/test_interp.py`: off the grid in both axes with
  unequal weights, inside the last interval, beyond each end, 1-D, either
  axis order, on a table whose corners all differ and are no plane, and
  against OpenSTA `report_dcalc` on such a table within 0.5 %).
- **One bad item among good ones** (`tests/test_one_bad.py`): for the
  held-out harness, the kit medians, the calculator against `report_dcalc`,
  leakage per `when`, pulse widths, setup/hold, recovery/removal and the
  power rebuild, one item just past its limit (above and below, relative,
  absolute and the floor) among items inside fails naming that item only.
- **Garbled or missing input fails** (`tests/test_garbled.py`): a missing
  Liberty, table, group or report section, an unparsed OpenSTA or ngspice
  line, a missing tool, a crash and a time-out each raise an error naming
  what; the kit comparison names any group or table it cannot pair instead
  of dropping it; a harness that gave a cell no value leaves the cell out.

## Gates: what is written is what passes

Every cell is characterised into a candidate library (`OUT/candidates/`),
checked, and only then written (`astel/gate.py`, `astel/job.py`
`write_judged`). Two gates judge each library, a corner and a netlist kind:

- the kit's table, where the kit ships the corner: each arc class's median
  |relative error| over the library's cells within the spec's bound
  (delay and transition 25 % on the schematic netlist, 10 % extracted;
  internal energy 50 %);
- the independent harness on points the tables never saw: every value within
  its tolerance (delay and transition max(5 %, 2 ps), energy max(5 %, 1 fJ),
  constraint probes at the written value +- 10 ps).

What misses is left out of the written Liberty. A timing check (a flop's
setup_rising, hold_rising, recovery_rising, removal_rising or
min_pulse_width group) whose harness probes miss is left out on its own: the
flop stands without it (a tool still times its CLK->Q and clear arcs, and
does not check that constraint). Anything else goes a whole cell at a time
(a flop without its CLK->Q or an inverter without its fall is no model a
tool can use): a cell with any other harness value out of tolerance, and,
where a class's median misses, the cell furthest off in that class, again
until the class is met over the cells kept. The run prints one line per cell left out,
the Liberty's comment names them, `reports/characterization.md` lists them with their
errors, and `GAPS.md` holds each as a `model.` row until it passes. A library
whose every cell is left out is not written, and an earlier file of its name
is removed. The figures of every gate are then taken again on what was
written; one that misses (a bug in the leaving out) makes
`python -m astel characterize` exit 1 with a line naming the gate, class, corner,
netlist and value, and fails CI (`tests/test_characterize.py`
`test_written_figures_are_met`; the committed samples against the kit at
every corner it ships, `tests/test_samples.py`
`test_sample_meets_the_kit_at_its_corner`). No accuracy gate is a row of
`GAPS.md`.

## Gap list

`GAPS.md` is the one list of what ASTEL does not yet do, with three kinds of
rows: `model.<library>.<corner>.<kind>.<cell>[.<check>]`, a model (a cell, or
one timing check of it) left out with its measured error; `scope.<item>`, an item of the spec's `[scope]` (or one of its
cells, corners or netlists) not built, with its state; `check.<name>`, a
planted case a check cannot catch, with the measured reason. `tests/scope_items.py`
names, for each built item, the test that proves it; `tests/test_scope.py`
fails on an item that is neither built nor listed, or both. CI's fresh run
checks that each model it leaves out is listed and that each kit-gate row it
covers is still left out; `tests/test_samples.py` that no sample holds a
listed model. `bash scripts/release.sh TAG` refuses to tag while `GAPS.md`
holds a row.
