Design review findings
======================

The plan was reviewed before any circuit was drawn. The table keeps each finding with the case that showed
it, how serious it is, what was done, and the bench, row or test that covers it. A key in
``signoff/pending`` holds the findings whose parts are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Label
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - A 64-cycle frequency count reads a loop railed 1.3% slow as locked, because one count is wider
       than a band step.
     - High
     - Lock is judged on the running difference of reference and feedback counts over 512 cycles.
     - Logic bench case ``railed_beyond_band``, also its own row ``logic_railed``.
   * - O2
     - Count noise of one in 256 can pick a band 0.70 step from the target, which a band meeting
       only 25% overlap cannot reach.
     - High
     - Every band reaches 0.8 step either side of its 0.9 V frequency.
     - Row ``band_reach`` on the vco bench.
   * - O3
     - At ss the regulator falls into dropout at the trough of the supply ripple.
     - High
     - vreg 1.35 V with 4% tolerance, dropout 0.20 V at 6 mA.
     - Rows ``ldo_psrr`` and ``ldo_dropout`` on the ldo bench, at 1.69 V in with vreg at 1.40 V.
   * - O4
     - The tail reference drifts beyond the trim range, so TRIM ends in cal_fail when slow and cold.
     - High
     - Weak-inversion beta multiplier and a 4:1 tail DAC, Iu times (10 + code).
     - Row ``amp_top_margin`` at every corner; the crossing runs in ``doc/notes/crossings.md``.
   * - O5
     - Each corner was run at its easy reference, so ss at 122 MHz and ff at 128 MHz were never run.
     - Medium
     - Every-corner loop rows run at 122 and 128 MHz, and the model at 122, 125 and 128 MHz.
     - Rows ``lock``, ``start``, ``count`` and ``sign``.
   * - L1
     - With a 123.46 MHz reference the search compares two fast bands and misses the right one.
     - High
     - Compare the last band kept with the last band rejected, and count band 0 when none was kept.
     - Logic bench sweep of references from 122 to 128 MHz in 0.25 MHz steps.
   * - L2
     - SETTLE passed after 1 us whatever the pump did, so a cold-start figure could pass without lock.
     - High
     - As O1, and the cold-start figure is the later of the flag and the last phase error over 100 ps.
     - Logic bench case ``pump_disabled``, which needed a phase-window qualifier on the lock
       detector (``doc/notes/logic-pump-disabled-false-lock.md``); row ``cold_start``.
   * - L3
     - The top tail code cannot reach the trip at -40 C with Q = 10.
     - High
     - As O4.
     - As O4.
   * - L4
     - A divider that gains edges met a count_error limit of "max 0" with a negative figure.
     - High
     - count_error is the largest magnitude of count less 32.
     - ``tests/test_measure.py`` with /31, /33 and empty edge lists; rows ``count_typical`` and ``count``.
   * - L5
     - The varactor's process spread makes the Kvco spread larger than the bandwidth window allows.
     - High
     - Kvco max/min at most 1.4 over 0.5 to 1.3 V at every corner, and the model at both reference ends.
     - Row ``kvco_ratio`` on the vco bench; row ``bandwidth`` on the model bench.
   * - B1
     - The tank Q is the coil's Q less the varactors' loss, so the top code gives too little amplitude.
     - High
     - Tank Q budgeted at 7, start-up gm at least 19 mS a device, tail DAC up to 4.5 mA.
     - Rows ``startup_gm`` and ``amp_top_margin`` (coil Q forced to 10).
   * - B2
     - The 1.8 V dividers move the feedback edge by 0.16 to 0.23 ps/mV, 7.5 ps peak to peak in all.
     - High
     - A retime flop on vreg clocked from the CML /2, with matched ref and fb buffers in the PFD.
     - Row ``fb_sensitivity`` on the divider bench.
   * - B3
     - Dropout at ss, with the bandgap on the same rail.
     - High
     - As O3, with vbg through an RC low-pass below 20 kHz.
     - As O3, with the real bandgap in the ldo bench.
   * - B4
     - Bank drivers on vdd18 push the frequency by 2.3 to 2.8 MHz/V.
     - Medium
     - The bank drivers run from an RC-filtered copy of vdd18.
     - Row ``push_bank`` on the vco bench.
   * - B5
     - With C2 = C1/16 the phase margin at ss is 54.6 degrees.
     - Medium
     - C2 = C1/24, and the linear model includes sampling lag and loop delay.
     - Row ``phase_margin`` on the model bench, which also found that the varactors' wells put
       about 0.5 pF on vctrl; the filter now counts it as C2 (``doc/notes/model-bench-vctrl-load.md``).

Second review
-------------

Four more cases were found by reading the plan. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference filter of the regulator (below 20 kHz) starts from 0 V, so vreg is only 0.44 V when
       the 192-cycle START wait ends and the first search windows count nothing.
     - High
     - The ``start`` input of the ldo closes switches across both filter resistors during START.
     - ldo bench figure ``vreg_settle_us`` (1.62, 2.14 and 1.14 us from en at tt, ss and ff, against
       the 3.07 us wait, ``doc/attempts/start_settle-2.md``); the model bench's cold start takes the start-up bench's waveforms at
       each corner (row ``cold_start``).
   * - R2
     - One flop sampling div4 with the 2 GHz clock has no safe phase, because the divider delay spreads
       by about one 2 GHz period over the corners.
     - High
     - fb_retime retimes in three stages: on the falling edge of the 500 MHz clock, the rising edge of
       the 1 GHz clock, then the 2 GHz clock of the CML /2 on vreg.
     - Divider bench figures ``setup1_ps`` to ``hold3_ps`` at tt, ss and ff (smallest window 97 ps,
       hold of stage 3 at ff); the crossing runs in ``doc/notes/crossings.md``.
   * - R3
     - The band is chosen at the top tail code, and TRIM then lowers the amplitude. The vco bench
       shows the frequency falls about 280 MHz per volt of amplitude, so the chosen band moves up
       by 46 to 95 MHz (1.0 to 2.1 steps) at tt, ss and ff, more than the case supposed.
     - High
     - Trim on a middle band before the search, search at that code, trim again on the chosen
       band, then recount it and its neighbour towards the target and keep the nearer. The loop
       script's calibration runs this sequence.
     - vco bench figure ``f_search_shift_mhz``; logic bench case ``trim_shift_two_steps``, where
       trim moves the chosen band by two steps and the recount must find it.
   * - R4
     - A loop railed up to 0.195% off frequency never moves the count difference by 2 in one window,
       so LOCKED and SETTLE report lock.
     - High
     - The count difference is stored when lock is declared and compared against continuously.
     - Logic bench case ``railed_beyond_band`` and its own row ``logic_railed``, which the planted
       fault ``tests/faults/lock_window_restart.patch`` fails.

Review of the first loop
------------------------

Seven more cases were found by reading the netlists, decks and notes of the first closed loop, with
one scratch run at tt for R5 and R6. Each was run on the shortest bench that shows it and mended at
its cause. Figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5
     - The 1.8 V rail pushed the oscillator through beta_bias (0.3 V across its output device, and
       a drain-dependent threshold in its 4:1 pair), the varactor bias string and the output
       buffer, about -20 MHz/V in all, 10 to 30 ps peak to peak for 20 mV at 1 MHz.
     - High
     - beta_bias gives the tail diode and the varactor string separate outputs with headroom,
       and a cascode holds the pair's drain. 1 Mohm and about 30 pF (6 kHz) sit between the tail
       diode and the DAC gates, the analog varactor taps have their own filtered string, and the
       buffer's bias is filtered and fed through source followers.
     - Row ``supply_pushing`` on the supply bench (all paths at once, regulator in use, 0.068
       MHz/V at tt against 0.6); the bias, bank, buffer and regulator paths at every corner in
       ``supply_jitter``.
   * - R6
     - The tail reference's noise reached the frequency through the amplitude, with no filter on
       the tail gate and a mirror gain of about 140.
     - Medium
     - The filter of R5. The tail current's noise at 1 MHz fell from about 1475 to 46 pA/rtHz.
     - The model bench's noise sum carries the tail and bias noise through the measured
       sensitivity of frequency to tail current (``jitter_tail_bias_ps``).
   * - R7
     - The bank rail and the bias filters were still ramping when START ended, so the first search
       decisions could go wrong, and no deck started from cold.
     - High
     - Switches across the bank rail's filter, the bias filters and the new tail filter close while
       start is high, as in the ldo.
     - Start-up bench from en at each corner, row ``start_settle`` (2.28, 2.59 and 1.90 us at tt, ss
       and ff once start also shorts the reference filter's joints, ``doc/attempts/start_settle-2.md``);
       the model bench feeds its waveforms to the cold start.
   * - R8
     - The detector's trip followed vreg, so in bypass at ff with Q = 10 the top code stayed under
       the trip and TRIM ended in cal_fail, and the gates saw up to 2.45 V.
     - High
     - The trip's divider runs from vbg through a follower. The loop script stops with an error when
       the top code does not clear the trip.
     - Rows ``amp_top_margin_bypass`` (vreg at the rail) and ``bypass_stress`` (largest terminal
       voltage of the core in bypass).
   * - R9
     - The pump's up source has about 0.3 V across it at ss and 1.3 V, so the static offset
       could follow the rail.
     - Medium
     - The offset's movement comes from mismatch in the dump buffer and the steering switches more
       than from headroom. The buffer's first stage runs at four times its current, which halves
       its offset.
     - Row ``offset_supply`` on the pump bench (open at ss for two mismatch samples, see
       ``signoff/pending`` and ``doc/attempts/offset_supply-*.md``); the model carries the nominal
       offset's movement in ``supply_jitter``.
   * - R10
     - The closed run ended with the error still moving about 1 ps a cycle, so lock_error_ps was
       the tail of the step response.
     - Low
     - The settling run of the loop bench runs 250 reference cycles and prints the slope of the
       error over the last 20 beside lock_error_ps.
     - Figure ``lock_slope_ps_cycle`` of the loop benches; row ``model_agreement``.
   * - R11
     - The retimed feedback edge moved about 1.4 ps per mV of vreg, 1.7 ps peak to peak for 20 mV
       on the rail with 32 dB of rejection.
     - High
     - The retimer's vreg stages are faster (1.1 to 1.3 ps/mV is left, because about 850 ps of the
       path runs on vreg), and the regulator's rejection at 1 MHz rose to 43 to 50 dB with a
       load-tracking replica and cascoded amplifiers.
     - Rows ``fb_vreg_sensitivity`` (at most 1300 fs/mV) and ``ldo_psrr_fb`` (at least 42 dB);
       the model adds the path with its phase in ``supply_jitter``; ``doc/attempts/fb_vreg_sensitivity-*.md``.

Review of the drawn core
------------------------

The split of the VCO core into a drawn cell and the schematic block ``vco_bias``, the removal of
the fixed tank MIM, and the new start-up figure were reviewed before the extracted core entered the
loop. The cases were worked on the schematics with ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Without its wire capacitors and the fixed MIM, the schematic core runs at 4.12 GHz at tt, band
       15 and 0.5 V, so band_low fails wherever the schematic core is still simulated.
     - High
     - Every configuration that simulates the core (``signoff/pll.toml`` and
       ``benches/crossings.toml``) takes the extracted netlist through the cell's layout key. The
       design-space script still has no wiring term, so it predicts the reach high.
     - Rows ``band_low`` and ``band_high`` on the extracted core; ``make crossings``.
   * - D2
     - The first start-up figure divided the net conductance of the core and its loads by the loss of
       the coil alone, so the varactors' and loads' loss counted against the pair instead of with the
       tank. At ss the pair's gm/2 over the whole tank loss was 2.84 where that figure read 4.02.
     - Medium
     - A second AC run with the tail's gate grounded gives the loss of everything but the pair. The
       pair's negative conductance is set against that loss plus the coil's at Q = 10.
     - Row ``startup_margin`` (at least 3) on the vco bench at every corner. No known-answer test
       of the reduction on an ideal tank was written.
   * - D3
     - Extracted as separate fingers, the core's 892 varactors made a 1 ns transient run for more
       than 150 s of CPU time.
     - Medium
     - ``layout/merge_parallel.py`` merges parallel fingers into m instances and stops the build
       when the merged core holds more than 100 devices.
     - ``tests/test_merge_parallel.py``.
   * - D4
     - The merge summed junction areas and perimeters as written, so a flipped finger's drain area
       was credited to its source net.
     - Low
     - A flipped finger's areas and perimeters are swapped before they are summed.
     - ``tests/test_merge_parallel.py``.
   * - D5
     - The loop bench still named its transistor runs "schematic" with the extracted core in them.
     - Low
     - The loop and model benches and the plots read the core's source from the simulated netlist.
     - The loop bench's printed run names and the plot titles.

Review of the whole loop on the drawn core
------------------------------------------

Read from the netlists, decks, model and logic once the extracted core was in the loop, with
scratch runs at tt on the extracted core for R12. Each case has its row, test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The loop and model decks shunted every node with 1 Tohm. The kit's varactors are
       charge-defined and each has an internal node that the shunt loads, so the oscillator ran
       8.6 to 10.6 MHz fast and 68 mV smaller than in its calibration, and ``make loop`` started
       with a frequency step and missed lock at tt.
     - High
     - No shunt. The loop's transistor deck takes nodesets for every shared node from the
       calibration deck's operating point at the chosen band, trim and lock voltage, and holds
       vctrl through 1 kohm for the first nanosecond in place of an ``.ic``, which stopped the
       operating point at ff. The model bench's decks lost the shunt too.
     - Row ``osc_calibration_offset`` (within 1 MHz at every corner, both ends of the reference);
       ``make loop`` on the whole transistor loop;
       ``make loop-corners`` (``doc/notes/loop-corners.md``).
   * - R13
     - At slow and cold (ss, -40 C, 1.71 V) the divider gave no feedback edge, the low analog tap
       did not settle, and the regulator gave 34.7 dB at 1 MHz and 0.207 V of dropout. At fast,
       hot and low (ff, 125 C, 1.71 V) the bank rail pushed 6.5 MHz/V and settled in 5.5 us. At
       ff with high passives the vco, amplitude and startup decks stopped on the varactor's cosh
       overflow.
     - High
     - Low-threshold devices where a regular PMOS had no overdrive (CML-to-CMOS first stage,
       retimer clock and master). Regulator cascode bias and integrator rebuilt for headroom.
       Low-threshold low-tap switch, earlier multiplier and bandgap kick, lower bank tap and long
       bank-driver pull-ups. Nodesets on the bias string and taps. The regulator still starts too
       late at slow and cold.
     - Rows ``divider_count_slow_cold``, ``ldo_psrr_fb_slow_cold``, ``ldo_dropout_slow_cold``,
       ``start_settle_slow_cold`` (open in ``signoff/pending``), ``start_settle_fast_hot_low``
       and ``push_bank_fast_hot_low``; ``make crossings`` (``doc/notes/crossings.md``).
   * - R14
     - The tank drifts 46.5 MHz from -40 to 125 C after calibration, about one band step.
     - High
     - Not built yet: a flat amplitude over temperature and band tracking in LOCKED.
     - Key ``temperature_tracking`` in ``signoff/pending``.
   * - R15
     - With vreg collapsed while locked the logic counted zero in SEARCH and ended in FAIL until
       enable was toggled. amp_low was not watched in LOCKED, and an override written during
       SEARCH or RECOUNT changed band or trim inside a count window.
     - High
     - Once lock is lost, 8 cycles with no feedback edge send the sequencer to START, which waits
       for the feedback to return. The mode bits and overrides are taken when a state is entered.
       amp_low while locked sets a status bit.
     - Logic bench cases ``oscillator_stop_5us``, ``oscillator_stop_30us``,
       ``override_mid_search`` and ``amp_low_while_locked``; ``make logic-gates``.
   * - R16
     - The design-space method had no term for the drawn core's wiring and loads, so it predicted
       the range 10 to 22% high and drew the sized core outside its own valid region.
     - Medium
     - The extracted core's wiring and the loads' input capacitance enter as the fixed
       capacitance, with the coil's and bias resistors' loss and the pair's capacitance in
       oscillation.
     - ``tests/test_design_space.py``: every predicted figure within 5% of the vco and amplitude
       benches at tt but the band overlap (-6.45%), which stays open in ``signoff/pending`` with
       ``doc/attempts/design_space_overlap-*.md``.

Found while working on these cases:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - After the pump went to 100 uA and R to 34 kohm, model_agreement read 21.94% at ss and
       122 MHz against 20. The pump-charge deck shifted fb in its first cycle too, so that
       cycle's pulse moved vctrl by up to 45 mV before the measured one, and each current was
       filed under the held voltage; at ss the up source loses current near the top of the range,
       so the model's pump was about 10% weak where the settling run overshoots.
     - Medium
     - The deck's first cycle is a locked one, so the measured pulse starts from the held vctrl
       (``doc/notes/loop-pump-charge-first-pulse.md``).
     - Row ``model_agreement`` at every corner and both ends of the reference.
   * - W2
     - The detect bench printed nothing at slow and cold. Its trip ramp turned at 0.37 V, 8 mV
       under the trip there, and since the ramps were shortened to 0.2 mV/ns the comparator
       rose only after the turn. The circuit was not at fault.
     - Low
     - The ramp turns at 0.34 V (``doc/notes/amp_detect-trip-ramp.md``).
     - ``make crossings``; rows buffer_swing, buffer_current and detect_settle at tt, ss and ff.
   * - W3
     - vreg pushed the tank by 55 MHz/V at slow and cold. The tail trim switches ran near
       threshold there, so their channels followed the tail node, which follows vreg.
     - Medium
     - Low-threshold trim switches (``doc/notes/vco_core-trim-switches.md``); 28.8 MHz/V at
       slow and cold, with 1.2 MHz/V of margin.
     - Row push_vreg at tt, ss and ff; ``make crossings``.
   * - W4
     - The regulator rejected only 34.3 dB at 1 MHz at fast, hot and low. The replica sat at
       the edge of saturation at 125 C and fell in another model width bin than the pass, so
       its cancellation overshot.
     - Medium
     - Replica in the pass's finger width and on its bias, quieter cascode bias
       (``doc/notes/ldo-fast-hot-low.md``); 43.8 to 45.8 dB at the crossings.
     - Rows ldo_psrr_fb, ldo_psrr_fb_slow_cold and ldo_dropout at tt, ss and ff;
       ``make crossings``.
   * - W5
     - At slow and cold the feedback edge moved 28.45 fs/mV of vdd18 and 1974.5 fs/mV of vreg.
       The vreg flop's q3 pull-up had little overdrive at -40 C, and the level shifter's
       regular pull-down switched too late for xmp12 to share the edge.
     - Medium
     - Low-threshold q3 pull-up and level shifter pull-down
       (``doc/notes/fb_retime-slow-cold-sensitivity.md``); 13.2 and 1658.9 fs/mV. The vreg
       figure stayed open until W6, and a faster converter that reached 1428.5 fs/mV was withdrawn.
     - Rows fb_sensitivity and fb_vreg_sensitivity at tt, ss and ff; ``make crossings``.
   * - W6
     - At slow and cold fb stopped below about 1.335 V of vreg, and the regulator gives 1.288 V
       after START.
     - High
     - Retimer clock preamplifier, split-bias first stage, lvt slave pass
       (``doc/notes/fb_retime-low-vreg.md``).
     - Row ``feedback_count_slow_cold``.
   * - W7
     - Documents claimed bypass safe at every corner, start_settle_slow_cold unmeasured and
       divider_count_slow_cold met on the IP's own supply and oscillator.
     - Low
     - Narrowed to what those rows measure; a voided row reads missed.
     - ``tests/test_datasheet.py``.
