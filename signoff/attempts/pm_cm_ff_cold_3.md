# pm_cm_ff_cold, attempt 3: keeper tails at L 12

Change: the cmfb keeper's two tails (MKTA, MKTB) at L 12 instead of L 4, about a third of their
current, on top of the kept sizing (MKBD L 4 W 8, pairs L 2 W 2).

Runs: copies of the loop and startup runs with the cell's netlist edited (design notes entry 50).

| figure | value | row |
|---|---|---|
| pm_cm at ff 1.9 V -40 C (deg) | 71.75 | >= 45, met |
| late_clock at ss_cold (us) | 1.65 | <= 1.6, missed |
| start-up at ss_cold (us) | 4.70 | <= 5 |

The keeper's current also drives the recovery from a held clock, so the late-clock row fails. Not
kept.
