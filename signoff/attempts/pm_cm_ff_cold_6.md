# pm_cm_ff_cold, attempt 6: keeper pairs at L 4 W 0.5

Change: the keeper's pairs (MKP, MKN, MKR1, MKR2) at L 4 W 0.5 instead of L 2 W 2, between the kept
sizing and attempt 4 in inversion level.

Runs, in a copy of the project at commit 739ce1c with only design/cmfb.sch changed (2026-12-23):
`signoff sim crossings/crossings.toml loop --corner ff_cold,ff_cold_lv,tt` and `signoff sim
crossings/crossings.toml ota_dc --corner ss_cold_plow,ss_cold`.

| figure | value | row |
|---|---|---|
| pm_cm at ff 1.9 V -40 C (deg) | 52.13 | >= 45, met |
| pm_cm over ff_cold, ff_cold_lv, tt (deg) | 52.13 to 66.64 | >= 45 |
| pm_int1, pm_boost (deg) | 64.83, 57.78 at worst | >= 60, >= 45 |
| ota_gain_cmfb at ss_cold (dB) | -0.86 | +-0.5, missed |
| ota_gain_cmfb at ss_cold_plow (dB) | -1.19 | +-0.5, missed |

As in attempt 4, less gm at the same current costs the pairs' source-gate voltage, which the tails
lose at ss 1.7 V -40 C, and the clocked cmfb's gain falls against the stand-in servo. Not kept.
