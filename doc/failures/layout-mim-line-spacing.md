# Local lines too close to the Miller capacitor

The first local lines sat 1.2 um above the unit they crossed, as the bus does above a row. For comp, whose line crosses the two Cc units, `signoff run signoff/lepca_core.toml --only drc` failed capm.2b_a in KLayout (met3 to the MIM bottom plate, 1.2 um) at five places and capm.11 in Magic (MIM to unrelated metal 3, 1.34 um) at ten places, all along the top edge of Cc. A local line that crosses or passes within 2 um of a MIM now keeps 1.8 um above the MIM cell, and the same check passed in both decks.
