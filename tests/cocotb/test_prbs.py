# ------------------------------------------------------------------------------
# test_prbs.py     PRBS generator sequences and checker error counts
# ------------------------------------------------------------------------------
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from rotdq.rtl_words import bits_from_bytes, prbs_words

PERIOD_PS = 8000
SEED = 0x2B5D


# ---------------------------------------------------------------- helpers
async def setup(dut, gen_prbs15, check_prbs15, seed=SEED):
    for name in ("load", "advance", "flip", "take", "clear"):
        getattr(dut, name).value = 0
    dut.gen_prbs15.value = gen_prbs15
    dut.check_prbs15.value = check_prbs15
    dut.seed.value = seed
    dut.rst_n.value = 1
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(PERIOD_PS // 4, unit="ps")
    dut.rst_n.value = 0
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    dut.load.value = 1
    await FallingEdge(dut.clk)
    dut.load.value = 0
    dut.advance.value = 1


async def collect(dut, count):
    words = []
    for _ in range(count):
        words.append(int(dut.word.value))
        await FallingEdge(dut.clk)
    return words


def word_bits(words):
    return bits_from_bytes([byte for word in words for byte in (word & 0xFF, word >> 8)])


def assert_maximal(bits, order, tap):
    period = (1 << order) - 1
    assert all(bits[n] == bits[n - tap] ^ bits[n - order] for n in range(order, len(bits)))
    windows = {tuple(bits[n:n + order]) for n in range(period)}
    assert len(windows) == period
    assert bits[period:2 * period] == bits[:period]


async def run_checker(dut, words, flips):
    """Feed words to the checker with flips {word index: mask}."""
    dut.take.value = 1
    for index in range(words):
        dut.flip.value = flips.get(index, 0)
        await FallingEdge(dut.clk)
    dut.flip.value = 0
    dut.take.value = 0
    await FallingEdge(dut.clk)
    return int(dut.error_count.value)


# ---------------------------------------------------------------- generator
@cocotb.test()
async def prbs7_sequence(dut):
    """PRBS7 words match the reference and the sequence is maximal."""
    await setup(dut, gen_prbs15=0, check_prbs15=0)
    words = await collect(dut, 20)
    assert words == prbs_words(7, SEED, 20)
    assert_maximal(word_bits(words), 7, 6)


@cocotb.test()
async def prbs15_sequence(dut):
    """PRBS15 words match the reference and the sequence is maximal."""
    await setup(dut, gen_prbs15=1, check_prbs15=1)
    words = await collect(dut, 4100)
    assert words[:40] == prbs_words(15, SEED, 40)
    assert_maximal(word_bits(words), 15, 14)


@cocotb.test()
async def generator_hold_and_zero_seed(dut):
    """The word holds without advance, and a zero seed still runs."""
    await setup(dut, gen_prbs15=0, check_prbs15=0, seed=0)
    dut.advance.value = 0
    held = await collect(dut, 4)
    assert len(set(held)) == 1
    dut.advance.value = 1
    await FallingEdge(dut.clk)
    words = await collect(dut, 8)
    assert 0 not in words and len(set(words)) > 1


# ---------------------------------------------------------------- checker
@cocotb.test()
@cocotb.parametrize(prbs15=[0, 1])
async def checker_clean_stream(dut, prbs15):
    """A clean stream locks from its own bits and counts nothing."""
    await setup(dut, gen_prbs15=prbs15, check_prbs15=prbs15)
    await collect(dut, 37)
    assert await run_checker(dut, 64, {}) == 0
    assert dut.locked.value == 1


@cocotb.test()
@cocotb.parametrize(prbs15=[0, 1], flip=[0x0001, 0x0100, 0x8000])
async def checker_single_error(dut, prbs15, flip):
    """One wire error counts three times, at any bit of the word."""
    await setup(dut, gen_prbs15=prbs15, check_prbs15=prbs15)
    assert await run_checker(dut, 64, {20: flip}) == 3


@cocotb.test()
async def checker_two_errors_and_clear(dut):
    """Two separate errors count six, and clear restarts the count."""
    await setup(dut, gen_prbs15=1, check_prbs15=1)
    assert await run_checker(dut, 64, {10: 0x0004, 40: 0x2000}) == 6
    dut.clear.value = 1
    await FallingEdge(dut.clk)
    dut.clear.value = 0
    assert int(dut.error_count.value) == 0
    assert await run_checker(dut, 32, {}) == 0


@cocotb.test()
async def checker_wrong_polynomial(dut):
    """PRBS15 checked as PRBS7 shows errors on about half the bits."""
    await setup(dut, gen_prbs15=1, check_prbs15=0)
    words = 64
    errors = await run_checker(dut, words, {})
    bits = (words - 1) * 16
    assert 0.3 * bits < errors < 0.7 * bits
    assert dut.locked.value == 0
