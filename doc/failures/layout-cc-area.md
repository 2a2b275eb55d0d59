# The Miller capacitor is larger than one MIM cell

The first drawn core placed Cc as one cap_mim_m3_1 of 30.26 by 30.26 um. The kit's generator caps a MIM side at 30 um, so it drew 30 by 30 um, and `signoff extract signoff/lepca_core.toml lepca_core` failed with Cc at an area of 900 um2 in the layout against 915.67 um2 in the schematic. We now split Cc into two equal MIM units of 30.26 by 15.13 um side by side, which LVS merges back to 915.67 um2. The two units have more edge than one square, about 12 fF more at the kit's 0.19 fF/um, which is 0.6% of 1.85 pF. Cc has since become 29.6 by 29.6 um and is still drawn as two units, so that it can grow again.
