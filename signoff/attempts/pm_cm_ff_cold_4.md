# pm_cm_ff_cold, attempt 4: keeper pairs at L 8 W 0.42

Change: the keeper's pairs (MKP, MKN, MKR1, MKR2) at L 8 W 0.42 instead of L 2 W 2, strong
inversion, about 0.6 of the gm at the same current.

Runs: copies of the loop, startup and ota_dc runs, then `make crossings` (design notes entry 50).

| figure | value | row |
|---|---|---|
| pm_cm at ff 1.9 V -40 C (deg) | 58.1 | >= 45, met |
| pm_cm at ff_hot, tt (deg) | 69.3, 72.5 | >= 45 |
| ota_gain_cmfb at ss 1.7 V -40 C (dB) | -1.60 | +-0.5, missed |
| ota_gain_cmfb at ss_cold_plow (dB) | -2.10 | +-0.5, missed |

The pairs' higher source-gate voltage takes the tails' headroom at cold and low supply, and the
operating points of loop and noise at ff_cold and of ota_dc at ss 1.7 V -40 C failed. Not kept.
