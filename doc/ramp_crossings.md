# Ramp at the crossings

The corners of the specification move process, temperature and the passives together. The crossings take them apart: slow and cold transistors with low passives, fast and hot transistors with high passives, and both speed extremes at a 1.62 V supply. The locked rows hold the peak, the valley and the supply current there, and slow and cold at 1.62 V is a stretch row. signoff/ramp_crossings.toml runs the settle bench of signoff/ramp.toml at these corners.

<!-- BEGIN TABLES: written by python3 -m clampedramp.ramp.tables from signoff's spec/values.csv -->

Figures from `signoff run signoff/ramp_crossings.toml` on the schematic, judged against `signoff/ramp_crossings.limits.toml`. A range runs from the least to the greatest value at that place.

Rows with values that no table shows: peak_slow_low_supply, valley_slow_low_supply.

| Corner | Extra delay (ns) | Peak (V) | Valley (V) | Supply (uA) | Rows missed |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | not measured | not measured | 27.3, met | none |
| ss_cold_low_passives | 0 | 1.202 to 1.204, met | 0.900 to 0.902, met | 32.4, met | none |
| ff_hot_high_passives | 0 | 1.198 to 1.198, met | 0.900 to 0.900, met | 26.5, met | none |
| ff_hot_low_supply | 0 | 1.198 to 1.198, met | 0.901 to 0.902, met | 34.7, met | none |
| ss_cold_low_supply | 0 | not measured | not measured | 21.5, met | none |

<!-- END TABLES -->
