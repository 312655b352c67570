# ------------------------------------------------------------------------------
# test_logic_units.py   control logic units on stub loops in Icarus
# ------------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOGIC = ROOT / "logic"

CONTROL = ["sync2.sv", "reset_sync.sv", "step_enable.sv", "step_bank.sv", "step_slice.sv",
           "freq_count.sv", "fll.sv", "bbpi.sv", "dac_encode.sv", "cal_seq.sv", "regs.sv",
           "prbs7.sv", "tx_data.sv", "cicada8_port.sv", "cicada8_lane.sv"]

# vvp stops a hung bench long before this; the limit only guards against a crash
TIMEOUT_S = 120


# ------------------------------------------------------------------------------
# Icarus runs and parsing
# ------------------------------------------------------------------------------
def build(tmp_path, bench, top, sources=CONTROL, options=()):
    """Compile BENCH with the named logic files and return the image."""
    target = tmp_path / f"{top}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", top, *options, "-o", str(target),
         *[str(LOGIC / name) for name in sources], str(CASES / bench)],
        capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    return target


def run(image, *plusargs):
    """Run IMAGE and return its printed lines, less Icarus's own."""
    result = subprocess.run(["vvp", "-n", str(image), *plusargs],
                            capture_output=True, text=True, timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line.strip() for line in result.stdout.splitlines()
             if line.strip() and "$finish" not in line and not line.startswith("VCD")]
    assert lines, "the testbench printed nothing"
    assert "hung" not in lines, "the testbench hit its guard time"
    return lines


def fields(line, label):
    """Name and value pairs of a LINE that starts with LABEL."""
    words = line.split()
    assert words and words[0] == label, f"expected '{label}' in: {line}"
    words = words[1:]
    assert len(words) % 2 == 0, f"unpaired field in: {line}"
    values = {}
    for name, text in zip(words[::2], words[1::2]):
        assert re.fullmatch(r"-?[0-9.]+", text), f"unknown value {text} in: {line}"
        values[name] = text
    return values


def only(lines, label):
    found = [line for line in lines if line.split()[0] == label]
    assert len(found) == 1, f"{len(found)} lines labelled {label}"
    return found[0]


# ------------------------------------------------------------------------------
# parsing
# ------------------------------------------------------------------------------
def test_fields_refuse_garbled_lines():
    good = fields("first_status step 6 fail 0 cycles 6068", "first_status")
    assert good == {"step": "6", "fail": "0", "cycles": "6068"}
    for line in (CASES / "logic_unit_garbled.txt").read_text().splitlines():
        with pytest.raises(AssertionError):
            fields(line, "first_status")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(AssertionError):
        build(tmp_path, "logic_unit_missing_tb.sv", "logic_unit_missing_tb")


# ------------------------------------------------------------------------------
# freq_count and fll
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def fll_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("fll"), "logic_unit_fll_tb.sv", "logic_unit_fll_tb",
                 ["sync2.sv", "step_bank.sv", "step_slice.sv", "freq_count.sv", "fll.sv"])


def test_counter_windows(fll_image):
    counts = {int(line.split()[1]): int(line.split()[3])
              for line in run(fll_image) if line.startswith("window")}

    # 300 MHz against 250 MHz: 76.8, 307.2 and 1228.8 cycles
    assert counts[0] in (76, 77)
    assert counts[1] in (307, 308)
    assert counts[2] in (1228, 1229, 1230)


# ring stub ends in kHz, and the code that gives 250 MHz
SEARCHES = [(178000, 342000, 449.1), (180000, 340000, 447.6), (100000, 251000, 1016.2),
            (248000, 400000, 13.5), (150000, 500000, 292.3)]


@pytest.mark.parametrize("low, high, ideal", SEARCHES)
def test_fll_search_lands_near_lock(fll_image, low, high, ideal):
    lines = run(fll_image, f"+low={low}", f"+high={high}")
    search = fields(only(lines, "search"), "search")
    check = fields(only(lines, "check"), "check")
    assert abs(int(search["code"]) - ideal) <= 4

    # 3 windows of 64 and 6 of 256 periods are 6.9 us, with hand-over cycles
    assert 6912 <= int(search["time_ns"]) <= 7700
    assert abs(int(check["count"]) - 1024) <= 1 and check["match"] == "1"


# A ring whose 250 MHz code (580.7) lies 27 codes below a multiple of 32, at
# 0.13 MHz a code: from every reference phase the search ends within one
# count of its 256-period window (0.98 MHz, 7.5 codes).
@pytest.mark.parametrize("delay", [250 * k for k in range(16)])
def test_fll_search_from_every_reference_phase(fll_image, delay):
    lines = run(fll_image, "+low=174500", "+high=307500", f"+ref_delay_ps={delay}")
    search = fields(only(lines, "search"), "search")
    assert abs(int(search["code"]) - 580.7) <= 7.5


# the steps reach codes 1 to 1023 from 512
@pytest.mark.parametrize("low, high, code, count", [(260000, 400000, 1, 1065),
                                                    (100000, 240000, 1023, 983)])
def test_fll_search_out_of_range(fll_image, low, high, code, count):
    lines = run(fll_image, f"+low={low}", f"+high={high}")
    assert int(fields(only(lines, "search"), "search")["code"]) == code
    check = fields(only(lines, "check"), "check")
    assert abs(int(check["count"]) - count) <= 1 and check["match"] == "0"


# ------------------------------------------------------------------------------
# bbpi
# ------------------------------------------------------------------------------
def test_bbpi_carry_borrow_saturation_freeze(tmp_path):
    lines = run(build(tmp_path, "logic_unit_bbpi_tb.sv", "logic_unit_bbpi_tb", ["bbpi.sv"]))
    seen = {line.split()[0]: fields(line, line.split()[0]) for line in lines}
    assert seen["reset"] == {"code": "512", "p": "0"}

    # Ki 64 from half a fraction: two carries in eight, then two borrows
    assert seen["early8"] == {"code": "502", "p_high": "8"}
    assert seen["late8"] == {"code": "500", "p_high": "0"}
    assert seen["late3"] == {"code": "499"}

    assert seen["top"]["code"] == "1023"
    assert seen["top_back"]["code"] == "1022"
    assert seen["bottom"]["code"] == "0"
    assert seen["bottom_back"]["code"] == "1"
    assert seen["frozen"] == {"code": "300", "p_high": "0"}
    assert seen["stopped"] == {"code": "300", "p_high": "0"}


# ------------------------------------------------------------------------------
# regs
# ------------------------------------------------------------------------------
def register_blocks(lines):
    """Reads of the twelve control registers after each labelled dump."""
    blocks, label = {}, None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[1] == "outputs":
            label = words[0]
            blocks[label] = {"outputs": " ".join(words[2:]), "reads": []}
        elif words[0] == "read" and label is not None and len(blocks[label]["reads"]) < 12:
            blocks[label]["reads"].append((words[1], words[2], words[4]))
    return blocks


def test_regs_map_and_refused_writes(tmp_path):
    lines = run(build(tmp_path, "logic_unit_regs_tb.sv", "logic_unit_regs_tb",
                      ["step_bank.sv", "step_slice.sv", "regs.sv"]))
    blocks = register_blocks(lines)
    reset = [value for _, value, _ in blocks["reset"]["reads"]]
    assert reset == ["001e", "0010", "0200", "0800"] + ["0020"] * 8
    written = [value for _, value, _ in blocks["written"]["reads"]]
    assert written == ["00f6", "0021", "03c5", "0a7e", "0020", "0020", "0011",
                       "0020", "0020", "0020", "0020", "003f"]

    # status, unmapped and top-of-map writes change nothing and set the flag
    for label in ("status_write", "unmapped_write", "top_write"):
        assert blocks[label]["outputs"] == blocks["written"]["outputs"]
        assert [v for _, v, _ in blocks[label]["reads"]] == written
        assert all(err == "1" for _, _, err in blocks[label]["reads"])
    assert all(err == "0" for _, _, err in blocks["written"]["reads"])

    # status reads return their inputs
    reads = {address: value for address, value in
             (line.split()[1:3] for line in lines if line.startswith("read "))}
    assert reads["10"] == "40d1" and reads["11"] == "01c1" and reads["12"] == "0029"
    assert reads["13"] == "0400" and reads["14"] == "1d4c" and reads["15"] == "01c3"
    assert [reads[f"{0x18 + k:02x}"] for k in range(8)] == [f"{30 + k:04x}" for k in range(8)]
    assert [reads[f"{0x20 + k:02x}"] for k in range(8)] == [f"{640 + 3 * k:04x}" for k in range(8)]

    # the flag clears only on a control write with bit 15, start is one pulse
    tail = [line for line in lines if line.startswith("read 00")][-2:]
    assert tail == ["read 00 00f6 err 1", "read 00 00f6 err 0"]
    assert [line for line in lines if line.startswith("start")] == ["start 1", "start 0"]


# ------------------------------------------------------------------------------
# cal_seq on stubs
# ------------------------------------------------------------------------------
OFFSETS = [12, -7, 20, -15, 3, -9, 0, -14]
ROUNDS = 4


def cal_seq_coefficients():
    """The decoupling coefficients that cal_seq.sv holds, in 1/4096 of a code."""
    text = (LOGIC / "cal_seq.sv").read_text()
    body = text[text.index("function automatic logic signed [5:0] decouple"):]
    body = body[:body.index("endfunction")]
    values = [int(sign + digits) for sign, digits
              in re.findall(r"return\s+(-?)6'sd(\d+);", body)]
    assert len(values) == 8
    return values


def stub_sums(offsets, trims):
    """K sums of the stub: the line dithers between the last code shorter
    than the spacing and the next, half its codes on each."""
    sums = []
    for k, offset in enumerate(offsets):
        spacing = 500 + offset + 4 * (trims[(k + 1) % 8] - 32)
        below = -(-(spacing - 300) // 5) - 1
        sums.append(16 * below + 8)
    return sums


def stub_calibration(offsets, coefficients, rounds=ROUNDS):
    """K sums, delay-line average, node trims and rounds that cal_seq must
    give on the stub.

    The stub spacing is 500 + offset + 4 ps a trim code of its own node alone
    and the stub line 300 + 5 ps a code. Each round measures, averages and
    moves every trim by the rounded preset; rounds end when the largest move
    is one code, after ROUNDS, or when a move over two codes does not shrink. The
    stub has none of a ring's spread into later nodes, so its rounds grow,
    and the searches then end each trim on the lowest code whose spacing is
    longer than the line at the last average.
    """
    trims, last_move = [32] * 8, 0
    for count in range(1, rounds + 1):
        sums = stub_sums(offsets, trims)
        total = sum(sums)
        average = (total + 64) >> 7
        error = [8 * sums[(n - 1) % 8] - total for n in range(8)]
        moved = []
        for bank in range(8):
            acc = sum(coefficients[(bank - n) % 8] * error[n] for n in range(8))
            moved.append(min(max(trims[bank] - ((acc + 2048) >> 12), 0), 63))
        move = max(abs(a - b) for a, b in zip(moved, trims))
        trims = moved
        diverging = count > 1 and move >= last_move and move > 2
        last_move = move
        if diverging or move <= 1 or count == rounds:
            break
    if diverging:
        line = 300 + 5 * average
        for k, offset in enumerate(offsets):
            trims[(k + 1) % 8] = min(max(32 + (line - 500 - offset) // 4 + 1, 0), 63)
    return sums, average, trims, count, diverging


def test_stub_calibration_known_answer():
    coefficients = [25, 17, 11, 11, 0, -25, -20, -19]
    sums, average, trims, count, diverging = stub_calibration(OFFSETS, coefficients)
    assert count == 2 and diverging
    assert sums == [664, 632, 632, 584, 616, 616, 648, 664]
    assert average == 40
    assert trims == [36, 30, 34, 28, 36, 32, 35, 33]

    # a single round stops on its preset
    sums, average, trims, count, diverging = stub_calibration(OFFSETS, coefficients, 1)
    assert count == 1 and not diverging
    assert sums == [680, 616, 696, 584, 648, 616, 632, 600]
    assert trims == [38, 31, 33, 27, 31, 30, 33, 33]


@pytest.fixture(scope="module")
def cal_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("cal"), "logic_unit_cal_seq_tb.sv",
                 "logic_unit_cal_seq_tb", ["step_bank.sv", "step_slice.sv", "cal_seq.sv"])


def calibration(lines, label):
    status = fields(only(lines, f"{label}_status"), f"{label}_status")
    nodes = [line for line in lines if line.startswith(f"{label}_node ")]
    assert len(nodes) == 8
    trims = [int(line.split()[3]) for line in nodes]
    sums = [int(line.split()[5]) for line in nodes]
    return status, trims, sums


def check_clean(status, trims, sums, offsets, rounds=ROUNDS):
    expected_sums, average, expected_trims, count, _ = stub_calibration(
        offsets, cal_seq_coefficients(), rounds)
    assert status["step"] == "6" and status["fail"] == "0"
    assert status["cal_ok"] == "1" and status["trim_sat"] == "0"
    assert status["timeouts"] == "00000" and status["locked"] == "1"
    assert status["park"] == "1" and status["busy"] == "0" and status["freeze"] == "0"
    assert int(status["avg"]) == average
    assert int(status["rounds"]) == count
    assert sums == expected_sums
    assert trims == expected_trims
    assert int(status["cycles"]) < 15000


def test_cal_seq_clean_and_repeated(cal_image):
    lines = run(cal_image, "+restart=1")
    assert only(lines, "started") == "started step 1 park 1"
    for label, offsets in (("first", OFFSETS), ("second", OFFSETS[:5] + [25] + OFFSETS[6:])):
        check_clean(*calibration(lines, label), offsets)

    # every calibration begins from mid trims
    assert only(lines, "reloaded") == "reloaded trims 820820820820 step 1"


def test_cal_seq_single_round(tmp_path):
    image = build(tmp_path, "logic_unit_cal_seq_tb.sv", "logic_unit_cal_seq_tb",
                  ["step_bank.sv", "step_slice.sv", "cal_seq.sv"],
                  ["-Plogic_unit_cal_seq_tb.ROUNDS=1"])
    check_clean(*calibration(run(image), "first"), OFFSETS, rounds=1)


def test_cal_seq_retries_lock_count(cal_image):
    status, trims, _ = calibration(run(cal_image, "+check_fails=1"), "first")
    assert status["cal_ok"] == "1" and status["step"] == "6"
    assert trims == stub_calibration(OFFSETS, cal_seq_coefficients())[2]


# step reached, time-out flags (whole, relock, trim, measure, lock) and cycles
FAILURES = [
    ("+no_ref=1", "1", "00001", 5001),
    ("+no_toggle=1", "1", "00001", 5001),
    ("+check_fails=3", "1", "00001", 5001),
    ("+stuck=1", "2", "00010", None),
]


@pytest.mark.parametrize("plusarg, step, timeouts, cycles", FAILURES)
def test_cal_seq_timeouts_fail(cal_image, plusarg, step, timeouts, cycles):
    status, _, _ = calibration(run(cal_image, plusarg), "first")
    assert status["fail"] == "1" and status["cal_ok"] == "0"
    assert status["step"] == step and status["timeouts"] == timeouts
    assert status["park"] == "1" and status["busy"] == "0"
    if cycles is not None:
        assert int(status["cycles"]) == cycles


def test_cal_seq_whole_timeout(tmp_path):
    image = build(tmp_path, "logic_unit_cal_seq_tb.sv", "logic_unit_cal_seq_tb",
                  ["step_bank.sv", "step_slice.sv", "cal_seq.sv"],
                  ["-Plogic_unit_cal_seq_tb.CAL_LIMIT=3000"])
    status, _, _ = calibration(run(image), "first")
    assert status["fail"] == "1" and status["cal_ok"] == "0"
    assert status["timeouts"] == "10000" and status["step"] == "1"
    assert int(status["cycles"]) == 3000


def test_cal_seq_trim_saturation(cal_image):
    status, trims, _ = calibration(run(cal_image, "+offset2=200"), "first")
    assert status["step"] == "6" and status["fail"] == "0"
    assert status["trim_sat"] == "1" and status["cal_ok"] == "0"
    assert trims[3] == 0


# ------------------------------------------------------------------------------
# cicada8_lane around a behavioural ring
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def lane_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("lane"), "logic_unit_lane_tb.sv", "logic_unit_lane_tb")


def lane_figures(lines):
    figures = fields(only(lines, "lane"), "lane")
    spacings = [float(line.split()[2]) for line in lines if line.startswith("spacing ")]
    assert len(spacings) == 8
    period = float(only(lines, "period").split()[1])
    unknown = int(only(lines, "unknown_cycles").split()[1])
    bus = [line.split()[1:] for line in lines if line.startswith("bus ")]
    assert [row[0] for row in bus] == ["status", "code", "status"]
    figures["status"] = bus[0][1]
    figures["code_read"] = bus[1][1]
    figures["errors"] = [row[3] for row in bus]
    assert bus[2][1] == bus[0][1]
    return figures, spacings, period, unknown


# Ring stub: mid range, the top end with a slow-corner delay line and trim,
# the bottom end with a fast-corner line and trim, and node offsets five times
# larger (up to 105 ps).
SLOW = ("+line_zero=325", "+line_step=10.8", "+trim_lsb=4.5")
FAST = ("+line_zero=189", "+line_step=4.64", "+trim_lsb=2.75")
LANES = [(), ("+f_low=100", "+f_high=252", *SLOW), ("+f_low=248", "+f_high=400", *FAST),
         ("+scale=5",)]


# The stub's trims move their own node alone, unlike the ring's, so its
# preset rounds grow and the searches take over; a calibration must still end
# inside the whole calibration's time-out of 60 us.
@pytest.mark.parametrize("stub", LANES)
def test_lane_calibrates(lane_image, stub):
    figures, spacings, period, unknown = lane_figures(run(lane_image, *stub, "+run_us=62"))
    assert unknown == 0
    assert figures["cal_ok"] == "1" and figures["busy"] == "0"
    assert float(figures["cal_us"]) < 60

    # spacings equal within one trim code (at most 4.5 ps) and the PLL's dither
    assert max(spacings) - min(spacings) < 5.5
    assert abs(period - 4000) < 8

    # status over the bus: passes 2, step DONE, locked, cal_ok; a status write refused
    assert figures["status"] == "40d1"
    assert abs(int(figures["code_read"]) - int(figures["code"])) <= 2
    assert figures["errors"] == ["0", "0", "1"]


def test_lane_saturated_trim_is_not_clean(lane_image):
    figures, spacings, _, unknown = lane_figures(run(lane_image, "+scale=6.5", "+run_us=62"))
    assert unknown == 0
    assert figures["cal_ok"] == "0" and figures["trim_sat"] == "1"
    assert figures["status"] == "40d2"
    assert max(spacings) - min(spacings) > 20


def test_lane_without_reference_fails_known(lane_image):
    figures, spacings, _, unknown = lane_figures(run(lane_image, "+ref_on=0", "+run_us=25"))
    assert unknown == 0
    assert figures["cal_ok"] == "0" and figures["busy"] == "0"
    assert 19 < float(figures["cal_us"]) < 21

    # LOCK time-out flag, step LOCK, fail
    assert figures["status"] == "0128"


def test_lane_unknown_outputs_without_reset(tmp_path):
    image = build(tmp_path, "logic_unit_lane_tb.sv", "logic_unit_lane_tb", options=["-DNO_RESET"])
    lines = run(image, "+run_us=1")
    assert int(only(lines, "unknown_cycles").split()[1]) > 0
