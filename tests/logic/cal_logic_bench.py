# ------------------------------------------------------------------------------
# cal_logic_bench.py    cocotb bench of cal_logic around the offset model
# ------------------------------------------------------------------------------

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

import cal_reference as ref
from circtrimfilter.model import CODES

PERIOD_NS   = 1000
QUARTER_NS  = 250
RESET_EDGES = 3
TIMEOUT_MS  = 5
SEED        = 7
SEEDS       = 24
SHOWN       = 6


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def level(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.decide = lambda code, half: 0
        self.edge = 0
        self.seen = {}
        self.misses = []
        self.release_ns = None
        self.done_ns = None

    def state(self):
        return ref.State(*(level(getattr(self.dut, name)) for name in ref.SIGNALS))

    def miss(self, text):
        self.misses.append(text)
        self.dut._log.error(text)

    async def start(self, test_en=0, test_code=0):
        self.dut.rst_n.value = 0
        self.dut.test_en.value = test_en
        self.dut.test_code.value = test_code
        self.dut.cmp.value = 0
        Clock(self.dut.clk, PERIOD_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.comparator())
        cocotb.start_soon(self.done_watch())
        await self.reset()

    async def comparator(self):
        """Decides on the code and half cell driven at the rising strobe and
        answers one picosecond later, as the latch does."""
        while True:
            await RisingEdge(self.dut.strobe)
            await ReadOnly()
            trim, half = level(self.dut.trim), level(self.dut.half)
            decision = 0 if None in (trim, half) else self.decide(trim, half)
            await Timer(1, "ps")
            self.dut.cmp.value = decision

    async def done_watch(self):
        while True:
            await RisingEdge(self.dut.done)
            self.done_ns = get_sim_time("ns")

    async def reset(self, where="reset"):
        """Reset asserted a quarter period after an edge, released likewise."""
        await RisingEdge(self.dut.clk)
        await Timer(QUARTER_NS, "ns")
        self.dut.rst_n.value = 0
        await Timer(1, "ns")
        self.check_reset(f"{where}, asserted")
        for _ in range(RESET_EDGES):
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            self.check_reset(f"{where}, clocked")
        await RisingEdge(self.dut.clk)
        await Timer(QUARTER_NS, "ns")
        self.dut.rst_n.value = 1
        self.release_ns = get_sim_time("ns")
        self.done_ns = None
        self.edge = 0
        self.seen = {}

    def check_reset(self, where):
        seen = self.state()
        if seen != ref.RESET:
            self.miss(f"{where}: {seen}, expected {ref.RESET}")

    async def run(self, last_edge, actions=None):
        """Clock to last_edge, counted from the release. An action for edge n
        is applied a quarter period after that edge."""
        actions = actions or {}
        while self.edge < last_edge:
            await RisingEdge(self.dut.clk)
            self.edge += 1
            await ReadOnly()
            self.seen[self.edge] = self.state()
            if self.edge in actions:
                await Timer(QUARTER_NS, "ns")
                actions[self.edge]()

    def compare(self, expected, label):
        wrong = []
        for edge, want in sorted(expected.items()):
            seen = self.seen.get(edge)
            if seen != want:
                wrong.append(edge)
                if len(wrong) <= SHOWN:
                    self.miss(f"{label} edge {edge}: {seen}, expected {want}")
        if wrong:
            self.miss(f"{label}: {len(wrong)} edges differ from the reference")
        return not wrong

    def set(self, **values):
        def apply():
            for name, value in values.items():
                getattr(self.dut, name).value = value
        return apply


def released(expected):
    """Reset outputs on the synchroniser edges after the release."""
    for edge in range(1, ref.SYNC_EDGES + 1):
        expected[edge] = ref.RESET
    return expected


HOLD_EDGE = ref.SYNC_EDGES + 1


async def calibrate(bench, model, label):
    """Runs a calibration from the release, compares it with the reference
    and returns the final code."""
    bench.decide = ref.decider(model)
    last = ref.done_edge(HOLD_EDGE) + 20
    await bench.run(last)
    expected = released({})
    expected.update(ref.calibration(bench.decide, HOLD_EDGE, last))
    bench.compare(expected, label)
    return bench.seen[last].trim


def finish(bench):
    assert not bench.misses, f"{len(bench.misses)} misses, first: {bench.misses[0]}"


# ------------------------------------------------------------------------------
# Rounding (DR1)
# ------------------------------------------------------------------------------
# The trip point sits a fraction of an LSB from a code and the half cell is
# exactly half an LSB, so the search must end on the code of least offset.

@cocotb.test(timeout_time=TIMEOUT_MS * 10, timeout_unit="ms")
async def rounding(dut):
    bench = Bench(dut)
    await bench.start()
    for code in (20, 43):
        for fraction in (0.4, 0.6, -0.4, -0.6):
            model = ref.linear_model(code + fraction)
            best = model.best_code()
            final = await calibrate(bench, model, f"trip {code}{fraction:+}")
            dut._log.info(f"trip {code}{fraction:+} LSB: final {final}, best {best}")
            if final != best:
                bench.miss(f"trip {code}{fraction:+} LSB: final code {final}, "
                           f"code of least offset {best}")
            await bench.reset()
    finish(bench)


# ------------------------------------------------------------------------------
# Range ends
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_MS * 5, timeout_unit="ms")
async def range_ends(dut):
    bench = Bench(dut)
    await bench.start()
    for wanted, trip in ((0, -0.3), (1, 1.3), (CODES - 2, CODES - 2.3), (CODES - 1, CODES - 0.6)):
        model = ref.linear_model(trip)
        best = model.best_code()
        if best != wanted:
            bench.miss(f"trip {trip}: model's best code {best}, meant {wanted}")
        final = await calibrate(bench, model, f"end {wanted}")
        dut._log.info(f"trip {trip} LSB: final {final}, best {best}")
        if final != best:
            bench.miss(f"trip {trip} LSB: final code {final}, code of least offset {best}")
        await bench.reset()
    finish(bench)


# ------------------------------------------------------------------------------
# Mismatch seeds
# ------------------------------------------------------------------------------
# A seed passes when the final code is within one code of the model's best
# and its offset is no more than (0.5 + DNL) LSB above the best code's, with
# the seed's own worst DNL and mean LSB.

@cocotb.test(timeout_time=TIMEOUT_MS * SEEDS, timeout_unit="ms")
async def seeds(dut):
    bench = Bench(dut)
    await bench.start()
    rng = np.random.default_rng(SEED)
    for seed in range(SEEDS):
        model, dnl = ref.seed_model(rng)
        best = model.best_code()
        lsb = model.step_per_code()
        final = await calibrate(bench, model, f"seed {seed}")
        excess = (abs(model.output(final)) - abs(model.output(best))) / lsb
        dut._log.info(f"seed {seed}: best {best}, final {final}, untrimmed "
                      f"{model.output(32) * 1e3:.2f} mV, final {model.output(final) * 1e3:.3f} mV, "
                      f"excess {excess:.3f} LSB, DNL {dnl:.3f} LSB")
        if abs(final - best) > 1:
            bench.miss(f"seed {seed}: final code {final}, best {best}")
        if excess > 0.5 + dnl:
            bench.miss(f"seed {seed}: offset {excess:.3f} LSB above the best code's, "
                       f"limit {0.5 + dnl:.3f}")
        await bench.reset()
    finish(bench)


# ------------------------------------------------------------------------------
# Test mode (DR2)
# ------------------------------------------------------------------------------
# Codes 28 and 33 lie either side of the trip point, so every new code turns
# the decision over. The last change is made two edges before a decision is
# due, so that decision must still be taken on the old code while the new
# one passes the synchroniser.

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_mode(dut):
    bench = Bench(dut)
    low, high, trip = 28, 33, 30.6
    bench.decide = ref.decider(ref.linear_model(trip))
    await bench.start(test_en=1, test_code=low)

    changes = [(170, high), (340, low), (495, high)]
    loads = [(HOLD_EDGE, low)] + [(edge + ref.SYNC_EDGES + 1, code) for edge, code in changes]
    last = loads[-1][0] + ref.TEST_CLOCKS + ref.SLOT_CLOCKS + 10
    await bench.run(last, {edge: bench.set(test_code=code) for edge, code in changes})

    expected, cmp_out = released({}), 0
    ends = [load for load, _ in loads[1:]] + [last + 1]
    for (load, code), end in zip(loads, ends):
        expected.update(ref.test_mode(bench.decide, code, load, end - 1, cmp_out))
        cmp_out = expected[end - 1].cmp_out
    bench.compare(expected, "test mode")

    # decision edges, read from the strobe
    for (load, code), end in zip(loads, ends):
        strobes = [edge + 1 for edge in range(load, end)
                   if bench.seen[edge].strobe and not bench.seen[edge - 1].strobe]
        wanted = [edge for edge in ref.test_decision_edges(load, 3) if edge < end]
        dut._log.info(f"code {code} loaded at edge {load}: decisions at {strobes}")
        if strobes != wanted:
            bench.miss(f"code {code} loaded at edge {load}: decisions at {strobes}, "
                       f"expected {wanted}")
    if loads[-1][0] - 1 not in ref.test_decision_edges(loads[-2][0], 3):
        bench.miss("the last code change does not meet a decision")
    finish(bench)


# ------------------------------------------------------------------------------
# Restarts
# ------------------------------------------------------------------------------

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def test_en_restart(dut):
    bench = Bench(dut)
    model = ref.linear_model(17.4)
    bench.decide = ref.decider(model)
    await bench.start()

    rise, fall, code = 200, 320, 45
    entry = rise + ref.SYNC_EDGES + 1
    restart = fall + ref.SYNC_EDGES + 1
    last = ref.done_edge(restart + 1) + 20
    await bench.run(last, {rise: bench.set(test_en=1, test_code=code),
                           fall: bench.set(test_en=0)})

    expected = released({})
    expected.update(ref.calibration(bench.decide, HOLD_EDGE, entry - 1))
    expected.update(ref.test_mode(bench.decide, code, entry, restart - 1,
                                  expected[entry - 1].cmp_out))
    ref.restart(expected, restart)
    expected.update(ref.calibration(bench.decide, restart + 1, last))
    bench.compare(expected, "test_en restart")
    final = bench.seen[last].trim
    dut._log.info(f"restart at edge {restart}: final {final}, best {model.best_code()}")
    if final != model.best_code():
        bench.miss(f"after the restart: final code {final}, best {model.best_code()}")
    finish(bench)


@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def reset_in_calibration(dut):
    bench = Bench(dut)
    first, second = ref.linear_model(50.3), ref.linear_model(9.6)
    bench.decide = ref.decider(first)
    await bench.start()
    await bench.run(200)
    expected = released({})
    expected.update(ref.calibration(bench.decide, HOLD_EDGE, 200))
    bench.compare(expected, "before the reset")

    await bench.reset("reset in calibration")
    final = await calibrate(bench, second, "after the reset")
    dut._log.info(f"after the reset: final {final}, best {second.best_code()}")
    if final != second.best_code():
        bench.miss(f"after the reset: final code {final}, best {second.best_code()}")
    finish(bench)


# ------------------------------------------------------------------------------
# Order of code, half and done (LR8)
# ------------------------------------------------------------------------------
# The trip point makes the last decision clear bit 0, so the final code is a
# change of trim of its own.

@cocotb.test(timeout_time=TIMEOUT_MS, timeout_unit="ms")
async def end_order(dut):
    bench = Bench(dut)
    model = ref.linear_model(40.3)
    bench.decide = ref.decider(model)
    await bench.start()
    after = 60
    last = ref.done_edge(HOLD_EDGE) + after
    await bench.run(last)

    edges = sorted(bench.seen)
    changes = {name: [edge for edge in edges[1:]
                      if getattr(bench.seen[edge], name) != getattr(bench.seen[edge - 1], name)]
               for name in ("trim", "half", "done", "cal")}
    done_rise = [edge for edge in changes["done"] if bench.seen[edge].done]
    if not done_rise:
        bench.miss("done never rose")
        finish(bench)
    done_edge = done_rise[0]
    code_edge = max(edge for edge in changes["trim"] if edge < done_edge)
    half_edge = max(edge for edge in changes["half"] if edge < done_edge)
    clocks = (bench.done_ns - bench.release_ns) / PERIOD_NS
    dut._log.info(f"final code at edge {code_edge}, half off at edge {half_edge}, "
                  f"done at edge {done_edge}, {clocks:.2f} clocks after release")

    if done_edge != ref.done_edge(HOLD_EDGE):
        bench.miss(f"done at edge {done_edge}, expected {ref.done_edge(HOLD_EDGE)}")
    if clocks != ref.done_edge(HOLD_EDGE) - QUARTER_NS / PERIOD_NS:
        bench.miss(f"done {clocks} clocks after release")
    for name, edge in (("final code", code_edge), ("half release", half_edge)):
        if done_edge - edge < ref.FINAL_CLOCKS:
            bench.miss(f"{name} at edge {edge}, only {done_edge - edge} clocks before done")
    if bench.seen[done_edge].half != 0 or bench.seen[done_edge - 1].half != 0:
        bench.miss("half cell still on at done")
    if changes["done"] != [done_edge] or changes["cal"] != [done_edge]:
        bench.miss(f"done changes at {changes['done']}, cal at {changes['cal']}")
    if [edge for edge in changes["trim"] + changes["half"] if edge >= done_edge]:
        bench.miss(f"trim or half moved in the {after} clocks after done")
    if bench.seen[last].trim != model.best_code():
        bench.miss(f"final code {bench.seen[last].trim}, best {model.best_code()}")
    finish(bench)
