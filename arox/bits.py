# ==============================================================================
# bits.py : bit records, latency search and error count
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
