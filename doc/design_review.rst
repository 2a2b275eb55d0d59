Design review
=============

The plan was reviewed before design work against the specification, by reading and
hand calculation. Each finding below changed the plan. A second set of cases (S1 to
S3) was raised later against the same plan, again by reading only. The first
transistor cut then changed the phase table (C1), and that change was then checked on
its own by hand calculation and schematic runs, without a mismatch run or an
extracted OTA (C1a to C1c). The signed-off column was then reviewed in its array, one
of 640 columns sharing the references, the supplies and the bias line (A1 to A6), and
once more with its reference hold, on its ground, bias line and bitline (A7 to A9). The
last column names the
bench, test or run that covers each finding, and says plainly where that run comes
with later work.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The photodiode falls to vref - 0.8 V. With the access switch's gate low and its
       body at 0 V, the off switch conducts and its junction is forward-biased, so the
       top codes leak away before transfer.
     - serious
     - Bench photodiode is a fixed 15 fF MIM capacitor. Pixel p-well and acc low level
       at -0.5 V. The datasheet states these levels.
     - linearity and readout at every corner. readout prints ``pd_droop_mv``, the
       photodiode change between the end of light and acc rising in the full-scale row.
   * - R2
     - In the readout phases bl has no DC path, so ``.op`` rails the OTA and the
       noise and loop gain would come from a saturated amplifier.
     - serious
     - Noise and stability decks put a noiseless resistor of at least 10 GOhm across
       Cf and set vo with a DC current into bl.
     - noise prints ``vo_op_*`` beside ``vo_tran_*``. ``make noise-doubling`` runs the
       noise estimate with 20 GOhm and records the change (doc/runs).
   * - R3
     - With Cf and the reset switch inside lepca_core there is no wire to break the
       loop on the extracted core.
     - serious
     - lepca_core has the port vfb, joined to vo in lepca_column.
     - stability (probe between vo and vfb). On the extracted core when it is drawn.
   * - R4
     - Regular-Vt sampling gates leave a dead band near vo = 0.86 to 1.0 V at ss_cold.
     - serious
     - Transmission gates with R_on at most 5 kOhm over vo 0.52 to 1.35 V at ss_cold.
     - project row ``gate_ron`` (benches/cds ron at ss_cold), linearity at ss_cold.
   * - R5
     - 76 dB of open-loop gain at a noise gain near 40 leaves 0.6% gain error that
       sags at the top of the swing and bows the endpoint line.
     - serious
     - A_DC at least 86 dB over the vo span at every corner.
     - linearity at every corner, the OTA gain sweep in benches/core.
   * - R6
     - With the MIM edge term Cf is 16% low at the low-capacitance corner, so vo
       reaches 1.37 V at 1.62 V against a 1.32 V cascode ceiling.
     - serious at that crossing
     - vref 0.55 V, half-size dummy on the reset switch, output ceiling at least
       1.35 V at 1.62 V, single-device follower source.
     - readout and linearity at ss_cold. The crossing of slow devices with low
       capacitance at 1.62 V runs outside CI and is not run yet.
   * - R7
     - A dark row read from power-up transfers about 45,000 e- and its access-switch
       mismatch moves the offset by about 7 mV.
     - serious
     - Every transient bench starts with a dark flushing row.
     - readout, dark and linearity (row lists in ``lepca/rows.py``).
   * - R8
     - The noise total took gamma n as 1 and left out the vref source.
     - moderate
     - 1.5 pF hold capacitors, gm1 at least 2.0 mS at ss_hot, low-gm current
       sources, vref through 10 Ohm with 100 pF.
     - noise prints every term at every corner.
   * - R9
     - After a full-scale flushing row vo starts near its final value, so settling is
       never tested on a full step.
     - moderate
     - Rows dark, full scale, dark. ``settle_ns`` is the worse of the rising and the
       falling step.
     - readout.
   * - R10
     - With 0.15 pF of input capacitance the loop is slower than planned, and R_rst is
       largest at ss_hot.
     - moderate
     - gm1 at least 2.0 mS at ss_hot, R_rst at most 600 Ohm at both slow corners.
     - readout and stability at every corner.
   * - S1
     - During rd the off NMOS of the sampling gate sees Vgs = +0.02 V after a dark
       row and leaks charge onto C_S. At ff and 85 C, which no locked corner covers,
       this is signal-dependent and can bend the transfer curve by 0.25%.
     - serious
     - Hold droop limited at ff, 85 C at 1.62 V and 1.98 V as well as at ss_hot.
     - project rows ``hold_droop`` (benches/cds droop, at 85 C and both supply
       limits, slow and fast devices) and ``inl_fast_hot`` (linearity at fast devices,
       85 C, both supply limits) in signoff/lepca.toml.
   * - S2
     - settle_ns compared vo with its value when shs opens, so a slow amplifier whose
       tail is still moving passes.
     - moderate
     - The readout bench adds a full-scale row and a dark row with acc and shs held
       1 us longer. Each step settles against the value at the end of that hold.
     - readout (``settle_rising_ns``, ``settle_falling_ns``), unit tests of
       ``settle_time``.
   * - S3
     - shr rose 100 ns after rst, so during that time the OTA in unity gain drove only
       the bitline. The reset phase margin was checked with C_R only.
     - moderate
     - shr rises together with rst at 0 ns. The stability bench checks reset with and
       without C_R.
     - stability (``pm_reset_deg`` is the worse case).
   * - C1
     - With the signal sample taken while acc is still high, the access switch's
       channel charge is on Cf in the signal sample and not in the reset sample. Its
       threshold mismatch gave 1.46 mV of offset sigma over 30 samples at tt (limit
       1 mV) and a -46 mV mean (dark bench, schematic).
     - serious
     - acc 750 to 1150 ns, signal sample at 1350 ns, 200 ns after acc falls. rd, pre and
       the reads move by 50 to 100 ns (README, row timing). The dark bench now gives
       0.088 mV of sigma.
     - dark (offset row), readout, linearity.
   * - C1a
     - After the change the charge frozen on the photodiode when acc opens is read
       twice, once through its opposite on the bitline side in this row and once with
       the next frame, so its variance doubles (75 e- at ss_hot instead of 53 e-).
     - moderate
     - The noise estimate counts that term twice in variance.
     - noise (``noise_photodiode_e``).
   * - C1b
     - Without the access switch's turn-on charge every signal sample sits 29 to 77 mV
       higher, so vo reaches 1.276 V at full scale with slow devices, low capacitance
       and 1.62 V (ceiling 1.35 V), and the read-path memory after a bright row grows
       from -1.77 to -2.23 mV at that crossing.
     - minor
     - The sfg discharge was mended under F6 (sfg held at vss until each read). The
       voltage plan is redone at the present sample level on the extracted core
       (README, read-path levels, from the signoff run and doc/runs/crossings.md): vo
       reaches 1.247 V at 1.62 V (ff, 85 C), under the 1.35 V ceiling, and sfg stays
       within -0.017 to 0.723 V. The reset pedestal is -21 to +44 mV about vref, over
       the plan's 15 mV; it costs vo headroom only, which the figures above include.
     - the crossing runs, not run yet (signoff/pending, ``crossings``).
   * - C1c
     - ``settle_acc_fall_ns`` and ``sample_error_mv`` of the readout bench mostly
       measure a slow drift of vo (0.4 mV/us at ss_hot) in the long rows, not the
       kick of acc falling, which leaves about 0.2 mV at the sample instant.
     - minor
     - None yet. Both figures are printed for information and gate nothing. The
       settling row measures the main step.
     - readout.

   * - F1
     - Reset phase margin 41.4 deg without C_R and 52.8 deg with it at slow devices,
       -20 C, 1.62 V and low MIM capacitance (stability bench, schematic). Cc is a MIM
       and falls with the cap corner while the non-dominant poles stay low.
     - serious
     - Input pair W 400 to 240, lower fold nodes, mirror and reset switch resized
       (doc/failures core-reset-margin-lowcap). The drawn core lost more margin to
       wiring (doc/failures layout-reset-margin), so the reset state is now defined
       with C_R on vo: shr rises 10 ns before rst and falls 300 ns after it. The
       margin without C_R is still printed (41.9 deg at ss_cold_lowcap, extracted).
     - stability at the fifth corner ss_cold_lowcap of signoff/lepca.toml;
       pm_reset_deg 51.5 deg worst with C_R (ff_cold, extracted core);
       tests/test_rows.py checks that shr is high whenever rst is.
   * - F2
     - settle_ns 460 ns at ff, 85 C, 1.62 V and 433 ns at ss, 85 C with low MIM. The
       falling step was a 40 mV kick, hot drift entered the final value and the ss step
       was 0.51 V.
     - serious
     - A preset row whose charge follows C_pd/Cf gives a step near 0.65 V; the final
       value is a line fitted over the end of the hold; the fall is judged at the reset
       sample; the slow main pole at ff hot was fixed with F1's sizes
       (doc/failures core-settling-fast-hot).
     - readout (settle_ns, settle_step_v, drift_mv_per_us); project row
       settling_fast_hot. On the extracted core the tail of the vbn kick left the
       band (426.7 ns at ss_hot, 700 ns at ff, 85 C, 1.62 V); the output cascode now
       has its own gate line (doc/failures core-cascode-gate-kick), giving 313.6 ns
       and 293.0 ns there (extracted core, signoff sim of readout at ss_hot and
       ff_cold).
   * - F3
     - The .noise sweep stopped at 10 GHz, below the access switch's corner.
     - serious
     - Sweeps rise a decade at a time until the top decade holds under 0.5% of each
       term, else the estimate fails (doc/failures noise-sweep-top).
     - tests/test_measure.py and tests/test_noise.py (a 10 GHz RC sweep fails).
   * - F4
     - Hold noise was taken at the top plate, counting the bottom-plate switch's kT/C.
     - serious
     - Samples taken as v(top, bottom) (doc/failures noise-hold-plates).
     - noise bench.
   * - F5
     - Leakage through the 10 GOhm DC path moved the .op vo 83 mV off the transient.
     - moderate
     - The DC current is servoed; the estimate fails beyond 5 mV
       (doc/failures noise-bias-leakage).
     - noise prints vo_op_* beside vo_tran_*; within 0.1 mV on the schematic.
   * - F6
     - A dark row after a full-scale row read 0.5 to 1.8 mV low; the climbing
       linearity order hid it.
     - moderate
     - sfg is held at vss from the start of each row until 50 ns before the reset read
       (doc/failures column-row-memory); linearity runs its charges out of order.
     - memory prints memory_mv and recovery_mv; project row memory (within 0.3 mV).
       On the extracted core it read -0.394 mV at ff_cold, from the vbn kick of the
       fall in reset; with the output cascode on its own gate line it reads 0.037 mV
       there (doc/failures core-cascode-gate-kick).
   * - F7
     - About 12 pA onto Cf at 85 C.
     - minor
     - Found: reset switch and dummy diffusions on bl (doc/failures core-hot-leakage).
     - readout prints leakage_pa and drift_mv_per_us.
   * - A1
     - The hold capacitors tracked vo with their bottom plates on vref, which vo
       follows with the noise gain in readout, so each column loaded vref with about
       -63 pF. With the per-column share of a 640-column row's reference (1280 Ohm,
       15.6 pF) the readout at tt gave cds_dark_v -307 mV and never settled.
     - serious
     - The bottom plates have their own pin, vbot (lepca_cds and lepca_column), and
       the OTA's reference input is held (A2), so no block loads vref with a negative
       admittance (doc/failures array-shared-reference). Every bench now drives vref and
       vbot as the per-column share of a row's source.
     - every column bench (benches/lib/bench_supplies.spice); crosstalk bench and
       project row ``crosstalk`` on whole-row references. The planted case
       tests/faults/bottom_plates_vref.patch is not caught by any row, because with
       the held input vref no longer reaches the loop (signoff/pending).
   * - A2
     - Reference noise between the two samples reached the output with a gain near 42
       and the same in every column of a row, about 18 e- of row noise for each
       nV/rtHz of white reference noise.
     - serious
     - The OTA's non-inverting input (vrefh) is held on a 4 pF MIM capacitor by a
       switch on rst, from the end of reset until the next row, so vref's noise and
       the switch's kT/C are the same in both samples (doc/failures
       array-shared-reference).
     - noise bench: ``row_noise_e`` with its vref, vbot and vdd parts; project row
       ``row_noise`` (at most 25 e-).
   * - A3
     - A 10 mV vdd step between the samples moved the dark row by -0.51 V/V. About
       half came through the reset dummy's gate on a local vdd inverter.
     - serious
     - The dummy and its inverter are gone; the reference hold's switch offsets the
       reset pedestal from the other input (doc/failures core-dummy-supply). The rest
       was the OTA's own: the mirror's diode node follows vdd while out1 stays at the
       driver's Vgs, so a step landed across the left NMOS branch, which had little
       output resistance, and the bias pin followed vdd through the source's 1 MOhm.
       A second cascode on the mirror side, longer PMOS cascodes with more headroom
       for the mirror, an lvt driver, and the bias pin on a follower from a
       vss-referenced gate (doc/failures core-supply-rejection, bias-pin-supply).
     - supply bench and project row ``supply_rejection`` (at most 0.05 V/V).
   * - A4
     - acc from -0.5 V to vdd put about 2.2 V (2.5 V over range) across the access
       switch at 1.98 V.
     - moderate
     - acc rises to 1.3 V at every supply, and the preset transistor of the readout
       bench uses the same levels (doc/failures pixel-access-stress).
     - memory bench ``access_stress_v``; project row ``access_stress`` (at most
       1.98 V).
   * - A5
     - The kick of acc falling needed 207 to 233 ns at the hot crossings, against the
       200 ns to the signal sample.
     - moderate
     - acc falls at 1100 ns, 250 ns before the signal sample, and swings 1.8 V instead
       of 2.3 V at typical (doc/failures column-acc-fall-kick).
     - readout ``settle_acc_fall_ns``; project row ``settling_acc_fall`` (at most
       250 ns).
   * - A6
     - power_mw added vdd x ibias although i(vdd) already carries the bias current,
       about 18 uW high.
     - minor
     - power_mw is vdd times the mean supply current alone.
     - tests/test_post.py (a waveform with a known supply current).
   * - A7
     - The reference hold capacitor had its plate on the column's vss, the bitline's far
       plate on the array ground. A 1 mV step between the two grounds between the samples
       moved the dark CDS output by 33.6 mV at tt, and 50 mOhm of shared column ground
       gave crosstalk of -2.48 mV.
     - serious
     - A pin of its own, agnd, takes the hold capacitor's plate to the array ground. That
       left -1.85 V/V, from charge that the pair puts on both inputs alike, which the
       inputs' balance (A8) removes. Ground noise above the loop's crossover reached both
       samples through the output stage, so both sampling gates see vo through about
       5 kOhm, shorted during reset (doc/failures column-array-ground,
       column-ground-noise).
     - ground bench and project row ``ground`` (at most 0.05 V/V); crosstalk on the row's
       shared vdd and vss (0.5 Ohm with 10 nF each); ``row_noise_ground_e`` in
       ``row_noise``; planted case ``xch_on_vss``.
   * - A8
     - A 1% step of the bias pin's current between the samples moved the CDS output by
       about 10 mV at tt (100 mV/uA), and no estimate counted the pin's noise. With 8 uA,
       settling at ss_hot read 392.2 ns.
     - serious
     - The tail moves with the pin, and the pair's gate capacitance puts the same charge on
       both inputs. The held input is sized for balance with the bitline and Cf, so that
       charge leaves vo alone, and its switch is scaled with it. Cc is split, with a part
       switched in during reset only (doc/failures core-bias-pin-charge).
     - bias bench (``bias_sensitivity_mv_per_ua`` at every corner); ``noise_bias_e`` in
       ``read_noise`` and ``row_noise_bias_e`` in ``row_noise`` (1 pA/rtHz each); project
       row ``settling_bias_low`` (9 uA at ss_hot); ``make bias-tolerance`` for the other
       rows at 9 and 11 uA, whose record has not been made yet.
   * - A9
     - At the stated pixel levels the off access switch conducted once the photodiode fell
       below about -0.65 V, so a bright pixel bled into every pixel read from its column.
     - moderate
     - An anti-blooming nfet in the testbench pixel, gate on the p-well and drain on the
       array ground, and acc resting at -1.2 V, at -0.5 V only from 20 ns before each row
       to 200 ns into its reset (doc/failures pixel-blooming).
     - blooming bench and project row ``blooming`` (within 0.6 mV); memory bench
       ``access_stress_v`` with the over-range row at 100 times full scale.
   * - A10
     - The documents overstated the access switch's stress and the reset margin over the pin's
       range, and lacked start-up and over-range limits.
     - minor
     - The datasheet and README give each case with its figures.
     - memory bench; stability at 11 uA.
