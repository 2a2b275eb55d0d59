# A via without its cut

When Rz moved next to the driver in the upper pair row, `signoff extract signoff/lepca_core.toml lepca_core` found comp split in two: the top terminal of Rz was alone on one net, and its riser was on the other with the Cc top plates. The metal 1 and metal 2 pads of the via at the end of the Rz bar were drawn, but the written GDS held no via1 cut there. The bar's centre came from a probe of the generated cell and lay half a grid step (2.5 nm) off the 5 nm grid, so the two edges of the 0.26 um via1 box rounded in opposite directions. The box became 0.255 um high, too small for Magic to place a 0.15 um cut with its 0.055 um enclosure, and Magic dropped it without a warning.

Every via centre is now snapped to the grid before its pads are drawn. The same extraction then matched, and a scan of the GDS found no overlap of metal 1 and metal 2 pads without a cut.
