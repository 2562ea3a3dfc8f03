"""The independent harness: hand-style ngspice decks, one point per deck.

It checks every Liberty entry type ASTEL writes against simulations that
share no deck template, stimulus or measurement code with `astel/arcs/`:
plain `.sp` files with written-out PWL sources, `.meas` lines in the deck and
`.op` for DC, run one per process. What it does share: the kit lookup, the
cell netlists and the per-corner model file. What it reads from the Liberty
under test: thresholds, derate, functions, senses, `when`, axes and values,
so a wrong entry shows as a value far off, not as a matching mistake.
"""
