Synchronizer contents at the start of a count window
====================================================

The column's synchronizer is clocked only while a count window or the pedestal load is active, so
it keeps the CMP value of the previous window between windows. The signal window starts with the
value left by the previous row's reset window, and the reset window starts with the value left by
the signal window (high after a crossing, low after an over-range row).

Cause
-----

A stale high value holds the first one or two counts of a window until the fresh CMP low has passed
both flops, and a stale low value lets them count. The two windows therefore lose different counts,
and the code moves by up to 2 LSB with the history of the row. The cancellation of the
synchronizer latency in D = N_sig - N_rst + PEDESTAL only holds when both windows treat their first
edges alike.

Fix
---

The column ignores the first two gated edges of each window while the synchronizer refills. A
register pair (window_was_up, window_was_up_late) records the direction of the last two window
edges, and a change of direction marks a flush edge, on which the window state is cleared and
nothing is counted. Both windows lose exactly two counts, which cancel in the difference. The
usable windows are 1278 signal counts and 254 reset counts, which still cover the 128-count offset,
full scale, the comparator delay of at most 25 cycles and about 9 % of gain spread.

The logic bench checks the codes with this flush, and counts the window clock's edges (1537 a row)
to show that the column clock runs only during the load and the two windows.
