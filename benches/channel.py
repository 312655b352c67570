#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# channel.py   loss, pulse check, crosstalk and cursors of the channel
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError  # noqa: E402

CHANNEL      = spicerun.ROOT / "channel" / "channel.sp"
AC_FILE      = "channel_ac.txt"
TRAN_FILE    = "channel_tran.txt"

UI           = 500e-12
PULSE_START  = 1e-9
PULSE_WIDTH  = 500e-12
EDGE         = 75e-12
CLOCK_PERIOD = 4e-9
FAR_LOAD     = "200f"
TSTEP        = 1e-12
TSTOP        = 20e-9
FSTEP        = 10e6
FSTOP        = 20e9

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Three copies of the channel run side by side: 50 ohm ports for S21 and the
# pulse check, the open far end for the cursors, and the clock driving a quiet
# data line for crosstalk and delay. The port source has an AC magnitude of 2,
# so v(pdf) is S21 itself.


def deck_body(channel=CHANNEL):
    t1 = PULSE_START
    t2 = t1 + EDGE
    t3 = t1 + PULSE_WIDTH
    t4 = t3 + EDGE
    pwl = f"pwl(0 0 {t1:g} 0 {t2:g} {{vdrv}} {t3:g} {{vdrv}} {t4:g} 0)"
    high = CLOCK_PERIOD / 2 - EDGE
    clock = f"pulse(0 {{vdrv}} {t1:g} {EDGE:g} {EDGE:g} {high:g} {CLOCK_PERIOD:g})"
    points = int(round(FSTOP / FSTEP))
    return f"""\
.include {channel}

* 50 ohm ports
Vp    psrc  0     dc 0 ac 2 {pwl}
Rpsrc psrc  pdn   50
Rpdf  pdf   0     50
Rpcn  pcn   0     50
Rpcf  pcf   0     50
Xp    pdn   pcn   pdf   pcf   channel

* open far ends
Vo    osrc  0     {pwl}
Rosrc osrc  odn   50
Codf  odf   0     {FAR_LOAD}
Rocn  ocn   0     50
Cocf  ocf   0     {FAR_LOAD}
Xo    odn   ocn   odf   ocf   channel

* clock aggressor, quiet data line
Vx    xsrc  0     {clock}
Rxsrc xsrc  xcn   50
Cxcf  xcf   0     {FAR_LOAD}
Rxdn  xdn   0     50
Cxdf  xdf   0     {FAR_LOAD}
Xx    xdn   xcn   xdf   xcf   channel

.option noinit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17

ac lin {points + 1} 0 {FSTOP:g}
meas ac s21_1ghz_db find vdb(pdf) at=1e9
let loss_1ghz_db = -s21_1ghz_db
print loss_1ghz_db
let s21_re = real(v(pdf))
let s21_im = imag(v(pdf))
wrdata {AC_FILE} s21_re s21_im

tran {TSTEP:g} {TSTOP:g} 0 {TSTEP:g}
linearize v(psrc) v(pdf) v(osrc) v(odf) v(xsrc) v(xcf) v(xdn) v(xdf)
wrdata {TRAN_FILE} v(psrc) v(pdf) v(osrc) v(odf) v(xsrc) v(xcf) v(xdn) v(xdf)
rusage all
.endc
"""


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

TRAN_COLUMNS = ["v(psrc)", "v(pdf)", "v(osrc)", "v(odf)",
                "v(xsrc)", "v(xcf)", "v(xdn)", "v(xdf)"]


def read_sweep(path):
    """S21 of a wrdata file headed 'frequency s21_re s21_im'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["frequency", "s21_re", "s21_im"]:
        raise MeasureError(f"{path}: header is not 'frequency s21_re s21_im'")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 2 or any(len(row) != 3 for row in rows):
        raise MeasureError(f"{path}: rows are not three numbers, or fewer than two")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: non-numeric field")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinite value")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def trapezoid_spectrum(freq, amplitude, start, width, edge):
    """X(f) = A W sinc(f W) sinc(f edge) exp(-j 2 pi f (start + edge/2 + W/2))."""
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def ifft_response(freq, transfer, spectrum, times):
    """y(t) = integral of H(f) X(f) exp(j 2 pi f t) over all f, at times.

    The sweep must be linear from 0 Hz, and the record no longer than half
    the transform period 1/df, so the tail does not wrap onto it.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.size < 2 or freq[0] != 0.0:
        raise MeasureError("the sweep does not start at 0 Hz")
    step = freq[1] - freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6, atol=0):
        raise MeasureError("the sweep is not linear")
    if times[-1] > 0.5 / step:
        raise MeasureError("the record is longer than half the transform period")
    points = 16 * freq.size
    wave = np.fft.irfft(transfer * spectrum, n=points) * points * step
    grid = np.arange(points) / (points * step)
    return np.interp(times, grid, wave)


def pulse_error_pct(simulated, reference):
    """100 max|simulated - reference| / max|reference|."""
    peak = np.max(np.abs(reference))
    if not peak > 0:
        raise MeasureError("the reference pulse is zero")
    return 100 * np.max(np.abs(np.asarray(simulated) - reference)) / peak


def cursors(times, wave, amplitude, ui=UI, pre=1, post=3):
    """h(k) = wave(t_peak + k UI) / amplitude for k = -pre .. post."""
    if not amplitude > 0:
        raise MeasureError("the pulse amplitude is not positive")
    peak = times[np.argmax(wave)]
    offsets = np.arange(-pre, post + 1) * ui
    if peak + offsets[0] < times[0] or peak + offsets[-1] > times[-1]:
        raise MeasureError("a cursor falls outside the record")
    return np.interp(peak + offsets, times, wave) / amplitude


def crosstalk_pct(victim, swing):
    """100 max|victim| / aggressor swing."""
    if not swing > 0:
        raise MeasureError("the aggressor does not switch")
    return 100 * np.max(np.abs(victim)) / swing


def line_delay(times, source, far):
    """First rising crossing of half the source swing, far end less source."""
    low, high = np.min(source), np.max(source)
    if not high > low:
        raise MeasureError("the source does not switch")
    half = (low + high) / 2
    starts = measure.crossings(times, source, half, "rise")
    ends = measure.crossings(times, far, half, "rise")
    if starts.size == 0 or ends.size == 0:
        raise MeasureError("no rising crossing of half the swing")
    return ends[0] - starts[0]


def measure_run(rundir):
    """Figures from the data files that the deck wrote."""
    freq, s21 = read_sweep(Path(rundir) / AC_FILE)
    wave = measure.read_wrdata(Path(rundir) / TRAN_FILE, TRAN_COLUMNS)
    time = wave["time"]

    # pulse against the inverse FFT of S21
    spectrum = trapezoid_spectrum(freq, np.max(wave["v(psrc)"]), PULSE_START,
                                  PULSE_WIDTH, EDGE)
    reference = ifft_response(freq, s21 / 2, spectrum, time)
    figures = {"pulse_err_pct": pulse_error_pct(wave["v(pdf)"], reference)}

    # crosstalk and delay
    swing = np.max(wave["v(xsrc)"]) - np.min(wave["v(xsrc)"])
    figures["next_pct"] = crosstalk_pct(wave["v(xdn)"], swing)
    figures["fext_pct"] = crosstalk_pct(wave["v(xdf)"], swing)
    figures["delay_ns"] = 1e9 * line_delay(time, wave["v(xsrc)"], wave["v(xcf)"])

    # open-end pulse cursors
    names = ["h_m1", "h0", "h1", "h2", "h3"]
    figures.update(zip(names, cursors(time, wave["v(odf)"], np.max(wave["v(osrc)"]))))
    return {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------


def run(corner):
    for name in (AC_FILE, TRAN_FILE):
        (Path(corner.rundir) / name).unlink(missing_ok=True)
    figures = spicerun.run(corner, "channel", deck_body(), ["loss_1ghz_db"])
    try:
        figures.update(measure_run(corner.rundir))
    except MeasureError as error:
        raise spicerun.SpiceError(f"channel: {error}")
    return figures


def bench(corner):
    spicerun.emit(run(corner))


if __name__ == "__main__":
    spicerun.main(bench)
