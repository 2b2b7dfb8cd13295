Design review
=============

The plan was reviewed before any circuit existed, and again later against the plan and the specification alone. Each case below was worked by hand or with a small phase model. The table keeps the failing case, its severity, the fix taken (or the reason for none) and the bench or run that covers it. Rows whose run is not built yet stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The closed-loop bandwidth was taken as the crossing. Kvco, slope and pump pulse each spreading 30% give a gain spread of 6.4 to 1 against a 5 to 1 window, so the top corner exceeds 20 MHz and the bottom one peaks over 2 dB.
     - breaks bandwidth and peaking rows
     - The design centre is a 9 MHz closed-loop bandwidth (crossing 6.8 MHz). The pump pulse comes from a replica of the ring stage, so slope times pulse tracks, and a 2-bit pump gain code trims the rest.
     - ``model`` bench at every corner over ratios 14 to 18, R and C spread about nominal and ``vctrl`` at 25, 50 and 75% of supply (``bandwidth_min_mhz``, ``bandwidth_max_mhz``, ``peaking_db``), with the gain code that ``pll_ctrl`` chose at lock.
   * - 2
     - A four-period count stopping at 0.3% leaves up to 0.45% true error, and the sampler captures without slipping only below about 0.2%. Lock then takes 5 to 7 us at low gain.
     - breaks lock time
     - A 32-period fine FLL to 0.05% follows the four-period one. Steering is 16 uA with halving steps, and the pump stays linear to 7 uA.
     - ``model`` bench, lock from reset with ``pll_ctrl`` in Icarus at ratios 14 to 18 (``lock_time_us``), and the logic bench's ``ratio_*`` cases at every corner's plant.
   * - 3
     - With a 25% spread on a 2.8 to 6.0 GHz range, the end codes sit exactly on the ends of the output range at the extreme corners, so the finder computes codes outside 0 to 127 for reachable ratios.
     - breaks finder rows at the range ends
     - The typical range is 2.65 to 6.3 GHz. Codes within three of the ends are clamped, and a flag is raised only beyond that.
     - Oscillator bench (``ring``) at every corner, and the logic bench's ``clamped_high``, ``clamped_low`` and ``unreachable_*`` cases. The ``finder`` bench on transistors runs in CI at every corner and ratio; the worst band errors are −0.43% at tt, +0.51% at ss and −0.98% at ff (M = 14, ``signoff sim`` runs of the finder core), none near a clamp.
   * - 4
     - A drift-tracking band step in lock slips tens of cycles and may never settle at low gain.
     - lock lost in service
     - The band step is compensated on the same edge by a charge that moves the fine control one band step the other way.
     - Logic bench ``drift_ramp_*`` and ``drift_ramp_down_*`` at tt, ss and ff: two steps each, the 63 to 64 carry among them, residual jump and phase excursion printed. The transistor drift-step run is not built yet.
   * - 5
     - A four-period frequency check passes a loop that slips at any beat under 7.8 MHz.
     - wrong lock status
     - Each check also compares the phase code with the previous check's, at intervals of 240 and 256 cycles.
     - Logic bench ``beat_1008khz``, ``beat_120khz``, ``beat_50khz`` (never locked) and ``forced_slip`` (loss of lock reported, then relock).
   * - 6
     - The preset held only the fine control, so the filter's large capacitor charged behind the resistor and the fine control fell to 14% of supply on release.
     - lock time and finder margin
     - The preset drives both the fine control and the zero node from a mid-rail source of 400 ohm or less.
     - Preset bench of the pump (``make bench-sspd``), sourcing 17 uA from a discharged capacitor.
   * - 7
     - The spur estimate used the wrong transfer, and the deterministic jitter budget's periodic terms added up to -31 dBc.
     - spur and jitter margin
     - One periodic allowance of 1.4 ps peak at the reference rate is shared by ripple, kickback and comparator. TIE is taken on every output edge, and the spur from the TIE and the output spectrum.
     - ``loop`` bench (``spur_dbc``, ``dj_pp_ps``).
   * - 8
     - A transistor loop run of 145 reference cycles at 200 steps a ring cycle may take 27 to 68 minutes a corner.
     - breaks the CI time aim
     - The CPU time of two reference cycles is measured first. The loop starts from a preset band and fine control within 8 mV of lock.
     - ``loop`` bench prints ``cpu_per_cycle_s`` (70 to 72 s a reference cycle at tt and ss). Over 30 minutes a corner, the specification's two-run arrangement was built and held back, because its 30 transistor cycles alone cost 56 CPU minutes (``doc/failures/loop-two-run-cpu.md``).
   * - 9
     - A drift-tracking band step in lock moves the fine control 93 mV on 9.6 pF, which takes 14 reference cycles at 16 uA, and the current's drop across R pulls the ring 2.4% low meanwhile. Several output cycles slip while lock is reported.
     - lock lost in service
     - The steering current now drives ``zero``, so no drop across R pulls the ring. The charge for a step is to come from switched capacitors in proportion to C1 and C2, within the cycle of the band change.
     - The charge source is the ``drift_step`` cell, a six-bit current (seven bits since row 50) mirrored at device ratios from the steering source and split 78 to 2 between ``zero`` and ``vctrl``, gated by the one-cycle step pulse (``make bench-drift``: 0.98 to 1.06 of the ideal share of the test charge over codes 13 to 29 at tt, ss and ff). The ``model`` bench runs the step at every corner (project rows ``drift_slips`` and ``drift_residual``). The transistor run at tt (``make drift``) slipped one cycle through the former band switches' carry transient and has not been rerun (``signoff/pending``).
   * - 10
     - A finder result within its limit, a band 1.4% slow with a 2% fine span, leaves 0.4% after the FLL reaches the window edge, and ``cal_fail`` is raised although the next band would lock.
     - false calibration failure
     - At a window limit the sequencer is to step the band one code toward the target, preset the fine control and repeat, and flag only at an end code.
     - Logic bench ``band_step``: a finder 1.4% slow with a 2% fine span steps the band at the window limit and locks.
   * - 11
     - A ring running free 1.008 MHz above 4 GHz slips one cycle in 248 reference cycles, and both phase comparisons at 240 and 256 cycles pass, so lock is declared on a slipping clock.
     - wrong lock status
     - The lock check is to compare phase codes over gaps of 8 to 256 cycles and require all to agree.
     - Logic bench ``beat_1008khz``: the pump never acts and the ring runs 1.008 MHz above 4 GHz; lock is never reported.
   * - 12
     - Kvco taken from the FLL's steering is missing when the finder lands within 0.05%, and at the slow corner the steering current falls from 12 to 5 uA as ``zero`` rises, so the gain code comes out twice too high.
     - bandwidth row
     - Steering drives ``zero`` (done in ``gm_pump``). The sequencer is to measure Kvco with a fixed test charge of about 1% between two 32-period counts before choosing the gain.
     - Logic bench ``finder_exact``: a finder landing within 0.05% still measures both chords and picks the gain code they imply. The ``model`` bench prints the steering current and test charge at every corner.
   * - 13
     - The finder bench measures R0 and R127 before the ratio is used, so all five ratios at a corner repeat the same reference arrivals, and a counter that disagrees with the phase code over a 20 ps part of the period is never seen.
     - finder row
     - The TDC bench sweeps the reference arrival over a whole ring period, counter carries included, at every corner. The finder bench is to give each ratio its own reference delay.
     - ``tdc`` bench at every corner (project row ``tdc_code_errors``) and ``make bench-tdc`` with the counter's wrap. The ``finder`` bench gives each ratio its own reference delay (2.500 to 2.729 ns) and runs in CI at every corner and ratio (``finder_band``, ``finder_cycles``).
   * - 14
     - A fallback transistor run started in lock passes with a dead pump, because a 0.3 mV error drifts only 1.8 ps in 20 cycles and the run's own mean is subtracted.
     - false pass of the loop rows
     - The whole settling run is on transistors at every corner, from a 30 ps step. The locked phase is the pump's zero, found beforehand in runs with ``vctrl`` held, and never the run's own mean, so a dead pump leaves the 30 ps error in place.
     - ``loop`` bench (``initial_error_ps``, ``settled_error_ps``, ``locked_offset_ps``).

Review of the first loop
------------------------

The first closed loop was read as netlists and waveforms, with one held-out run of the ring at the slow corner and −40 °C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The fine tuning had a dead zone: the tune devices were below threshold in the lower third of the window, so the local Kvco ran from 21 to 483 MHz/V at tt and the loop lost most of its bandwidth with ``vctrl`` near 30% of supply.
     - breaks bandwidth and peaking in tracking
     - Three stacked tune pairs of slvt, lvt and sram threshold whose gains peak at staggered points of the window, beside the fixed footer that carries most of the current.
     - ``ring`` bench at every corner (``kvco_min_mhz_per_v``, ``kvco_max_mhz_per_v``), held by the project's row ``kvco_window`` at 1.4, and the ``model`` bench over the window.
   * - 16
     - The band switches' floating sources carry the wire load, so the carry steps move with ``cwire`` and the ring drifts for 3.5 ns after power-up.
     - finder row under doubled wire load; run time
     - Every band switch is to get a defined source node. An array of 23-fin unit cells whose sources a one-fin pmos lifts to vdd while the bit is off was built and held back: its carries stayed within 0.96 to 1.00 of the mean step at 0.15 and 0.3 fF, but its period bowed 0.55 to 0.80% and the plants fitted from it made a logic-bench drift case miss.
     - ``ring`` bench runs of the held-back array (``signoff sim``); the product's ring is unchanged (``signoff/pending``).
   * - 17
     - The counter is a static shift register, not the TSPC register of the specification, and holds 44% of the loop deck's devices.
     - departs from the specification; run time
     - A synchronous TSPC register clocked by the ring every cycle, one flop subcircuit instanced seven times, with static synchronisers and snapshot latches. The counter fell only from 311 to 294 devices and the loop deck from 732 to 715, because the static parts stay.
     - ``tdc`` bench at every corner (``tdc_code_errors`` = 0), ``make bench-tdc`` at both crossings, and the planted fault ``counter_state_wire``. At ff, 125 °C and 0.665 V the ring reaches only 7.22 GHz, and the deck at 7.4 GHz decodes every arrival; a 9.9 GHz deck there miscounts, at a speed the ring does not reach. The ``finder`` bench writes the band on the 12th reference edge after reset on this counter at every corner and ratio.
   * - 18
     - The blocks were never run at the crossings of the specification's ranges.
     - open for every block but the ring
     - Each block's shortest bench is to run once at the crossings.
     - Block benches, the ``ring`` bench and the ``model`` bench at ss and −40 °C and at ff, 125 °C and 0.665 V, and the block benches at both passive crossings (README, Crossings). The ring meets its range rows at both, but its local Kvco spreads 1.83 to 1 at ss and −40 °C. The model misses the bandwidth and peaking rows at both temperature crossings, and the drift residual at ff hot, because the steering current and test charge follow the bias (``signoff/pending``).
   * - 19
     - The loop bench keeps the flops and counter off, so the lock check's wake-up never disturbs the hold window.
     - spur and jitter optimistic
     - The hold window is to include one lock-check wake-up as the logic drives it. A separate hold run started in lock with one wake-up was built and held back: started 1.1 ps off lock it gave 6.51 ps of DJ at ss, and its 20-cycle settling run ended 9.01 ps off at ff.
     - A second held-back bench, the specification's two-run arrangement with a behavioural-oscillator settling run and 10 plus 20 transistor cycles started from its state, held one wake-up (enables high from edge 14 to 19) and met spur and DJ with it at tt and ss (−61.5 and −60.6 dBc, 1.22 and 1.02 ps), but cost 127 to 130 CPU minutes a corner. The sign-off bench has no wake-up yet (``signoff/pending``).
   * - 20
     - The settling run ends inside the pole-zero doublet, and the ff run's flat tail is not what a sampled loop model predicts.
     - settle margin; a figure to explain
     - The model, fitted from the loop bench's own held runs, takes the same preset and step and is compared cycle by cycle.
     - ``loop`` bench (``step_agreement_pct``, ``tail_ps``, ``tail_tau_ns`` against ``rc1_ns``).
   * - 21
     - Tests that could not fail: equal spur sidebands, no test of the step's sign, of the locked-phase search or of the raw-file reader on garbled input.
     - false pass of a measurement
     - Unequal sidebands in both orders, the step's sign, a known charge curve and garbled raw files.
     - ``tests/test_measure.py``, ``tests/test_loop_bench.py``.
   * - 22
     - Mismatch of the pump's mirrors and of the comparator's inputs was estimated only.
     - lock-in range and drift tracking
     - Mismatch runs over fixed ``delvtrand`` seeds, and a resize where a block fails.
     - The comparator is resized (16-fin input pairs, 8- and 4-fin latch pairs): the ``comparator_mismatch`` bench at tt, 15 mV at one fin scaled with area, moves no threshold more than 23.9 mV over seeds 0 to 7 and 24.0 mV over seeds 8 to 15 (project row ``comparator_offset``, 35 mV). ``make bench-mismatch`` with 15 mV on every device spreads the pump's slope −31 to +50% with its linear range down to 0.63 fC; its resize is proposed, not made (``signoff/pending``). The finder's mismatch run is written and not run.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The bandwidth and peaking rows hold only for a gain product within 0.55 to 1.7 of the centre, but the first loop's charge slope spread 2.8 to 1 over corners against the ring's gain.
     - breaks bandwidth and peaking
     - Local Kvco within 1.4 to 1 over the window, charge slope within ±15% over corners at one code (pump pulse from replica stages loaded like the taps, a segmented transconductor), geometric gain codes, and the code chosen from chords near both ends of the window.
     - Charge bench of the sampler and pump (``make bench-sspd``), ``ring`` bench, and the ``model`` bench's ``gain_product_vs_centre_min`` and ``_max`` at every corner.
   * - 24
     - A drift step's charge sized from the chord at lock is too large at the window edge, and a charge two cycles late lets the phase run tens of ps.
     - lock lost in service
     - The band write and the charge start on the same edge, sized from the chord at that end of the window in steps of 1/32 of the test charge.
     - Logic bench ``drift_ramp_*`` and ``drift_ramp_down_*`` at tt, ss and ff with the ring at its local Kvco limit, and the ``model`` bench's drift-step case at every corner (``drift_slips``, ``drift_residual``). The transistor run at tt (``make drift``) slipped one cycle through the former ring's carry transient (``signoff/pending``).
   * - 25
     - The CPU time of the finder runs and mismatch seeds brings the CI near its bound.
     - CI time
     - Every bench is timed, the loop bench finds its lock point on the ring with its real loads and takes the locked phase with fewer held runs, and worker pools are sized for the whole sign-off run.
     - README, CPU table. The finder's own core of 623 devices takes 13 to 17.5 CPU minutes a run, and its 15 runs are in CI at the lowest priority; the mismatch seeds stay outside. The whole loop run takes about 76 CPU minutes a corner; a two-run arrangement with a behavioural oscillator cost 127 to 130 and was held back, so CI runs near 100 minutes (``signoff/pending``).
   * - 26
     - Beats below about 122 kHz pass every gap and the count, so a dead pump after a fine FLL within 30 ppm reports lock.
     - wrong lock status
     - Each check's phase code is compared with the first passing check's, and lock needs eight passes in a row, so a 50 kHz beat drifts two eighths before lock could be declared.
     - Logic bench ``beat_120khz`` and ``beat_50khz``, and the planted fault ``lock_first_check``.

Review of the calibrated loop
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - No device carries junction areas, and the kit's cards set no junction capacitance, so the ring with its loads runs 0.57 to 0.63 of its speed once the areas are given, and the range fails.
     - breaks range_high, every ring, finder and loop figure optimistic
     - Junction geometry on every device, and band units whose diffusion sits behind the capacitor.
     - Every device gives junction areas from ``cells/junction.spice``. ``ring`` bench at tt, ss and ff in the clean-clone CI run of the ring with junction areas (schematic): 1.927 to 6.650, 1.183 to 4.687 and 3.130 to 9.086 GHz, overlap 1.12 steps or more; at both crossings by ``signoff sim`` (schematic). ``kvco_window`` at ff (1.557) stays open (``signoff/pending``).
   * - 28
     - A drift step at the 63 to 64 carry slipped one output cycle on transistors while ``locked`` stayed high, because the bench drove the band through 1 kohm and the write landed next to the sampling instant.
     - short cycles with lock reported
     - ``band_drive`` with matched bit delays, the band register on the falling edge, and defined band potentials.
     - ``drift`` bench at tt (schematic, whole core on transistors from the settled state of the loop bench's behavioural run, band written on the falling edge through ``band_drive``): no slip either way, shortest output period 334.5 ps (63 to 64) and 319.7 ps (64 to 63) against 222, residual jumps −0.025% and +0.334% (failure note "Transistor drift step from band 64 to 63 left 0.33% of frequency"). ``band_drive`` bench: bit skew 2.41, 3.45 and 2.08 ps at tt, ss and ff, and 2.69 and 2.63 ps at the crossings (``band_skew``).
   * - 29
     - The fine-gain chords read Kvco times the test charge over C, while the loop gain is Q' R Kvco, so the code is wrong at the crossings.
     - breaks bandwidth and peaking at the crossings
     - The code from the counts at one comparator's 30 and 70% trip points (the trip span S, against thresholds on S/M), Q' R held by degeneration resistors of the filter's kind, and the code chosen again at every model point.
     - ``model`` bench crossing rows (``*_ss_cold``, ``*_ff_hot``, ``*_ss_fast_passives``, ``*_ff_slow_passives``) and ``finder_exact`` in the logic bench (span 177 against 176.1 eighths). Both passive crossings and ff at 125 °C and 0.665 V meet bandwidth and peaking; ss at −40 °C misses (3.58 MHz, 2.22 dB, ``signoff/pending``), since its local Kvco spreads the gain product 2.7 to 1 over ratios and the window. Q' R spreads ±17.3% over corners and crossings against ±15% (``charge-r-product``).
   * - 30
     - ``pll_core`` has no ``pump_en``, so the pump fires through the FLLs and the chords.
     - untested acquisition
     - ``pump_en`` gates the pulse in ``gm_pump``.
     - ``gm_pump`` fires only while ``pump_pulse`` and ``pump_en`` are high and the preset is low. ``pll_core`` takes ``pump_en``, the finder's core holds it low and the loop bench high; the ``sspd_pulses`` bench checks that the enable stays within 5% of the pulse width.
   * - 31
     - The landing's CI took 7173 s. The loop's 40-cycle whole transistor run and 23 minutes of held runs set the path, sharing inflated the CPU a cycle by 45%, the time-outs could not act before the landing's limit, and the finder's fixed step was 47.6 steps a ring cycle at ff.
     - nothing lands once the flow and jitter are added
     - The loop in two runs: 40 settling cycles on a behavioural ring fitted to the whole core, with the locked phase from held runs of that core, then 24 cycles of the whole core on transistors from the settling run's final state with one lock-check wake-up. Every ngspice run takes one of the machine's slots by priority, time-outs are about twice the wall time, and the finder's step follows the corner's fastest ring.
     - ``loop`` bench at tt, ss and ff in the clean-clone CI run, and the README's run-time table. Every loop row is met there, lock_error at 2.12, 1.30 and 2.32 ps. The CI time is still open: that run took 88.1 minutes against 65, set by 634 CPU minutes of benches (``signoff/pending``, ci-time).
   * - 32
     - Over eight seeds with 15 mV on every device, the pump's slope at code 2 spans −31 to +50% and its linear range falls to 0.63 fC.
     - gain product out of its window on a die
     - Mirrors of three stacked slvt devices with mid-rail parks while the pulse is off.
     - ``charge_mismatch`` bench at tt over seeds 1 to 5 (schematic): the slope at code 2 moves by up to 20.6% against 15% (+36% before), so the row stands in ``signoff/pending``; the up path keeps one mirror and the down path two, since an NMOS pair reaches ``vctrl`` as a sink only through a second mirror within 0.7 V.
   * - 33
     - The preset measures 592 to 1084 ohm and droops 10 to 18 mV under 17 uA, against 400 ohm and 7 mV.
     - lock time and finder margin
     - 200-fin rvt pass devices on ``zero`` and ``vctrl``.
     - ``sspd_preset`` bench: 259, 349 and 182 Ω at tt, ss and ff, within 7 mV under 17 µA; at ss −40 °C 494 Ω and 8.4 mV, and at ff 125 °C 0.665 V 1.26 nA of leakage (``signoff/pending``, preset-source). The failure note on the preset's leakage is corrected.
   * - 34
     - ``band_override`` acts only at the output mux, so a tracker step in lock fires the compensating charge with no band move.
     - lock lost under a register setting
     - The override loads the band register, the finder is skipped, and tracking and window-limit steps are off.
     - Logic bench cases ``override_lock`` (3975 cycles below the window at band 63, no step) and ``override_restart`` (within 5 ps at 1.76 µs from the override band).
   * - 35
     - ``pll/mismatch.py`` gives every instance of a repeated subcircuit the same draw, so the counter's seven flops share one offset.
     - mismatch understated
     - A draw for every instance.
     - ``tests/test_mismatch.py`` (two instances of one subcircuit get different offsets), and the ``finder_mismatch`` bench at tt in the sign-off run.
   * - 36
     - The logic bench judges ``pll_ctrl`` on plants fitted before the comparator resize, the TSPC counter and the drift-step cell, and its cases never assert.
     - logic judged on a plant the cells no longer give
     - Plants record a digest of their cells, cases assert, chords checked against the model's.
     - The logic bench fails when a plant's ``cells_digest`` differs from the cells in the tree; its cases assert in cocotb, ``finder_exact`` checks the chords within an eighth and the trip span within 3% of the model's, and cases just either side of each threshold and with Kvco or steering moved ±30% were added (70 checks, none failing on the plants of this build).
   * - 37
     - The loop's agreement is 18.1% at ss and 19.1% at ff against 20%, since the model has no static current on ``vctrl`` or ``zero`` and the held runs integrated 56% of the period.
     - agreement margin
     - The held runs take the charge into ``vctrl`` over a whole reference period after the behavioural core's quiet currents have settled, on the third cycle at their own reference phase, since a cycle's charge keeps 0.20 to 0.23 of the edge before's (row 48). Fitting the static current into the model stays with the calibration work.
     - ``model`` bench: the static currents drawn from ``vctrl`` and ``zero`` with the pump quiet are fitted and stay under 1.2 nA at every corner, under 0.1 ps of effect, so they do not explain the agreement; ``loop`` bench (``step_agreement_pct``).
   * - 38
     - ``tdc_settle`` can hardly fail, since settling was read up to 50 ps before the next arrival and 13 of 22 windows at 2.0 GHz were 1950 to 1955 ps long against the 2000 ps limit.
     - a row that cannot fail
     - Settle arrivals at least 2.1 ns apart, and a run fails when an output still moves at the read.
     - ``tdc`` bench at tt, ss and ff (``tdc_settle``), with its tests in ``tests/test_tdc.py``.
   * - 39
     - The model's drift step uses the ideal 1/32 of a test charge a code.
     - drift residual margin
     - Fit the step per code and direction from the ``drift_step`` block run.
     - ``model`` bench: the step charge per code is fitted up and down from the ``drift_step`` block run (0.94 to 1.03 of the ideal 1/32) and delivered as a current over its cycle. ``drift_residual`` is met at ss and ff and missed at tt (0.065%) and at both temperature crossings (``signoff/pending``), from the rounding of the step code. The step code is now seven bits of 1/64 (row 50).

Review of the plan revised after the calibrated loop
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - A band unit with its source and drain on the band line keeps both overlaps on the node, so it switches only 1.75 to 1.96 to 1 against the 2.45 to 1 that the range needs.
     - breaks range_low or range_high
     - The unit's source and drain form a switch node, grounded when on and held at VDD by a weak pull-up when off.
     - The kit's MOS unit switched only 1.72 to 1.75 to 1 on the ring with its own diffusion behind it (``doc/failures/ring-mos-band-unit.md``), so the unit is an ideal capacitor behind the switch, with a diode-lifted hold node. ``ring`` bench at every corner in the clean-clone CI run (schematic).
   * - 41
     - The trip-point measure reads two comparators with independent offsets and overshoots each trip by the R C2 lag and up to two cycles of steering.
     - gain code off by a step
     - One comparator reads both trips, both approached from the same side with halving steering.
     - Logic bench ``finder_exact`` (span within 3% of the model's) and the threshold cases; ``comparator_mismatch`` prints the trip span's error read by one comparator (3.46% worst with 15 mV on every device, 1.50% with the area rule). The finest search step is one drift-step code (about 4.6 mV at tt), and the switched tap settles over 2 to 5 reference cycles (``signoff/pending``, comparator-trip-settle).
   * - 42
     - Summed from measured figures the CI asks for 643 to 654 CPU minutes. The two-run loop saved little while its locked phase came from held whole-core runs, the 24-cycle transistor run alone is 29 CPU minutes, and finder runs took 12.7 to 17.5.
     - CI over its bound
     - Held runs on the behavioural core, the transistor run budgeted on its own, finder runs within 10 CPU minutes, and a bound that follows the measured sum.
     - The README's run-time table, from the clean-clone CI run of the ring with junction areas: the loop bench took 77.9 to 81.6 CPU minutes a corner, finder runs 11.5 to 23.6, and the whole run 105.7 minutes (``signoff/pending``, ci-time and finder-cpu).
   * - 43
     - A band register on the falling edge would land the finder's band at 12.5 reference periods.
     - breaks finder_cycles and finder_band
     - The finder's and the FLL's writes stay on the rising edge, and only writes in lock use the falling edge.
     - ``finder`` bench: the band is read 1 ns after it lands on the ring's lines and must land within 200 ps of the preset's fall; the logic updates the band register on the falling edge only in lock.

Review of the junction-area ring
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 44
     - Two of the finder's five mismatch seeds at tt hold band 127 to the end of the run, their positions never agreeing, and raise no ``cal_fail``.
     - breaks finder_mismatch
     - The counter's snapshot pulse came from a NOR gate that drove the eight latches itself and peaked at 0.52 to 0.63 V under mismatch, so some latches were never written. The NOR gate now drives a buffer pair, and the pulse reaches the rail (failure note "Counter snapshot pulse too weak to write its latches under mismatch").
     - ``finder_mismatch`` over seeds 0 to 4 in the clean-clone CI run of this build, every band written on the 12th edge and +0.576% worst (seed 2), and ``tdc`` at every corner with no arrival in error (schematic).
   * - 45
     - A measuring state of ``pll_ctrl`` that never gets an agreeing reading waits for ever, so a faulty die holds its preset and never reports.
     - die fails silently
     - Every phase that waits on counts ends within a stated number of reference cycles (16 for each finder count, 1024 for the coarse FLL, 2048 for the fine gain and the fine FLL) and then raises ``cal_fail``, holds the preset and stops. STATUS records the state that failed.
     - Logic bench cases ``finder_upset`` (a band-127 record that never agrees, ``cal_fail`` 16 cycles into R127) and ``counter_stall`` (a stuck count at band 0, ``cal_fail`` from R0's bound), in the clean-clone CI run of this build.
   * - 46
     - The band is built as ideal capacitors behind NMOS switches, while the specification names a switched MOS-capacitor band, and the difference is not listed.
     - part differs from the specification
     - Listed under ``mos-capacitor-band`` in ``signoff/pending`` with the measured on-to-off ratios of the MOS units tried (1.72 and 1.75 to 1) against the about 3.3 to 1 of frequency that the range needs, and said in the README's oscillator section.
     - ``signoff/pending`` and the README. No MOS-capacitor band was built again, since none of the units tried reaches the range.
   * - 47
     - The CI times of 88 and 106 minutes came from runs beside other simulations, so the ``ci-time`` and ``finder-cpu`` figures were those of a busy machine.
     - CI time misread
     - The clean-clone CI run is made with no helper or other simulation on the machine, and its times replace the former ones.
     - The README's run-time table and ``signoff/pending`` (``ci-time``, ``finder-cpu``), from clean-clone CI runs on an otherwise idle machine: 61.6 minutes for the build of the junction-area ring, and 79.7 minutes for this build (row 49).
   * - 48
     - The loop model ran ahead of the settling run at ff by 36% of the 30 ps step: its charge curve, a periodic spline through held runs 41 ps apart, overshot the saturated pump by 0.5 fC, it took no account of the fifth of each cycle's charge that follows the edge before, and it started at the lock point while the settling run's start from its stored state takes about 4 fC off the filter.
     - breaks agreement
     - A shape-preserving cubic through the held runs, the share of the edge before fitted from the held runs' first cycles and carried by the model, and the model started from the settling run's state at its first edge (failure note "Loop model ran ahead of the settling run at ff").
     - ``loop`` bench at tt, ss and ff in the clean-clone CI run of this build: 4.95, 9.09 and 3.21% against 20% (settling run, schematic, and model).
   * - 49
     - The drift run, the model's four crossings and the pump's mismatch bench brought the clean-clone CI run to 87.6 minutes against the 80-minute bound.
     - CI over its bound
     - The mismatch and ring benches take slots ahead of the finder's single runs, the larger decks save only the vectors they write, and the drift bench's locked-phase search stops one round sooner (failure note "Clean-clone CI run over its 80-minute bound").
     - The README's run-time table: 79.7 minutes in the clean-clone CI run of this build on an otherwise idle machine, benches 72.3 and faults 6.9 (``signoff/pending``, ci-time).
   * - 50
     - The model's compensated drift step at the carry leaves 0.065% at tt, 0.112% at ss and −40 °C and 0.090% at ff, 125 °C and 0.665 V, because a step code of 1/32 of the test charge is 9 to 12% of a band step, the finder's band step carries the fine control's share of the frequency, and two proportional trials leave up to 6% where the count change grows faster than the code.
     - breaks drift_residual
     - ``drift_step`` has seven bits of 1/64 of the test charge, the band step is taken at the lock band against the band's own period at the preset, and the second trial stands on the secant through both trials when its slope is within a factor of two of the trial's own ratio, or on both counts pooled when the first trial kept its size (failure note "Drift step left 0.065% at tt with a step code of 1/32 of the test charge").
     - ``signoff sim`` of the ``model`` bench at tt, ss and ff on this build: 0.035, 0.026 and 0.017%, 0.028% at ff, 125 °C and 0.665 V, and 0.058% at ss and −40 °C (``signoff/pending``). ``logic`` bench on plants fitted from these cells: every case passes, residuals within 0.047%. ``make bench-drift`` at tt, ss and ff for the cell (schematic).
   * - 51
     - No change of the ring's tune had been tried at ss and −40 °C, where the local Kvco spreads 1.483 to 1 on this build's cells against 1.4.
     - breaks kvco_window at the crossing
     - Three changes of the tune aimed at the cold bottom of the window were tried on copies of the ring, and none met 1.4 there. The built tune is kept (failure note "Tune changes for the cold ring's local Kvco").
     - ``signoff sim`` of the ``ring`` bench at ss and −40 °C on this build (1.483), and scratch ring runs with the ring bench's own sweep (1.507, 1.604 and 1.401, the last at 1.471, 1.502 and 1.780 at tt, ss and ff), schematic.
   * - 52
     - Q'·R at gain code 2 spreads ±17.4% over tt, ss, ff and the two temperature crossings against ±15%, and no change of the pulse generator had been tried.
     - breaks the gain budget
     - Three changes of the pulse replica were tried on copies of the cells. Inverters through an always-on one-fin slvt pass gate hold ±10.3% with the track window and pulse limits kept. The built replica stays until the pulse generator's bench, the charge mismatch seeds, the model fit and the loop have run on it (failure note "Pulse replica changes for the pump's Q'·R spread").
     - Scratch charge bench runs at code 2 at tt, ss, ff and both temperature crossings (schematic): ±18.5%, ±15.8% and ±10.3% against ±17.4% for the built cell (``signoff/pending``, charge-r-product).
   * - 53
     - The clean-clone CI run of the build with the seven-bit drift-step source took 86.6 minutes against the 80-minute bound, and its transistor runs took 10 to 18% more CPU a reference cycle than the run before.
     - CI over its bound
     - Not mended in this build. Two cycles of the tt transistor run from the same start took the same 19935 Newton iterations and 115 CPU seconds with the seven-bit and the six-bit cell, and the run before's own quiet-current deck, with the former cell, ran 18% slower alone than it had beside every other bench in that run, so the machine ran slower, and the bound has no margin left for that (``signoff/pending``, ci-time).
     - The README's run-time table, from the clean-clone CI run of this build on an otherwise idle machine: benches 78.3 minutes, faults 7.7, and 59.9, 58.6 and 64.6 CPU seconds a transistor cycle at tt, ss and ff against 54.5, 52.3 and 54.7 before. Scratch runs of two transistor cycles at tt with either cell.

Review of the calibrated build
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - The drift step is sized for the band step that the finder's counts at bands 0 and 127 give, linear in period, while the code changes it makes differ: at tt the 31 to 32 carry is 1.37% against 1.15%, and the model's band table interpolates five codes, so it cannot see a carry.
     - drift residual in lock at every carry
     - Not mended in this build. The step must follow the code change that it makes, by a band step measured at the lock band and its neighbours or by unit-weighted low bits. At tt 14 of the 46 one-code changes inside the output range differ from the finder's step by more than 0.05%, bit-0 steps among them, so a measurement at the lock band alone serves only the first step each way (``signoff/pending``, drift-step-sizing).
     - ``drift`` bench at tt and 250 MHz (``drift_bench_residual``): +0.370% down and −0.234% up with the logic's codes 37 and 29 against 43.0 and 36.6 exact (``signoff sim``, schematic). Ring bench at tt for the 128-code analysis (``signoff sim``, schematic).
   * - 55
     - A carry kicks the ring's phase late whatever the charge, because units turning off stay loaded while the new units are grounded at once.
     - a timing event at every large carry in lock
     - Not mended in this build. The units turning off clamp on their lift diodes at every dip of the ring for about a nanosecond, not 100 ps. A turn-on lag in ``band_drive``, larger diodes and pull-up pulses with the diodes kept failed, and pulse lifts without the diodes left up to 14.4 ps on the first edge at tt (failure note "Band carries loaded the ring twice and kicked its phase"). The ring bench's kick row waits for the change that it guards (``signoff/pending``, band-change-kick).
     - Scratch kick runs through ``band_drive`` on the ring with its loads at tt and ss (schematic): 18.0 to 20.9 ps at 63 to 64 and 4.2 to 5.0 ps at 31 to 32 at mid-rail as built.
   * - 56
     - The drift-step source splits its charge as C1 to C2, but ``vctrl`` also carries the tune gates, preset and comparator input.
     - excursion and a residual read high
     - Measured with the ring attached: 61 to 111 fF beyond C2, so ``vctrl`` trails ``zero`` by 10 to 27 mV after a code-44 step. Pairs of 94 to 3 and 84 to 3 land it within 0.4 mV at tt but leave 1.8 to 6.7 mV at ss and ff, since the gate load does not follow ``cscale``. Not adopted until the model carries the load on ``vctrl`` (failure note "Drift-step split left vctrl behind zero under the ring's load", ``signoff/pending``, drift-step-split).
     - Scratch block runs of ``drift_step`` into the filter with every ``vctrl`` load of the core at tt, ss and ff (schematic).
   * - 57
     - The drift bench read the excursion only at sampling instants, stopped ten cycles after the write, and its rows could not fail, and the model switched the band with the charge on the rising edge.
     - a row that cannot fail, and a model of another sequence
     - The bench takes the TIE of every ``clk_out`` edge, runs 30 cycles after the write, and judges slips, residual, excursion and settling as project rows. The model writes the band on the falling edge in lock and takes its excursion at every sample time of each period (failure note "Loop model wrote the band on the rising edge and read the drift excursion only at reference edges").
     - ``drift`` bench rows ``drift_bench_slips``, ``drift_bench_residual``, ``drift_bench_excursion`` and ``drift_bench_settled`` at tt, and the ``model`` bench's drift lines at every corner and crossing (clean-clone CI run of this build: at most 5.58, 4.69 and 3.33 ps at tt, ss and ff, and 6.75 and 7.68 ps at the two temperature crossings, over 6 ps, model; ``signoff/pending``, model-drift-excursion).
   * - 58
     - No ratio at 250 MHz and 25 °C puts a large carry at a window edge, so the transistor run moved its reference to 186 to 195 MHz, outside the product.
     - the transistor judgement has no operating point
     - Temperature is the free variable. The drift bench finds from ring runs the ratio and temperature that put band 31 at the low edge and band 32 at the high edge at M·250 MHz, and prints them.
     - ``drift`` bench at tt: 52.9 °C and M = 16 up, 28.4 °C and M = 17 down (``signoff sim``, schematic).
   * - 59
     - ``compare`` wired straight to ``clk_cmp`` clocks one decision a trip search, and the fine gain fails.
     - no lock
     - ``clk_cmp`` is ``compare`` ANDed with ``ref_clk``.
     - ``logic`` bench, whose loop model clocks the comparator so (model). No bench joins the pins.
