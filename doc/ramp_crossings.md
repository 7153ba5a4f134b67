# Ramp at the crossings

The corners of the specification move process, temperature and the passives together. The crossings take them apart: slow and cold transistors with low passives, fast and hot transistors with high passives, and both speed extremes at a 1.62 V supply. The locked rows hold the peak, the valley and the supply current there, and slow and cold at 1.62 V is a stretch row. signoff/ramp_crossings.toml runs the settle bench of signoff/ramp.toml at these corners.

<!-- BEGIN TABLES: written by python3 -m clampedramp.tables from signoff's spec/values.csv -->
<!-- END TABLES -->
