# Pool benchmark: the main job at tt_025C_1v80, ss_125C_1v60, ff_n40C_1v95, ss_150C_1v60

Made by `python3 scripts/bench_pool.py` at commit 9b618f5 (2026-12-17) on 8 cores (`nproc` 8), each run from nothing (no stored results). The script was removed later with the phased shape it compared against and the faults planted by the product (the faults are now patches run by the tests); the figures stand for that commit. Phased: per corner and netlist, extract in the main process, characterise in a pool, then the harness's four parts each in a pool of its own, then the faults (the main job's old shape). One pool: every extraction, deck, harness deck and fault of the run in one pool, longest first (`astel/pool.py`).

| run | wall s | CPU s (all children) | busy cores | ngspice processes | transients | ngspice CPU s |
|---|---:|---:|---:|---:|---:|---:|
| phased | 672 | 4675 | 7.0 of 8 | 2214 | 15186 | 4662 |
| one pool | 574 | 4531 | 7.9 of 8 | 2214 | 15186 | 4523 |

One pool finishes 1.17x sooner. Both rows use today's decks (setup/hold values spread over every worker, the harness's decks one point each); before those and the pool, the main job at one corner kept 4.2 of 8 cores busy. What is left between the rows is the pool alone: no phase waiting for the slowest deck of the one before.

One deck per setup/hold value instead (measured once, same script): phased 776 s at 6.4 of 8 cores, one pool 629 s at 7.9 of 8, with 4959 CPU s against 4531: a value run after another in the same ngspice costs less (six dfxtp_1 tt values: 24.0 CPU s in one deck, 30.5 s in six), and the pool is full either way. ASTEL keeps several values a deck.
