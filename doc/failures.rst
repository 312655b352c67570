.. ----------------------------------------------------------------------------
.. failures.rst   design failures met and their fixes
.. ----------------------------------------------------------------------------

cicada8 design failures
=======================

Each failure met while designing is kept below with its cause and its fix,
grouped by block. Figures named with a bench come from ``signoff sim`` of
that bench at the corner stated; the others come from hand decks run while
the block was designed, which are not kept in the repository.

1 Ring, DAC and detectors
-------------------------

1.1 Ring too slow, its frequency saturating with current. The switches were
narrow and stacked with the enable devices, so they could not pass the
starved current while their input was still ramping. The switches were
widened and the enable devices moved to the rail side.

1.2 Ring locked with both rails equal. With stage 0 gated through its bias,
the b rail started 0.6 ns before the a rail and the weak latch could not pull
them apart at 50 uA and above. Rail-side enable switches, equal-delay enable
buffers and a starved latch sized at a fixed fraction of the stage fix it.

1.3 Ring power. A latch at a quarter of the stage fought every edge, 1.49 mW
at 250 MHz. At one sixth it draws about 1.35 mW.

1.4 Slow settling on ictl. Mirror lengths of 0.35 to 0.5 um put 2 pF on
ictl, and the period still drifted 40 ns after a code step. The mirror now
uses short channels.

1.5 Trim step too small at the fast corner. The small MIMs lose about 18 %
at the low-capacitance corner, so the step read 2.3 ps with 70 ps of range.
The step was raised from 1.5 to 1.8 fF, and a fixed MIM was removed to keep
the node load within 150 to 160 fF.

1.6 Node load misread. An AC probe at a node whose driver is on sees through
the driver to a rail and read 190 to 330 fF. The node load is taken at n0
and n4, whose drivers are cut off while en is low.

1.7 DAC cell parameter clash. A cell parameter ``w`` collided with the
device's ``W``, because SPICE ignores case, so every cell ran at 0.42 units.
It was renamed ``units``.

1.8 DAC cells spilling to vdd. A steering cell's common node sat 0.14 to
0.38 V higher while spilling than while feeding iout, so a carry moved about
20 fC of charge, worth hundreds of ps of phase. The summing and spill nodes
are held at one voltage by identical regulated cascodes, and the cell
cascodes were removed.

1.9 Slow flop outputs in the DAC. Each flop drove about 60 fF and rose in
1 ns but fell in 0.3 ns, so turning-on cells lagged turning-off cells by
0.4 ns. Each flop now drives a small buffer.

1.10 Regulator ringing. The regulation loop rang by 35 ps of phase after a
carry. A 290 fF MIM on each amplifier brings its crossover to about 20 MHz.

1.11 Carry phase hit at the slow corner. The charge dummies of the steering
cells were balanced at tt, and the balance does not hold across corners: the
carry from 511 to 512 still moves the phase by 67 ps at ss against 5.5 ps at
tt. This is not solved and is on the pending list.

1.12 Detector read the wrong sign. In the plain NAND latch, when the winning
input fell first while the other was still high, the winner's pull-up
released the latch and the other side won, and the hold stage kept that
wrong sign for the rest of the cycle. Each latch node is now released only
through a series PMOS pair gated by both inputs, with a filter ahead of the
hold stage.

1.13 Retimer bench criteria. A pad check at a fixed time missed the slice's
300 ps delay, and a dip-only check missed a bit cut short by d changing just
before phb. The slice checks now compare the pad's edges after pha and phb
with an undisturbed run.

1.14 Bench run times. A ring run with the DAC in the deck takes about 26 s to
read in and 2 to 3 s per simulated ns, so the first searches that ran one
deck per code or per trim took over 30 minutes a corner. The lane's first
calibration now steps the code and trim lines within two transients.

2 Driver slice and pad
----------------------

2.1 Window too long. The first pre-driver gave a 553 ps window at the gate
against 500 ps at tt, because the NAND3 rose at half the rate it fell and
the on and off paths use opposite edges at each stage. The NAND3 was resized
to 1.5/1.2 um and the middle pre-driver inverter to 9/2.8 um, so the window
now lies within -1 to +10 ps of the phase spacing at every corner.

2.2 Off-state pad load over its target. One slice that is off loads the pad
with 71 to 86 fF, against a first-cut target of 30 fF. The resistance window
sets the device width: the LVT pull-up measures 1310 ohm um at ss and
582 ohm um at ff, so Rs <= 52 ohm at ss with Rs >= 28 ohm at ff needs a poly
resistor in series and at least about 48 um of device, and every micron of
off device costs about 0.41 fF of overlap capacitance alone. No size meets
both the Rs window and 30 fF. The device was kept at 64 um with a res_high_po
of five strips, which leaves about 2.6 ohm of margin on each side; the return
loss still holds with the eight slices on the pad.

2.3 Slow bench. Sixteen pad copies in one deck took 8 minutes a corner,
because ngspice's set-up grows faster than the instance count. The bench now
holds one pad and selects its sixteen cases with alterparam and reset, in
about 30 s.

3 Phase buffer, mux and delay line
----------------------------------

3.1 Multiplier lost. A ``m=`` on a subcircuit instance is not carried into
the kit devices by ngspice 45, so bits 3 to 7 of the delay line had one unit
each. The count is passed as a subcircuit parameter to the kit devices' own
``m``.

3.2 Mux too slow. An eight-way tristate onto one node took 354 ps at ss and a
four-level NAND/NOR tree about 400 ps. Each output is now a two-level skewed
structure of NAND2 legs into eight parallel PMOS pull-ups, 117 ps at ss.

3.3 Leg spread of 19 ps. An eight-high NMOS pull-down stack made a rising
output charge the stack nodes above the selected leg. Each leg now has its
own NOR-driven pull-down, and the systematic spread is below 0.02 ps.

3.4 Delay line not monotonic at low codes. With the switch in series on the
node side, an LVT switch whose capacitor side sits near 1.2 V is nearly off,
so units on falling nodes counted for much less. The switch now grounds the
MIM's bottom plate.

3.5 Code-0 delay. The first line had eight loaded nodes and ten stages,
566 ps at ss. Three loaded nodes with LVT stages bring mux and line to
325 ps at ss, still over the 300 ps target (listed on the pending list).

3.6 Settling after the top bit. The first edge after the code steps from 127
to 128 is 153 ps late at ss, because units just switched off leave floating
bottom plates. The bench holds each code for two periods.

3.7 Phase buffer loads. The ph6 output also clocks the DAC's 22 code flops,
about 67 fF more than the other phases, worth about 27 ps of spacing error at
ss. Every phase is padded inside phase_buf to ph6's load with dummy flop
clock inputs and a MIM, and the systematic spacing error is 0.6 to 1.6 ps.

4 Channel
---------

4.1 Loss too low. The first estimate from geometry gave about 2.9 dB at
1 GHz. The board's skin resistance was raised to 318 ohm/m, standing for
foil roughness, to reach 4.0 dB.

4.2 Skin-effect fit. Fitting Rs sqrt(f)(1 + j) directly left errors up to
50 %. The resistance alone is fitted, weighted by the total resistance, and
the branches' internal inductance is taken out of L, so the fit is within
5 % from 20 MHz to 5 GHz.

4.3 Section count. Twenty board sections gave 0.25 dB and 8.5 degrees of
error below 3 GHz against the distributed line; twenty-four give 0.21 dB and
5.8 degrees and are kept.

5 Logic and co-simulation
-------------------------

5.1 PRBS stuck at X. The slow-clock reset synchroniser was never cleared,
because clk125 stops while its divider is in reset. A four-stage fast
synchroniser now releases the slow one's clear two fast cycles after the
divider starts.

5.2 Lower-cased path. ngspice lower-cases the d_cosim ``sim_args`` path, so
a run folder with capitals gave "Unable to open input file" while ngspice
still exited 0. The fragment takes a bare lower-case file name, and every
lane run checks its log for that message.

5.3 Timestep too small. An output event landing a rounding error after a
time point of a uniform step grid becomes a temporary breakpoint and aborts
the run. The logic delay is shortened by half a step plus 37 fs, which keeps
the events off any round grid.

5.4 Byte order. d_cosim maps a bus most significant bit first, so the first
run came out with each byte reversed. The output vector is listed d7 to d0.

5.5 Lane run time. The first lane deck holds about 3,000 devices and 14,000
equations, takes about 4 minutes to read in, and ran at about 16 s of CPU a
simulated ns, so its 200 ns did not finish within the deck's one-hour limit.
ngspice lowers trtol to 1 for the whole deck when any XSPICE device is
present. The lane sets ``xtrtol`` back to the default of 7, which halves the
time points (984 against 1,910 over 12 ns at tt). The step cap of the
co-simulation was raised from 5 ps to 20 ps, because the retimer captures the
logic's data a full period after launch with hundreds of ps to spare.

6 Measurement
-------------

6.1 Repeated time values. Near PWL breakpoints ngspice takes steps as small
as 1e-21 s, and at the default nine digits a few hundred rows of a wrdata
file repeat their time. Every wrdata file is written with ``numdgt=17``, and
the reader refuses any other layout.

6.2 Test tolerances in SI units. ``pytest.approx`` given only a relative
tolerance keeps an absolute one of 1e-12, so a known answer in farads or in
seconds under about 10 ps passed at twice its value (a node load of 155 fF,
a detector delay of 1 ps). Those tests compare in fF and ps.

7 Calibration on the model
--------------------------

Figures in this section come from ``signoff sim signoff/cicada8.toml BENCH
--corner CORNER`` runs of the schematic netlists at commit 6bb2169, at
commit 20e3afc or in the work between them, unless a hand run is named.

7.1 Frequency search could not undo a wrong coarse step. With a plain binary
search over all ten bits, a ring locking at code 13.5 ended at 33 (1.2 %
fast) and the bang-bang loop could not pull it in before LOCK timed out. One
count of a 64-period window is about 25 codes. The lower five steps then
moved the code down or up by 16, 8, 4, 2 and 1 from the middle of the coarse
cell, and an equal count left the code where it was; 14.1 replaced that
search.

7.2 RELOCK past the loop's pull-in. Trims moved with the loop frozen shift
the period by up to about 1.4 %, against a pull-in of about 0.7 %. RELOCK
runs the frequency search again before its lock count.

7.3 trim_sat carried over. A restart could read the previous run's saturated
trims on its first cycle. The flag is cleared at start. Found by reading
the code.

7.4 Pll detector read inside its decision. With the measured resolve time
of the slow corner (609 ps through the pll path's buffers), the model
counted 180 pll detector samples inside the unsettled window and failed the
calibration. These samples fall while the loop pulls in, when the reference
can rise late in the period. The model now lets the sampler flop settle to
either level there, as a real flop does, and counts only dll detector
samples in the window as errors (design review R1).

7.5 Trim response of the model. On transistors a bank's step does not stay
in its own node. It delays the edge into that node and, through that edge
and its stage pair, moves the spacings after it: at tt_25C_1v80 the spacing
after it moves by -0.53 of the bank's own step and the spacings four and
five nodes on, in the same stage pairs, by +0.40 and +0.28 (model bench).
The model added a trim to its own node's delay alone, so trims found on the
model left 21 to 71 ps on transistors (sign-off run of 6bb2169). The ring
model now spreads each bank's own step over the nodes by a share vector,
which the model bench and ``ring_cal`` read from a pattern of trim codes held
for two periods and solve through the circulant matrix of the pattern. With
it and the preset of 7.6, seven seeds calibrated on their models read 10.8
to 28.6 ps on transistors (``signoff sim`` of ``ring_cal`` at tt_25C_1v80,
before the correction of 7.11). Second attempt.

7.6 Mismatch past the trim range. With the shares of 7.5 the first spatial
harmonic of a spacing error needs about 2.5 times the trim that a single
node would, and the pairwise searches converge on it by only 0.56 to 0.82
of the error a pass, so two of the first four seeds walked a trim to 0 or 63
within the four passes. TRIM now presets every trim from the eight measured K by the
inverse of the spread (coefficients from ``model/decouple.py``) before the
searches, and ``trim_sat`` marks a trim that ends at either end rather than
one that a search passes through. Seeds whose mismatch needs more than the
range in that harmonic still end with a trim at 63 (third attempt, see 7.11).

7.7 DAC register state at start. With the code register on ph0, low at the
operating point, the flops came out of it in either state and the ring took
30 to 60 ns to reach its code. Every deck with the DAC now starts the
register holding its code with initial conditions on each flop's output and
slave-latch nodes; holding the output alone let the latch flip.

7.8 Lane logic left unknown. With reset released at 3 ns, before the first
ph0 edge, the co-simulated logic's registers never saw a reset edge and the
data stayed unknown for the whole run (hand run of the lane deck to 66 ns).
Reset is now held over the first ph0 edge and released at 5.4 ns.

7.9 Trims in a limit cycle. On a ring without offsets, the pairwise searches
end one code either way of 33 (spread up to 3.4 ps) and thirty calibrations
end on different trims and integral codes. The logic bench's spread bound is
now one LSB times one plus the magnitudes of the other shares (each search
leaves its own spacing within one LSB and the banks searched later move it
by their shares), its drift check compares the means of the first and last
ten runs, and the relocked period is read over 1024 periods, the lock
check's window, because a 64-period mean strayed by up to 0.29 % while the
integral code moved between 694 and 700 in the first 1.5 us after one
calibration.

7.10 Selection windows planned on a ring still speeding up. After enable the
ring's period at tt runs 6.2, 5.1, 4.3 and 4.0 ns, and ``ring_cal`` planned
its first windows on the last half period, so one seed's selection change
came 0.4 ns before the next window's first edge while the decode from 0 to
7 was still settling. Its mux leg read 104 ps against 79 to 85 ps for the
others, and the model's calibration left 24 ps on that node. Windows now
plan three UI of lead.

7.11 Model error at large trims. The share vector is linear, alike for every
bank and binary in its bits, so trims 20 to 30 codes from mid left up to
28.6 ps on transistors where the model left 3.8 to 9.8 ps. ``ring_cal`` now
applies the first codes for one period, moves each node's offset in the
model by what the transistors left less what the model left, lets the logic
calibrate the corrected model from reset, and judges those codes, as the
logic would converge on the ring itself. Third attempt on
``phase_spacing`` and ``phase_cal_clean``.

7.12 Lane period at the slow corner. With the logic's codes the lane's
forwarded clock ran 0.341 % fast at ss_125C_1v71 (code 869, p 1): the check
at the first code read 251.6 MHz, and the model's step from there to the
second calibration's code, p and trims was off by about 0.3 %. The setting
is now checked once more on transistors and the code moved by the steps it
is away from 250 MHz (251.1 MHz, six LSB), which leaves 0.274 %. The check
deck runs 23 ns from its operating point with lumped phase loads, while the
ring in the lane keeps speeding up over the run (about 2 ps of period over
the record at ss). Not solved; second attempt.

7.13 Lane period read on a ring still starting. The check deck of 7.12
read the ring over the two periods before 23 ns. The first edges after en
pull the ring's nmos bias node down by about 20 mV, and it recovers with a
time constant of about 5 ns at ss_125C_1v71, so the period was still falling
there (4212, 4046, 4007 and 3989 ps after en at code 405) and settles near
3975 ps only after about 35 ns, while the lane compares bits from 28.7 ns on.
The DAC's bias nodes settle within one period. Run for the lane's whole
167.4 ns at the lane's code 398, the same deck with its lumped phase loads
read the lane's mean period within 0.1 ps (3978.87 against 3978.78 ps), so
the loads, the supply wiring and the time step were not the cause (hand runs
on the tree of commit 9d394c9). The model's block runs read the p cell
across the same settling, and their kp was 0.90 MHz against 0.30 MHz for
two settled integral steps, which is the error of the model's step to the
final setting in 7.12. Each check now runs every code from its own
operating point to 48 ns and takes the mean of its last three ph0 periods
once it is within 0.05 % of the three before, or runs twice as long. A
second check 16 codes away gives the local slope, from which the corrected
model also takes its p cell. At ss_125C_1v71 the corrected model then
predicts 250.074 MHz at the logic's setting (code 393, p 1), the final check
reads 250.065 MHz and the lane runs at 250.106 MHz, 0.042 % fast. At
tt_25C_1v80 the three read 249.974, 249.965 and 250.013 MHz (0.005 %), and
at ff_n40C_1v89 250.035, 250.035 and 250.053 MHz (0.021 %) (``signoff sim``
of ``lane`` at commit cd06b2b). Third attempt, met at every corner.

8 Blocks repaired for this release
----------------------------------

8.1 Trim step nearly twice the window. Read with all banks at one code, the
old bank's step was 6.05 ps at tt, because the 1.8 fF step had been sized
from a single-bank reading. The step is now about 1.03 fF, 3.3 ps.

8.2 Series trim pairs light by up to 16 %. The 0.42 um switches' resistance
times the pair's capacitance, about 140 ps, was comparable to the ring's
edges. The switches are sized for about 20 ps at ss.

8.3 Mid-code carry drifting over the corners. A single MIM for bit 5 did not
track the 2 um by 2 um pairs across the MIM corner (DNL 1.85 LSB at ss). Bit
5 is now four 2 um by 2 um MIMs, and bits 0 and 1 are made slightly heavy so
that the bank adds up at the 31 to 32 carry.

8.4 Carry phase hit. The tuned-dummy steering cell moved -7 to -8.7 fC out
of iout on a carry in both directions, about 0.06 fC a unit switched, so the
charge comes from switching, not the dummy balance. Make-before-break cells
bring the charge to +0.5 to -4.5 fC in DAC-only runs, but their make edge
closed 64 units' output switches while 63 units' were still closed, lifting
sum by 19 mV for 200 ps, and the weak-inversion output cascode then cut iout
from 41 to 29 uA, about 3 fC a carry: ph0 still slowed 54 to 65 ps at every
corner. Every cell now has one minimum steering pair driven by skewed
inverters (a strong rise, a slow fall, so it makes before it breaks), and
only its source scales with its weight, so a carry moves the gate charge of
seven small pairs and sum about 2 mV. The hit falls to 13.6, 15.3 and
17.3 ps at tt, ss and ff (``ring_dac``). What remains is antisymmetric,
about 2.5 ps a cell switched, which no longer cancels between weights.
Per-unit switches with their output edges aligned through a delay chain
gave about 200 ps, because the chain's rise and fall differed by 150 ps and
the regulation loop slewed for nanoseconds. Not solved; third attempt.

8.5 DAC settling and monotonicity. The DAC's output follows a 64-unit step
with a time constant of 8 ns at tt and 13 ns at ss, so the old 40 ns dwell
left up to 0.6 LSB unsettled and read false negative steps. The static sweep
now dwells 120 ns with a drift check, on Gear integration, and the DAC is
monotonic at every corner.

8.6 Pad counts dropped. An ``m=`` on the DAC's pad subcircuit instances
never reached the kit devices, so light cells had one pad. The count is
passed as a parameter.

8.7 Mux and delay line at code 0. The mux output carried eight 5 um pull-up
drains and every off unit of the line loaded its node, 325 ps at ss. Wider
two-finger pull-ups and stages, shared-drain unit switches and a faster
phase gate bring it to 285.6 ps at ss, with the MIM bottom plates now
estimated.

8.8 Selection slow once park was added. The new enable gate reached only
1.1 V 0.75 ns after a select change at ss. Its series PMOS was widened.

8.9 Range at mid trims. LOCK runs with every trim at 32, where the ring at
code 1023 reached 273 MHz at tt, 222.5 MHz at sf_25C_1v80, and short of
250 MHz for two of fourteen mismatch seeds (215 and 211 MHz at the start
code, ``ring_cal``), whose calibrations timed out in LOCK. The DAC's fixed
current is now 640 units instead of 320, which moves the range up by 320
units without changing the step: 136 to 404 MHz at tt (``ring_dac``).

9 Bench cost
------------

9.1 Read-ins and breakpoints. The retimer bench ran 90 separate decks, and
sampled edges every 5 ps, which gave about 24 breakpoints an edge. Three
command-driven sessions, four windows per transient and two-point edges cut
it from 27 to 33 CPU-minutes a corner to about 2. The bbpd bench's 29 decks
became one session, and the delay-line sweep drives the line from one mux leg
with the other legs present but off.

9.2 Solver. The lane's analysis time falls by about a third on KLU against
the default sparse solver, with the same time points. Device bypass cut
another quarter but moved ring edges by up to 53 ps over 30 ns and stalled
the ring at ff, so it is not used.

9.3 Step cap. A 40 ps cap doubled the trim bench's spacing noise and a 30 ps
cap moved the model bench's ring frequency by 0.4 %, so ring decks keep
20 ps.

9.4 Planted faults that crashed their bench. A crash is no catch, and two
first faults crashed in the sign-off run of 6bb2169. A pull-down entered as
6.4 um over 16 fingers is narrower than the LVT model's smallest bin, so the
driver deck stopped; the fault now enters 16 um, which reads 113.6 ohm at ss
(``signoff sim`` of a patched copy). A delay line with quarter-size unit
MIMs has a step of about 1.2 ps at ff, and the model bench's check that two
runs of code 0 agree within half a step (0.6 ps) failed on 0.4 ps of edge
noise; the tolerance is now half a step or 1 ps, whichever is larger, which
leaves it unchanged at every corner of the design, where the step is 4.9 ps
or more.

9.5 Ring benches at crossed corners. At sf_25C_1v80 the ring, DAC and model
benches could not measure the ring at their start codes, because slow NMOS
starves the ring below their fixed windows, and at ss_n40C_1v71 the DAC's
f_min window and the model's detector bisection failed. The ring, DAC and
trim benches now count their windows in measured periods and repeat a run
at the period or code the ring showed, and the trim bench's code search
takes the secant of its last two runs after the first. Near its flip the
detector latch resolves with a time constant of about 0.13 ns at
ss_n40C_1v71, so a step within 0.07 ps of the flip was still undecided at
the 3.4 ns reading and repeated itself; such a step is now read again at
4.9 ns.

9.6 Trim bench cost. The trim deck ran 4,312 time points at its 20 ps cap,
about four Newton iterations each, and most of its time was device
evaluation. KLU, ``noopiter`` on every operating point and one initial
condition a DAC flop (the slave's storage node) instead of five halve it on
the same netlist (366 to 198 s at tt, 385 to 182 s at ff), with figures
within 0.03 LSB. Device bypass was 17 % faster but moved spacings by up to
1.5 ps.

9.7 DAC bench cost and a one-code LSB. The separate LSB run is folded into
the carry run, whose plain step after the carry back is 16 codes: read from
a one-code step the LSB came out at 0.034 % against 0.06 %, because period
noise and the tail of the carry swamped it. Windows count periods, decks
run on KLU, and the static sweep's clock falls as the next code arrives. At
tt the bench fell from 1,496 to 482 s under the same load. With the new
cell KLU's operating point failed Newton at code 0 and fell to 140 s of
source stepping; a nodeset on every cell's nodes brings it to about 10 s.

9.8 Step cap of the calibration deck. At its 50 ps cap ``ring_cal`` read the
phase spacings 2.7 to 3.4 ps from a converged run (seeds 1 and 2 at tt), and
any pause or breakpoint moved them by 3.8 to 5.5 ps, because truncation
control lets the step grow to the cap between edges and the first step into
an edge is rejected (28 % of points). At 20 ps the spacings are within
0.6 ps for 14 % more iterations. Trapezoidal damping (xmu 0.4) moved the
ring's period by 22.6 ps and is not used.

9.9 Lane deck waiting on the logic. The first PRBS7 byte left the logic on
the tenth ph0 edge after reset, so a quarter of the lane deck ran before any
compared bit. The transmit logic now releases its slow domain from the fast
domain's synchronised reset, which its divided clock, held low in reset,
follows by a whole fast period, and the first byte leaves on the fourth
edge. The deck stops at 167.4 ns instead of 191.4 ns with the same 272
compared bits, and saving only the measured vectors cut its peak memory
from 3.1 to 1.8 GB. On the same circuit at tt the deck took 12.8 % fewer
iterations and its eye, energy and period moved by under 0.5 %.

9.10 Trim pattern of the calibration bench. Run during the last three
selection windows instead of 2.2 periods after them, the pattern cut about
11 % of a seed's iterations on the schematic ring and moved its spacings by
0.2 to 1.8 ps. Read in the two periods right after its switch, while ring
and DAC still settle, the response depended on the switch's phase: switched
on a ph0 rise instead of ph5, the own step read 13 % low (tt seed 1). It is
not in this release, whose calibration runs were made on the drawn ring
without it. A single extra pause moves the bench's mux legs by up to 1.5 ps
and its first trims by one code, so its spacing figures repeat within about
1.2 ps.

9.11 Delay-line window of the calibration bench. On the drawn ring three of
four mismatch seeds at ss stopped with no delay-line output inside a
window: at code 255 the line takes about 1.85 ns at ss, and a window leaves
half a period after its a edge, 1.88 ns for a seed running at 265 MHz. The
bench's second delay-line point is now code 160 (about 1.26 ns at ss), from
which the model extends the line; the logic's lock codes stay under 130.

9.12 Solver of the lane's ring checks. A 48 ns check at ss_125C_1v71 took
92 CPU-s on KLU with up to 300 direct operating-point iterations, against
122 s on the default solver, with the same 2416 time points and periods
(hand runs). KLU's direct search needs about 120 iterations there, and with
the default limit of 100 it fell to source stepping, 142 s in all. A solver
set by ``option`` in ``.control`` is dropped by ``reset``, so the second
code of a check deck ran on the default solver; the checks set KLU as a
netlist option. The settled checks still cost more than the old ones: 196
against 123 CPU-s at ss_125C_1v71, 184 s at tt_25C_1v80 and 332 s at
ff_n40C_1v89, where each operating point falls to gmin stepping.

9.13 Operating point of the lane deck. On KLU the lane's operating point
does not converge in 100 direct iterations and falls to gmin stepping, 88 to
130 s at tt_25C_1v80 and ss_125C_1v71 (about a tenth of the deck), while the
default solver converges in 87 iterations but runs the transient a third
slower. Up to 1000 direct iterations cut the operating point to 11 to 40 s
at tt and ss, but one code at ss needed more than 300, and at ff_n40C_1v89
the search fails at 1000 and costs 56 s more, so the saving over the three
corners is about 30 s and not kept. The default solver for the operating
point and KLU for the transient cannot share one deck, because a second
analysis restarts the co-simulation, which then hangs. The DAC register's
initial conditions make the point hard: without them a ring check at ff
reached it in 6 s instead of 47 s, and nodesets in their place took 25 s.

9.14 Other cuts of the lane bench that were tried. On the first 60 ns of the
lane deck at ss_125C_1v71 (code 398, hand runs), a sine reference behind the
same kit inverter pair cut the time points from 4961 to 4799 and the
iterations from 20474 to 20126 (1.7 %), too little to change the reference,
and itl4 = 20 left every count unchanged, so the deck's 18 % of rejected
time points are truncation rejections, not Newton failures. The model's
ring run on KLU kept its figures within 1e-8 ps and took 91 against 102 s at
ss, but 209 against 161 s at ff_n40C_1v89, where its three operating points
fall to gmin stepping. On the shared machine the CPU time of one deck
varied by up to a quarter between runs with the same counts (1222 and 955 s
for the ss lane deck at code 393), so time points and iterations are the
measure of a cut.

10 Layout of the ring
---------------------

10.1 Devices drawn at a hundredth of their size. With Magic's units set to
microns before ``magic::gencell_makecell``, the kit's transistor generator
drew a device about a hundredth of its size and Magic reported an mcon
under 0.17 um. The script switches to internal units while a generator
runs and back to microns after it.

10.2 Guard rings that partly overlap between cells. Devices of different
finger widths placed to share a guard-ring side left tap and li shapes that
partly overlap between two device cells, which Magic refuses, and diffusion
contacts 0.1 um apart. Neighbours of one finger width still share a side;
others now keep 0.3 um between their rings.

10.3 Mirrored p rows too close. The p row's guard rings sat 0.065 um above
the centre line, so the two rails' rings were 0.13 um apart (li.3, licon.2)
and their n-wells 0.04 um apart (nwell.2a). The rings now start 0.2 um off
the line and one n-well drawn in the stage covers both rows.

10.4 Three stages off vdd. The pinwheel's offsets came out at 3.0325 um, off
Magic's 5 nm grid, so the stage cells and the feed wires drawn from the
same numbers rounded apart and left a 5 nm gap between the vdd rail and its
feed (LVS: vdd of three stages unconnected). The offsets are now rounded to
50 nm.

10.5 Floating n-well in the bias cell. Its rails were drawn on metal1 and
metal2 without vias between them, so the sources (on metal2) and the guard
rings (on metal1) were two nets and the four p devices' wells floated. Vias
now join the rails every 2 um.

10.6 Shorts through gate stubs. A gate's stub into the channel crossed
another net's stub or riser at the same x: the enable inverters' enb stub
landed on enp's drain riser, and after the channel tracks were reordered
the inverter input's stub from the p row met the nbias stub from the n row
at the same x, which shorted every node through nbias. LVS found both. The
n row now sits 0.4 um right of the p row, and a stub may close on either
side of its device.

10.7 Trim bank on the n row's rail. The bank's switch guard rings sat
0.025 um above the n row's, and its metal2 0.135 um from the rail's (tap,
li, mcon and met2 spacing). The bank now starts 0.2 um above the rail and a
metal1 strap joins the two vss strips.

10.8 Node wiring six times its estimate. The schematic carried 9 fF of wire
on each node; the extraction gives 56 fF, and 7 to 14 fF on each stage's
inner nodes, from about 200 um of wire a node (drains, the channel track,
the latch crossing, the link and the next stage's input) and the bank's
lower plates. The two rails' nodes first coupled by 8.8 fF, which a
complementary swing doubles; bias tracks either side of the node track and
link wires spread from 0.8 to 3.2 um brought that to 3.3 fF. At one current
the drawn ring ran 32 % slower than without its wiring, so the DAC's unit
went from 50 to 72 nA (reference diode m = 139) to keep 250 MHz near the
same code, and the trim bank changed (10.10).

10.9 Extraction slower to simulate than the schematic. Magic writes every
finger as a device and about 1,300 capacitors, half of them under 10 aF, and
a trim deck ran 285 s where the schematic took under 100. The build now
merges each transistor's fingers into one device with its nf and summed
junctions, sums the capacitors between each pair of nets, and moves
couplings under 0.1 fF to ground on both nets, which keeps every net's
total: 151 devices and 654 capacitors, and the ring deck runs in 39 s
against 37 s on the schematic.

10.10 Trim step short on the drawn ring. With the node's wiring drawn the
step fell to 2.6 ps at tt and the DNL reached 1.04 LSB at ff, because the
extracted lower plates (4 to 10 fF against 0.6 to 2.4 fF estimated) shrank
the series-pair bits 0 to 4 by 8 to 13 % against bit 5. A larger bank of
pairs would have loaded the node more, since an open pair still loads it
with about 60 % of its C1. Bits 3 to 5 are now MIMs switched straight to
vss; the bank's idle load at mid code fell from about 99 to 74 fF and the
step is 3.3 ps at tt (design review D2).

10.11 Direct MIMs of unequal weight. The lower plates of bits 3 and 4 carry
more wiring per MIM than bit 5's, and with equal 2.15 um MIMs the 31 to 32
carry read 2.2 LSB in a static charge estimate. Bit 5's MIMs are 2.1 um and
bit 2's C1 is 2.1 um, which brings the carry to 1.04 LSB at tt.

10.12 Bank contacts. A contact procedure that stretched every metal by the
via's one-way extension left metal3 slivers under 0.3 um beside small plate
tabs (met3.1), and a 0.5 um switch finger put its drain vias within 0.14 um
of the gate strap. Each metal now gets its own surround, and the smallest
switch finger is 0.75 um.

10.13 KLayout deck run by hand. Run outside sign-off, the kit's deck reads
``top_cell`` and checks its rule groups only with ``feol``, ``beol`` and
``offgrid`` set, so a run with the wrong variable wrote an empty report for
a GDS with planted errors. Sign-off runs the deck itself; hand runs set all
four.

10.14 Calibration seed at a trim rail. On the drawn ring mismatch seed 6 at
tt, the widest before calibration (83.7 ps), ends its calibration with a
trim at a rail, so its codes are not applied; it was clean on the schematic
ring and in a first run on the drawn ring with another trim-pattern
schedule. The preset that cal_seq applies before its search uses
coefficients fitted to the schematic ring's trim shares, and the drawn
ring's shares differ (share5 0.37 against 0.28 at tt), which is the first
suspect. Not fixed in this release (pending ``phase_spacing``).

11 Logic timing and flow
------------------------

Figures named with a flow stage come from hand runs of the stock flow
(``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``) on the working
tree before commit 715442a, read with OpenSTA at the slow Liberty
(ss_100C_1v60) before routing unless stated.

11.1 Synthesis time. The trim preset of eight products of a coefficient and
a spacing error summed in one cycle gave ABC 804 of yosys's 811 CPU-seconds
(7,204 cells). The preset now takes one product a step, formed from the
coefficient's three radix-4 digits, over 80 steps of clk62, and the same
yosys run takes about 30 s.

11.2 ABC without a target. The stock flow reads ABC's delay target from a
literal ``-period`` in the SDC, and the SDC's period is the variable
``ring_period``, so ABC ran with none. ``config.mk`` reads the variable and
gives ABC 0.4 of it, because ABC maps at the typical Liberty.

11.3 Ripple carries and slow cells. With the platform's adder map, sums
became chains of full-adder cells, and without it ABC still chained
majority cells (``maj3``), each about 0.9 ns at the slow Liberty against
0.15 ns for a NAND: a 12-bit sum of the delay-line codes took 6.5 ns. ABC
counts such a cell as one level. The adder map is dropped and the majority,
full- and half-adder, three-input XOR, four-way mux, wide OR and
``a2111o(i)`` cells are kept out of the flow (0.7 to 1.7 ns each at
1.60 V).

11.4 Logic too deep for the fastest ring. At the slow Liberty a flop's
clock-to-Q is 0.7 to 0.9 ns and its setup 0.2 ns, so with the 5 % derate a
2.353 ns cycle leaves about 1.2 ns, five or six simple gates. With every
control register on clk250 (125 MHz parts by an enable), 1,025 endpoints
failed after the tree's repair, worst -5.7 ns. An enable every second cycle
also cost its own buffer tree of 2.2 ns for about 400 flops. The words and
registers now run on clk125 and the sequencer and fll on clk62, both clk250
passed by the kit's clock gate, so their sums have two and four ring
periods.

11.5 A step added to the fll moved a search. A state that waited two cycles
for the code step shifted every later window by those cycles, and the unit
bench's steepest stub (248 to 400 MHz) ended its search 4.5 codes from lock
against 4 allowed. The count stops two cycles before done in the original
timing, so the step keeps its timing and the flow gives the count-to-code
paths two cycles instead.

11.6 Integral too slow at a quarter rate. With four decisions summed for
each clk62 cycle and ``active`` taken through a clk62 flop, the integral
reached the DAC up to twelve cycles after a decision, and the logic bench's
RELOCK timed out in one reset case and relocked 0.4 % fast in one of thirty
calibrations. The integral runs on clk125, on pairs of decisions, and
reaches the DAC 6.75 to 7.75 cycles after a decision against 4.75 before.

11.7 Integral code one cycle late. Registering the overflow of the fraction
before it moved the code widened the thirty calibrations' spread of codes
to 688 to 704, against 12 allowed. The four sums are formed ahead of the
pair, which only selects one, and the code moves in the same cycle.

11.8 Trim pass judged after the next decision. TRIM's pass bookkeeping takes
three cycles after a pair finishes, and with a wait of one clk62 cycle the
next decision came before the pass ended; the lane's unit bench then ended
with spacings 6.5 ps apart (limit 5.5). Decisions wait for the judgement.

11.9 Detector read too early. Read six clk250 cycles after a change, at
clk125 with the second synchroniser flop on that clock, the unit bench's
slow and stub rings ended trims a code apart. The sequencer reads each dll
decision eight clk250 cycles after a change, one more than before.

11.10 Bench reference sign. The logic bench's one-cycle preset multiplied
a signed coefficient by an unsigned K sum, so negative coefficients were
taken as large positive ones and 24 stored trims read as wrong. The
reference casts both to int.

11.11 Registers renamed. Yosys names a flop after the port it drives, so
the K sums and trims are ``u_cal_seq.k_sums`` and ``u_cal_seq.trim`` in the
netlist, and splitting the frequency count renamed its flops. The SDC stops
the flow when a pattern matches nothing, which caught the second.

11.12 Setup slack at the slow Liberty, unmet. The routed port logic misses
the fastest ring (2.353 ns, 5 % derate) at ss_100C_1v60 by 1.96 ns, with
665 failing endpoints spread from the loop's integral code (clk125, the
worst), the frequency counter, the sequencer's sums and the register bus to
d, p, b and u, whose clock-to-output of 2.25 to 3.43 ns exceeds the period
less the flops' setup. It meets at the typical (+0.23 ns) and fast
(+0.85 ns) Liberty (flow bench at commits 10b0687 and b57a62a, the same
figures in both). Three attempts are recorded: with every register on
clk250 and the 125 MHz parts on an enable, repair after the tree left
-5.7 ns and 1,025 failing endpoints; with the control on clk125, the
sequential preset, the adder and cell settings of 11.3 and the bus budgets
counted from the registers' clock, -2.2 ns and 722 endpoints; with the
sequencer and fll on clk62, the integral on pairs and the preset's product
by radix-4 digits, -1.96 ns routed. At the slow Liberty's 1.60 V a cycle
holds about five gates after the clock tree's 1.0 ns (2.0 to 2.8 ns through
a clock gate) and a flop's 0.7 to 0.9 ns.

11.13 Hold slack, unmet. The same runs leave -0.29 ns at the slow Liberty
(-0.13 ns fast, -0.18 ns typical) on the register bus's inputs into clk125
registers. The bus budgets count from clk250's arrival at the registers
(1.0 ns at the slow Liberty), while clk125 arrives about 1.0 ns later
through its clock gate and tree. The race is real for a master on ph0,
because an access that ends at the clk125 edge meant to take it is gone
before that edge arrives. Four attempts are recorded. With a hold margin of
0.05 ns and 40 % utilisation a hand run left -0.06 ns. The bench's
settings (margin 0.15 ns, 50 %) leave -0.29 ns. The tree's latency
balancing, which the flow runs by default, found no timing path through the
kit's clock gate to any of the 734 clk125 and clk62 sinks and inserted no
delay buffer. A hold repair that may break setup, run on the post-tree
design of the b57a62a run, met hold (+0.35 ns slow, +0.17 ns fast on
placement parasitics) but left setup at -9.7 ns slow and -1.75 ns fast, and
was not kept. The fix is in the bus itself: a bus synchronous to clk125,
with that clock taken out to the master, gives every access a clk125 period
on one tree. In a trial, an input delay counted from a clk125 register's
clock pin crashed OpenSTA (signal 11), so that bus needs a clock of its own
on the output pin.

11.14 Flow cost, unmet. The flow bench took 58 CPU-minutes (34 minutes on
two cores) at commit b57a62a against the 10 budgeted. Detailed routing took
45 of them and global routing 7.5, and placement, the tree with its repair
and synthesis together 4. The router's pin access, about 6.5 CPU-minutes
for these 7,000 cells, ran three times: for global routing, for detailed
routing, and again after one antenna diode was inserted. The first detailed
routing spent 23 CPU-minutes in its passes, most in the first four.
Limiting repair after the tree to a tenth of the failing endpoints and
skipping the repair on global-route parasitics brought a hand run from an
estimated hour to 48 CPU-minutes; the router's passes were not cut, because
the row on routing violations needs them.

Notes 11.15 to 11.23 come from nine hand runs of the flow bench
(``SIGNOFF_DIR=build/fN python3 benches/flow.py``, first to ninth run, some
stopped after detailed routing) on the working tree between commits e8cff2f
and e84efec, the ninth at e84efec itself, and from hand synthesis runs of
the flow's ``synth`` step read with OpenSTA at the slow Liberty. Slack is
read at ss_100C_1v60 with the SDC's 5 % derate on the built tree with
placement parasitics, unless the routed design is named.

11.15 One clock tree, and the enables' own paths. With every register on
clk250 and the slow parts stepping on enables, an enable's own path keeps
one cycle, because it is high before one edge and low before the next.
Synthesis merged each enable into its registers' next-state logic, up to
seven gates deep, and one sequencer enable drove about 400 flops through
four buffers: after the tree's repair the second run left -1.38 ns, and next
values kept as nets did not help (third run, -0.85 ns), because the enable
was merged before the nets were read. The slow registers now load in step
banks whose slices of up to 32 bits the flow keeps whole, each with an
enable flop of its own that takes its counter's enable one cycle ahead. An
enable then selects between the next value and the register, one gate before
each flop, from a flop beside it. With one bank for each module (fourth run)
the tree's repair still left -0.60 ns on the sequencer's enable, four
buffers deep; with the slices (seventh run) no enable path failed.

11.16 Sequencer read the dll decision through one cycle. The sequencer's
next state hangs on the dll decision, which its second synchroniser flop
changed on any edge, so the whole MEASURE and TRIM update had one cycle
(-1.71 ns after the tree, first run). That flop now steps with slow2, so the
decision is read two cycles after it was taken; it is still read eight
cycles after the change it judges (logic bench case analog_line_wait).

11.17 Integral carry chained bit by bit. The mapper built the fraction's
sums and the code's neighbours as ripple chains of about 15 gates, and Ki
and the fraction reached the integral code in 7.6 ns unplaced against two
periods of 6.04 ns (-1.71 ns). One sum of the fraction and the pair's step,
with the step inverted and a carry in for a negative pair, now gives the
carry from a Kogge-Stone prefix whose levels are kept as nets, the code's
neighbours are prefix ANDs of its bits, and the carry only selects between
two codes chosen from the registers: -0.30 ns from Ki and +0.77 ns from the
fraction in the same unplaced check.

11.18 Reset and enable trees of delay cells. The placement's repair built
the resets' and enables' fanout trees from the kit's clock delay buffers
(clkdlybuf4s, about 1.1 ns each at the slow corner), five deep on the reset
of the slow registers, and kept flops of drive 1 on enables of 28 loads,
because the platform lets repair change a cell only within its footprint
(fifth run, -0.49 ns routed, 93 recovery endpoints). The delay buffers are
kept out of the flow, repair may change the footprint, and the slow
registers and the frequency counter's clk250 side have a reset synchroniser
of their own whose release has two cycles: each of them holds its reset
value until its enable, the counter's start or its gate first rises (logic
bench case release_multicycle).

11.19 Reference window counter. The reference side's nine-bit window count
missed its 4 ns period by 1.26 ns after the tree (second run). It moves only
on every second reference edge, which the constraints now give two reference
cycles (logic bench case window_multicycle).

11.20 Count's done flag into the fll. The frequency counter sets done on any
edge, and the fll's whole next state hung on it through one cycle (-0.44 ns
after the tree, seventh run, 29 endpoints in the eighth). The fll now forms
its next values for both states of the flag from its registers, kept as
nets, and the flag only selects between them, which keeps its timing.

11.21 Routed detours. The eighth run met setup after the tree to 0.30 ns but
read -0.81 ns routed, on the register read mux and the sequencer's inputs,
where weak gates drove wires that routing had lengthened. Repair now aims at
0.1 ns of margin after the tree and runs again on global-route parasitics:
the ninth run, at commit e84efec, reads +0.016 ns setup at the slow Liberty
and +0.104 ns hold at the fast one, routed, with no routing or antenna
violation and 7,402 cells. ``signoff sim signoff/cicada8.toml flow`` at the
same commit gave every figure to its last digit again, clock-to-output
included, with the flow's threads fixed at four.

11.22 Flow cost, unmet. The ninth run took 21.7 CPU-minutes against the 10
budgeted (9.1 minutes on four threads): detailed routing 14.1, global
routing with its repair 4.3, placement 0.9, the tree and its repair 0.7,
synthesis 0.5, floorplan 0.2, the final steps 0.5 and the bench's three
timing sessions 0.7. The sign-off tool's run of the same commit took 20.35.
The router's pin access took 441 CPU-s in the first run for the 264 distinct
cells and orientations and ran for global routing, for detailed routing and
again after each antenna diode; with one access point a pin it takes 78 to
116 CPU-s a run. Three attempts are recorded. Detailed routing that reused
the global router's access points stopped on an assertion when a diode added
after its first pass had none (third run). With met1 at a fifth of its
capacity for global routing, the router's first pass met 1,654 to 2,134
violations instead of 3,434 (1,967 met1 shorts before), but each pass still
takes 100 to 160 CPU-s, and the first detailed routing of the ninth run took
480 CPU-s over five passes. Every run needed one diode after detailed
routing although the global router's antenna repair works with a 30 % margin
and diodes alone, which costs an incremental routing of about 3.5
CPU-minutes with its pin access. At 35 % utilisation detailed routing took
about as long (11.7 CPU-minutes in the sixth run), and the sequencer's nets
grew repeater chains of up to 2.9 ns (seventh run).

11.23 Data path cells. The PRBS words were made on slow2 into a 16-bit word
and split by a 2:1 stage, 39 flops a bit with an enable on 23 of them. Each
bit now makes one byte a clock from its seven state flops into the eight d
flops, 15 flops a bit, and leaves reset one edge after the rest, so the
first byte still leaves on the fourth edge after the release and the
sequence is unchanged (compared over two resets with the previous logic in
Icarus).

11.24 Setup slack and routing after the last logic changes, unmet. The
refitted coefficients (13.14) changed the preset's products, and in the
clean-clone run of commit 6d7ee81 the global router ended with one overflow
on met2 after its ten congestion iterations, so the flow stopped; it now has
fifty, and the run of the present logic routes with no overflow after four
extra iterations. With the delay-line climb of 13.15 as well, the routed
logic misses setup at the slow Liberty by 0.028 ns (hold +0.075 ns, 0
routing and 0 antenna violations, 7,070 cells), against +0.016 ns before
those two changes (commit 6aed6fd). The result is the same with two and
with four threads (``signoff sim signoff/cicada8.toml flow``). Not solved:
the third attempt at the slow Liberty's setup after 11.12 and 11.15 to
11.23. Solved later in the logic, by the done flag of 14.2.

12 Ring mismatch
----------------

Figures in this section come from ``make mismatch-groups``
(``sweeps/mismatch_groups.py``), which runs outside CI. In an analysis copy
of the extracted ring and of the phase buffers every device's ``mult`` is
tied to a parameter of its group. The kit scales a device's threshold
offset by 1/sqrt(l w mult) and uses ``mult`` nowhere else, so 1 keeps a
group's mismatch and 1e12 removes it, while a seed still draws the same
offset for every device. A two-device deck confirmed this: a neighbour's
``mult`` of 1e12 left a device's threshold unchanged. The ring runs from a
bench mirror at the current that gives 250 MHz without mismatch, trims at
32, each node loaded by its phase buffer and each phase by the lane's
lumped load, and the spacing errors at the phase outputs are scaled to a
4 ns period. A group's sigma is the rms over the seeds and the eight
spacings of its errors less those of the same deck without mismatch. The
DAC is read in a deck with the DAC at the trim bench's start code.

12.1 Spacing mismatch set by the phase buffers' input inverter. The
calibration seeds read 39 to 84 ps of worst spacing error before
calibration, about 32 ps sigma a spacing, which the plan laid on the
ring's starving devices. The study put it on the phase buffers instead.
Their input inverter's nfet (0.5/0.15 um) has 44 mV of threshold sigma,
because the kit's geometry terms multiply the area law by 3.6 at that
size, and the ring node's slow edge turns each millivolt of it into about
0.44 ps of phase. A sensitivity run agrees: 10 mV on one chain's nfet moved
its phase by 4.4 ps, which predicts 27.5 ps a spacing against the seeds' 31.3
(the same check on the starving pfets predicts 5.3 ps against 4.4). The
ring's own devices read 6.5 ps at its nodes at tt and 11.5 ps at ff, led by
the starving devices, of which the nfets (17.7/0.21 um in the inverters,
2.95/0.21 um in the latch) set most at ff. Each group's sigma a spacing in
ps is listed below, before on the ring and buffers of commit 9d394c9 and
after on those of commit 439b9b1 (seeds 1 to 10 at tt_25C_1v80, 1 to 4 at
the other corners, extracted ring, analysis script of commit b02aba2).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Group
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - Phase buffer input inverter
     - 31.33
     - 5.25
     - 24.05
     - 4.01
     - 18.68
     - 3.65
   * - Ring inverter starving PMOS
     - 4.42
     - 4.20
     - 3.64
     - 3.01
     - 5.05
     - 5.37
   * - Ring inverter starving NMOS
     - 2.91
     - 1.65
     - 2.16
     - 1.50
     - 5.75
     - 2.21
   * - Latch starving NMOS
     - 2.76
     - 0.75
     - 1.20
     - 0.31
     - 5.02
     - 1.51
   * - Latch switch NMOS
     - 1.74
     - 2.00
     - 1.87
     - 2.16
     - 1.53
     - 2.23
   * - Phase buffer taper and driver
     - 1.84
     - 1.49
     - 2.77
     - 2.30
     - 1.60
     - 1.15
   * - Ring inverter switch PMOS
     - 1.35
     - 1.40
     - 1.05
     - 1.33
     - 1.59
     - 1.59
   * - Ring inverter switch NMOS
     - 1.01
     - 1.05
     - 1.18
     - 1.05
     - 1.13
     - 1.02
   * - Latch switch PMOS
     - 0.84
     - 0.95
     - 0.82
     - 0.96
     - 0.87
     - 0.71
   * - Latch starving PMOS
     - 0.49
     - 0.50
     - 0.32
     - 0.27
     - 1.27
     - 1.26
   * - Phase buffer load trim
     - 0.59
     - 0.10
     - 0.58
     - 0.10
     - 0.76
     - 0.28
   * - Enable switches
     - 0.47
     - 0.48
     - 0.35
     - 0.35
     - 0.42
     - 0.59
   * - nbias branch
     - 0.18
     - 0.10
     - 0.22
     - 0.04
     - 0.52
     - 0.55
   * - ictl diode
     - 0.10
     - 0.09
     - 0.13
     - 0.06
     - 0.51
     - 0.51
   * - Trim MIMs
     - 0.14
     - 0.14
     - 0.13
     - 0.15
     - 0.28
     - 0.34
   * - Trim switches
     - 0.03
     - 0.01
     - 0.03
     - 0.03
     - 0.14
     - 0.19
   * - Enable buffers
     - 0.05
     - 0.04
     - 0.02
     - 0.04
     - 0.23
     - 0.26
   * - Hold devices
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - DAC (its own deck)
     - 0.10
     - 0.06
     - 0.13
     - 0.15
     - 0.93
     - 0.30
   * - Root sum of squares of the groups
     - 32.06
     - 7.69
     - 24.75
     - 6.44
     - 21.12
     - 7.91
   * - Every group at once
     - 30.01
     - 6.46
     - 24.24
     - 6.02
     - 20.24
     - 6.29
   * - Every group at once, at the ring nodes
     - 6.50
     - 4.24
     - 5.05
     - 3.55
     - 11.46
     - 5.17
   * - Worst spacing error, every group, mean and largest over the seeds
     - 51.8, 89.4
     - 12.0, 15.0
     - 46.1, 65.9
     - 12.9, 16.8
     - 33.1, 47.8
     - 12.1, 14.1

Three changes cut it. The input inverter is 2/0.5 and 1/0.5 um, where the
nfet's sigma is 7.2 mV. It adds about 10 fF to each node (node load 188,
204 and 176 fF at tt, ss and ff, ``ring_trim``), so 250 MHz needs a little
more current (codes 532, 571 and 481 against 444, 402 and 557). The
starving NMOS of the inverters and of the latch are 0.42 um long with their
width doubled (35.46 and 5.91 um), which keeps every stage's currents and
halves their offsets, and the nbias branch follows with a 2.26/0.42 um
diode at half the DAC current (12.6). The starving PMOS are unchanged. At
L = 0.3 um with their width doubled they would about halve the largest
group left, but by their gate area they would add about 1.2 pF to ictl,
three times its load, whose settling sets the loop's latency (1.4). That
was estimated, not simulated, and the range does not need it. With the
plan's Monte Carlo factors (a node trim of 6.2 sigma each way for one ring
in 10^4 with the tt shares, 5.2 with the ff shares, the tt factor taken at
ss) and six codes kept at each rail, the ranges of ``ring_trim`` (100.3,
111.8 and 86.2 ps) cover 13.0, 14.5 and 13.3 ps of sigma at tt, ss and ff,
about twice what the seeds read. The shares of the new ring at tt (1,
-0.56, 0.19, -0.15, 0.42, 0.44, -0.30, 0.10, from the model part of the
lane run at tt_25C_1v80 on commit 439b9b1) are close to those the factors
came from. The coverage script of the calibration bench was not run here.

12.2 Analysis decks without sign-off's start-up file. The first runs of
the study read no ``.spiceinit`` and so lacked the ``ngbehavior=hsa`` and
``ng_nomodcheck`` that sign-off's runs get. A seed then drew other offsets,
the ring needed 71.2 instead of 76.8 uA for 250 MHz at tt, and at
ff_n40C_1v89 the kit's model check stopped the deck on a 3 um trim switch
finger (u0 below zero at -40 C). The study now writes sign-off's start-up
lines into every run folder, and the runs made without them were thrown
away.

12.3 DAC mismatch drawn once for many units. ``ring_dac.sp`` gave a device
of many units ``m`` but not ``mult``. The kit's offset then took one unit's
area, so a mismatch sample gave the 640 fixed units one 4.2 mV offset, and
the DAC alone moved the ring from 217 to 281 MHz over ten seeds at one code
at tt. It moves only the frequency, never the spacings (0.1 ps, table
above). Every device of several units in ``ring_dac.sp`` and
``phase_buf.sp`` now carries ``mult`` equal to ``m``, and the DAC alone
moves the ring from 247 to 252 MHz over the same seeds.

12.4 A short through the n row's last gate stub. With the starving NMOS
at twice its length the n row grew past the bank's node riser, which
climbs through the row's tracks near the stage's right end, and the hold
device's gate stub at the end of the row landed on it. The merged
extraction showed it first, with the hold devices of six nodes merged into
one. The hold device now leads the n row, and the starving devices use
1.97 um fingers, so that every stub stays left of the riser.

12.5 Bias cell metal2 spacing. The nbias branch's PMOS, doubled to two
0.9 um fingers, put its two source and drain bars 0.13 um apart and its
drain riser 0.02 um from the nbias diode's (met2.2 in both decks). It is
one 1.8 um finger after the ictl diode.

12.6 nbias settling. The longer starving NMOS put about 1.2 pF of gate
on nbias against 0.3 pF, and with a quarter of the DAC current in the
nbias branch the ring's period settled within 0.2 % 28.6 ns after a step
from code 0 and 19.8 ns after a step near 512 (tt, on the extraction of
commit 9d394c9 edited to the new lengths, against 17.6 and 11.9 ns on the
old ring). The branch now carries half the DAC current, which costs about
36 uW and brings it to 17.8 and 12.1 ns on the drawn ring of commit
439b9b1 (``sweeps/bias_settling.py``, steps 0 to 32 and 496 to 528).

13 Calibration bench at the lock code
-------------------------------------

Figures in this section come from ``signoff sim signoff/cicada8.toml
ring_cal --corner CORNER --samples 2`` (mismatch seeds 1 and 2) on the
extracted ring, in the work between commits 9d394c9 and bda9d14, unless
another run is named.

13.1 Lock code from the DAC's current law. The seed's code for 250 MHz was
first taken from a frequency in proportion to 640 units plus the code, and
the two seeds at ss_125C_1v71 ran 246.7 and 255.1 MHz at their lock codes.
The ring's frequency rises more slowly than the DAC's current: the
``ring_dac`` bench's 16-code step at code 511 reads 0.055 % a code at ss
against 0.096 % for a frequency in proportion to the current. The law is now
f proportional to (640 + code)^g, with g from that step at each corner
(0.67, 0.63 and 0.78), and the same seeds run 249.7 and 251.7 MHz at their
lock codes. At the old first stop (12.5 ns) the ring still ran 3 to 4 %
slow at tt, so the stop is now at 14.5 ns and the period is extrapolated
from three whole periods half a period apart; the seeds' lock codes then
run within 0.1 to 0.8 % of 250 MHz at the three corners.

13.2 Model's table moved by a settling DAC. The first version also moved
the model's DAC table to the period that the first codes gave, read from
the ph0 rise that captured their code. Seed 1 at ss was then still settling
from a 17-code step (245.5 MHz read), so the second calibration stepped 19
codes more and its codes were judged at 248.4 MHz while the ring still
sped up. The table now keeps the point read at the lock code before the
trim pattern, and the two seeds at ss are judged at 249.4 and 250.1 MHz.

13.3 Trim response read inside the switch transient. The bench read the
trim pattern's response over the two periods right after its switch. The
first of them carries the switch's transient (an opening switch's lower
plate is clamped below ground for about a period): the own step read
3.46 ps against 2.59 ps in later periods (seed 1 at tt) and the shares were
off by up to 0.36, while the second and third periods agree within 0.003.
Read on one period that starts three quarters of a period after the switch,
the first codes leave 4.7 and 4.1 ps on transistors against 13.1 and
10.9 ps, and the judged codes 2.9 and 2.4 ps against 3.5 and 4.4 ps (seeds
1 and 2 at tt). The same transient made the response depend on the
switch's phase in 9.10.

13.4 Codes read inside the switch transient. With the first codes read
from the ph0 rise that captured their integral code, 2 to 7 UI after their
trims switched, seed 1 at tt read 25.0 ps left by its first codes and
24.5 ps by its judged codes, against 6.0 and 3.4 ps when the reading starts
three quarters of a period and 0.3 ns after the switch. Every reading after
a trim switch now starts there or at the code's capture, whichever is later.

13.5 Trim pattern under the last windows. The pattern now goes on at the
end of the sixth selection window and is read under the last two, whose
mux and delay-line delays do not depend on the trims. At tt the two seeds'
runs end at 66.2 and 63.6 ns with 16,911 and 16,418 transient iterations,
against 73.8 and 69.6 ns and 18,873 and 17,973 with the pattern after the
windows. The spacings at mid trims are then read while the DAC still
settles from the first stop's step (0.15 to 0.9 % of the period), and a
table taken from them judged the seeds 0.52 and 0.88 % from 250 MHz. The
base is now scaled to the period that the last whole periods before the
pattern extrapolate to, and the seeds are judged 0.04 and 0.09 % from
250 MHz.

13.6 Searches that do not converge at ff. With the shares read clear of
the switch transient, seed 4 at ff_n40C_1v89 (shares 1, -0.59, 0.23,
-0.22, 0.42, 0.68, -0.47, 0.23) ends its four passes 38.3 ps from equal on
its own model and 35.8 ps on transistors (``signoff sim signoff/cicada8.toml
ring_cal ring_trim --corner ff_n40C_1v89 --samples 4`` at commit c2e8d61),
although the trims that null its offsets on the model lie within 18 codes
of mid. The preset's coefficients are fitted at tt, where the delay-line
step is 1.63 trim steps against 1.38 at ff. Coefficients fitted to this
seed's ff shares and steps bring the same model to 11.6 ps, and the
schematic ring's coefficients leave 42.0 ps (hand runs of
``model/calibrate.py`` on the bench's parameter file with the coefficients
so changed); seven passes instead of four leave 29.5 ps with a trim at 62.
With the response read inside the transient the couplings read smaller, and
the same four seeds calibrated to 3.1 to 13.2 ps. Not fixed here (pending
``phase_spacing_corners``).

13.7 Bench cost. A seed's run now ends at 60 to 67 ns, with 16,246 to
16,911 transient iterations at tt, 14,233 to 14,637 at ss and 19,435 to
20,074 at ff, against 68 and 73 ns and 17,686 and 18,276 iterations for
the first two seeds at tt before this work. The first stop moved from 12.5
to 14.5 ns (13.1), the step to the lock code is taken there, the trim
pattern is read under the last windows (13.5), and every reading after a
trim switch waits for its transient (13.4). Relaxing vntol to 10 uV and
abstol to 100 pA took only 1.3 to 1.9 % of the iterations off seed 1 at tt
(hand runs of the bench's deck), so the defaults are kept.

Notes 13.8 to 13.12 come from ``model/trim_regression.py`` (``make
trim-regression``) and hand runs of ``model/calibrate.py`` on the regression
set in ``tests/cases/ringcal_c2e8d61``: the 24 seed models that ``ring_cal``
built on the drawn ring at commit c2e8d61 (tt seeds 1 to 10, ss 1 to 10, ff
1 to 4), each as its first and its corrected model. The logic before this
work is that of commit 76e0902.

13.8 Searches that drift and a preset fitted at one corner. Read as an
iteration, a pass of the pairwise searches (each trim in turn set so that
its spacing meets the delay line) multiplies the worst error pattern by
0.42 to 0.96 on most seeds but by 1.09 and 1.12 on ff seeds 1 and 4, so
there the searches walk away from equal spacings. The one-shot preset,
fitted to the tt shares, leaves 0.11 to 0.45 of the error at tt but 0.71 on
ff seed 4 and 1.39 on ff seed 3, whose first harmonic it overshoots. With
the logic of 76e0902 ff seed 4 ended at 44.1 and 38.4 ps (first and
corrected model), ff seed 1 at 19.3 and 14.3 ps and tt seed 5 at 16.3 and
23.9 ps, the last unclean. TRIM now repeats the measurement and the preset
(t moves by -G e from freshly measured K) for up to four rounds, with G
fitted by ``model/decouple.py`` for the least worst factor per round over
all 24 seeds (0.52, against 1.39 for the tt fit). All 48 models end clean
at 1.2 to 6.2 ps, and every seed's least trim headroom is within one code
of what the bank's range allows it (the trims that equalise its measured
spacings with no common move).

13.9 Searches after converged rounds. On ff seed 4 (corrected model) four
rounds left 3.6 ps and the four passes of searches that followed took it to
7.9 ps, by 13.8. Rounds that end on their own move now go straight to
RELOCK, and the searches run only when the rounds diverge (13.10). In a
trial, one pass of searches after converged rounds left up to 8.7 ps over
the set, against up to 7.3 ps without it.

13.10 Rounds at their noise floor. A measured K resolves half a delay-line
code, because the delay line's dither alternates between two codes, and
the first-harmonic gain of G turns that into moves of one or two codes at
ff, so rounds that waited for a move of one code never ended there and fell
through to the searches. Rounds now also end after four, and a round hands
over to the searches only when its largest move exceeds two codes and has
not shrunk since the last round. Over the 48 models every round's move
shrinks (ff seed 4: 22, 4, 3 and 1 codes).

13.11 Calibration time. Four rounds of 16-code measurements, with the first
pair's delay line walked up from code 0, took 41.2 to 60.1 us, and ff seed 4's
first model ended on the whole calibration's time-out of 60 us. The first
pair's code is now found bit by bit from the top (eight decisions against
up to 150 at ff), and the measurements between rounds take eight codes
counted twice, which is as fine as sixteen for a dither between two codes.
The set now calibrates in 38.8 to 47.3 us (34.4 to 48.4 us with the logic
of 76e0902), each step inside its 20 us.

13.12 Stub rings whose trims move one node. The unit benches' stub rings
(``tests/test_logic_units.py``) move only the trimmed node, unlike the
ring, so the first harmonic grows every round and the searches take over
after two or three rounds. Those calibrations take 36.7 to 52.2 us against
33.1 to 41.1 us before, and the lane stub's bound of 40 us, set from the
old TRIM's times, is replaced by the whole calibration's time-out of 60 us.
The stubs keep every case, and each still ends with its spacings within one
trim code.

13.13 Delay line swallowing the selection's low pulse. A selection change
lands while mux_a is high and the new input is low, so mux_a falls there and
rises on the new input's edge LEAD_UI later: a low pulse of about 1.1 ns at
ss_125C_1v71. At the delay line's second point, code 160, the line took
1.17 ns at ss on the resized ring and swallowed that pulse, so in the clean-
clone run of commit f043cf9 three of the four ss seeds stopped with no
delay-line rise in the sixth window. The second point is now code 96 (about
0.8 ns at ss), still above every lock code the logic finds, and all ten ss
seeds calibrate clean with 1.94 to 6.11 ps after calibration (``signoff sim
signoff/cicada8.toml ring_cal --corner ss_125C_1v71`` at commit 2fc432d with
this change).

13.14 Coefficients fitted to the ring before its resizing. The preset
rounds' coefficients of 13.8 were fitted over the seeds of the ring before
the resizing of 12.1, whose shares were stronger (up to -0.68 for the next
spacing at ff). On the resized ring the shares are nearly alike over the
corners and seeds (1, -0.53 to -0.58, 0.13 to 0.22, -0.14 to -0.18, 0.42 to
0.47, 0.40 to 0.44, -0.27 to -0.31, 0.07 to 0.14), but the ratio of the
delay-line step to the trim step runs from 1.23 at ff to 2.16 at ss, and the
old coefficients multiplied the error by up to 0.505 a round over the
resized ring's 24 seeds (``ring_cal`` models of ``signoff sim`` runs at the
three corners, at commit f043cf9 for tt and ff and 2fddd18 for ss). Refitted
over those seeds (``python3 model/decouple.py``, whose default set they now
are, in ``tests/cases/ringcal_439b9b1``), the coefficients are 20, 20, 20,
22, 5, -28, -28 and -31 and the worst factor is 0.328. On the ring before
the resizing the new set would leave 1.19 on its worst seed, which no longer
matters: the searches take over when rounds diverge (13.10). Over the 48
models of the new set the logic ends every calibration clean, with the least
trim headroom 23 to 30 codes, each within one code of what the bank's range
allows, 1.4 to 5.5 ps on the model, and 34.6 to 42.9 us (``make
trim-regression`` at commit 29407ba).

13.15 First delay-line search past the detector's sampling. The search of
13.11 tried code 128 first. At ss_125C_1v71 the line takes about 1.55 ns
there (286 ps at code 0 and 9.8 ps a code), and with the detector's 609 ps
resolve time its decision is not settled when mux_c samples it, 1.5 ns
after the selected phase. On the model of the ``model`` and ``lane``
benches, which take the detector's measured resolve time, every decision of
the search fell inside the detector's unsettled window (5,000 samples) and
MEASURE timed out, in the clean-clone runs of commits 454204b and 6d7ee81.
``ring_cal``'s models, with a fixed 450 ps resolve time, did not show it.
Codes up to about 61 keep the decision settled at ss, and the lock codes are
48 to 50 there. The search now climbs from code 4 in steps of 4 while the
line is short and then halves inside the last step, so it never reads a
code more than four past the lock code; at ff, where the lock codes are 142
to 144, it takes about 40 decisions against 8. The model bench's model at
ss then calibrates clean in 30.9 us with no sample in the window (``python3
model/calibrate.py`` on that run's parameters).

14 Frequency search from every reference phase
----------------------------------------------

Figures in this section come from ``make phase-sweep`` (``python3
model/phase_sweep.py --shift-to 581``): the 48 seed models of the
regression set ringcal_439b9b1 and the slow-corner seed 10's corrected
model moved so that it locks at code 581, each calibrated by the logic from
32 reference start phases 125 ps apart, in the work after commit 3ddde1a.

14.1 Search ending fast from some reference phases. Every coarse step
decided on a count above 64 over 64 reference periods. A window counts the
floor or the ceiling of 64 f/fref cycles, as the reference's phase falls,
so a ring fast by less than one count (1.6 %, 21 to 31 codes near lock)
read 64 from some phases and kept the upper half, and the fine steps of 16
to 1 reached only 15 codes below that trial code. The search then ended up
to 15 codes fast, the bang-bang loop walked in at about a code a
microsecond, and LOCK or RELOCK timed out: 18 of 1,536 calibrations on the
seed models (tt seed 4 in RELOCK from 5 and 6 of 32 phases, tt seed 6 in
LOCK from one, ss seed 7 from 1 and 4) and 5 of 32 on the moved model. Every
bench had started the reference at one phase, 1370 ps, where each committed
seed happened to end clean. The search now moves the code from 512 by 256,
128 and 64 on 64-period windows and by 32 to 1 on 256-period windows, down
on a count above the window's length, up on one below it and not at all on
an equal count. From any phase a count other than the length is right and
an equal count says the ring is within one count, so the search ends within
one count of a 256-period window (0.4 %). It takes 1728 periods against
1600. All 1,568 calibrations then end clean, in 32.0 to 45.1 us.

14.2 Frequency count's done flag on the slow Liberty's worst path. On the
routed logic of 14.1 the worst setup path ran from the counter's ready flop
through the gate that masked done while the fll's start was high, into the
select of every next value of the fll, at -0.0067 ns. The fll now takes no
count while its own start is high, and done leaves the ready flop with no
gate; the next values are the same in every state. The slow Liberty's
setup slack is then +0.1105 ns, hold +0.0755 ns, 0 routing and 0 antenna
violations, 6,998 cells (``signoff sim signoff/cicada8.toml flow`` on that
logic, and the same in the clean-clone run of commit 8ad36a9), and the
whole sweep of 14.1 again ends clean.

15 Ring range at the slow corner, cold
--------------------------------------

At ss transistors with the slow corner's passives, -40 C and 1.71 V, the
drawn ring at code 1023 with every trim at 32 ran 242.7 MHz, so LOCK could
not reach 250 MHz, and at trims 0 it ran 318.3 MHz against the 340 MHz row.
The new rows dac_f_lock_cold, dac_f_max_cold and model_lock_cold hold that
condition (``at = {temp = [-40]}`` on the slow corner).

15.1 Enable switches starving the ring. The enable switches sit between the
rails and the starving devices, and at the top of the DAC's range their
drop came off the starving devices' gate drive. Widening the enable
switches by 1.2 gave 258.6 MHz; by 1.5 (30 and 15 um) 275.9 MHz, but also
373 MHz at ff_n40C_1v89. Widening the starving devices and the bias diodes
together by 1.5, at one mirror ratio, slowed the ring to 229.8 MHz; a
mirror ratio 1.25 times higher gave 274.7 MHz. These trials ran the DAC
bench's fast deck by hand on the extracted ring of commit 592fc24 with the
device widths scaled in its netlist, and gave 242.7 MHz unscaled. Enable
switches of 26 and 14 um, drawn and extracted, give 264.8 MHz, and
354.6 MHz at ff_n40C_1v89 (ring_dac bench at ss_125C_1v71 moved to -40 C
and at ff_n40C_1v89, in the clean-clone run of commit 032f211). The faster
range raises the fastest ring in LOCK at every corner, from 330.9 to
354.6 MHz at ff_n40C_1v89, a period 0.20 ns shorter than the 3.022 ns at
which the slow Liberty had +0.111 ns of setup slack. The logic's
constraints now time each Liberty at the fastest LOCK ring of the corner
it stands for (3.104, 2.935 and 2.820 ns), with setup slack of +0.163,
+1.328 and +1.697 ns (flow bench in the same run).

15.2 DAC output not settling, cold. With the ring fixed, the DAC bench
stopped at the cold condition: the output still moved 0.155 LSB in the last
10 ns of a 120 ns code, from code 703 up. ictl sat about 10 mV above sum,
so the output cascode left saturation and its amplifier railed. Low-threshold
amplifier devices (nfet_01v8_lvt) hold sum and spill at 0.29 to 0.41 V over
the sign-off corners and 0.44 V cold; the drift is 0.083 LSB and every DAC
row is measured there. Those devices broke the specification's device rule
and were replaced (16.1).

15.3 Model table not rising, cold. The lane bench at the cold condition
stopped in its model part: the model locked at code 938, where the checks'
line through codes 906 to 970 reached 259.4 MHz, above the model table's
259.1 MHz at code 1023, which the correction kept as read. The block run
reads the ring before it settles, so its whole table sits low (255.8 MHz
at code 938 and trims 32 against 249.7 on the table). The correction scales
the table's far points by the check's ratio to the table at the code, and
the lane at the cold condition compares 272 bits with no error
(``signoff sim signoff/cicada8.toml lane --corner ss_125C_1v71 --at
temp=-40`` at commit 51a4416, README section 6.1).

15.4 Sign-off run over its hour. The first clean-clone run with the
redrawn ring (commit 51a4416) took 64.4 minutes and 419 CPU-minutes, against
46.7 and 293 before. The trim bench and the calibration seeds still started
from the old ring's codes for 250 MHz, about 110 codes and 8 % fast, so each
trim corner ran twice and each seed settled from further away; the two runs
at the slow corner moved to -40 C add 13.7 minutes of ngspice time. Starting
at the redrawn ring's codes (420, 454 and 383) brought the run of commit
032f211 to 61.3 minutes and 398 CPU-minutes, still over the limit of 60.
Running the unit tests and the drawn ring's sign-off beside the lane's
sign-off (``make -j3``) took 55.9 minutes in the run of commit eb9de13, but
the flow bench failed there: the stock flow's make inherited the outer
make's job flags (-j3 and its job server) and stopped with no rule to make
the floorplan's SDC, which the serial flow makes. It is not in this
release; the flow bench needs to run the stock flow without the outer
make's flags first.

16 DAC amplifiers and the device rule
-------------------------------------

The specification allows low-threshold NMOS only in the pulse gates, the
driver and the delay line. A unit test reads every block netlist and the
drawn ring's layout script and fails on a low-threshold or native NMOS in
any other subcircuit. Its first run failed on the DAC's two regulating
amplifiers, XMAO and XMAD, nfet_01v8_lvt since note 15.2.

16.1 Regulating amplifiers on low-threshold devices. Each one-device
amplifier held its node at its own Vgs. Changed back to nfet_01v8 at the
same size, it held sum at 0.450 V at ss with high passives, -40 C and 1.71
V, where the ring draws the full 115 uA and its ictl diode leaves ictl at
0.458 V (operating point at code 1023 on the DAC bench's cells). The output
cascode had 7 mV across it, its gate railed at 1.70 V, and the DAC bench
stopped with 0.155 LSB of drift in the last 10 ns of a code (``signoff sim
signoff/cicada8.toml ring_dac --corner ss_125C_1v71 --at temp=-40`` on the
tree of commit 0f24429 with nfet_01v8 amplifiers). The low-threshold devices
had left the cascode only 12 mV. Each side now has a PMOS-input
current-mirror amplifier that holds its node at a shared reference, vr, 1.8
uA into an xhigh poly resistor, 0.20 to 0.27 V over the corners. The cascode
keeps 0.20 V at full scale in the cold condition. With their drains at vr
and not near 0.45 V, the cells give about 3 % less current there (112.0
against 115.4 uA at code 1023 with 640 fixed units), so the fixed current
went to 690 units, and the fastest ring in LOCK in the cold condition is
264.9 MHz against the 262.5 MHz row (264.8 before).

16.2 A slow regulation loop. The first version of the new amplifiers ran 1.8
uA tails with the 12 um compensation MIMs of the old loop and 675 fixed
units. Its loop settled slowly: after a 63-code step the output overshot,
dipped and was still rising 100 ns later, and at the crossed corner
ss_n40C_1v71 the DAC bench stopped with 0.106 LSB of drift at code 1023
against 0.1. The carry run reads its first response against a line fitted
over edges that were still settling, and at tt the carry phase hit read
20.9, 22.9 and 27.0 ps with 675, 682 and 690 fixed units (carry at 383 to
384), against 21.9 ps before. Three variants were left out: vr at 0.31 V in
the cold condition (24.0 ps at tt), 690 fixed units (27.0 ps at tt, 23 %
over) and 8.5 um MIMs alone (trim DNL 1.014 LSB at ss against 1). Tails of
3.6 uA with 8.5 um MIMs bring the crossover up, and the release has them
with 690 fixed units: the drift in the last 10 ns of a code is 0.012, 0.025
and 0.008 LSB at tt, ss and ff, 0.046 in the cold condition and 0.005 at
ss_n40C_1v71; the carry hit is 21.3, 28.9 and 21.4 ps against 21.9, 29.8 and
21.4 before; the DAC draws 0.375 mW at tt against 0.353, 6 % more.

16.3 Trim DNL read at one code. The trim bench reads each bit's weight from
one or two periods a segment, and its DNL at ss moves with the ring's
frequency and the DAC's loop whichever DAC runs it: 0.75, 1.00 and 0.59 LSB
at codes 410, 413 and 416 on the first version of the new amplifiers, 1.003
at code 413 with 16 um MIMs and 0.65 with 682 units and 8.5 um MIMs, and
0.82, 0.69 and 0.57 at codes 450, 441 and 454 on the former DAC. The release
reads 0.58, 0.63 and 0.68 LSB at codes 391, 395 and 383 at tt, ss and ff
(clean-clone run of commit 6ecb914), where the trim bench's searches end and
where the trim and calibration benches now start. The figures of 16.2 and
16.3 come from the ring_dac bench run by hand on copies of the block with
the sign-off corner files, and from ``signoff sim signoff/cicada8.toml
ring_trim --corner CORNER`` on the trees of commits 7c8cfb3 and 402c3b5 with
each variant's netlist or start code in place.

16.4 Amplifier tail out of saturation, cold. At ss, -40 C and 1.71 V the
input pairs' sources sit at 1.48 V, 1.22 V above vr, and leave each tail
0.23 V against its 0.28 V saturation voltage (operating points of the DAC
and the drawn ring at codes 0 and 1023, commit 5ff265a), so each tail
carries 3.1 uA instead of 3.5. The loop still settles there (0.046 LSB of
drift) and every DAC row holds, but the tail is not a current source at that
condition. Wider tail and bias devices are not tried yet. Pair devices with
their bodies on their sources, in their own n-well, were tried on the first
version of the amplifiers and drifted more at ss_n40C_1v71 (0.181 against
0.106 LSB).

16.5 Gmin stepping on the new bias. The DAC bench's first guess of the bias
still held sum at 0.46 V, and every ring_dac deck fell back to gmin stepping
at its operating point (the static deck at tt took 17.2 s, against 7.5 s on
the former amplifiers). The guess now holds sum and spill at 0.24 V and each
cell's common node near them, and the solver starts without it (8.5 s,
commit b703966).
