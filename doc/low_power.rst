Low-power mode at the 19 corners
================================

With LP high the bias network halves every mirrored current, and the
low-power sections M7L and M5L come on through VBL (see the README). In
CI the low-power rows of signoff/driver.toml run at eight corners: the
five corners of the locked limits, ff_1v62_cold_low (peaking and Q),
ff_1v62_hot_high (bandwidth) and ss_1v98_hot_high (noise and the lowest
Q). ``make lowpower`` runs the same decks at lp = 1 at all 19 corners
on the extracted cells, and the mode-change deck beside them, and
scripts/lowpower_table.py writes the tables below from the two runs'
spec/values.csv. The gain row draws 10 mismatch samples at each corner,
and the table gives the worst of them. The supply current is bounded at
typical only, as at full power, so its other corners are printed for
information.

.. BEGIN GENERATED LOW-POWER TABLES

.. END GENERATED LOW-POWER TABLES
