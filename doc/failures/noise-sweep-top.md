# The noise sweep stopped below the access switch's corner

The noise decks swept .noise from 1 Hz to 10 GHz. The access switch on the photodiode (about 2 to 3 kOhm on 15 fF) has its corner at 3.5 to 5 GHz, so the photodiode term lost a third of its integral and read 35.5 e- at ff_cold against 60 e- for sqrt(2 kT C_pd) (noise bench, schematic). The unit test of the integrator centred its sweep on the RC corner, so it never saw a sweep that ends too early.

Every noise deck now starts at a sweep top of 1 THz and is run again a decade higher until no spectrum it yields has more than 0.5% of its integral in the top decade, up to 1e18 Hz. The estimate fails with the share it found when the last sweep still carries more. The tails are longer than a single RC suggests. The photodiode term settles at 1e14 to 1e15 Hz, and the noise frozen on vo at reset release, which cancels and is printed only, keeps a 1/f slope up to about 1e14 Hz and settles at 1e16 to 1e17 Hz. With the fix the photodiode term reads 56.0 e- at ff_cold and 80.3 e- at ss_hot (noise bench, schematic).
