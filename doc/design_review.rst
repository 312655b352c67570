.. ----------------------------------------------------------------------------
.. design_review.rst   faults found in the plan and where each is shown
.. ----------------------------------------------------------------------------

cicada8 design review
=====================

1 Faults in the plan
--------------------

The plan was reviewed before any design work by reviewers who had no part in
it, working concrete cases through it at the worst corner. Each fault below
was fixed in the plan without easing a limit. The last column names the run
that shows it closed, or says plainly why it is still open. Its figures come
from ``signoff run signoff/cicada8.toml`` at commit 20e3afc in a clean
clone, on the schematic netlists, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by, state
   * - R1
     - A NAND-latch detector holds its decision only while both inputs are
       high. Sampled on a fixed phase, the delay-line detector read its reset
       state for four of eight selections, so the delay line ran to an end
       and MEASURE timed out.
     - high
     - SR hold stage in ``bbpd``. The delay-line detector is sampled on a
       third mux leg c = ph(s+3), the loop detector on ph2.
     - ``bbpd`` bench: ``hold_ok`` is 1 at every corner. ``dll_sign``
       bench: 16 cases (eight selections, both signs) on transistors, no
       wrong sign at any corner. Logic bench: a dll detector sampled on mux b
       is caught inside the detector's unsettled window.
   * - R2
     - A window ending on ph(k+5) falling moves opposite to the rising edge
       that the trim corrects, so 10 mV of buffer offset left an 11 ps overlap
       while the spacing read zero.
     - high
     - Each slice inverts ph(k+1) locally and passes ph(k) through a matched
       always-on transmission gate, so both window edges are calibrated
       rising edges.
     - ``tx_slice`` as built; the lane's eye (section 2 of the README).
       ``ring_cal`` prints each slice window against T/8 after
       calibration.
   * - R3
     - A bang-bang loop with a one-LSB proportional step pulls 8 % in about
       33 us, past the 20 us time-out.
     - high
     - Frequency-locked search (``fll``) before the bang-bang loop.
     - Logic bench: acquisition from codes 0 and 1023 and from rings 8 %
       fast and slow. ``model`` bench: ``model_lock`` at each corner.
   * - R4
     - Bits captured on ph4 had 0 to 0.35 ns left after the logic's clock
       tree and clock-to-output at the slow corner.
     - high
     - All eight bits are captured on the next ph0, a full period after
       launch, then moved to their phases.
     - ``retimer`` bench with the logic's stated delay: setup 1544 ps and
       hold 825 ps at the slow corner, at least 688 ps at every corner; the
       lane carries 264 bits without error at the slow corner.
   * - R5
     - The proportional step toggled the binary DAC's major carry every
       period, giving about 15 ps phase hits.
     - medium
     - Separate unary proportional sink, thermometer top bits, all code lines
       retimed inside ``ring_dac``.
     - ``ring_dac`` bench (``phase_hit_ps``): 12.8, 14.8 and 15.7 ps at
       tt, ss and ff with one minimum steering pair a cell, still open
       after three attempts (pending, failure note 8.4).
   * - R6
     - A driver window up to 70 ohm gives about 80 mV of eye at the slow
       corner, against 120 mV.
     - high
     - Rs at most 52 ohm at the slow corner and at least 28 ohm at the fast.
     - ``driver_rl`` bench: Rs 49.4 ohm at ss and 30.6 ohm at ff; lane eye
       height 154.3 mV at ss (worst bit position at its own best phase).
   * - R7
     - The clock's wave returns from its open end and couples onto data,
       about 2 Kb vdrv, more than the height budget had left.
     - medium
     - Crosstalk lines in both budgets, a stated line spacing in the channel.
     - ``channel`` bench: 0.70 % near end and 1.89 % far end of the clock's
       swing; lane eye.
   * - R8
     - A 5-bit trim could not give both its LSB and its range.
     - high
     - 6-bit banks, LSB 2.5 to 4 ps, range at least 75 ps each way, node load
       150 to 160 fF.
     - ``ring_trim`` in the sign-off run: step 3.27 to 3.32, 3.52 to 3.57
       and 2.95 to 3.01 ps, range at least 101.8, 109.5 and 92.1 ps each
       way, worst DNL 0.49, 0.33 and 0.72 LSB at tt, ss and ff. Mismatch
       seed 3 at ff saturates a trim, because a bank's step reaches the
       ring's first spatial harmonic by only 0.39 of its own weight
       (pending ``phase_cal_clean_corners``).
   * - R9
     - Ring power grows 6.5 mW per pF of node load.
     - medium
     - Node load pinned at 150 to 160 fF, contention and bias in the budget.
     - Lane power per block (README section 2).
   * - R10
     - A saturated or timed-out calibration could still pass on spacing.
     - high
     - A calibration is clean only with no time-out and no saturated trim.
     - ``ring_cal`` prints ``cal_ok`` for every seed, 0 for a calibration
       that timed out or saturated a trim, and then prints no spacing.

2 Cases from the second review
------------------------------

A second review of the plan, by reading alone, gave four more cases. Each
held for the plan and is entered below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by, state
   * - S1
     - The DAC captured its code on ph2, 1.0 ns after ph0, while the code
       leaves the logic up to 1.5 ns after ph0 at the slow corner. A step
       from 63 to 64 captured half old and half new reads 0 for one period,
       a frequency hit of 4 to 6 %.
     - high
     - ``ring_dac`` was first clocked by ph6. T4 below moved the capture to
       the following ph0. Output-delay limits for p, b and u belong in the
       flow.
     - ``ring_dac`` bench, ``capture_ok`` at every corner. The flow's
       constraints are not built yet (pending).
   * - S2
     - Control logic timed for 250 MHz runs from a ring that reaches 340 MHz
       or more while the loop acquires, so counters and state machines can
       miss setup by 1 to 2 ns and the ring can stay fast.
     - high
     - Time every ring-clocked register at the highest ring frequency
       simulated at each corner, over all DAC and trim codes.
     - The control logic is built. Its flow is not built yet (pending
       ``ring_clock_timing``).
   * - S3
     - A trim LSB of 2.5 to 4 ps needs about 1 fF, far below the smallest
       drawable MIM, so a binary bank of drawn MIMs would load each node with
       several hundred fF.
     - high
     - Bits 3 to 5 of each bank are single drawable MIMs. Bits 0 to 2 are a
       minimum MIM in series with a second MIM that the switch shorts. Every
       MIM is at least 2 um by 2 um, and the plate parasitics and switch
       junctions are simulated.
     - ``ring_trim`` prints every bank's bit weights at every corner
       (``trim_lsb_min``, ``trim_lsb_max``, ``trim_dnl``). The drawn ring
       is not built yet.
   * - S4
     - Calibration does not return the trims to mid code, so every rerun
       rounds the same way and walks all eight trims down until one
       saturates, although the ring is unchanged.
     - medium
     - Load every trim with 32 at the start of each calibration, before
       LOCK, and keep a logic case of 30 calibrations without reset that
       checks the codes do not drift.
     - Logic bench case ``thirty_calibrations``: code 698 to 699, trims and
       delay-line average steady over thirty calibrations without reset.

3 Cases from the third review
-----------------------------

A third review, by reading the plan against the first lane as built and its
measured figures, gave five more cases. Each is entered below in the same
form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by, state
   * - T1
     - A count window of 1024 reference periods is 4.1 us, so a ten-bit
       binary search takes 41 us before the lock check, and every
       calibration would end on its LOCK time-out of 20 us.
     - high
     - Windows of 64 reference periods for the three large steps and 256
       for the six small ones (6.9 us), every step moving the code down, up
       or not at all (U6), and the 1024-period count kept as the lock check.
     - Logic bench: acquisition from both ends of the DAC range with the
       time-outs as built; a calibration takes 31.7 to 35 us on the model.
   * - T2
     - The sign-off run cost about 7 CPU-hours, so it could not fit
       120 minutes on a 2-core machine, and ring_cal's 18 seeds would add
       more than the whole budget.
     - high
     - Every bench profiled with ``rusage all`` and its waste cut: one
       ngspice session a bench or seed with cases stepped by ``alter``, the
       lane on the KLU solver and started from the logic's codes, the first
       calibration search out of CI.
     - README section 7: the sign-off run of 20e3afc took 293
       CPU-minutes and 45 minutes on 8 cores, against 574 and 287 in the
       two runs before it, still over the 200 CPU-minute budget (pending
       ``ci_time``); the calibration bench grew when its step cap was made
       accurate.
   * - T3
     - The first search put the open-loop lane 2 to 4 % below 250 MHz, and
       closing the bang-bang loop on transistors to pull that in would take
       microseconds of transistor time.
     - high
     - After the logic picks a code on the model, the transistor ring with
       the lane's loads is run at that code, the model's frequency offset
       and slope are corrected and the search is run again on the model;
       the final code, p and trims are checked once more on transistors
       and the code moved by the steps the check is away from 250 MHz.
     - Project row ``lane_period``: the forwarded clock's period is within
       0.072 and 0.104 % of 4 ns at tt and ff, and 0.274 % at ss, over
       0.25 % (pending ``lane_period``: the check deck's ring runs slower
       than the lane's over its 167 ns).
   * - T4
     - The DAC's code register on ph6 fails its setup at the fastest ring
       the logic can command (493 MHz at ss, code 1023, trims 0).
     - medium
     - The code is captured on the following ph0, a full period after
       launch, and the phases are padded again for the moved flops.
     - ``ring_dac`` bench: every code line launched 1.78 to 2.03 ns after
       ph0 is captured on the next ph0 at code 1023 and trims 0
       (``capture_ok`` 1 at every corner), where the ring with the DAC's
       640 fixed units reaches 395 to 407 MHz.
   * - T5
     - The phase buffers are padded for one lane. With eight lanes ph0
       carries 64 more flop clock pins than ph1, about 46 ps of skew at ss,
       and every phase about three times the load.
     - medium
     - Phase buffers sized and padded for eight lanes, checked in a port
       phase bench at each corner.
     - Open: the full port and its phase bench are not built yet
       (pending ``port_phases``).

4 The ring as drawn
-------------------

Drawing the ring changed two of its blocks, so the changes were reviewed
against the extraction before they were made. Each is entered below in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by, state
   * - D1
     - The drawn ring's nodes carry about 56 fF of wiring against the 9 fF
       estimated, and its stages' inner nodes 7 to 14 fF, so at one current
       it runs about a third slower. With the 50 nA DAC unit the lane's
       250 MHz needed a code past 1023.
     - high
     - DAC unit raised to 72 nA (reference diode m = 139), which keeps
       250 MHz near the codes the logic and benches start from. The DAC's
       power rises with it.
     - ``ring_dac`` bench on the extraction: see README section 2; the DAC
       power row is over its 0.3 mW (pending ``dac_power``).
   * - D2
     - On the extraction a trim step fell to 2.6 ps at tt (2.5 ps is the
       least), and a bigger bank of series pairs would load the node more,
       because an open pair still loads it with about 60 % of its C1: a
       3.2 ps step would have needed about 1.6 times the capacitance.
     - high
     - Bits 3 to 5 of each bank are MIMs switched straight to vss (one, two
       and four of about 2.1 um); bits 0 to 2 stay series pairs for their
       small steps. The bank's idle load at mid code falls from about 99 to
       74 fF.
     - ``ring_trim`` bench on the extraction: see README section 2.

5 Cases from the fourth review
------------------------------

The fourth review read and measured the lane with its drawn ring (a
clean-clone sign-off run, the calibration seeds' own figures and a synthesis
of the logic). Its faults are entered below in the same form, U1 to U5, and U6, found
later by a sweep of the reference's phase.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Shown by, state
   * - U1
     - The trims could not reach the ring's own mismatch: the seeds read
       about 32 ps sigma a spacing before calibration, the bank's +-102 ps
       covered about 3.2 sigma of node trim where one ring in 10^4 needs
       7.7 sigma with six codes kept at each rail, and seed 6 at tt ended
       with a trim at a rail.
     - high
     - The spread was traced by device group (``make mismatch-groups``,
       failure note 12.1): 31.3 of the 32 ps came from the phase buffers'
       minimum input inverter, not the ring. That inverter was lengthened
       and the ring's and latch's starving NMOS doubled in area, so the
       seeds' sigma before calibration fell from 30.0 to 6.5 ps at tt, 24.2
       to 6.0 at ss and 20.2 to 6.3 at ff. The ring was redrawn, and the
       decoupling coefficients refitted to it (failure note 13.14).
     - Rows ``phase_spacing``, ``phase_cal_clean`` and ``trim_headroom`` at
       every corner, and the coverage figures of README section 4.7; see
       README section 2 for the run. Closed.
   * - U2
     - ``ring_cal`` applied the trims at a fixed start code, where the
       seeds ran at 229 to 346 MHz, so the spacings were judged and the
       model corrected at the wrong frequency.
     - high
     - At its first stop the bench finds the seed's code for 250 MHz on
       transistors and steps there, measures the seed at that code, and
       applies the integral code, p and trims the logic found in the same
       session (failure notes 13.1 to 13.7, 13.13).
     - Rows ``cal_freq`` and ``cal_freq_corners`` (every seed judged
       within 1 % of 250 MHz); see README section 2 for the run. Closed.
   * - U3
     - Single-cycle logic paths were far longer than the fastest ring's
       period: the trim preset about 29 ns, AVERAGE 7.6 ns, the fll's code
       step 6.4 ns and the register block into the loop's code 8.5 ns at the
       slow Liberty, against about 2.4 to 3 ns.
     - high
     - The preset became a sequential multiply-accumulate and K is summed
       during MEASURE (failure notes 11.1 to 11.4). Every register now runs
       on the one clk250 tree; the slow parts step on enables in step
       banks, each slow path has a named multicycle with a logic bench case
       that holds its source for those cycles, the bus inputs are captured
       on clk250 flops, and d, p, b and u leave flops (11.15 to 11.23). The
       SDC times each Liberty at the fastest ring the logic can command in
       LOCK at the corner it stands for.
     - Flow bench on the routed layout, README section 9. Closed at the
       slow, typical and fast Liberty. The crossed corner ff_125C_1v71 has
       no Liberty (pending ``crossed_corners``).
   * - U4
     - The sign-off cost could not hold the new benches: 275 CPU-minutes
       before the flow, the port and the longer ``ring_cal``.
     - medium
     - The per-bench budgets of the plan; ring_cal steps to the lock code
       at its first stop and reads the trim pattern under its last windows
       (failure note 13.7); the flow's cost was cut from 58 to 20 to 27
       CPU-minutes (11.14, 11.22); the longest benches are listed first.
     - README section 7 gives the CPU table of the final clean-clone run:
       28.9 minutes and 183 CPU-minutes (61.3 and 398 in the run of
       032f211). Open: the flow and the logic benches with the planted
       faults are over their shares (pending ``flow_cost``,
       ``logic_cost``).
   * - U5
     - The port's energy cannot come from the lane's figures, since
       benches share no results.
     - medium
     - The port phase deck will carry one lane's retimer and slices with
       PRBS7 data into its pad and channel load and read every supply.
     - Open: the port phase deck and port bench are not built yet
       (pending ``port_phases``, ``port_ber_eye_width``, ``port_errors``).
   * - U6
     - Deciding on one 64-period count, the search ended up to 15 codes
       fast from some reference phases; LOCK timed out.
     - high
     - Steps of 256 to 1 codes that stay on an equal count.
     - ``logic_phases`` bench and ``make phase-sweep``.
   * - U7
     - At ss, high passives, -40 C and 1.71 V, LOCK's fastest ring ran
       243 MHz.
     - high
     - Wider enable switches.
     - Rows ``dac_f_lock_cold``, ``model_lock_cold``; lane at that
       condition, README section 6.1. Closed.
   * - U8
     - The DAC's amplifiers were low-threshold NMOS, outside the blocks
       the specification allows.
     - medium
     - Regular-threshold PMOS-input amplifiers hold sum and spill at a
       0.20 to 0.27 V reference.
     - Device-rule unit test, row ``dac_f_lock_cold``. Closed.
