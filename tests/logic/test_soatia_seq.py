"""cocotb testbench of the test sequencer around a model of the two comparators."""

import csv
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

PERIOD_NS = 20
EXPECTED_RESULT = 0b0101_1010
SEQUENCE_CODES = [0, 5, 10, 15]
SETTLE_CYCLES = 4
RUN_TIMEOUT_CYCLES = 40

# Output levels at the null and at the four codes, from the receiver model's DC transfer at
# the typical corner (benches/model.py writes the table, `make levels` commits it).
LEVELS_TABLE = Path(__file__).resolve().parents[2] / "tests" / "cases" / "model_levels_tt.csv"


def read_levels(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    levels = {row["code"]: (float(row["outp_v"]), float(row["outn_v"])) for row in rows}
    missing = {"null", *map(str, SEQUENCE_CODES)} - set(levels)
    if missing:
        raise ValueError(f"{path}: no levels for {', '.join(sorted(missing))}")
    return levels


LEVELS = read_levels(LEVELS_TABLE)
# the tester's go/no-go threshold: the outputs' common mode at rest
COMMON_MODE_V = sum(LEVELS["null"]) / 2


def _level(code, side):
    """The table's level at a code; the sequencer strobes at the four codes alone."""
    assert code in SEQUENCE_CODES, f"a decision at code {code}, which the sequence never strobes"
    return LEVELS[str(code)][side]


def nominal_outp(code):
    return _level(code, 0)


def nominal_outn(code):
    return _level(code, 1)


class Comparators:
    """Two StrongARM comparators with their SR latches, comparing OUTP and OUTN against VTH.

    Each decision is taken on STROBE's rising edge from the code at that moment and reaches CMPP and
    CMPN only after decision_ns. Until then, and whenever TEST is low, the latches hold their last
    decision.
    """

    # The default decision time is longer than a clock period on purpose: the sequencer promises
    # the comparators at least one full period, so a run must still pass with a slow decision.
    def __init__(self, dut, vth, outp=nominal_outp, outn=nominal_outn, decision_ns=21):
        self.dut = dut
        self.vth = vth
        self.outp = outp
        self.outn = outn
        self.decision_ns = decision_ns
        self.decisions = 0
        dut.CMPP.value = 0
        dut.CMPN.value = 0

    async def run(self):
        while True:
            await RisingEdge(self.dut.STROBE)
            if not int(self.dut.TEST.value):
                continue
            code = int(self.dut.CODE.value)
            positive = int(self.outp(code) > self.vth)
            negative = int(self.outn(code) > self.vth)
            await Timer(self.decision_ns, unit="ns")
            self.dut.CMPP.value = positive
            self.dut.CMPN.value = negative
            self.decisions += 1


class Recorder:
    """Records the outputs in the middle of every clock cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.cycles = []

    async def run(self):
        while True:
            await FallingEdge(self.dut.CLK)
            self.cycles.append(
                {
                    "code": int(self.dut.CODE.value),
                    "strobe": int(self.dut.STROBE.value),
                    "done": int(self.dut.DONE.value),
                    "test": int(self.dut.TEST.value),
                }
            )

    def strobe_cycles(self):
        return [i for i, cycle in enumerate(self.cycles) if cycle["strobe"]]


async def start_bench(dut, vth=COMMON_MODE_V, **model_options):
    Clock(dut.CLK, PERIOD_NS, unit="ns").start()
    comparators = Comparators(dut, vth, **model_options)
    cocotb.start_soon(comparators.run())
    dut.START.value = 0
    dut.TEST.value = 1
    dut.RST_N.value = 0
    await ClockCycles(dut.CLK, 3)
    await FallingEdge(dut.CLK)
    dut.RST_N.value = 1
    await ClockCycles(dut.CLK, 2)
    await FallingEdge(dut.CLK)
    return comparators


async def pulse_start(dut):
    await FallingEdge(dut.CLK)
    dut.START.value = 1
    await FallingEdge(dut.CLK)
    dut.START.value = 0


async def wait_done(dut):
    for _ in range(RUN_TIMEOUT_CYCLES):
        await RisingEdge(dut.CLK)
        await ReadOnly()
        if int(dut.DONE.value):
            await FallingEdge(dut.CLK)
            return int(dut.RESULT.value), int(dut.PASS.value)
    raise AssertionError(f"DONE not raised within {RUN_TIMEOUT_CYCLES} cycles")


async def run_sequence(dut):
    await pulse_start(dut)
    return await wait_done(dut)


def check_idle_outputs(dut):
    assert int(dut.CODE.value) == 0, "code not 0 while idle"
    assert int(dut.STROBE.value) == 0, "STROBE high while idle"


@cocotb.test()
async def test_passing_run(dut):
    comparators = await start_bench(dut)
    recorder = Recorder(dut)
    cocotb.start_soon(recorder.run())
    check_idle_outputs(dut)
    assert int(dut.DONE.value) == 0 and int(dut.PASS.value) == 0

    result, passed = await run_sequence(dut)
    assert result == EXPECTED_RESULT, f"RESULT {result:08b}, expected {EXPECTED_RESULT:08b}"
    assert passed == 1, "PASS low on a clean crossing"
    assert comparators.decisions == 4

    # strobe timing
    strobes = recorder.strobe_cycles()
    codes = [recorder.cycles[i]["code"] for i in strobes]
    assert codes == SEQUENCE_CODES, f"codes at STROBE {codes}"
    for index in strobes:
        assert recorder.cycles[index + 1]["strobe"] == 0, "STROBE wider than one cycle"
        held = 0
        while index - held - 1 >= 0 and recorder.cycles[index - held - 1]["code"] == recorder.cycles[index]["code"]:
            held += 1
        assert held >= SETTLE_CYCLES, f"code {recorder.cycles[index]['code']} held {held} cycles before STROBE"

    # code held through the decision
    for index in strobes:
        assert recorder.cycles[index + 1]["code"] == recorder.cycles[index]["code"]

    check_idle_outputs(dut)
    await ClockCycles(dut.CLK, 20)
    await FallingEdge(dut.CLK)
    check_idle_outputs(dut)
    assert int(dut.DONE.value) == 1 and int(dut.PASS.value) == 1
    assert int(dut.RESULT.value) == EXPECTED_RESULT


@cocotb.test()
async def test_failing_run(dut):
    # OUTP at code 10 sits 5 mV under the threshold
    def outp(code):
        return COMMON_MODE_V - 0.005 if code == 10 else nominal_outp(code)

    await start_bench(dut, outp=outp)
    result, passed = await run_sequence(dut)
    assert result == EXPECTED_RESULT & ~(1 << 4), f"RESULT {result:08b}"
    assert passed == 0, "PASS high with one wrong decision"
    assert int(dut.DONE.value) == 1
    check_idle_outputs(dut)


@cocotb.test()
async def test_threshold_sweep(dut):
    step_v = 0.002
    all_levels = [level for code in SEQUENCE_CODES for level in LEVELS[str(code)]]
    low_v, high_v = round(min(all_levels), 2) - 0.03, round(max(all_levels), 2) + 0.03
    thresholds = [low_v + i * step_v for i in range(round((high_v - low_v) / step_v) + 1)]

    comparators = await start_bench(dut, vth=thresholds[0])
    results = []
    for vth in thresholds:
        comparators.vth = vth
        result, _ = await run_sequence(dut)
        results.append(result)

    # level of each output at each code
    worst_error = 0.0
    differential = []
    for step, code in enumerate(SEQUENCE_CODES):
        levels = {}
        for name, bit, truth in (
            ("OUTP", 2 * step, nominal_outp(code)),
            ("OUTN", 2 * step + 1, nominal_outn(code)),
        ):
            decisions = [(result >> bit) & 1 for result in results]
            flips = [i for i in range(1, len(decisions)) if decisions[i] != decisions[i - 1]]
            assert len(flips) == 1, f"{name} at code {code}: {len(flips)} flips over the sweep"
            flip = flips[0]
            assert decisions[flip - 1] == 1 and decisions[flip] == 0, f"{name} at code {code} flips upwards"
            level = (thresholds[flip - 1] + thresholds[flip]) / 2
            error = abs(level - truth)
            worst_error = max(worst_error, error)
            assert error <= step_v, f"{name} at code {code}: {level:.4f} V found, {truth:.4f} V true"
            levels[name] = level
        differential.append(levels["OUTP"] - levels["OUTN"])

    slope = (differential[3] - differential[0]) / (SEQUENCE_CODES[3] - SEQUENCE_CODES[0])
    true_slope = ((nominal_outp(15) - nominal_outn(15)) - (nominal_outp(0) - nominal_outn(0))) / 15
    dut._log.info(
        "worst level error %.2f mV, differential slope %.3f mV per code (model %.3f)",
        worst_error * 1e3,
        slope * 1e3,
        true_slope * 1e3,
    )
    assert abs(slope - true_slope) <= 2 * step_v / 15


@cocotb.test()
async def test_test_drop_after_third_strobe(dut):
    await start_bench(dut)
    recorder = Recorder(dut)
    cocotb.start_soon(recorder.run())

    await pulse_start(dut)
    for _ in range(3):
        await RisingEdge(dut.STROBE)
    await FallingEdge(dut.STROBE)
    await FallingEdge(dut.CLK)
    dut.TEST.value = 0

    await RisingEdge(dut.CLK)
    await FallingEdge(dut.CLK)
    assert int(dut.DONE.value) == 1, "DONE not raised at the edge after TEST fell"
    assert int(dut.PASS.value) == 0, "PASS high after TEST fell"
    check_idle_outputs(dut)

    await ClockCycles(dut.CLK, 40)
    await FallingEdge(dut.CLK)
    assert int(dut.PASS.value) == 0 and int(dut.DONE.value) == 1
    assert len(recorder.strobe_cycles()) == 3, "STROBE after TEST fell"
    applied = {cycle["code"] for cycle in recorder.cycles}
    assert 15 not in applied, "code 15 applied after TEST fell"
    dropped = next(i for i, cycle in enumerate(recorder.cycles) if not cycle["test"])
    late_codes = {cycle["code"] for cycle in recorder.cycles[dropped + 1 :]}
    assert late_codes == {0}, f"codes {late_codes} after TEST fell"


@cocotb.test()
async def test_start_without_test(dut):
    await start_bench(dut)
    dut.TEST.value = 0
    recorder = Recorder(dut)
    cocotb.start_soon(recorder.run())

    await pulse_start(dut)
    await ClockCycles(dut.CLK, 40)

    # TEST rising after START has fallen must not start a run either
    await FallingEdge(dut.CLK)
    dut.TEST.value = 1
    await ClockCycles(dut.CLK, 40)
    await FallingEdge(dut.CLK)

    assert all(cycle["code"] == 0 and not cycle["strobe"] and not cycle["done"] for cycle in recorder.cycles)
    assert int(dut.PASS.value) == 0 and int(dut.RESULT.value) == 0


@cocotb.test()
async def test_reset_mid_run(dut):
    await start_bench(dut)
    await pulse_start(dut)
    while int(dut.CODE.value) != 5:
        await FallingEdge(dut.CLK)
    await ClockCycles(dut.CLK, 2)

    # assert reset between clock edges
    await Timer(7, unit="ns")
    dut.RST_N.value = 0
    await Timer(1, unit="ns")
    for name in ("CODE", "STROBE", "DONE", "PASS", "RESULT"):
        assert int(getattr(dut, name).value) == 0, f"{name} not 0 in reset"

    await ClockCycles(dut.CLK, 3)
    await FallingEdge(dut.CLK)
    dut.RST_N.value = 1
    recorder = Recorder(dut)
    cocotb.start_soon(recorder.run())
    await ClockCycles(dut.CLK, 40)
    await FallingEdge(dut.CLK)
    assert all(cycle["code"] == 0 and not cycle["strobe"] and not cycle["done"] for cycle in recorder.cycles)

    result, passed = await run_sequence(dut)
    assert result == EXPECTED_RESULT and passed == 1, "no clean run after reset"


@cocotb.test()
async def test_second_run(dut):
    comparators = await start_bench(dut)
    _, passed = await run_sequence(dut)
    assert passed == 1

    # a threshold above every level reads all zeros
    comparators.vth = max(level for code in SEQUENCE_CODES for level in LEVELS[str(code)]) + 0.05
    await pulse_start(dut)
    await RisingEdge(dut.CLK)
    await FallingEdge(dut.CLK)
    assert int(dut.DONE.value) == 0 and int(dut.PASS.value) == 0, "old verdict shown during a run"
    result, passed = await wait_done(dut)
    assert result == 0 and passed == 0


@cocotb.test()
async def test_start_held(dut):
    await start_bench(dut)
    recorder = Recorder(dut)
    cocotb.start_soon(recorder.run())

    # START held high runs the sequence once
    await FallingEdge(dut.CLK)
    dut.START.value = 1
    await ClockCycles(dut.CLK, 3 * RUN_TIMEOUT_CYCLES)
    await FallingEdge(dut.CLK)
    dut.START.value = 0

    assert len(recorder.strobe_cycles()) == 4, f"{len(recorder.strobe_cycles())} strobes"
    assert int(dut.DONE.value) == 1 and int(dut.PASS.value) == 1
