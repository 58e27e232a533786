# ==============================================================================
# test_bits.py : latency search, error count, records and words
# ==============================================================================

import numpy as np
import pytest

from arox.bits import compare, from_words, read_record
from arox.prbs import prbs


def delayed(sent, latency, fill=0):
    """What a receiver with this latency records, as many bits as were sent."""
    return np.concatenate((np.full(latency, fill, dtype=np.int8), sent[:len(sent) - latency]))


SENT = prbs(7, 254, seed=1)


# ------------------------------------------------------------------------------
# Latency and errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("latency", [0, 1, 5, 37])
def test_clean_record_at_known_latency(latency):
    result = compare(SENT, delayed(SENT, latency, fill=1), max_latency=40)
    assert (result.latency, result.errors, result.bits) == (latency, 0, 254 - latency)
    assert result.missing == latency


def test_errors_counted_at_known_places():
    received = delayed(SENT, 9)
    for place in (9, 100, 253):
        received[place] ^= 1
    result = compare(SENT, received, max_latency=20)
    assert (result.latency, result.errors, result.bits) == (9, 3, 245)


def test_error_past_one_period_not_hidden():
    # A copy one period later matches everywhere the error is not, so it must lose to the true latency
    received = delayed(SENT, 3)
    received[20] ^= 1
    result = compare(SENT, received, max_latency=3 + 127)
    assert (result.latency, result.errors) == (3, 1)


def test_inverted_record_is_all_errors():
    received = 1 - delayed(SENT, 4)
    result = compare(SENT, received, max_latency=10)
    assert result.latency == 4
    assert result.errors == result.bits == 250


def test_truncated_record_says_so():
    full = compare(SENT, delayed(SENT, 2), max_latency=10)
    cut = compare(SENT, delayed(SENT, 2)[:100], max_latency=10)
    assert full.bits == 252 and full.errors == 0
    assert cut.bits == 98 and cut.errors == 0
    assert cut.missing == 254 - 98 and not cut.complete
    assert "not compared" in str(cut)


def test_longer_record_is_complete():
    received = np.concatenate((np.zeros(6, dtype=np.int8), SENT, SENT[:10]))
    result = compare(SENT, received, max_latency=8)
    assert (result.latency, result.errors, result.bits, result.complete) == (6, 0, 254, True)


def test_short_or_empty_record_refused():
    with pytest.raises(ValueError):
        compare(SENT, [], max_latency=4)
    with pytest.raises(ValueError):
        compare(SENT, SENT[:20], max_latency=4, minimum_bits=32)
    with pytest.raises(ValueError):
        compare([], SENT, max_latency=4)


def test_latency_search_up_to_the_record_length():
    received = delayed(SENT, 70)[:200]
    received[75] ^= 1
    result = compare(SENT, received, max_latency=len(received))
    assert (result.latency, result.errors, result.bits) == (70, 1, 130)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_record_is_errors(level):
    result = compare(SENT, np.full(254, level), max_latency=20)
    assert result.errors > result.bits / 3


def test_latency_beyond_the_search_is_errors():
    result = compare(SENT, delayed(SENT, 30), max_latency=10)
    assert result.errors > result.bits / 4


def test_garbled_bits_refused():
    received = delayed(SENT, 2).astype(float)
    received[7] = 0.5
    with pytest.raises(ValueError):
        compare(SENT, received, max_latency=4)
    with pytest.raises(ValueError):
        compare(SENT, delayed(SENT, 2), max_latency=-1)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def test_read_record_lines_and_spaces(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n1 0 1\n\n  0\t1\n")
    assert read_record(path).tolist() == [0, 1, 1, 0, 1, 0, 1]


def test_read_record_round_trip(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(str(bit) for bit in delayed(SENT, 5)) + "\n")
    result = compare(SENT, read_record(path), max_latency=10)
    assert (result.latency, result.errors) == (5, 0)


def test_read_record_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_record(tmp_path / "none.txt")


@pytest.mark.parametrize("text", ["0 1 2\n", "0 1\nx\n", "1.0 0\n", "0 -1\n", "01\n", "", "\n \n"])
def test_read_record_garbled(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_record(path)


# ------------------------------------------------------------------------------
# Deserialiser words
# ------------------------------------------------------------------------------

def test_words_interleave_even_first():
    stream = from_words([[1, 0, 0, 0], [0, 0, 0, 1]], [[0, 0, 1, 1], [1, 1, 1, 0]])
    assert stream.tolist() == [1, 0, 0, 0, 0, 1, 0, 1,
                               0, 1, 0, 1, 0, 1, 1, 0]


def test_words_rebuild_prbs():
    bits = SENT[:64]
    even = bits[0::2].reshape(-1, 4).tolist()
    odd = bits[1::2].reshape(-1, 4).tolist()
    assert np.array_equal(from_words(even, odd), bits)
    assert not np.array_equal(from_words(odd, even), bits)


@pytest.mark.parametrize("even, odd", [
    ([[0, 1, 0, 1]], [[0, 1, 0, 1], [1, 1, 1, 1]]),
    ([[0, 1, 0]], [[0, 1, 0]]),
    ([[0, 1, 0, 1]], [[0, 1, 2, 1]]),
    ([], []),
])
def test_words_garbled(even, odd):
    with pytest.raises(ValueError):
        from_words(even, odd)
