"""Front-end figures"""

from wharf import budget, conditions, inverter, phases

# Planted terms of the front-end study bench
LATCH_OFFSET = 10e-3
C1_EXTRA = 0.2
COMMON_MODE_INPUT = 10e-3


def capacitors(table):
    """C1 and C2 of a sizes table, or of the bench conditions where the table gives none."""
    bench = conditions.load()
    return table.capacitors.get("c1", bench.c1), table.capacitors.get("c2", bench.c2)


def predict(table, corner, c1=None, c2=None, schematic=False, wiring=None):
    """The front-end study bench's figures as the engine predicts them at one corner: 2A at the decision
    instant, the residual offset of the planted latch offset and the odd part of vocm - vcm with one C1
    made larger, in the bench's names and units. The swings are those reached at the decision instant,
    and the residual offset follows the settled 2A, because the latch offset is referred through it.
    C1 and C2 default to the sizes' own, then the bench conditions'."""
    bench = conditions.load()
    own = capacitors(table)
    c1, c2 = c1 or own[0], c2 or own[1]
    figures = inverter.evaluate(table, corner, c1, c2, with_mismatch=False, schematic=schematic, wiring=wiring)
    gain, cin = figures.values["gain"], figures.values["cin_ff"] * 1e-15
    halves = (gain, gain, c1, c1, cin, cin, c2, c2, bench.latch_load)
    wider = (gain, gain, c1 * (1 + C1_EXTRA), c1, cin, cin, c2, c2, bench.latch_load)
    reached = budget.phase2_share(figures.values, c2, bench.latch_load)
    return {
        "gain": phases.decision_gain(*halves) * reached,
        "offset_mv": phases.residual_offset(LATCH_OFFSET, *halves) / reached * 1e3,
        "cm_odd_mv": phases.common_mode_shift(COMMON_MODE_INPUT, *wider) * reached * 1e3,
    }
