# cicada8

cicada8 is the transmit half of a source-synchronous chip-to-chip port in
SKY130 at 1.8 V. Each of eight data bits leaves as 2 Gb/s single-ended NRZ,
with a 250 MHz clock forwarded beside them. A four-stage pseudo-differential
current-starved ring gives eight phases one UI (500 ps) apart, and every ring
node carries a 6-bit MIM trim so that each spacing can be set to one UI. Each
data bit is driven by eight NMOS-NMOS slices on one pad, slice k open from the
rising edge of ph(k) to that of ph(k+1), so every phase spacing becomes a bit
width at the pad. The driver rail is a 0.25 V bench supply, and the 50 ohm
driver is the only termination of a channel whose far end is an open 200 fF
pad. SystemVerilog logic locks the ring to the reference and calibrates the
spacings in four steps (lock, measure and average, trim, relock), adapted from
Choi et al., "A 0.45-to-0.7V 1-to-6Gb/s 0.29-to-0.58pJ/b Source-Synchronous
Transceiver Using Automatic Phase Calibration in 65nm CMOS", ISSCC 2015,
paper 3.8.

The project is signed off by `signoff`, the sign-off tool of the machine
image. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
A last line of `SIGNOFF OPEN` means that every failure is on
`signoff/pending`, the list of every row not met and every part of the
specification not built yet, each with its reason.

## 1 Block diagram

The lane of this release is one data bit and the forwarded clock on one
ring, as drawn below.

```
 ref 250M ─► buffer ─► bbpd (pll) ◄─ ph0 ─┐        iref 10 uA ─► ring_dac ◄─ code (b, u, p), captured on ph0
                           │ sampled on ph2  │                          │ ictl
 logic: fll, bbpi, cal_seq, regs ◄─────────┘  trims 8 x 6 b ───────► ring_vco
        prbs7                                                            │ n0..n7
            │                                                        phase_buf
            ▼                                 ph0..ph7 ┌─────────────────┤
 tx_retimer ─► 8 x tx_slice ─► pad_esd ─► channel (data)  ─► 200 fF ─► bench receiver
               1 x tx_slice ─► pad_esd ─► channel (clock) ─► 200 fF ─┘
 phase_mux (a, b, c, park) ─► dcdl ─► bbpd (dll), sampled on c ─► logic
```

## 2 Results

The ring VCO is drawn (section 8), and every bench that simulates it runs
on its extraction; the other blocks are simulated from their schematics
with estimated wire loads, and the model where marked. Unless a run is
named, the figures below come from `.ci/run` (`signoff run
signoff/cicada8.toml` and `signoff run signoff/ring_vco.toml`) on a clean
clone of commit 6ecb914. The lane figures are listed first, at the three
corners of the specification (vdrv 0.25, 0.2375 and 0.2625 V). Each lane
run starts at the code, p and trims that the logic found on the model at
that corner, with the model's frequency corrected on the transistor ring
first and the final setting checked once more.

| Figure | Source | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|---|
| PRBS7 bits compared at the far end | extracted ring | 272 | 272 | 272 | at least 254 |
| Bit errors | extracted ring | 0 | 0 | 0 | 0 |
| Far-end eye width, UI | extracted ring | 0.910 | 0.925 | 0.878 | at least 0.70 at ss |
| Far-end eye height, worst bit position at its own best phase, mV | extracted ring | 183.4 | 154.6 | 189.5 | at least 120 at ss |
| Energy, pJ/bit (one data bit, clock, ring once) | extracted ring | 2.86 | 2.67 | 3.10 | at most 4 at tt (stretch 2.5, missed) |
| Forwarded clock period against 4 ns, % | extracted ring | 0.032 | 0.011 | 0.045 | at most 0.25 (project) |
| Worst spacing from T/8 during the lane run, ps | extracted ring | 2.67 | 3.60 | 3.35 | at most 25 (project) |
| Model's PRBS7 eye width against the lane's, % | model and extracted ring | 1.81 | 7.45 | 1.05 | at most 20 |
| Model's eye height (worst bit position at its own best phase) against the lane's, % | model and extracted ring | 0.62 | 13.88 | 0.31 | stretch 20 |
| Logic's code on the model, and the lane's code and p | model and extracted ring | 405; 390, 1 | 414; 391, 1 | 383; 371, 0 |  |
| Calibration on the model, locked | model | 1 | 1 | 1 | 1 |
| Spread after calibration on the model, ps | model | 1.53 | 2.58 | 1.03 |  |
| Calibration time on the model, us | model | 32.2 | 31.9 | 36.2 | at most 60 |
| Eye width at BER 1e-12, UI (4 ps rms jitter, calibrated spacings) | model estimate | 0.770 | 0.713 | 0.741 | at least 0.40 |

The eye height folds each of the eight bit positions alone, takes the
largest opening (lowest one less highest zero) of that position over the
sampling phase, and reports the worst position. The usual eye height, the
lowest one less the highest zero over every position at one sampling phase
of the forwarded clock, is lower; the lane bench does not print it, and
a receiver's budget should not be taken from this row.

A short run proves no low error rate: each lane run compares 272 bits, and
ngspice adds no device noise in a transient. The BER figure is a model
estimate, with 4 ps rms of random jitter and the calibrated spacing spread
as its only random and systematic terms; its assumptions are written in the
model bench's run folder. The far-end eye of the slow corner's lane run is
plotted in `doc/eye_ss.png` (generated by `benches/plot_eye.py` from that
run's waveform). That plot folds all 272 bits on the forwarded clock, so
its inner opening is the lower eye of every position at one phase, not the
table's eye height. The channel's loss and pulse response are plotted in
`doc/channel_loss.png` (`make plots`), and one calibration on the model in
`doc/training_trace.png` (section 4.5). The lane's power at the typical
corner splits as listed below, in mW at 2 Gb/s, with the calibration path
parked as the logic leaves it.

| Supply | Block | mW |
|---|---|---|
| vdd_ring | ring_vco (extracted) | 1.70 |
| vdd_buf | phase_buf | 1.57 |
| vdd_slice | eight data slices and their pad | 1.28 |
| vdd_clk | clock slice and its pad | 0.31 |
| vdd_dac | ring_dac with its 10 uA reference | 0.22 |
| vdd_ret | tx_retimer | 0.18 |
| vdd_cal | pll detector and its buffers running, mux, dcdl and dll detector parked | 0.03 |
| vdrv_clk | clock driver rail | 0.26 |
| vdrv_data | data driver rail | 0.18 |

The mux, delay line and dll detector draw 0.50 to 1.83 mW while they run
during calibration and 1.2 uW parked (`dll_sign` bench at tt). The
phase-spacing rows are judged in a ring bench with fixed-seed mismatch
(`ring_cal`): each seed's ring, DAC, buffers, mux, delay line, detector and
slice gates are measured on transistors, including the trim response to a
pattern of codes, the logic calibrates that seed's model, and the codes are
applied to the same transistors in the same ngspice session. What the first
codes leave on transistors, less what they leave on the model, corrects each
node's offset in the model, and the logic calibrates the corrected model
from reset, as it would converge on the ring itself. Those codes are judged.
Seeds are named by number, seed N being the sample that sign-off
draws as its Nth.

| Figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| Seeds | 10 | 4 | 4 |  |
| Worst spacing from T/8 before calibration, ps | 8.1 to 16.1 | 7.2 to 13.9 | 9.5 to 18.1 | printed |
| First spatial harmonic of the spacing error before calibration, ps | 1.00 to 3.10 | 0.45 to 2.61 | 1.22 to 3.36 | printed |
| Rms of the eight spacing errors before calibration, ps | 4.57 to 8.78 | 3.44 to 6.69 | 5.64 to 9.56 | printed |
| Frequency at which the codes are judged, MHz | 249.24 to 250.61 | 249.63 to 250.80 | 249.65 to 250.90 | within 1 % of 250 (project) |
| Integral code the logic found | 316 to 417 | 330 to 405 | 293 to 394 |  |
| Calibration clean on the seed's model | 10 of 10 | 4 of 4 | 4 of 4 | every seed |
| Calibration time on the corrected model, us | 35.8 to 40.0 | 31.9 to 35.7 | 43.7 to 45.5 | at most 60 |
| Trim headroom, codes from a rail | 25 to 29 | 28 to 30 | 24 to 27 | at least 6 (project) |
| Worst spacing from T/8 after calibration, ps | 1.72 to 5.68 | 2.33 to 8.52 | 1.97 to 2.54 | at most 25 (stretch 10) |
| Worst slice window against T/8, ps | 21.9 to 28.1 | 25.0 to 32.7 | 22.7 to 24.2 |  |

All rows are on the extracted ring, from the clean-clone run of commit
6ecb914. The spread before calibration is the ring as resized for matching
(failure note 12.1): before it, the seeds read 39 to 84 ps and seed 6 at tt
ended with a trim at a rail. Every seed now ends clean with at least 24
codes of headroom. The frequency row checks that each seed is judged where
it runs (the bench finds each seed's own code for 250 MHz on transistors at
its first stop). The slice window row is each slice's pull-up gate window,
which carries the gate path's own skew as well as the spacing. With the
logic before the single clock tree and the delay-line climb, ten seeds at
each corner (`signoff sim signoff/cicada8.toml ring_cal --corner CORNER`
from commit 29407ba) were also all clean, with 2.12 to 5.68 ps after
calibration and 21 to 30 codes of headroom.

The block benches of the same run gave the figures below. The ring, DAC and
trim rows run on the extracted ring, the others on schematics. Rows marked
open are on `signoff/pending` with their reasons. The DAC's LSB and carry
are read at the unit boundary nearest 250 MHz, 383 to 384 at every corner.
The trim DNL is read at the code where the trim bench's search ends, and
moves by up to 0.4 LSB with a few codes either way (failure note 16.3).

| Figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit | State |
|---|---|---|---|---|---|
| Channel loss at 1 GHz, dB | 4.01 | | | 3.8 to 4.2 | met |
| Channel pulse against inverse FFT of S21, % | 0.024 | | | at most 3 | met |
| Crosstalk near and far end, % of swing | 0.70, 1.89 | | | at most 2 (project) | met |
| Driver return loss, worst 100 MHz to 1 GHz, dB | 14.6 | 15.7 | 11.8 | at least 10 | met |
| Driver Rs, ohm | 37.9 to 38.3 | 48.9 to 49.4 | 30.6 to 30.9 | at most 52 at ss, at least 28 at ff | met |
| Pad load of one slice that is off, fF | 77.5 | 85.8 | 70.6 | at most 30 (project) | open |
| Delay-line step, ps | 6.49 | 9.84 | 4.94 | at most 12 at ss | met |
| Delay-line range, ps | 1077 | 1558 | 686 | at least 650 at ff | met |
| Mux and delay line at code 0, ps | 221 | 286 | 166 | at most 300 at ss (project) | met |
| Detector offset, ps | 0.04 | 0.15 | 0.01 | at most 5 (project) | met |
| Detector offset with mismatch, 8 seeds, ps | 0.82 to 4.68 | | | at most 5 (project) | met |
| Mux leg skew with mismatch, sigma over 8 seeds, ps | 0.52 | | | at most 3 (project) | met |
| dll detector sign, wrong of 16 cases | 0 | 0 | 0 | 0 (project) | met |
| Retimer setup and hold margin, ps | 1582, 716 | 1468, 798 | 1641, 672 | at least 150 (project) | met |
| Ring at code 0 and trims 63, MHz | 151.0 | 150.7 | 155.8 | at most 180 (project) | met |
| Ring at code 1023 and trims 0, MHz | 431.5 | 423.6 | 431.5 | at least 340 (project) | met |
| Fastest ring in LOCK (code 1023, trims 32), MHz | 341.5 | 326.7 | 353.1 | printed, sets the logic's period (section 9) | |
| DAC LSB near 250 MHz (16-code step below the carry), % | 0.061 | 0.052 | 0.064 | at most 0.1 (project) | met |
| DAC monotonic, 120 ns a code | yes | yes | yes | (project) | met |
| DAC code captured on ph0 at the fastest ring | yes | yes | yes | (project) | met |
| DAC carry phase hit, 383 to 384 and back, ps | 21.3 | 28.9 | 21.4 | at most 5 (project) | open |
| DAC power near 250 MHz, mW | 0.375 | | | at most 0.3 (project) | open |
| Trim step, all banks at one code, ps | 3.19 to 3.27 | 3.55 to 3.60 | 2.76 to 2.80 | 2.5 to 4 (project) | met |
| Trim range each way, ps | 99.2 | 111.4 | 85.5 | at least 75 (project) | met |
| Trim DNL, worst bit of any bank, LSB | 0.58 | 0.63 | 0.68 | at most 1 (project) | met |
| Ring node load at mid code, fF | 188.3 | 204.0 | 176.7 | printed (target withdrawn) | |
| Logic bench cases, failures, unknown outputs after reset | 25, 0, 0 | | | at least 8, 0, 0 | met |
| Calibrations from 32 reference phases, three seed models (`logic_phases`), failures | 96, 0 | | | at least 96, 0 (project) | met |

## 3 Use

`make lane` runs the lane at the typical corner and prints its figures, and
`make bench BENCH=dcdl CORNER=ss_125C_1v71` runs one bench at one corner.
`make layout` draws the ring VCO and writes its GDS and extracted netlist
(section 8), and `make flow` runs the port logic through the stock OpenROAD
flow (section 9). `make test` runs the tests, draws the ring, runs `signoff
run signoff/ring_vco.toml` (the drawn ring alone) and `signoff run
signoff/cicada8.toml` (the lane, with the flow as one of its benches), and
prints `signoff/pending`; it fails if either run does. Outside CI, `make
crossed` runs each block's shortest bench at the crossed corners of section
6, `make trim-regression` runs the logic's calibration on every seed model
of the regression set (section 4.6), `make phase-sweep` the same from 32
reference start phases each (section 4.2), `make coverage` the trim range's
Monte Carlo against the last sign-off run (section 4.7), `make
mismatch-groups` the ring's mismatch by device group (failure note 12.1),
`make plots` redraws the channel plot and `make layout-plot` the layout
plot.

The project needs `signoff` besides ngspice, Icarus Verilog, Magic, Yosys,
OpenROAD, KLayout, the stock OpenROAD flow scripts under `$FLOW_HOME`, the
SKY130 PDK under `$PDK_ROOT` and Python with numpy, scipy, matplotlib and
pytest, which `.ci/run` installs; `.ci/run` checks for the others first.
The layout plot also needs the KLayout module.

## 4 Calibration

### 4.1 Steps

The port logic (`logic/cicada8_port.sv`: eight data bits, each with its own
PRBS7 seed, on one controller and one register block; `cicada8_lane` is its
one-bit wrapper, which the lane benches run) runs on one clock tree, clk250,
which is ph0 at the logic's port. Its slow parts step on enables made by
small counters: the register bus, the dll decision and the loop's integral
on every second edge (slow2), the sequencer and the fll on every fourth
(slow4, also a slow2 edge). The reference is divided by two in its own
domain for the frequency counter. The pll detector is sampled on ph2 and the
dll detector on mux output c, each then passing two flops into clk250.
Reset is asserted asynchronously and released on each domain's own clock,
and the slow registers have their own synchroniser with a two-cycle
release. A calibration starts by itself after reset and on a write of CTRL
bit 0, and runs the steps below, each with a time-out of 5,000 clk250
cycles (20 us at 250 MHz) and 15,000 cycles for the whole calibration.
Section 9 gives the logic's timing.

| Step | Code | Action |
|---|---|---|
| LOCK | 1 | All eight trims are loaded with 32. The fll searches the integral code, then the bang-bang loop runs until a 1024-period count is within 1024 +- 1 and early and late toggle. About 12.8 us in the training trace of section 4.5. |
| MEASURE | 2 | For each k, the mux selects (ph(k), ph(k+1)) and the dcdl is locked on that spacing. K(k) is the sum of 16 dithering codes. The first pair's code is found by a climb from code 4 in steps of 4 while the line is short, then bit by bit inside the last step, so no decision is read more than four codes past the lock code; each pair's walk and dither start from the code before. |
| AVERAGE | 3 | The dcdl is set to the rounded mean of the eight K. |
| TRIM | 4 | The loop is frozen. Preset rounds: every trim moves by -G e, with e(n) = 8 K(n-1) - sum K from the last measurement and G the decoupling coefficients (section 4.6); the eight spacings are then measured again (eight codes counted twice each) and the next round follows, four rounds at most, until no trim moves more than one code. A round whose largest move is over two codes and has not shrunk since the round before hands over to pairwise searches: each trim t(k+1) is searched until dphi(k) dithers about the dcdl delay, passes repeating until no trim moves more than one code, four passes at most. |
| RELOCK | 5 | The fll search and the bang-bang loop run again, which scales every spacing alike. |
| DONE | 6 | cal_ok is set only when every step finished before its time-out with trim_sat clear. The mux and dcdl are parked (cal_park). |

A failed step sets the fail flag and keeps the step reached, with cal_ok
low, so no bench takes codes from an unclean calibration. trim_sat is set
when any trim ends TRIM at 0 or 63; a search may pass through either end. The mux and dcdl are parked except during
MEASURE, AVERAGE and TRIM, so they draw only leakage while data run.

### 4.2 Frequency search

The fll counts clk250 cycles over windows of reference periods and moves
the code from 512 by 256, 128, 64, 32, 16, 8, 4, 2 and 1: down on a count
above the window's length, up on a count below it, and not at all on a
count equal to it. A window of N periods counts floor or ceil of N f/fref
cycles wherever the reference's phase falls, so a count other than N is
always right, and a count of N says only that the ring is within one count
of the reference. The three large steps use 64-period windows, whose one
count (1.6 %) spans 21 to 31 codes near lock on the calibration seed models
of every corner; while it spans at most 64 codes (a DAC slope of at least
0.025 % a code), they leave the code within 64 codes of lock from every
phase. The six small steps use 256-period windows and end within one count
of that window, 0.4 %, from which the bang-bang loop pulls in. The search
takes 3 x 64 + 6 x 256 = 1728 periods, 6.9 us at 250 MHz (7.4 us with the
hand-over cycles of each window). A 1024-period window (4.1 us) for each of
the nine steps would take 37 us, past the 20 us time-out of LOCK, so the
1024-period count is used only for the lock check, where 1024 +- 1 is 0.1 %.
The search reaches codes 1 to 1023.

The reference's phase to the ring at the start of a calibration is
arbitrary, so the search is judged from many phases:

- unit tests: on a stub ring that locks at code 580.7, 27 codes below a
  multiple of 32, the search ends within 7.5 codes of lock from 16
  reference phases over one period, and on five other stub rings from the
  unit bench's own phase it ends within 4 codes of lock;
- `logic_phases` bench (sign-off run): tt seed 4's corrected model, ss
  seed 7's first model and ss seed 10's corrected model moved to lock at
  code 581, each from 32 phases 125 ps apart, 96 calibrations, every one
  clean;
- `make phase-sweep`: the 48 seed models of the regression set and that
  moved model, 1,568 calibrations, every one clean, in 32.0 to 45.1 us
  (run on the logic of commit 8ad36a9).

The logic bench also acquires from codes 0 and 1023 and from rings 8 % fast
and slow.

### 4.3 Bang-bang loop

The synchronised sign drives p every cycle (early, the reference first, sets
p and raises the code). The integral code moves one LSB when an 8-bit
accumulator of Ki times the sign carries or borrows, with Ki = 16 by default.
The ph2 sample is taken a quarter period after ph0 n, passes flops at n+1 and
n+2, and p is captured by the DAC on ph0 n+3, so p follows a decision after
2.75 clk250 cycles (11 ns). The integral path takes 4.75 cycles. With the
proportional step of 2 LSB (the DAC's p cell is two units, about 5 ps of
period a cycle) and Ki = 16, a behavioural model of the loop gives a limit
cycle of 17.5 to 24 ps peak to peak with the sign repeating every 14 to 22
cycles. It grows little up to Ki = 32 and becomes unstable at 64.

### 4.4 Registers

The bus master holds each access for two clk250 cycles, so exactly one
slow2 edge takes it into the bus's input flops; the registers act on it two
cycles later, and read data is on bus_rdata from just after the fourth edge
after the launch. A write to a status or unmapped address changes nothing and
sets the sticky bus_err, which is cleared by reset or by a CTRL write with
bit 15 set. Unmapped reads return 0. The registers are listed below.

| Address | Name | Bits | Access | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | [0] start (reads 0), [1] cal_en, [2] auto_start, [3] fll_en, [4] pll_en, [5] code override, [6] trim override, [7] dll override, [15] clear bus_err (reads 0) | RW | 0x001E |
| 0x01 | KI | [7:0] | RW | 0x0010 |
| 0x02 | CODE_SET | [9:0] integral code override | RW | 0x0200 |
| 0x03 | DLL_SET | [7:0] dcdl code, [10:8] mux select, [11] park | RW | 0x0800 |
| 0x04 to 0x0B | TRIM_SET0 to 7 | [5:0] trim overrides | RW | 0x0020 |
| 0x10 | STATUS | [0] cal_ok, [1] trim_sat, [2] cal_busy, [3] fail, [4] locked, [7:5] step, [12:8] time-outs (LOCK, MEASURE, TRIM, RELOCK, whole), [15:13] trim passes | RO | 0x0000 |
| 0x11 | CODE | [9:0] live integral code | RO | 512 |
| 0x12 | DCDL_AVG | [7:0] | RO | 0 |
| 0x13 | COUNT | [11:0] last 1024-period count | RO | 0 |
| 0x14 | CYCLES | [15:0] clk250 cycles of the last calibration | RO | 0 |
| 0x15 | FOUND | [9:0] integral code at the end of the last calibration | RO | 0 |
| 0x18 to 0x1F | TRIM0 to 7 | [5:0] trims found | RO | 32 |
| 0x20 to 0x27 | K_SUM0 to 7 | [11:0] 16 K(k) | RO | 0 |

### 4.5 Training trace

The trace below is one calibration on the model of mismatch seed 2 at the
typical corner, with the parameters that the `ring_cal` bench measured on
the extracted ring for that seed and corrected by what its first codes left
(`signoff sim signoff/cicada8.toml ring_cal --corner tt_25C_1v80` at commit
f043cf9, the model `tests/cases/ringcal_439b9b1/tt_25C_1v80_sample_2_corrected.params`),
run by the logic of commit 8ad36a9. The fll search steps the code from 512
down to 256 and back up, and ends at 484 by about 6 us, where the bang-bang
loop holds it at 483 and 484. MEASURE walks the delay line to each spacing
from 13.0 us; the first preset round at about 19 us takes the worst spacing
error from 12.8 ps to 2.4 ps, a second measurement and round follow, and
RELOCK searches the code again from about 23.9 us. The calibration ends
clean after 36.5 us with 2.7 ps left on the model. The plot
is made by `model/plot_trace.py` from the trace that `python3
model/calibrate.py --trace PARAMS` writes.

![training trace](doc/training_trace.png)

### 4.6 Trim decoupling

A trim bank loads its own node, which delays the edge into that node, and
through that edge and its stage pair it moves the spacings after it too. The
spread is read as shares of a bank's own step (the spacing into node k+d
moves by share[d] of bank k's own step). On the resized ring the
`ring_cal` bench read them alike over the corners and seeds: 1, -0.53 to
-0.58, 0.13 to 0.22, -0.14 to -0.18, 0.42 to 0.47, 0.40 to 0.44, -0.27 to
-0.31 and 0.07 to 0.14 (24 seeds, `signoff sim signoff/cicada8.toml
ring_cal --corner CORNER` at commit f043cf9 for tt_25C_1v80 and
ff_n40C_1v89 and 2fddd18 for ss_125C_1v71, extracted ring). Because the
two rails of a stage answer together, the first spatial harmonic of a
spacing error needs about 2.5 times the trim that a single node would, and a
pairwise search converges on it slowly or, on some rings, walks away from
it (failure note 13.8). Each preset round of TRIM therefore moves every trim
by -G e, G being eight coefficients in 1/4096 of a trim code applied as a
circulant to the measured errors. A round multiplies the error in spatial
harmonic m by 1 - g_m s_m lsb / (32 step), with g_m and s_m the harmonic's
values of G and of the shares, step the delay-line step and lsb the trim
step. `model/decouple.py` fits G, harmonic by harmonic, for the least worst
factor over the seed set `tests/cases/ringcal_439b9b1` (the `ring_cal`
models of the runs above), and `tests/test_decouple.py` checks that the
logic holds the script's values. The ratio of the delay-line step to the
trim step runs from 1.23 at ff to 2.16 at ss, which sets most of the spread
the fit must cover; the worst factor over the 24 seeds is 0.328, so four
rounds leave about a hundredth of the first error.

| d | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Coefficient, 1/4096 code | 20 | 20 | 20 | 22 | 5 | -28 | -28 | -31 |

On the 48 models of that set (each seed's first and corrected model) the
logic ends every calibration clean in two to four rounds, with 1.4 to 5.5 ps
left on the model, the least trim headroom 23 to 30 codes, each within one
code of what the bank's range allows that seed, and 34.6 to 42.9 us (`make
trim-regression` at commit 29407ba).

### 4.7 Trim range against the ring's mismatch

`model/coverage.py` (`make coverage`) asks how large a spacing sigma the
trim range covers for one ring in 10^4. It draws two million rings of
independent node delay errors of sigma s, finds for each the own steps of
the eight banks that null its errors through that corner's shares (from the
`ring_cal` seeds), and takes the quantile q of the trim each way at 1 -
10^-4 in units of s. With R codes each way from mid code, six kept at each
rail, and l the bank's own step in ps, the range covers s = (R - 6) l / q.
The seeds' sigma is sqrt(8/7 mean(rms^2)) of their eight spacing errors
before calibration. q mid holds the trims' mean at mid code, as the logic
does; q centred lets the common mode move, as RELOCK could.

| Corner | q centred | q mid | Own step, ps | Sigma covered, ps (mid) | Seeds' sigma, ps (10 seeds) |
|---|---|---|---|---|---|
| tt_25C_1v80 | 5.40 | 5.79 | 2.51 | 11.4 (10.6) | 7.7 |
| ss_125C_1v71 | 5.13 | 5.54 | 2.77 | 13.1 (12.1) | 7.5 |
| ff_n40C_1v89 | 5.18 | 5.56 | 2.11 | 9.9 (9.2) | 8.4 |

With the trims' mean held at mid code the range covers 1.1 (ff) to 1.6 (ss)
times the sigma that the seeds read at every
corner (`python3 model/coverage.py` on the `ring_cal` runs of `signoff sim
signoff/cicada8.toml ring_cal --corner CORNER`, 10 seeds each, at commit
29407ba for tt and ff and 2fddd18 for ss, and the `ring_trim` runs at
commit 29407ba, all on the extracted ring). Before the resizing of the
phase buffers' input inverter (failure note 12.1) the seeds read about
32 ps at tt against about 10 ps covered.

## 5 Model

The real-number model (`model/rnm_*.sv`) closes the logic's loops in Icarus.
The DAC model captures the code on ph0 and gives the ring frequency from a
table of measured points, the ring model makes eight edges whose node delays
are T0/8 plus each node's offset and the trims spread by their shares
(section 4.6), the mux adds each leg's measured
skew, and the detector model gives an unknown output from the first input's
rise until its resolve time after the second. Every parameter comes from
block simulations that the `model` and `lane` benches make at their own
corner through the sign-off header and netlist (`benches/blockparams.py`):
the ring with the DAC, the phase buffers and the lane's loads at several
codes, the trim response to a pattern of codes held for two periods, the mux
and delay line, the detector's offset and
resolve time, the driver's resistance and edges, and the channel's pulse.
Parameters are written in the run folder only. `model/eye.py` gives the
statistical eye at a BER of 1e-12 from the pulse response, 4 ps rms of
random jitter and the calibrated spacings, and states each assumption in the
run folder's `model_eye.txt`. `model/budget.py` prints the budgets of the
architecture against measured figures (`make budget`).

The lane bench checks the model's frequency on transistors before the lane
starts (design review T3). After the logic picks a code on the model, the
ring with its lane loads runs at that code and those trims, the model's
frequency offset and slope near that code are corrected and its table's
further points scaled by the check's ratio to the table at the code, the
calibration is run again on the corrected model, and the lane starts at the integral code
and p whose corrected frequency is nearest 250 MHz, with p held. The
corrected model takes its p cell from the slope of two settled checks 16
codes apart. The model's own block runs still read the ring from its
operating point over its first 23 ns, while the nbias node settles (failure
note 7.13), so the model bench's p cell reads about three times the settled
step and its point near code 448 about 0.5 % slow; its loop figures carry
that error.

## 6 Crossed corners

`make crossed` runs each block's shortest bench once at four crossed
corners, outside CI: the skewed process corners sf and fs at 25 C and 1.8 V,
slow transistors at -40 C and 1.71 V with the kit's resistors and
capacitors at their low extreme, and fast transistors at 125 C and 1.71 V
with the passives at their high extreme (vdrv 0.25 V at sf and fs,
0.2375 V at the other two). The corners are defined in
`sweeps/crossed.toml`, which adds them to the sign-off configuration. The
table below gives each bench's result on the resized ring (extracted) as
the bench reported it, failures included: ring_dac from `signoff sim
sweeps/crossed.toml ring_dac --corner CORNER` on the circuits of commit
6ecb914 (26 and 14 um enable switches, the DAC's regular-threshold
amplifiers),
ring_trim, driver_rl, dcdl, bbpd and dll_sign at commit 0e869b5 (`make crossed JOBS=3 CROSSED_BENCHES="ring_trim driver_rl dcdl
bbpd dll_sign"`), and retimer and model at commit 6d7ee81 with the
single-tree port logic (`make crossed JOBS=1 CROSSED_BENCHES=retimer`, then
`CROSSED_BENCHES=model`).

| Bench | sf_25C_1v80 | fs_25C_1v80 | ss_n40C_1v71 | ff_125C_1v71 |
|---|---|---|---|---|
| driver_rl: return loss dB, Rs ohm | 14.7, 37.3 to 37.7 | 14.4, 38.5 to 38.9 | 12.5, 32.9 to 33.5 | 16.9, 45.1 to 45.5 |
| driver_rl: off-state pad load, fF | 68.2 (over 30) | 86.3 (over 30) | 81.1 (over 30) | 75.6 (over 30) |
| dcdl: step, range, code 0, ps | 7.3, 1108, 221 | 6.8, 1055, 222 | 7.5, 1143, 281 | 6.6, 1197, 214 |
| bbpd: offset ps, resolve ns | 0.05, 0.41 | 0.04, 0.39 | 0.09, 0.61 | 0.04, 0.34 |
| dll_sign: wrong signs of 16 | 0 | 0 | 0 | 0 |
| ring_dac: f at code 0 trims 63, f at 1023 trims 0, MHz | 139.8, 411.1 | 161.1, 448.7 | 128.2, 364.5 | 174.7, 492.9 |
| ring_dac: fastest ring in LOCK (code 1023, trims 32), MHz | 325.0 | 358.0 | 299.5 | 378.5 |
| ring_dac: LSB near 250 MHz, %; carry phase hit, ps | 0.055, 20.5 (over 5) | 0.065, 24.0 (over 5) | 0.054, 9.5 (over 5) | 0.066, 26.4 (over 5) |
| ring_dac: power near 250 MHz, mW | 0.379 (over 0.3) | 0.375 (over 0.3) | 0.338 (over 0.3) | 0.373 (over 0.3) |
| ring_trim: code for 250 MHz; step ps; range ps; DNL LSB | 643; 3.29 to 3.35; 102.2; 0.64 | 438; 3.17 to 3.23; 98.8; 0.52 | 769; 2.78 to 2.83; 86.4; 0.51 | 334; 3.63 to 3.67; 113.3; 0.54 |
| retimer: setup, hold margin, ps | 1538, 755 | 1623, 693 | 1402, 788 | 1592, 701 |
| model: locked, BER eye width UI | 1, 0.754 | 1, 0.790 | 1, 0.642 | 1, 0.784 |

Every block holds its rows at these corners except the known misses of
the three corners of the specification (off-state pad load, carry phase
hit, DAC power) and one found here. The ring_trim and model rows are of the
ring before its enable switches were widened, and have not been run on the
redrawn ring. At ss_n40C_1v71 the DAC's output settles (0.005 LSB of
drift in the last 10 ns of a code, against 0.1), and the DAC is monotonic.
At ff_125C_1v71 the fastest ring the logic can command in LOCK is 378.5 MHz,
a period of 2.642 ns, shorter than the 2.832 ns at which the fast Liberty
is timed and the 2.928 ns of the typical one (section 9). The typical
Liberty's setup slack (+1.333 ns) would cover the 0.286 ns shorter period,
but no Liberty of fast transistors at 125 C and 1.71 V is timed (pending
`crossed_corners`). Each run also ran the bench at its corner moved to
-40 C, because `signoff sim` runs the rows' `at` settings at any corner it
is given; those figures are not listed.

### 6.1 The slow corner, cold

Slow transistors with the slow corner's own passives (the kit's resistors
and capacitors at their high extreme) at -40 C and 1.71 V, vdrv 0.2375 V,
is the slowest ring inside the specification's temperature and supply
ranges. CI runs the ring_dac and model benches there once more, as the
sign-off corner ss_125C_1v71 moved to -40 C (`at = {temp = [-40]}` on rows
`dac_f_lock_cold`, `dac_f_max_cold` and `model_lock_cold`). The lane bench
was run there once outside CI (`signoff sim signoff/cicada8.toml lane
--corner ss_125C_1v71 --at temp=-40` at commit 6ecb914, 22.2 minutes of
ngspice time).

| Figure | Source | ss, high passives, -40 C, 1.71 V | Limit |
|---|---|---|---|
| Fastest ring in LOCK (code 1023, trims 32), MHz | extracted ring | 264.9 | at least 262.5, 250 and 5 % (project) |
| Ring at code 1023 and trims 0, MHz | extracted ring | 346.4 | at least 340 (project) |
| Ring at code 0 and trims 63, MHz | extracted ring | 107.7 | at most 180 (project) |
| DAC LSB near 250 MHz (16-code step below the carry), % | extracted ring | 0.043 | at most 0.1 (project) |
| DAC monotonic; output drift in the last 10 ns of a code, LSB | extracted ring | yes; 0.046 | (project); at most 0.1 |
| DAC carry phase hit, 895 to 896 and back, ps | extracted ring | 8.5 | at most 5 (project) |
| Calibration on the model: locked; time, us | model | 1; 31.9 | 1; at most 60 |
| Eye width at BER 1e-12, UI (4 ps rms jitter, calibrated spacings) | model estimate | 0.664 | at least 0.40 at the corners of the specification |
| PRBS7 bits compared at the far end, bit errors | extracted ring | 272, 0 | at least 254, 0 |
| Far-end eye width, UI; eye height, mV | extracted ring | 0.931; 175.1 | at least 0.70; at least 120 |
| Energy, pJ/bit | extracted ring | 2.53 | at most 4 |
| Forwarded clock period against 4 ns, %; worst spacing from T/8, ps | extracted ring | 0.009; 2.78 | at most 0.25; at most 25 (project) |
| Model's eye width and height against the lane's, % | model and extracted ring | 15.9, 10.4 | at most 20; stretch 20 |
| Logic's code on the model, and the lane's code and p | model and extracted ring | 939; 884, 1 |  |

The ring and model rows come from the ring_dac and model benches of the
clean-clone run of commit 6ecb914. The lane runs at code 884 here, against
390, 391 and 371 at the three corners of the specification (section 2); the
ring's enable switches, between the rails and its starving devices, are
sized for this corner (`blocks/ring_vco.sp`). The carry phase hit is over
its limit here as at every corner (pending `dac_phase_hit`).

## 7 Cost of the sign-off run

`.ci/run` on a clean clone of commit 6ecb914 with an empty HOME, on the
8-core machine with nothing else running, took 28.9 minutes from start to
verdict and 183 CPU-minutes in all (user and system time of `.ci/run` and
everything it started, measured with `/usr/bin/time`). That is within the
plan's hard limit of 60 minutes, its aim of 30 minutes and its budget of 235
CPU-minutes. The run of commit 032f211 took 61.3 minutes and 398
CPU-minutes, and there the decks of blocks that this release does not touch
(retimer, dcdl and dll_sign) took two to three times their time here, so the
same run can take about twice as long on another day's machine of this kind.
The table below gives each bench's ngspice time at each corner in this run,
summed from the `Total elapsed time` that `rusage all` prints at the end of
every deck. The sign-off runs, the flow's two threads and the phase sweep's
calibrations share the eight cores (6.3 busy on average over the run), so
these times are longer than each deck takes alone. The lane decks, which
start first and end last, set the run's length. The flow's figure is its own
count of CPU time. The logic bench and the phase sweep run Icarus, which
prints no time: they took 1.2 and 1.4 minutes from first to last output file
with two and three simulations at once, so at most 2.4 and 4.3 CPU-minutes.

| Bench | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Total, minutes | Budget (section 7.8 of the plan) |
|---|---|---|---|---|---|
| lane (model part, two frequency checks, lane deck) | 19.5 | 19.6 | 24.6 | 63.7 | 75 |
| ring_cal (10, 4 and 4 seeds) | 22.5 | 7.8 | 11.3 | 41.7 | 60 |
| model (and at ss_125C_1v71 moved to -40 C: 2.8) | 3.1 | 3.2 | 3.8 | 12.9 | 20 |
| ring_dac (and at ss_125C_1v71 moved to -40 C: 3.0) | 4.2 | 4.8 | 5.3 | 17.3 | |
| ring_trim | 1.6 | 1.8 | 1.9 | 5.2 | |
| retimer | 1.3 | 1.2 | 1.5 | 4.0 | |
| dll_sign | 1.1 | 0.9 | 1.1 | 3.1 | |
| dcdl | 0.7 | 0.8 | 0.7 | 2.2 | |
| driver_rl | 0.3 | 0.3 | 0.5 | 1.1 | |
| bbpd | 0.4 | 0.3 | 0.4 | 1.1 | |
| mux_mismatch (8 seeds) | 1.0 |  |  | 1.0 | |
| bbpd_mismatch (8 seeds) | 1.0 |  |  | 1.0 | |
| ring (drawn ring alone, `signoff/ring_vco.toml`) | 0.2 | 0.2 | 0.2 | 0.6 | |
| channel | 0.2 |  |  | 0.2 | |
| Block benches together | | | | 36.8 | 40 |
| flow (CPU-minutes, two threads) | | | | 14.1 | 10 |
| logic bench and `logic_phases` (Icarus, at most 2.4 and 4.3) and planted faults (ngspice 7.6) | | | | 14.3 | 10 |

Two lines are over their share: the flow (pending `flow_cost`) and the logic
benches with the planted faults (pending `logic_cost`). The runs at the slow
corner moved to -40 C (section 6.1) add 5.8 minutes. The drawn ring costs no
more to simulate than its schematic: the build merges each transistor's
fingers and folds couplings under 0.1 fF to ground (failure note 10.9). The
eighteen seeds and the three lane decks are about three fifths of the run.
Two cuts tried on the schematic, about a tenth of each calibration seed
(failure note 9.10) and of the lane and model decks, are not in this
release; the tests and the drawn ring's sign-off run before the lane's
sign-off starts (failure note 15.4).

## 8 Ring layout

The ring VCO is drawn in Magic by `layout/ring_vco.tcl` (`make layout`,
about 5 s), from the kit's device generators with every wire, contact and
label placed at explicit coordinates. The build writes
`build/layout/ring_vco.gds` and the netlist that every bench listing
`ring_vco` simulates, `build/layout/ring_vco.spice`: Magic's flat
extraction, capacitance only, with each transistor's fingers merged into one
device (nf set, junctions summed) and couplings under 0.1 fF moved to ground
on both nets (`layout/merge_fingers.py`). Sign-off (`signoff/ring_vco.toml`)
checks it against the schematic and runs DRC (the kit's KLayout deck and
Magic's full rules) and LVS on the GDS. `doc/ring_vco_layout.png` is made
from the GDS by `layout/plot_layout.py` (`make layout-plot`).

8.1 Placement. The four stages form a pinwheel about the block's centre:
stage k is stage 0 turned clockwise by k quarter turns, so every stage,
link and feed is a rotated copy of stage 0's. A stage holds its two rails
mirrored about its centre line: the p rows of both rails share one n-well
on the vdd rail at the centre line, a channel of met3 tracks (one a net)
runs between each p row and its n row, and each rail's trim bank sits on
its n row's vss rail at the stage's outer edge. The inputs enter the left
end at +-0.4 um and the outputs leave the right end at +-1.2 um; the
latch's crossing, node a to the latch input of rail b and node b to that
of rail a, is at the right end. Bias, vdd and vss come up a 5.5 um gap at
each stage's left end from four concentric met3 rings in the block's
centre; stage 0's gap also carries the enables and leads on to the bias
and enable cell above it.

8.2 Wiring of a node. Node n of a stage's rail leaves the drains of its
inverter, latch half and hold devices on met2 risers into the channel's
node track (met3), which bias tracks (ictl below, nbias above) shield from
the latch input and inverter input tracks. From the node track a met3
riser climbs to the bank's node pad, and the track runs on to the right
end, where the node crosses to the other rail's latch input and turns to
its output. The link to the next stage runs 3 um on met3 and then about
37 um on met2 beside the next stage's side, its two wires 3.2 um apart,
closing to +-0.4 um at the input; the shorter wires of a link carry a
sideways bump that makes all eight link wires one length. In the link
from stage 3 to stage 0 the wires turn in swapped order and so cross once,
met2 over met3; the other three links turn in order, with the same length
and layers. At the next stage the input climbs a met2 riser to the input
track, which reaches the gates of the inverter's switch pair.

8.3 Figures. The drawn ring passes DRC in the kit's KLayout deck and in
Magic's full rules, and LVS matches its schematic (`signoff run
signoff/ring_vco.toml`, last line `SIGNOFF PASS`, in the clean-clone runs of
commits 51a4416 and 032f211, which draw the same ring). It measures 146.0
by 146.0 um (21,322 um2). Fed alone by a 74 uA bench reference through a
kit mirror, trims at mid code and each node loaded by its phase buffer
(bench `ring` in the clean-clone run of commit 032f211), its eight
spacings and node wiring read as below.

| Figure | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| Frequency, MHz | 249.8 | 247.2 | 256.2 | near 250 |
| Largest spacing from T/8, rising edges, ps | 2.43 | 2.47 | 2.36 | at most 5 (stretch 2, missed) |
| Largest spacing from T/8, falling edges, ps | 3.05 | 2.72 | 3.28 | printed |
| Node wiring, each node, fF | 55.1 to 55.9 | same | same | printed |
| Spread of the node wiring, fF | 0.76 | same | same | printed |
| Ring power, mW | 1.70 | 1.63 | 1.82 | printed |

Rail a's nodes carry up to 0.76 fF more wiring than rail b's, from the latch
crossing and the stage's left end, and the crossing link moves n7's and
n3's spacings by about 2 ps; a hand run of the ring bench on the schematic
with one node's wire load 2 fF heavier read about 1.9 ps of spread a
femtofarad. The extraction is one netlist for every
corner.

The drawn ring against its schematic with estimated wire loads is listed
below. The schematic figures are those of the release before the drawn ring
(commit 20e3afc, 50 nA DAC unit, the previous trim bank); the extracted ones
come from the ring_trim bench of the clean-clone run of commit 6ecb914 on
the ring as resized for matching and redrawn with 26 and 14 um enable
switches (72 nA unit, bits 3 to 5 of each bank switched straight to vss,
starving NMOS at L = 0.42 um). The ring current is the DAC's nominal current
at ring_trim's code, 72 nA times 690 fixed units plus the code. With its
cells' drains held at vr the DAC delivers 3 to 6 % less: 74.0, 75.3 and
72.3 uA at those codes (operating points of the DAC and the drawn ring,
trims 32, at commit 6ecb914).

| Figure | Source | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|---|
| Ring current at 250 MHz, trims 32 (ring_trim's code), uA | schematic | 58.1 (522) | 59.5 (549) | 56.8 (495) |
| | extracted | 77.8 (391) | 78.1 (395) | 77.2 (383) |
| Node load at mid code, fF | schematic | 160.4 | 181.8 | 143.4 |
| | extracted | 188.3 | 204.0 | 176.7 |
| Trim step, all banks at one code, ps | schematic | 3.27 to 3.32 | 3.52 to 3.57 | 2.95 to 3.01 |
| | extracted | 3.19 to 3.27 | 3.55 to 3.60 | 2.76 to 2.80 |
| Trim range each way, ps | schematic | 101.8 | 109.5 | 92.1 |
| | extracted | 99.2 | 111.4 | 85.5 |
| Trim DNL, worst bit, LSB | extracted | 0.58 | 0.63 | 0.68 |

## 9 Logic timing and flow

The port logic runs on one clock tree, clk250, which is ph0 at the logic's
port. Its slow parts step on enables from small counters: the register bus,
the dll decision and the loop's integral on every second edge (slow2), and
the sequencer and fll on every fourth (slow4), which is also a slow2 edge.
The registers, sequencer and fll load in step banks (`logic/step_bank.sv`,
`logic/step_slice.sv`): slices of up to 32 flops that the flow keeps whole,
each with its own enable flop fed one cycle ahead, so no enable is buried in
the next-state logic. d, p, b and u leave flops with nothing after them.
`flow/` holds the stock OpenROAD flow's design configuration
(`config.mk`), the constraints (`cicada8_port.sdc`), three hook scripts
and the bench's report script (`report.tcl`); `make flow` or the `flow` bench runs it on sky130hd with the kit's
slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty, and nothing of the
stock flow is copied or edited. The clocks are listed below.

| Clock | Period | Source |
|---|---|---|
| clk250 | 3.061, 2.928 and 2.832 ns at the slow, typical and fast Liberty | the fastest ring the logic can command in LOCK and RELOCK (code 1023, trims 32) at the sign-off corner each Liberty stands for: 326.7 MHz at ss_125C_1v71, 341.5 at tt_25C_1v80 and 353.1 at ff_n40C_1v89 (ring_dac bench, f_lock_max_mhz) |
| ph2 | as clk250, a quarter period late | the pll detector's sampler |
| mux_c | as clk250 | the dll detector's sampler |
| ref_clk | 4.0 ns | the reference |

The ring and the logic share a die, so each Liberty is timed at the ring of
its own corner; the SDC picks the period from `CICADA8_CORNER`, which the
flow bench sets for the report at each Liberty, and the flow's own repair
steps, which see the slow and fast Liberty together, take the slow period,
the only one with little slack.

Every path carries a 5 % derate, early and late. The exceptions to a
one-cycle path are listed below, each with the logic bench case that holds
its source for those cycles.

| Paths | Exception | Reason | Logic bench case |
|---|---|---|---|
| slow2 or slow4 registers to slow2 registers, slow2 to slow4 | multicycle 2, hold 1 | they change only on their own edges | slow_step_multicycle |
| slow4 to slow4 | multicycle 4, hold 3 | the sequencer and fll step every fourth edge | slow_step_multicycle |
| frequency count to the fll | multicycle 2, hold 1 | the count stops two cycles before done | fll_step_multicycle |
| slow reset release to the slow registers, slice enables, the counter's clk250 side, p and held | multicycle 2 on recovery | each holds its reset value for the first two edges | release_multicycle |
| reference window counter and gate | multicycle 2 on ref_clk | they move every second reference edge | window_multicycle |
| to trim, mux_sel, dcdl_code and cal_park | multicycle 2, output delay 0 | the next dll decision is read 8 cycles after a change: the logic's path to the lines takes the first two, and the ring, mux and delay line settle in the third | analog_line_wait |
| bus inputs; bus outputs and status | 0.5 ns max, 0 min; 0.3 ns max, 0 min, from the registers' clock | two-cycle accesses, read data from the fourth edge | bus_errors |
| d; p, b and u | output delay 0.088 ns max; min -0.306 ns (d), -0.006 ns (p, b, u) | kit capture flops on ph0 spines: setup 68 ps and hold -14 ps (retimer bench at commit 9d394c9), 20 ps of spine skew, and up to 0.3 ns of lane buffer on d's hold side | |
| detector inputs and clock crossings | max delay one period, no hold | two-flop synchronisers | |

The flow's figures below come from the `flow` bench in the clean-clone
`.ci/run` of commit 6ecb914 (`signoff run signoff/cicada8.toml`), on the
routed layout with the SDC's derate. The slow Liberty stands for ss_125C_1v71, the typical one for
tt_25C_1v80 and the fast one for ff_n40C_1v89.

| Figure | Slow | Typical | Fast |
|---|---|---|---|
| Setup slack, ns | +0.051 | +1.333 | +1.699 |
| Hold slack, ns | +0.145 | +0.120 | +0.101 |
| d clock-to-output, latest, ns | 2.327 | 1.302 | 0.892 |

| Figure | Value |
|---|---|
| Cells | 6,980 |
| Routing and antenna violations | 0, 0 |
| Clock-to-output against `benches/cosim.py`, ps | 12.2 (at most 100, project) |
| CPU-minutes (two threads) | 14.1, against 10 (open, `flow_cost`) |

The frequency count's done flag leaves the counter's ready flop with no
gate, and the fll takes no count while its own start is high (failure note
14.2); in the run of commit 8ad36a9 that path into the select of the fll's
next values was the worst at the slow Liberty.

The lane and retimer benches co-simulate the logic with the clock-to-output
committed in `benches/cosim.py` from the flow run of commit e84efec. The
flow's cost is over its budget of 10 CPU-minutes: detailed routing alone
took 10.4 in the run of commit 6ecb914 (13 to 16 in earlier runs), and one
access point a pin, met1 at a fifth of its tracks for
global routing and antenna diodes with a 30 % margin were tried (failure
note 11.22). `flow/pre_global_route.tcl` wraps two of OpenROAD's commands
(`pin_access` and `repair_antennas`) to add those options in the stock
global-route step.

## 10 Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and `lane.sp`, which connects them |
| `channel/` | coupled RLGC model of package and board, and its plot script |
| `layout/` | the ring VCO's Magic script, the merge of its extraction and the layout plot script |
| `logic/` | synthesisable SystemVerilog of the port logic (`cicada8_port`) and its one-bit wrapper (`cicada8_lane`) |
| `flow/` | the stock OpenROAD flow's design configuration, constraints and hook scripts for the port logic |
| `model/` | real-number models, calibration harness, logic bench, decoupling fit, trim regression, reference-phase sweep, trim-range Monte Carlo, statistical eye and budget |
| `benches/` | command benches, the bench receiver and the measurement code |
| `tests/` | pytest tests, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `sweeps/` | the crossed-corner configuration of `make crossed` and the mismatch study of `make mismatch-groups` |
| `doc/` | design review table, failure notes and plots |
