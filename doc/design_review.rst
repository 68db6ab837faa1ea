Design review: cases from the second review of the plan
========================================================

The second review read the plan and the specification without simulating. The cases below held for
the plan; each is followed by what the project now does about it. The first review's findings
(DR1-DR10) and the runs that show them are in ``docs/review.md``.

Case 1: ripple could add counts that the ring's frequency does not show
-----------------------------------------------------------------------

A supply edge near a crossing of stage 5 can put a second pulse on ``clk_ring`` through the
converter; the counter then counts it, while the ring's own frequency, which the ripple bench read,
stays put. Nothing in the plan ran the converter and a counting flip-flop under ripple.

Now the ripple bench runs the transistor-level converter, loaded by the counter's first flop (a
``sky130_fd_sc_hd__dfrbp_1`` toggle, as ``ht_counter``'s bit 0), in the trimmed code's clean and
rippled runs at every corner, and counts ``clk_ring``'s rising crossings of VDD/2 (what clocks a
flop, runt pulses included) over the same window as the ring's cycles. More than two edges off (the
window's ends) turns into a shift of the mean count, so row 5 fails on it; the figure
``ripple.extra_edges`` is also held by the project's own row ``ripple_clock_edges``. The flop's own
output is not what is counted: in ngspice its latches flipped with no clock edge when it was driven
from the converter in this circuit (``docs/failures.md``); the system bench, which runs the whole
counter, would show such a flip as a count error.

Case 2: a nominal curve that stops at -40 and 125 C hides errors at both ends
-------------------------------------------------------------------------------

Reading a table linearly and clamping outside it turns a reading of 128 C into 125 C, so the largest
errors near the ends of the range vanish, and the counter's fault floor needs the -55 C count, which
the table lacked.

Now ``make curve`` simulates the typical curve from -55 to 140 C every 5 C, and the benches'
reading fails, never clamps, on a frequency outside the table.
