Design review table
===================

Each finding of the reviews of the channel's plan and of its first cuts, and each case found
later, with its failing case, its severity, the fix (or the reason for none), and the bench, row or
test that covers it with its figure now. Severity: *stops* (the channel does not work), *row* (a
row of the specification fails), *budget* (a budget line is over, no row fails yet), *plan* (a
wrong figure or formula in the plan). Figures name their run; all are schematic (no block is drawn
yet) unless they say otherwise. "Pending" means the row stands in ``signoff/pending`` with its best
figure.

FIGURE_TABLE
