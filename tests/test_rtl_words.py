# ------------------------------------------------------------------------------
# test_rtl_words.py     word comparison and the Icarus tx and rx runs
# ------------------------------------------------------------------------------
import pytest

from rotdq import rtl_words
from rotdq.rtl_words import IDLE_PATTERN, MARKER, START_WORD, compare

SEED = 0x5B
DATA = rtl_words.prbs_words(7, SEED, 20)

# The tx bytes open with the high byte of an idle word, so word boundaries
# fall 8 bits into the stream. The rx bench's reset and strobe phase place
# that boundary at slip 7.
SLIP_AT_ZERO_OFFSET = 7


# ---------------------------------------------------------------- streams
# Three markers, the delimiter, then data broken by a 3-word idle burst.
BODY = [MARKER] * 3 + [IDLE_PATTERN] + DATA[:10] + [IDLE_PATTERN] * 3 + DATA[10:]
BODY_VALID = [False] * 4 + [True] * 10 + [False] * 3 + [True] * 10


def sent_stream(lead=1):
    return [IDLE_PATTERN] * lead + BODY


def received_stream(lead):
    """The body after lead unknown words, valid only on data."""
    junk = [(0x1234 + k, False) for k in range(lead)]
    return junk + list(zip(BODY, BODY_VALID))


def offset_bytes(bytes8, offset):
    """Delay the bit stream by offset bits and pad its end with ones."""
    lead = [k % 3 == 0 for k in range(offset)]
    bits = [int(bit) for bit in lead] + rtl_words.bits_from_bytes(bytes8) + [1] * 24
    return rtl_words.bytes_from_bits(bits)


# ---------------------------------------------------------------- compare
def test_compare_counts_one_planted_error():
    received = received_stream(lead=5)
    word, valid = received[5 + 12]
    assert valid
    received[5 + 12] = (word ^ 0x0200, valid)
    assert compare(sent_stream(lead=1), received) == (1, 20 * 16, 4)


def test_compare_skips_invalid_words():
    received = received_stream(lead=2)
    word, _ = received[2 + 12]
    received[2 + 12] = (word ^ 0xFFFF, False)
    assert compare(sent_stream(lead=0), received) == (0, 19 * 16, 2)


@pytest.mark.parametrize("sent_lead, received_lead", [(2, 6), (6, 2)])
def test_compare_latency_both_orders(sent_lead, received_lead):
    errors, bits, latency = compare(sent_stream(sent_lead), received_stream(received_lead))
    assert (errors, bits) == (0, 20 * 16)
    assert latency == received_lead - sent_lead


def test_compare_never_resynchronises():
    received = received_stream(lead=3)
    del received[3 + 10]
    received.append((0, True))
    errors, bits, _ = compare(sent_stream(lead=3), received)
    assert bits >= 16 * 15
    assert errors > bits // 4


def test_compare_ignores_words_past_the_sent_stream():
    received = received_stream(lead=1) + [(0xFFFF, True)] * 5
    assert compare(sent_stream(lead=1), received) == (0, 20 * 16, 0)


@pytest.mark.parametrize(
    "sent, received",
    [
        ([IDLE_PATTERN] + DATA, received_stream(0)),
        (sent_stream(), [(word, True) for word in DATA]),
        (sent_stream(), [(MARKER, False)] * 4),
        (sent_stream(), [(MARKER, False), (IDLE_PATTERN, False)]),
        ([], received_stream(0)),
        (sent_stream(), []),
        (sent_stream() + [0x10000], received_stream(0)),
        (sent_stream() + [-1], received_stream(0)),
        (sent_stream() + ["00ff"], received_stream(0)),
        (sent_stream() + [True], received_stream(0)),
        (sent_stream(), received_stream(0) + [(1, 2)]),
        (sent_stream(), received_stream(0) + [(1, None)]),
        (sent_stream(), received_stream(0) + [5]),
        (sent_stream(), received_stream(0) + [(1, True, 0)]),
        (sent_stream(), "00ff"),
    ],
)
def test_compare_rejects_missing_marker_and_garbage(sent, received):
    with pytest.raises(ValueError):
        compare(sent, received)


# ---------------------------------------------------------------- reference PRBS
def test_prbs7_reference_is_maximal():
    bits = rtl_words.prbs_bits(7, SEED, 127 + 127)
    assert bits[127:] == bits[:127]
    assert len({tuple(bits[n:n + 7]) for n in range(127)}) == 127
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


# ---------------------------------------------------------------- Icarus runs
def test_runs_fail_without_iverilog(monkeypatch):
    monkeypatch.setattr(rtl_words.shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError):
        rtl_words.tx_words(4, 3, SEED)
    with pytest.raises(RuntimeError):
        rtl_words.rx_words([0] * 16)


def test_tx_words_order_and_content():
    run = rtl_words.tx_words(12, 3, SEED)
    assert run.data_words == rtl_words.prbs_words(7, SEED, 12)
    assert run.words16 == [IDLE_PATTERN] + [MARKER] * 3 + [START_WORD] + run.data_words
    assert run.byte_cycles == list(range(len(run.bytes8)))
    assert run.word_cycles == list(range(1, 2 * len(run.words16), 2))
    assert run.bytes8[0] == IDLE_PATTERN >> 8
    for word, cycle in zip(run.words16, run.word_cycles):
        assert run.bytes8[cycle] == word & 0xFF
        assert run.bytes8[cycle + 1] == word >> 8
    assert len(run.bytes8) == 2 * len(run.words16) + 1


@pytest.mark.parametrize("markers", [2, 3])
def test_loop_at_every_bit_offset(markers):
    count = 10
    sent = rtl_words.tx_words(count, markers, SEED)
    for offset in range(16):
        received = rtl_words.rx_words(offset_bytes(sent.bytes8, offset))
        assert received.aligned, offset
        assert received.slip == (SLIP_AT_ZERO_OFFSET + offset) % 16, offset
        assert not received.overflow
        assert compare(sent.words16, received.words16)[:2] == (0, 16 * count), offset


def test_loop_finds_planted_wire_error():
    sent = rtl_words.tx_words(10, 3, SEED)
    bits = rtl_words.bits_from_bytes(sent.bytes8)
    bits[16 * 9 + 5] ^= 1
    received = rtl_words.rx_words(rtl_words.bytes_from_bits(bits + [1] * 24))
    assert compare(sent.words16, received.words16)[:2] == (1, 160)


def test_single_marker_does_not_align():
    sent = rtl_words.tx_words(10, 1, SEED)
    received = rtl_words.rx_words(offset_bytes(sent.bytes8, 5))
    assert not received.aligned
    assert not any(valid for _, valid in received.words16)


def test_rx_words_drop_words_past_the_input():
    sent = rtl_words.tx_words(10, 3, SEED)
    whole = rtl_words.rx_words(offset_bytes(sent.bytes8, 4))
    short = rtl_words.rx_words(offset_bytes(sent.bytes8, 4)[:-4])
    assert short.words16 == whole.words16[:len(short.words16)]
    assert len(short.words16) < len(whole.words16)
    assert compare(sent.words16, short.words16)[:2] == (0, 16 * 9)


@pytest.mark.parametrize("bytes_in", [[], [0, 256], [0, -1], [0, "ff"], [0, True], [0, 1.0]])
def test_rx_words_rejects_bad_bytes(bytes_in):
    with pytest.raises(ValueError):
        rtl_words.rx_words(bytes_in)
