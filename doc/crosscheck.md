<!-- made by `irismixsizer crosscheck --run /tmp/nfw/run_a2` on 2026-12-23, do not edit -->

# Second routes for the bench figures

The bench figures come from the extracted netlists of the signoff run in `/tmp/nfw/run_a2`. The gain is compared with a static-LO estimate, in which LOA and LOB are frozen at 16 phases over half an LO period and an .ac run at 10 MHz gives the gain envelope, whose cos 2θ coefficient over two is the conversion gain. The fitted IIP3 is compared with a direct read of IM3 at the lowest of the three levels.

| corner | figure | bench | second route | difference (dB) | tolerance (dB) | state |
|---|---|---|---|---|---|---|
| typ | gain_db | 12.05 | 12.81 (static LO, 110.6 mV) | -0.76 | 1 | within |
| typ | iip3_dbm | -3.52 | -3.56 (lowest level) | +0.05 | 0.5 | within |

0 of 2 comparisons miss their tolerance.
