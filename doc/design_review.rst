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
from ``signoff run signoff/cicada8.toml`` at commit 4a33e62, on the
schematic netlists.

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
     - ``bbpd`` bench: ``hold_ok`` is 1 at every corner, offset at most
       0.15 ps. The ``dll_sign`` deck over all eight selections is not
       built yet (pending).
   * - R2
     - A window ending on ph(k+5) falling moves opposite to the rising edge
       that the trim corrects, so 10 mV of buffer offset left an 11 ps overlap
       while the spacing read zero.
     - high
     - Each slice inverts ph(k+1) locally and passes ph(k) through a matched
       always-on transmission gate, so both window edges are calibrated
       rising edges.
     - ``tx_slice`` as built; lane eye of 0.88 to 0.91 UI at the three
       corners. Slice windows against T/8 in ``ring_cal`` are not built yet
       (pending).
   * - R3
     - A bang-bang loop with a one-LSB proportional step pulls 8 % in about
       33 us, past the 20 us time-out.
     - high
     - Frequency-locked search (``fll``) before the bang-bang loop.
     - Logic and model not built yet (pending ``model_lock``).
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
     - ``ring_dac`` bench (``phase_hit_ps``): 3.6 ps at tt but 67 ps at ss
       and 90 ps at ff, still open (pending).
   * - R6
     - A driver window up to 70 ohm gives about 80 mV of eye at the slow
       corner, against 120 mV.
     - high
     - Rs at most 52 ohm at the slow corner and at least 28 ohm at the fast.
     - ``driver_rl`` bench: Rs 49.4 ohm at ss and 30.6 ohm at ff; lane eye
       height 156 mV at ss.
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
     - ``ring_trim`` (``signoff sim`` at each corner, commit c4b0c78, not
       yet in the sign-off run): mean step 3.13 to 3.17, 3.53 to 3.57 and
       2.74 to 2.77 ps, range at least 98, 111 and 85 ps each way at tt, ss
       and ff. The lane's own reading over codes 32 to 40 is 4.6 ps at ss,
       because bit 3 is heavier than eight LSBs (pending).
   * - R9
     - Ring power grows 6.5 mW per pF of node load.
     - medium
     - Node load pinned at 150 to 160 fF, contention and bias in the budget.
     - Lane power per block: ring 1.32 mW at tt, lane 2.64 pJ/bit.
   * - R10
     - A saturated or timed-out calibration could still pass on spacing.
     - high
     - A calibration is clean only with no time-out and no saturated trim.
     - Rows ``phase_cal_clean``; ``ring_cal`` not built yet (pending).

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
     - ``ring_dac`` is clocked by ph6, 3 ns after ph0, clear of the change at
       every corner (``blocks/lane.sp``). Output-delay limits for p, b and u
       to that edge belong in the flow.
     - ``ring_dac`` bench, carry with skewed lines (``phase_hit_ps``). The
       flow's constraints are not built yet (pending).
   * - S2
     - Control logic timed for 250 MHz runs from a ring that reaches 340 MHz
       or more while the loop acquires, so counters and state machines can
       miss setup by 1 to 2 ns and the ring can stay fast.
     - high
     - Time every ring-clocked register at the highest ring frequency
       simulated at each corner, over all DAC and trim codes.
     - The control logic and its flow are not built yet (pending).
   * - S3
     - A trim LSB of 2.5 to 4 ps needs about 1 fF, far below the smallest
       drawable MIM, so a binary bank of drawn MIMs would load each node with
       several hundred fF.
     - high
     - Bits 3 to 5 of each bank are single drawable MIMs. Bits 0 to 2 are a
       minimum MIM in series with a second MIM that the switch shorts. Every
       MIM is at least 2 um by 2 um, and the plate parasitics and switch
       junctions are simulated.
     - The lane's first calibration prints each bank's step at every corner
       (``trim_lsb_min``, ``trim_lsb_max``). The drawn ring is not built yet.
   * - S4
     - Calibration does not return the trims to mid code, so every rerun
       rounds the same way and walks all eight trims down until one
       saturates, although the ring is unchanged.
     - medium
     - Load every trim with 32 at the start of each calibration, before
       LOCK, and keep a logic case of 30 calibrations without reset that
       checks the codes do not drift.
     - ``cal_seq`` is not written yet (pending).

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
     - Windows of 64 reference periods for the top five steps and 256 for
       the lower five (6.4 us), the lower steps moving the code by 16, 8, 4,
       2 and 1 from the middle of the coarse cell, and the 1024-period count
       kept as the lock check.
     - SHOWN_T1
   * - T2
     - The sign-off run cost about 7 CPU-hours, so it could not fit
       120 minutes on a 2-core machine, and ring_cal's 18 seeds would add
       more than the whole budget.
     - high
     - Every bench profiled with ``rusage all`` and its waste cut: one
       ngspice session a bench or seed with cases stepped by ``alter``, the
       lane on the KLU solver and started from the logic's codes, the first
       calibration search out of CI.
     - SHOWN_T2
   * - T3
     - The first search put the open-loop lane 2 to 4 % below 250 MHz, and
       closing the bang-bang loop on transistors to pull that in would take
       microseconds of transistor time.
     - high
     - After the logic picks a code on the model, the transistor ring with
       the lane's loads is run at that code, the model's frequency offset
       and slope are corrected and the search is run again on the model.
     - SHOWN_T3
   * - T4
     - The DAC's code register on ph6 fails its setup at the fastest ring
       the logic can command (493 MHz at ss, code 1023, trims 0).
     - medium
     - The code is captured on the following ph0, a full period after
       launch, and the phases are padded again for the moved flops.
     - SHOWN_T4
   * - T5
     - The phase buffers are padded for one lane. With eight lanes ph0
       carries 64 more flop clock pins than ph1, about 46 ps of skew at ss,
       and every phase about three times the load.
     - medium
     - Phase buffers sized and padded for eight lanes, checked in a port
       phase bench at each corner.
     - Open: the full port and its phase bench are not built yet
       (pending ``port_phases``).
