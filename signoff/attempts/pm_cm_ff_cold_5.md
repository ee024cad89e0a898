# pm_cm_ff_cold, attempt 5: sense capacitors at 8 x 8 um

Change: the cmfb's sense capacitors CCP and CCN at 8 x 8 um (about 140 fF), to put the keeper's
zero lower and the common-mode crossover higher, with the kept keeper sizing.

Runs: loop at ff_cold, startup at ss_cold (design notes entry 50).

| figure | value | row |
|---|---|---|
| loop at ff_cold | operating point failed, no figure | |
| late_clock at ss_cold (us) | 1.70 | <= 1.6, missed |

The larger sense capacitor slows the SC network's refresh. Not kept.
