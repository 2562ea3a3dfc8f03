# Grids between entries: what the tables miss where no entry is

What was measured, and what was chosen for `astel/characterize.py`'s
`CLEAR_SPLIT` and `CONSTRAINT_SPLIT`. Every figure: dfrtp_1 and dfxtp_1 of
sky130_fd_sc_hd, the kit's schematic netlist, the combined model set (the
one the committed samples and the study libraries were made with; the
harness runs on the set a library names, "combined" where it names none),
ngspice with `ASTEL_JOBS=2`, run on 2026-12-17: the study characterisation
on the working tree over commit 1d0a1d1 (other helpers' uncommitted edits to
hidden power were in the tree: they move the clear's `fall_power` by the
clear pin's share, not any delay, transition or constraint), the harness
runs on commit 23aa8f5's harness. Bounds: held-out delay and transition max(5 %, 2 ps), energy
max(5 %, 1 fJ); constraints and pulse widths the 10 ps probe margin
(`astel.bounds.CONSTRAINT_MARGIN`).

## How the harness probes between entries now

`astel/check/direct/` reads a table between its entries as a timing tool does
(bilinear in the axis values, `calc.table.interp2`; `constraint.written_at`
for the two-transition constraint tables, either axis order) and probes there
by fixed rule (`view.py`): 

- constraints (setup, hold, recovery, removal): one point inside every cell
  of the table, at 1/3 and 2/3 of its two log intervals (swapped on
  alternate cells), judged as at an entry (written value + 10 ps passes,
  - 10 ps fails); min_pulse_width: 1/3 and 2/3 of every interval;
- combinational arcs: 36 points of a rank-1 lattice over the written grid,
  each between 1/5 and 4/5 of its intervals, the last cell's (2/3, 2/3)
  always among them (4 in CI's sample);
- CLK->Q and the clear: the spec's 4, 16, 64 x Cin(inv_1) at one slew in every
  interval (1/3, 2/3 alternating, the last interval at both), and as many
  lattice points again, where the loads also fall between the table's.

CI's sample adds one constraint point between entries per table of the flop
with every constraint kind (dfrtp_1): 9 decks a library (setup and hold rise
and fall, recovery, removal, three pulse-width tables).

## Constraints: the kit's 3x3 grids miss between entries at every corner

Harness probes between entries on the committed samples, schematic:

    python3 scripts/grid_study.py between /tmp/h3/between.json \
        tt_025C_1v80=samples/astel_sky130_fd_sc_hd__tt_025C_1v80.lib \
        ff_n40C_1v95=samples/astel_sky130_fd_sc_hd__ff_n40C_1v95.lib

(run as /tmp/h3/rerun.py, the same calls in one pool; the same 20 and 19
misses came from a first run.)

| corner | probes between entries | out of bound | where |
|---|---|---|---|
| tt_025C_1v80 | 60 | 20 | every miss in the first interval (0.01-0.5 ns: at 0.037 and 0.136 ns) of one axis, but recovery and removal also in the last cell (CLK 0.72, RESET_B 1.04 ns) |
| ff_n40C_1v95 | 60 | 19 | the same cells; setup fall also at CLK 1.04, D 0.037 ns |

Every miss lies beyond the probes (more than 10 ps, the harness resolves no
further). Most are pessimistic (the cell works 10 ps or more before the
written value: setup, hold, recovery, every pulse width); removal is
optimistic (written 15 ps or more too early at CLK 0.136, RESET_B 0.72 ns).

The constraint bends like log(transition), and a bilinear read of a
geometric grid misses such a curve by about b (ln r)^2 / 8 (b its slope per
log unit, r the interval's ratio). To see how many points meet 10 ps, dfrtp_1
was characterised at ss_125C_1v60 with the kit's 250x interval split in 4
(6x6 entries: 0.01, 0.0398, 0.158, 0.629, 2.5, 5 ns), so that the kit's grid
and the split in 2 are sub-grids read at the entries they leave out:

    python3 scripts/grid_study.py characterize /tmp/h3/fine      # 99 decks, about 50 min on 2 cores
    python3 scripts/grid_study.py subgrid /tmp/h3/fine/*.lib

| table (dfrtp_1, ss 125 C) | kit grid, worst | split in 2 (4x4), worst |
|---|---|---|
| setup rise | 9.7x margin (CLK 0.629, D 5 ns: 483 vs 386 ps) | 5.4x |
| setup fall | 8.2x | 6.2x |
| hold rise | 7.8x | 4.9x |
| hold fall | 9.2x | 6.8x |
| recovery | 30.2x (CLK 0.629, RESET_B 5 ns: 1.756 vs 1.454 ns) | 18.0x |
| removal | 9.2x | 8.2x |
| min_pulse_width CLK high / low / RESET_B low | 11.0x / 19.0x / 13.0x | 2.5x / 1.0x / 3.9x |

The 6x6 grid itself (split in 4), probed by the harness in the cells where
the split in 2 missed most (/tmp/h3/rerun.py: setup rise at CLK 0.25 and
1.58 ns with D 3.97 and 3.15 ns, hold fall at CLK 0.016 ns, D 0.40 ns and
CLK 0.025 ns, D 1.0 ns, recovery at the setup points): 5 of 6 still out by
more than 10 ps (written later than the harness's boundary: recovery at CLK
0.25, RESET_B 3.97 ns written 1.318 ns, the flop recovers by 1.303 or
earlier); setup rise at CLK 0.25, D 3.97 ns passes.

Chosen: no constraint points added (`CONSTRAINT_SPLIT = 1`). A few points do
not meet the probes anywhere: the measured errors fall by under 2x per
doubling of the points, so 10 ps takes intervals under ~1.5-2x, 10-16 points
an axis at ss (100-256 entries a table against 9) and, by the same curve
(not run), 5-8 at tt and ff. Each
entry added costs 4 values (60 transients) on dfxtp_1 and on dfxtp_4 and 8
values (120 transients) on dfrtp_1 (setup/hold rise and fall; recovery and
removal under two histories); the 6x6 ss study grid took 2 x 2 recovery
decks of 72 values at ~13 min each and 2 setup/hold decks of 72 at ~12 min.
With the gate, every flop at every corner now stands on the gap list for
constraints between entries: a choice still open (the cost above, or
another reading of the tables between entries).

## The clear arc: the split in 2 holds; the misses are not interpolation

The same study run characterised dfrtp_1's clear arc on the kit's 7x7 grid
split in 4 (25x25) at tt_025C_1v80, ff_n40C_1v95 and ss_125C_1v60; each
sub-grid read at the points it leaves out, against the characterised value:

| corner | quantity | kit 7x7 | split 2 (13x13) | slews 4, loads 2 | slews 2, loads 4 |
|---|---|---|---|---|---|
| tt | cell_fall | 0.51x | 0.14x | 0.07x | 0.10x |
| tt | fall_transition | 0.91x | 0.31x | 0.31x | 0.26x |
| tt | fall_power | 0.07x | 0.05x | 0.05x | 0.03x |
| ff | cell_fall | 0.52x | 0.14x | 0.08x | 0.10x |
| ff | fall_transition | 1.34x | 0.36x | 0.36x | 0.18x |
| ff | fall_power | 0.12x | 0.06x | 0.04x | 0.06x |
| ss | cell_fall | 0.80x | 0.21x | 0.08x | 0.16x |
| ss | fall_transition | 1.89x | 0.45x | 0.38x | 0.49x |
| ss | fall_power | 0.07x | 0.03x | 0.03x | 0.03x |

The harness's points on the 25x25 study tables (51 a corner: 4, 16, 64 x
Cin(inv_1) at a slew in every interval, and 24 lattice points; cell_fall,
fall_transition, fall_power each): 0 of 297 rows out at each corner, worst
0.05x (tt), 0.07x (ff), 0.12x (ss), so ASTEL's arc and the harness agree
there; the 13x13 sub-grid of the same tables, probed by the harness
(/tmp/h3/split2_clear.py; its entries are the committed samples' clear
tables exactly): 0 of 51 points out for each of cell_fall, fall_transition
and fall_power at every corner, worst 0.14x (tt), 0.16x (ff), 0.33x (ss).

Chosen: `CLEAR_SPLIT = 2` stays. The harness's misses on the committed samples
(tt 32.7 fF and ff 8.34 fF `fall_transition` at RESET_B 0.9 ns, 1.06x and
1.74x) were not reproduced at these points with the combined set. A first
run of this study by mistake put the ngspice set's harness against the
combined set's tables and missed by 1.5-3.5x on nearly every point (the two
sets' clear arcs differ by 6-15 %): a harness run on a set other than the
library's gives misses of that kind, and is worth ruling out there.

## What was not run

- No study at the extracted netlist or at ss_150C_1v60.
- dfxtp_1's and dfxtp_4's constraints at ss were not characterised on the
  fine grid (dfrtp_1's setup/hold tables lie within 15 ps of dfxtp_1's at tt).
- The combinational and CLK->Q arcs' new lattice points were not run here
  (the main job runs them).
