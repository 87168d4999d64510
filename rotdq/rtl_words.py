# ------------------------------------------------------------------------------
# rtl_words.py     lane words through tx_gear and rx_gear in Icarus
# ------------------------------------------------------------------------------
"""Word streams of the lane's logic ends, and their comparison.

tx_words runs tx_gear with a core streaming PRBS7 after a marker run, and
rx_words runs rx_gear on the bytes that reach it, aligning from the start.
compare checks the valid words that the core receives, in order, against
the data words that the other core sent. Bit 0 of a word is the first bit on the wire, so
the low byte goes first, and bit 0 of a byte is its first bit.
"""
import dataclasses
import operator
import pathlib
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BUILD = ROOT / "build" / "rtl"

MARKER = 0x00FF
IDLE_PATTERN = 0x5A3C
START_WORD = 0xA5C3
WORD_BITS = 16
BYTE_BITS = 8
TAPS = {7: 6, 15: 14}


# ---------------------------------------------------------------- results
@dataclasses.dataclass(frozen=True)
class TxRun:
    """Words and bytes of one tx_gear run.

    words16[k] is the word whose low byte is on d in tx_clk250 cycle
    word_cycles[k] and whose high byte follows in the next cycle. bytes8[k]
    is on d in cycle byte_cycles[k]. data_words are the core's words in the
    order tx_gear took them.
    """

    words16: list
    word_cycles: list
    bytes8: list
    byte_cycles: list
    data_words: list


@dataclasses.dataclass(frozen=True)
class RxRun:
    """Words leaving rx_gear, one a core_clk cycle, as (word, valid)."""

    words16: list
    idle: list
    slip: int
    aligned: bool
    overflow: bool


# ---------------------------------------------------------------- bit order
def bits_from_bytes(bytes8):
    return [(byte >> i) & 1 for byte in bytes8 for i in range(BYTE_BITS)]


def bytes_from_bits(bits):
    whole = len(bits) // BYTE_BITS * BYTE_BITS
    return [
        sum(bit << i for i, bit in enumerate(bits[start:start + BYTE_BITS]))
        for start in range(0, whole, BYTE_BITS)
    ]


def words_from_bits(bits):
    whole = len(bits) // WORD_BITS * WORD_BITS
    return [
        sum(bit << i for i, bit in enumerate(bits[start:start + WORD_BITS]))
        for start in range(0, whole, WORD_BITS)
    ]


# ---------------------------------------------------------------- reference PRBS
def prbs_bits(order, seed, count):
    """Bits of PRBS7 (x^7 + x^6 + 1) or PRBS15 (x^15 + x^14 + 1).

    seed bit 0 is the newest bit of the history the sequence continues from,
    as in prbs_gen. A history of zeros is replaced by ones.
    """
    if order not in TAPS:
        raise ValueError(f"prbs_bits: order {order} is neither 7 nor 15")
    history = [(seed >> k) & 1 for k in reversed(range(order))]
    if not any(history):
        history = [1] * order
    bits = list(history)
    for _ in range(count):
        bits.append(bits[-TAPS[order]] ^ bits[-order])
    return bits[order:]


def prbs_words(order, seed, count):
    return words_from_bits(prbs_bits(order, seed, count * WORD_BITS))


# ---------------------------------------------------------------- comparison
def _checked_word(value, stream):
    try:
        word = operator.index(value)
    except TypeError:
        raise ValueError(f"compare: {stream} word {value!r} is not an integer") from None
    if isinstance(value, bool) or not 0 <= word < 1 << WORD_BITS:
        raise ValueError(f"compare: {stream} word {value!r} is not a 16-bit word")
    return word


def _checked_entry(entry):
    try:
        word, valid = entry
        flag = operator.index(valid)
    except (TypeError, ValueError):
        raise ValueError(f"compare: rx entry {entry!r} is not (word, valid)") from None
    if flag not in (0, 1):
        raise ValueError(f"compare: rx valid flag {valid!r} is not 0 or 1")
    return _checked_word(word, "rx"), bool(flag)


@dataclasses.dataclass(frozen=True)
class Comparison:
    """Words the core received against the words its partner core sent."""

    errors:    int    # bit errors, 16 for each missing, extra or control word
    bits:      int    # 16 x data words sent
    received:  int    # valid words up to the last one aligned with data
    missing:   int    # data words with no valid word in their place
    extra:     int    # valid words with no data word in their place
    control:   int    # idle, marker or start words delivered as data
    trailing:  int    # valid words after the last one compared


CONTROL_WORDS = frozenset({MARKER, IDLE_PATTERN, START_WORD})


def compare(data_words, rx_words16):
    """Valid rx words, in order, against the data words the core sent.

    The valid rx words are aligned with the data words by the least total
    cost: a word in its place costs its bit errors, and a missing word, an
    extra word or a control word (idle, marker or start word) delivered in
    place of data costs all 16 of its bits. Valid words after the last data
    word carry the stream beyond the run and cost nothing. So the errors are
    zero exactly when the core received every data word, in order, with
    nothing between them, and bits is always the full data count.
    Raises ValueError when either stream is garbled or no data word was sent.
    """
    if isinstance(data_words, (str, bytes)) or isinstance(rx_words16, (str, bytes)):
        raise ValueError("compare: streams must be sequences of words")
    sent = [_checked_word(word, "tx") for word in data_words]
    entries = [_checked_entry(entry) for entry in rx_words16]
    if not sent:
        raise ValueError("compare: no data word was sent")
    received = [word for word, flag in entries if flag]

    def substitution(got, wanted):
        if got == wanted:
            return 0
        if got in CONTROL_WORDS:
            return WORD_BITS
        return (got ^ wanted).bit_count()

    # Least-cost alignment, rows over received words, columns over sent words
    rows, columns = len(received), len(sent)
    cost = [[0] * (columns + 1) for _ in range(rows + 1)]
    for column in range(1, columns + 1):
        cost[0][column] = column * WORD_BITS
    for row in range(1, rows + 1):
        cost[row][0] = row * WORD_BITS
        for column in range(1, columns + 1):
            cost[row][column] = min(
                cost[row - 1][column - 1] + substitution(received[row - 1], sent[column - 1]),
                cost[row - 1][column] + WORD_BITS,
                cost[row][column - 1] + WORD_BITS,
            )
    last = min(range(rows + 1), key=lambda row: (cost[row][columns], row))

    # Trace back for the kinds of error
    missing = extra = controls = 0
    row, column = last, columns
    while row or column:
        if row and column:
            step = substitution(received[row - 1], sent[column - 1])
            if cost[row][column] == cost[row - 1][column - 1] + step:
                controls += step == WORD_BITS and received[row - 1] in CONTROL_WORDS
                row, column = row - 1, column - 1
                continue
        if row and cost[row][column] == cost[row - 1][column] + WORD_BITS:
            extra += 1
            controls += received[row - 1] in CONTROL_WORDS
            row -= 1
        else:
            missing += 1
            column -= 1

    return Comparison(errors=cost[last][columns], bits=WORD_BITS * columns,
                      received=last, missing=missing, extra=extra, control=controls,
                      trailing=rows - last)


# ---------------------------------------------------------------- Icarus
def _tools():
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        raise RuntimeError("rtl_words: iverilog and vvp must be on PATH")
    return iverilog, vvp


def _simulate(top, sources, plusargs, folder):
    iverilog, vvp = _tools()
    image = folder / f"{top}.vvp"
    steps = [
        [iverilog, "-g2012", "-o", str(image), "-s", top, *map(str, sources)],
        [vvp, "-n", str(image), *plusargs],
    ]
    for command in steps:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        if result.returncode != 0 or "FATAL" in result.stdout:
            raise RuntimeError(
                f"rtl_words: {pathlib.Path(command[0]).name} failed\n"
                f"{result.stdout}{result.stderr}"
            )


def _workspace(prefix):
    BUILD.mkdir(parents=True, exist_ok=True)
    return tempfile.TemporaryDirectory(prefix=prefix, dir=BUILD)


def tx_words(count_words, marker_words, seed, burst=False):
    """Run tx_gear with marker_words markers, then count_words PRBS7 words.

    The stream opens with the idle word of reset, then the markers, then the
    start word that opens every data run. It ends with the high byte of the
    last data word.
    """
    if count_words < 1 or marker_words < 0 or not 0 <= seed < 1 << 15:
        raise ValueError("tx_words: count_words >= 1, marker_words >= 0, 15-bit seed")
    sources = [RTL / "prbs.sv", RTL / "tx_gear.sv", RTL / "bench" / "tx_words_top.sv"]
    with _workspace("tx_words_") as name:
        folder = pathlib.Path(name)
        log = folder / "tx.log"
        plusargs = [
            f"+words={count_words}",
            f"+markers={marker_words}",
            f"+seed={seed}",
            f"+burst={int(burst)}",
            f"+out={log}",
        ]
        _simulate("tx_words_top", sources, plusargs, folder)
        lines = log.read_text().split()

    records = {"B": [], "W": [], "A": []}
    for kind, cycle, value in zip(lines[0::3], lines[1::3], lines[2::3]):
        records[kind].append((int(cycle), int(value, 16)))

    byte_at = dict(records["B"])
    if sorted(byte_at) != list(range(len(byte_at))):
        raise RuntimeError("rtl_words: tx byte cycles are not contiguous")
    taken = records["A"][:count_words]
    if len(taken) != count_words:
        raise RuntimeError("rtl_words: tx_gear did not take every core word")

    end = taken[-1][0] + 1
    words = [(cycle, word) for cycle, word in records["W"] if cycle < end]
    for cycle, word in words:
        if (byte_at[cycle], byte_at[cycle + 1]) != (word & 0xFF, word >> 8):
            raise RuntimeError(f"rtl_words: word {word:#06x} not on d at cycle {cycle}")

    cycles = list(range(end + 1))
    return TxRun(
        words16=[word for _, word in words],
        word_cycles=[cycle for cycle, _ in words],
        bytes8=[byte_at[cycle] for cycle in cycles],
        byte_cycles=cycles,
        data_words=[word for _, word in taken],
    )


def rx_words(bytes_in, burst=False):
    """Run rx_gear on one byte per rx_clk250 cycle, align held from reset.

    Words that would need bits past the end of bytes_in are not returned.
    """
    bytes_in = list(bytes_in)
    try:
        if any(isinstance(byte, bool) for byte in bytes_in):
            raise TypeError
        bytes_in = [operator.index(byte) for byte in bytes_in]
    except TypeError:
        raise ValueError("rx_words: bytes_in holds a value that is not an integer") from None
    if not bytes_in or not all(0 <= byte < 256 for byte in bytes_in):
        raise ValueError("rx_words: bytes_in must be a non-empty list of bytes")
    sources = [RTL / "rx_gear.sv", RTL / "bench" / "rx_words_top.sv"]
    with _workspace("rx_words_") as name:
        folder = pathlib.Path(name)
        stimulus = folder / "rx_in.hex"
        log = folder / "rx.log"
        stimulus.write_text("".join(f"{byte:02x}\n" for byte in bytes_in))
        plusargs = [
            f"+in={stimulus}",
            f"+count={len(bytes_in)}",
            f"+burst={int(burst)}",
            f"+out={log}",
        ]
        _simulate("rx_words_top", sources, plusargs, folder)
        lines = [line.split() for line in log.read_text().splitlines()]

    words = []
    idle = []
    status = None
    for word, valid, idle_flag, aligned, slip, overflow in lines:
        known = (word + valid + idle_flag).lower()
        if "x" in known or "z" in known:
            break
        words.append((int(word, 16), valid == "1"))
        idle.append(idle_flag == "1")
        status = (aligned, slip, overflow)
    if status is None or "x" in "".join(status).lower():
        raise RuntimeError("rtl_words: rx_gear gave no known word")

    aligned, slip, overflow = status
    return RxRun(
        words16=words,
        idle=idle,
        slip=int(slip, 16),
        aligned=aligned == "1",
        overflow=overflow == "1",
    )
