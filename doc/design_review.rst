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
     - Pulse and pump block benches at every corner (``make bench-sspd``). The model bench over ratios and filter spread is not built yet.
   * - 2
     - A four-period count stopping at 0.3% leaves up to 0.45% true error, and the sampler captures without slipping only below about 0.2%. Lock then takes 5 to 7 us at low gain.
     - breaks lock time
     - A 32-period fine FLL to 0.05% follows the four-period one. Steering is 16 uA with halving steps, and the pump stays linear to 7 uA.
     - Pump linearity in the sampler and pump bench. The lock-time model run is not built yet.
   * - 3
     - With a 25% spread on a 2.8 to 6.0 GHz range, the end codes sit exactly on the ends of the output range at the extreme corners, so the finder computes codes outside 0 to 127 for reachable ratios.
     - breaks finder rows at the range ends
     - The typical range is 2.65 to 6.3 GHz. Codes within three of the ends are clamped, and a flag is raised only beyond that.
     - Oscillator bench (``ring``) at every corner. The finder bench and logic cases are not built yet.
   * - 4
     - A drift-tracking band step in lock slips tens of cycles and may never settle at low gain.
     - lock lost in service
     - The band step is compensated on the same edge by a charge that moves the fine control one band step the other way.
     - Not built yet: the logic and the model run with a temperature ramp.
   * - 5
     - A four-period frequency check passes a loop that slips at any beat under 7.8 MHz.
     - wrong lock status
     - Each check also compares the phase code with the previous check's, at intervals of 240 and 256 cycles.
     - Not built yet: the logic bench with slipping cases.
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
     - ``loop`` bench prints ``cpu_per_cycle_s``.
   * - 9
     - A drift-tracking band step in lock moves the fine control 93 mV on 9.6 pF, which takes 14 reference cycles at 16 uA, and the current's drop across R pulls the ring 2.4% low meanwhile. Several output cycles slip while lock is reported.
     - lock lost in service
     - The steering current now drives ``zero``, so no drop across R pulls the ring. The charge for a step is to come from switched capacitors in proportion to C1 and C2, within the cycle of the band change.
     - Not built yet: the drift-step transistor bench and the logic (``signoff/pending``).
   * - 10
     - A finder result within its limit, a band 1.4% slow with a 2% fine span, leaves 0.4% after the FLL reaches the window edge, and ``cal_fail`` is raised although the next band would lock.
     - false calibration failure
     - At a window limit the sequencer is to step the band one code toward the target, preset the fine control and repeat, and flag only at an end code.
     - Not built yet: the sequencer and its logic case (``signoff/pending``).
   * - 11
     - A ring running free 1.008 MHz above 4 GHz slips one cycle in 248 reference cycles, and both phase comparisons at 240 and 256 cycles pass, so lock is declared on a slipping clock.
     - wrong lock status
     - The lock check is to compare phase codes over gaps of 8 to 256 cycles and require all to agree.
     - Not built yet: the lock detector and a logic case with ``vctrl`` frozen 1.008 MHz off (``signoff/pending``).
   * - 12
     - Kvco taken from the FLL's steering is missing when the finder lands within 0.05%, and at the slow corner the steering current falls from 12 to 5 uA as ``zero`` rises, so the gain code comes out twice too high.
     - bandwidth row
     - Steering drives ``zero`` (done in ``gm_pump``). The sequencer is to measure Kvco with a fixed test charge of about 1% between two 32-period counts before choosing the gain.
     - Steering current in the pump's static bench (``make bench-sspd``). The test charge is not built yet (``signoff/pending``).
   * - 13
     - The finder bench measures R0 and R127 before the ratio is used, so all five ratios at a corner repeat the same reference arrivals, and a counter that disagrees with the phase code over a 20 ps part of the period is never seen.
     - finder row
     - The TDC bench sweeps the reference arrival over a whole ring period, counter carries included, at every corner. The finder bench is to give each ratio its own reference delay.
     - ``make bench-tdc``. The finder bench is not built yet (``signoff/pending``).
   * - 14
     - A fallback transistor run started in lock passes with a dead pump, because a 0.3 mV error drifts only 1.8 ps in 20 cycles and the run's own mean is subtracted.
     - false pass of the loop rows
     - The whole settling run is on transistors at every corner, from a 30 ps step. The locked phase is the pump's zero, found beforehand in runs with ``vctrl`` held, and never the run's own mean, so a dead pump leaves the 30 ps error in place.
     - ``loop`` bench (``initial_error_ps``, ``settled_error_ps``, ``locked_offset_ps``).
