# ==============================================================================
# bits.py : bit records, word reading and error count
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass(frozen=True)
class Comparison:
    latency: int
    errors:  int
    bits:    int
    missing: int

    @property
    def complete(self):
        return self.missing == 0

    def __str__(self):
        text = f"{self.errors} errors in {self.bits} bits at latency {self.latency}"
        if self.missing:
            text += f" ({self.missing} sent bits not compared)"
        return text


def as_bits(values, name):
    """A 1-D int8 array of 0 and 1, or ValueError."""
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence of bits")
    if array.size and not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


# ------------------------------------------------------------------------------
# Latency search and error count
# ------------------------------------------------------------------------------

def compare(sent, received, max_latency, minimum_bits=32):
    """Align received[k] = sent[k - latency] for latency 0..max_latency and count the errors."""
    sent = as_bits(sent, "sent")
    received = as_bits(received, "received")
    if int(max_latency) != max_latency or max_latency < 0:
        raise ValueError(f"max_latency must be a non-negative integer, not {max_latency}")
    max_latency = int(max_latency)
    if minimum_bits < 1:
        raise ValueError(f"minimum_bits must be at least 1, not {minimum_bits}")
    if sent.size == 0:
        raise ValueError("no sent bits")
    if received.size == 0:
        raise ValueError("empty received record")
    if received.size < minimum_bits:
        raise ValueError(f"received record of {received.size} bits, fewer than {minimum_bits}")

    # Score every latency on the window that all of them share, so a later copy of the pattern (one
    # period on) cannot win by comparing fewer bits and leaving an error out. Latencies that would
    # leave fewer than minimum_bits in that window are dropped.
    last = min(received.size, sent.size)
    first = min(max_latency, last - minimum_bits)
    if first < 0:
        raise ValueError(f"only {last} bits overlap, fewer than {minimum_bits}")
    window = received[first:last]
    scores = []
    for latency in range(first + 1):
        mismatches = np.count_nonzero(window != sent[first - latency:last - latency])
        scores.append(abs(mismatches / window.size - 0.5))

    # An inverted record scores as well as a true one and keeps every bit wrong
    latency = int(np.argmax(scores))
    count = min(received.size - latency, sent.size)
    errors = np.count_nonzero(received[latency:latency + count] != sent[:count])
    return Comparison(latency=latency, errors=int(errors), bits=int(count), missing=int(sent.size - count))


# ------------------------------------------------------------------------------
# Records and deserialiser words
# ------------------------------------------------------------------------------

def read_record(path):
    """Bits from a text file of 0 and 1 tokens, whitespace or line separated."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bit record {path}")
    bits = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        for token in line.split():
            if token not in ("0", "1"):
                raise ValueError(f"{path} line {number}: {token!r} is not a bit")
            bits.append(token == "1")
    if not bits:
        raise ValueError(f"{path} holds no bits")
    return np.array(bits, dtype=np.int8)


def from_words(words_even, words_odd):
    """Interleave the even and odd 4-bit words of each deser clock edge into one bit stream."""
    even = as_words(words_even, "even")
    odd = as_words(words_odd, "odd")
    if even.shape != odd.shape:
        raise ValueError(f"{len(even)} even words against {len(odd)} odd words")
    stream = np.empty(even.size * 2, dtype=np.int8)
    stream[0::2] = even.reshape(-1)
    stream[1::2] = odd.reshape(-1)
    return stream


def as_words(words, name):
    array = np.asarray(words)
    if array.size == 0:
        raise ValueError(f"no {name} words")
    if array.ndim != 2 or array.shape[1] != 4:
        raise ValueError(f"{name} words must be lists of 4 bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} words hold values other than 0 and 1")
    return array.astype(np.int8)


# ------------------------------------------------------------------------------
# Word reading at a given latency and word order
# ------------------------------------------------------------------------------

WORD_ORDERS = ("even_first", "odd_first")
PHASE_NAMES = ("even", "odd")
READABLE = (0.3, 0.7)
UNREADABLE = -1


def sent_index(word, phase, pin, latency_ui, word_order):
    """Index of the sent bit that deser4 shows on one data pin.

    word counts the rising deser_clk edges after the divider's reset release from 0, and the pins are
    read while that word is held. pin is the 0..3 of ev_data and od_data, data0 the oldest bit of the
    word. The word's bits take stream positions 8 word .. 8 word + 7, oldest first, the phase named first
    by word_order at the even positions. The bit sent is the stream position less latency_ui. The lane
    bench counts sent bits from the one whose launch at the driver input coincides with the release,
    so a negative index is a bit sent before it.
    """
    if word_order not in WORD_ORDERS:
        raise ValueError(f"word order must be one of {', '.join(WORD_ORDERS)}, not {word_order!r}")
    if phase not in PHASE_NAMES:
        raise ValueError(f"phase must be even or odd, not {phase!r}")
    if pin not in (0, 1, 2, 3):
        raise ValueError(f"deser4 has data pins 0 to 3, not {pin!r}")
    for name, value in (("word", word), ("latency_ui", latency_ui)):
        if isinstance(value, bool) or int(value) != value:
            raise ValueError(f"{name} must be an integer, not {value!r}")
    if word < 0:
        raise ValueError(f"word counts from 0 after the reset release, not {word}")
    first = PHASE_NAMES[WORD_ORDERS.index(word_order)]
    return 8 * int(word) + 2 * pin + (0 if phase == first else 1) - int(latency_ui)


def read_pins(volts, vdd, band=READABLE):
    """0 or 1 for each pin voltage, UNREADABLE for one inside the band (fractions of VDD)."""
    volts = np.asarray(volts, dtype=float)
    if not np.all(np.isfinite(volts)):
        raise ValueError("pin voltages hold NaN or infinite values")
    low, high = band
    if not (0 < low < high < 1) or not vdd > 0:
        raise ValueError(f"band {band} of {vdd} V is not a readable band")
    found = np.full(volts.shape, UNREADABLE, dtype=np.int8)
    found[volts <= low * vdd] = 0
    found[volts >= high * vdd] = 1
    return found


@dataclass(frozen=True)
class WordComparison:
    latency_ui: int
    word_order: str
    errors:     int
    bits:       int
    unreadable: int
    missing:    int

    def __str__(self):
        text = (f"{self.errors} errors ({self.unreadable} unreadable) in {self.bits} bits at latency "
                f"{self.latency_ui} UI, {self.word_order}")
        if self.missing:
            text += f" ({self.missing} bits not read)"
        return text


def compare_words(sent, words, latency_ui, word_order, compared, offset=0):
    """Errors of the bits sent[compared[0]:compared[1]] against the words read, at one alignment.

    words maps even and odd to an array of read pins (word, pin 0..3) as read_pins gives them, word 0
    being the first after the reset release. offset is added to every index that sent_index gives, for a
    record whose stream starts offset bits into sent. An unreadable pin counts as an error, and a
    compared bit that no word holds is missing.
    """
    sent = as_bits(sent, "sent")
    start, stop = (int(value) for value in compared)
    if not 0 <= start < stop <= sent.size:
        raise ValueError(f"compared range {start}..{stop} lies outside the {sent.size} bits sent")
    read = {}
    for phase in PHASE_NAMES:
        array = np.asarray(words.get(phase, []))
        if array.ndim != 2 or array.shape[1] != 4:
            raise ValueError(f"{phase} words must be an array of 4 pins a word")
        if not np.all((array == 0) | (array == 1) | (array == UNREADABLE)):
            raise ValueError(f"{phase} words hold values other than 0, 1 and unreadable")
        read[phase] = array
    if len(read["even"]) != len(read["odd"]):
        raise ValueError(f"{len(read['even'])} even words against {len(read['odd'])} odd words")

    found = np.full(sent.size, UNREADABLE - 1, dtype=np.int8)
    for phase, array in read.items():
        for word in range(len(array)):
            for pin in range(4):
                index = offset + sent_index(word, phase, pin, latency_ui, word_order)
                if start <= index < stop:
                    found[index] = array[word, pin]
    window = found[start:stop]
    missing = int(np.count_nonzero(window == UNREADABLE - 1))
    held = window[window != UNREADABLE - 1]
    unreadable = int(np.count_nonzero(held == UNREADABLE))
    wrong = int(np.count_nonzero((held != UNREADABLE) & (held != sent[start:stop][window != UNREADABLE - 1])))
    return WordComparison(latency_ui=int(latency_ui), word_order=word_order, errors=wrong + unreadable,
                          bits=int(held.size), unreadable=unreadable, missing=missing)
