# Planted faults

Each fault is a patch (`tests/faults/<name>.patch`; its first lines say what it
breaks) applied to a copy: of the project's source for a bug in ASTEL's own code,
of the kit (a folder of symlinks with the one file changed, read through
PDK_ROOT) for a changed netlist. The copy characterises the fault's cell (hd,
tt_025C_1v80, schematic netlist), writes it as a candidate library and judges it
with its own gates; the cell is taken from the copy's candidate, and this
tree's unchanged harness (`astel.check.direct`, its fixed sample of points)
checks it against the kit's own netlist (`tests/faultrun.py`). Caught: values
out of tolerance, all on the fault's arc in the entries it moves, in each entry
it names, and every other row of the cell checked and within tolerance.

The copy's gates judge a library of the one cell: the kit gate's class medians
are that cell's alone, and for a kit fault the copy's harness checks the copy
against its own changed netlist. So each fault's cell is also run through this
tree unpatched, the same way, to show what the gates do without the fault.

Made by `bash scripts/faults.sh` on 2026-12-17 from the tree committed as c888eb1 (stamped 9cb77d6 with uncommitted changes: committed after the run; this line edited by hand to say so); ASTEL_JOBS=all on 8 cores; each fault afresh, the
faults of the run sharing one deck store.

| fault | cell | arc | verdict | caught by: entry at point | written | direct | ratio to tolerance | other rows within tolerance | copy's gates | time (s) |
|---|---|---|---|---|---:|---:|---:|---|---|---:|
| energy_x1000 | nand2_1 | A->Y | caught | rise_power at 0.6785 ns, 11.77 fF, state B=1 | 24.799 | 0.024785 | 19990.9 | 63/63 | left it out (unpatched: kept) | 14 |
| sense_negative | clkbuf_8 | A->X | caught | cell_rise at 0.1277 ns, 577.6 fF, negative_unate, state no other inputs | 0.59618 | -5.0012 | 22.4 | 6/6 | left it out (unpatched: left out too) | 19 |
| pmos_l2x | dfxtp_1 | CLK->Q | caught | cell_rise at 0.2137 ns, 128.2 fF | 1.9948 | 1.0603 | 17.6 | 18/18 | left it out (unpatched: left out too) | 18 |
| o21ai_1_swap | o21ai_1 | A1->Y | caught | cell_fall at 0.1277 ns, 59.27 fF, negative_unate, state A2=0,B1=1 | 0.92266 | 0.32558 | 36.7 | 90/90 | left it out (unpatched: kept) | 23 |

Total: 74 s wall.

## energy_x1000

Deliberate test bug (not a fix): nand2_1 A->Y's internal energy written in the wrong unit.

- verdict: caught
- named entries: rise_power; entries it may move on A->Y: rise_power
- the copy characterised: arcs, constraints, leakage; harness parts: all
- A->Y cell_rise: 0/4 out of tolerance; furthest 0.14x at 0.6785 ns, 11.77 fF, negative_unate, state B=1 (written 0.3683, direct 0.37098)
- A->Y cell_fall: 0/4 out of tolerance; furthest 0.22x at 0.6785 ns, 11.77 fF, negative_unate, state B=1 (written 0.19303, direct 0.19519)
- A->Y rise_transition: 0/4 out of tolerance; furthest 0.13x at 1.399 ns, 141.8 fF, negative_unate, state B=1 (written 1.3408, direct 1.3324)
- A->Y fall_transition: 0/4 out of tolerance; furthest 0.15x at 1.399 ns, 141.8 fF, negative_unate, state B=1 (written 0.94583, direct 0.93856)
- A->Y rise_power: 4/4 out of tolerance; furthest 19990.88x at 0.6785 ns, 11.77 fF, state B=1 (written 24.799, direct 0.024785)
- A->Y fall_power: 0/4 out of tolerance; furthest 0.01x at 0.6785 ns, 11.77 fF, state B=1 (written -0.020545, direct -0.02056)
- every other row: A->Y cell_rise 4/4 within (worst 0.14x); A->Y cell_fall 4/4 within (worst 0.22x); A->Y rise_transition 4/4 within (worst 0.13x); A->Y fall_transition 4/4 within (worst 0.15x); B->Y cell_rise 4/4 within (worst 0.12x); B->Y cell_fall 4/4 within (worst 0.20x); B->Y rise_transition 4/4 within (worst 0.13x); B->Y fall_transition 4/4 within (worst 0.13x); A->Y fall_power 4/4 within (worst 0.01x); B->Y rise_power 4/4 within (worst 0.03x); B->Y fall_power 4/4 within (worst 0.01x); A->Y timing_sense 1/1 within (worst 0.00x); B->Y timing_sense 1/1 within (worst 0.00x); input_energy rise_power 2/2 within (worst 0.05x); input_energy fall_power 2/2 within (worst 0.00x); input_states when 2/2 within (worst 0.00x); pin_capacitance rise_capacitance 2/2 within (worst 0.04x); pin_capacitance fall_capacitance 2/2 within (worst 0.02x); pin_capacitance capacitance 2/2 within (worst 0.01x); leakage leakage_power 4/4 within (worst 0.08x); leakage cell_leakage_power 1/1 within (worst 0.00x)
- the copy's gates: left it out (comb_energy rise_power A->Y at 0.6785 ns, 11.77 fF, state B=1: written 24.799, direct 0.024785 (19990.88x the tolerance, max(5 %, 1 fJ)); 4 value(s) out)
- without the patch (this tree, the same run): its gates keep the cell
- decks: the copy ran 43 (took 0 from the store); the check ran 0, took 20 from the store; 14 s (13 s in the copy)

## sense_negative

Deliberate test bug (not a fix): negative_unate written on clkbuf_8's non-inverting arc.

- verdict: caught
- named entries: cell_rise, cell_fall; entries it may move on A->X: cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power, timing_sense
- the copy characterised: arcs, constraints, leakage; harness parts: all
- A->X cell_rise: 4/4 out of tolerance; furthest 22.38x at 0.1277 ns, 577.6 fF, negative_unate, state no other inputs (written 0.59618, direct -5.0012)
- A->X cell_fall: 4/4 out of tolerance; furthest 18.34x at 0.1277 ns, 577.6 fF, negative_unate, state no other inputs (written 0.50566, direct 6.1032)
- A->X rise_transition: 0/4 out of tolerance; furthest 0.05x at 0.6785 ns, 29.6 fF, negative_unate, state no other inputs (written 0.059827, direct 0.059665)
- A->X fall_transition: 0/4 out of tolerance; furthest 0.03x at 0.6785 ns, 29.6 fF, negative_unate, state no other inputs (written 0.051835, direct 0.051762)
- A->X rise_power: 0/4 out of tolerance; furthest 0.01x at 0.6785 ns, 29.6 fF, state no other inputs (written 0.080385, direct 0.080325)
- A->X fall_power: 0/4 out of tolerance; furthest 0.04x at 0.02403 ns, 4.827 fF, state no other inputs (written 0.029613, direct 0.029559)
- every other row: pin_capacitance rise_capacitance 1/1 within (worst 0.04x); pin_capacitance fall_capacitance 1/1 within (worst 0.03x); pin_capacitance capacitance 1/1 within (worst 0.03x); leakage leakage_power 2/2 within (worst 0.00x); leakage cell_leakage_power 1/1 within (worst 0.00x)
- the copy's gates: left it out (comb_delay cell_rise A->X at 0.1277 ns, 577.6 fF, negative_unate, state no other inputs: written 0.59618, direct -5.0012 (22.38x the tolerance, max(5 %, 2 ps)); 10 value(s) out)
- without the patch (this tree, the same run): its gates leave the cell out too (comb_transition 29.4 % from the kit's table, bound 25 % (the library's class at 29.4 %); the cell's classes past their bound: comb_transition 29.4 %)
- decks: the copy ran 22 (took 0 from the store); the check ran 0, took 13 from the store; 19 s (19 s in the copy)

## pmos_l2x

Deliberate test bug (not a fix): dfxtp_1's output PMOS with its channel length doubled.

- verdict: caught
- named entries: cell_rise; entries it may move on CLK->Q: cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
- the copy characterised: arcs; harness parts: timing, hidden, capacitance
- CLK->Q cell_rise: 3/3 out of tolerance; furthest 17.63x at 0.2137 ns, 128.2 fF (written 1.9948, direct 1.0603)
- CLK->Q cell_fall: 0/3 out of tolerance; furthest 0.46x at 0.2137 ns, 8.01 fF (written 0.23149, direct 0.22626)
- CLK->Q rise_transition: 3/3 out of tolerance; furthest 19.17x at 0.2137 ns, 8.01 fF (written 0.15733, direct 0.080324)
- CLK->Q fall_transition: 0/3 out of tolerance; furthest 0.06x at 0.2137 ns, 32.04 fF (written 0.12215, direct 0.12178)
- CLK->Q rise_power: 1/3 out of tolerance; furthest 1.04x at 0.2137 ns, 8.01 fF (CLK when D&!Q + Q) (written 0.03378, direct 0.032103)
- CLK->Q fall_power: 0/3 out of tolerance; furthest 0.74x at 0.2137 ns, 8.01 fF (CLK when !D&Q + Q) (written 0.0091054, direct 0.0083646)
- every other row: hidden_energy rise_power 6/6 within (worst 0.04x); hidden_energy fall_power 6/6 within (worst 0.47x); pin_capacitance rise_capacitance 2/2 within (worst 0.00x); pin_capacitance fall_capacitance 2/2 within (worst 0.01x); pin_capacitance capacitance 2/2 within (worst 0.00x)
- the copy's gates: left it out (clk_q_delay 35.7 % from the kit's table, bound 25 % (the library's class at 35.7 %); the cell's classes past their bound: clk_q_delay 35.7 %, clk_q_transition 37.0 %, hidden_energy 58.0 %)
- without the patch (this tree, the same run): its gates leave the cell out too (clk_q_delay 37.3 % from the kit's table, bound 25 % (the library's class at 37.3 %); the cell's classes past their bound: clk_q_delay 37.3 %, hidden_energy 58.0 %)
- decks: the copy ran 20 (took 0 from the store); the check ran 13, took 0 from the store; 18 s (16 s in the copy)

## o21ai_1_swap

Deliberate test bug (not a fix): o21ai_1 A1->Y's rise and fall swapped.

- verdict: caught
- named entries: cell_rise, cell_fall; entries it may move on A1->Y: cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power
- the copy characterised: arcs, constraints, leakage; harness parts: all
- A1->Y cell_rise: 4/4 out of tolerance; furthest 12.94x at 0.1277 ns, 59.27 fF, negative_unate, state A2=0,B1=1 (written 0.32561, direct 0.92265)
- A1->Y cell_fall: 4/4 out of tolerance; furthest 36.68x at 0.1277 ns, 59.27 fF, negative_unate, state A2=0,B1=1 (written 0.92266, direct 0.32558)
- A1->Y rise_transition: 4/4 out of tolerance; furthest 13.84x at 0.02403 ns, 2.321 fF, negative_unate, state A2=0,B1=1 (written 0.023622, direct 0.076656)
- A1->Y fall_transition: 4/4 out of tolerance; furthest 43.66x at 0.1277 ns, 59.27 fF, negative_unate, state A2=0,B1=1 (written 1.1383, direct 0.35759)
- A1->Y rise_power: 4/4 out of tolerance; furthest 38.28x at 1.399 ns, 69.97 fF, state A2=0,B1=1 (written -0.11338, direct 0.12405)
- A1->Y fall_power: 4/4 out of tolerance; furthest 42.25x at 0.1277 ns, 59.27 fF, state A2=0,B1=1 (written 0.10681, direct -0.096001)
- every other row: A2->Y cell_rise 4/4 within (worst 0.08x); A2->Y cell_fall 4/4 within (worst 0.17x); A2->Y rise_transition 4/4 within (worst 0.09x); A2->Y fall_transition 4/4 within (worst 0.01x); B1->Y cell_rise 4/4 within (worst 0.11x); B1->Y cell_fall 4/4 within (worst 0.15x); B1->Y rise_transition 4/4 within (worst 0.13x); B1->Y fall_transition 4/4 within (worst 0.06x); A2->Y rise_power 4/4 within (worst 0.07x); A2->Y fall_power 4/4 within (worst 0.01x); B1->Y rise_power 4/4 within (worst 0.02x); B1->Y fall_power 4/4 within (worst 0.05x); A1->Y timing_sense 1/1 within (worst 0.00x); A2->Y timing_sense 1/1 within (worst 0.00x); B1->Y timing_sense 1/1 within (worst 0.00x); input_energy rise_power 7/7 within (worst 0.08x); input_energy fall_power 7/7 within (worst 0.00x); input_states when 7/7 within (worst 0.00x); pin_capacitance rise_capacitance 3/3 within (worst 0.03x); pin_capacitance fall_capacitance 3/3 within (worst 0.00x); pin_capacitance capacitance 3/3 within (worst 0.02x); leakage leakage_power 8/8 within (worst 0.12x); leakage cell_leakage_power 1/1 within (worst 0.01x)
- the copy's gates: left it out (comb_transition fall_transition A1->Y at 0.1277 ns, 59.27 fF, negative_unate, state A2=0,B1=1: written 1.1383, direct 0.35759 (43.66x the tolerance, max(5 %, 2 ps)); 24 value(s) out)
- without the patch (this tree, the same run): its gates keep the cell
- decks: the copy ran 106 (took 0 from the store); the check ran 0, took 46 from the store; 23 s (22 s in the copy)
