# ==============================================================================
# test_bits.py : latency search, error count, records and words
# ==============================================================================

import numpy as np
import pytest

from arox.bits import UNREADABLE, compare, compare_words, from_words, read_pins, read_record, sent_index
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


# ------------------------------------------------------------------------------
# Word reading at a given latency and word order
# ------------------------------------------------------------------------------


def words_of(sent, latency, order, count, offset=0):
    """The pins a correct lane shows for count words, sent_index written out by hand."""
    first, second = ("even", "odd") if order == "even_first" else ("odd", "even")
    words = {"even": np.zeros((count, 4), dtype=np.int8), "odd": np.zeros((count, 4), dtype=np.int8)}
    for word in range(count):
        for pin in range(4):
            for phase, shift in ((first, 0), (second, 1)):
                index = offset + 8 * word + 2 * pin + shift - latency
                words[phase][word, pin] = sent[index] if 0 <= index < len(sent) else 0
    return words


def test_sent_index_by_hand():
    # Word 2, pin 3: positions 22 (first phase) and 23 (second), less the latency
    assert sent_index(2, "even", 3, 5, "even_first") == 17
    assert sent_index(2, "odd", 3, 5, "even_first") == 18
    assert sent_index(2, "odd", 3, 5, "odd_first") == 17
    assert sent_index(2, "even", 3, 5, "odd_first") == 18
    assert sent_index(0, "even", 0, 0, "even_first") == 0
    assert sent_index(0, "odd", 0, 3, "even_first") == -2


@pytest.mark.parametrize("word, phase, pin, latency, order", [
    (0, "even", 4, 0, "even_first"), (0, "both", 0, 0, "even_first"), (0, "even", 0, 0, "even"),
    (-1, "even", 0, 0, "even_first"), (0, "even", 0, 1.5, "even_first"), (0, "even", 0, True, "odd_first"),
])
def test_sent_index_garbled(word, phase, pin, latency, order):
    with pytest.raises(ValueError):
        sent_index(word, phase, pin, latency, order)


def test_read_pins_band():
    found = read_pins([0.0, 0.53, 0.55, 0.9, 1.25, 1.27, 1.8], 1.8)
    assert found.tolist() == [0, 0, UNREADABLE, UNREADABLE, UNREADABLE, 1, 1]
    with pytest.raises(ValueError):
        read_pins([0.0, np.nan], 1.8)
    with pytest.raises(ValueError):
        read_pins([0.0], 1.8, band=(0.7, 0.3))


@pytest.mark.parametrize("order", ["even_first", "odd_first"])
@pytest.mark.parametrize("latency", [0, 7, 31])
def test_clean_words_at_their_alignment(order, latency):
    words = words_of(SENT, latency, order, 40)
    result = compare_words(SENT, words, latency, order, (40, 250))
    assert (result.errors, result.bits, result.unreadable, result.missing) == (0, 210, 0, 0)


@pytest.mark.parametrize("order", ["even_first", "odd_first"])
def test_wrong_order_or_latency_is_errors(order):
    other = "odd_first" if order == "even_first" else "even_first"
    words = words_of(SENT, 9, order, 40)
    assert compare_words(SENT, words, 9, other, (40, 250)).errors > 50
    assert compare_words(SENT, words, 10, order, (40, 250)).errors > 50
    assert compare_words(SENT, words, 8, order, (40, 250)).errors > 50


def test_swapped_phases_are_errors():
    words = words_of(SENT, 4, "even_first", 40)
    swapped = {"even": words["odd"], "odd": words["even"]}
    assert compare_words(SENT, swapped, 4, "even_first", (40, 250)).errors > 50


def test_reversed_pins_are_errors():
    words = words_of(SENT, 4, "even_first", 40)
    reversed_ = {phase: array[:, ::-1] for phase, array in words.items()}
    assert compare_words(SENT, reversed_, 4, "even_first", (40, 250)).errors > 50


def test_pin_stuck_at_mid_rail_is_errors():
    # A pin at VDD/2 reads as neither bit, so every bit it carries is an error
    words = words_of(SENT, 6, "odd_first", 40)
    volts = {phase: array * 1.8 for phase, array in words.items()}
    volts["odd"][:, 2] = 0.9
    read = {phase: read_pins(array, 1.8) for phase, array in volts.items()}
    result = compare_words(SENT, read, 6, "odd_first", (40, 250))
    carried = sum(1 for word in range(40) if 40 <= 8 * word + 4 - 6 < 250)
    assert result.unreadable == carried == result.errors
    assert result.bits == 210


def test_record_ending_mid_word_reports_missing_bits():
    words = words_of(SENT, 6, "even_first", 40)
    cut = {phase: array[:20] for phase, array in words.items()}
    result = compare_words(SENT, cut, 6, "even_first", (40, 250))
    assert result.errors == 0
    assert result.bits == 8 * 20 - 6 - 40
    assert result.missing == 210 - result.bits
    assert "not read" in str(result)


def test_offset_moves_the_stream():
    words = words_of(SENT, 12, "even_first", 30, offset=15)
    result = compare_words(SENT, words, 12, "even_first", (40, 200), offset=15)
    assert (result.errors, result.bits) == (0, 160)
    assert compare_words(SENT, words, 12, "even_first", (40, 200)).errors > 40


def test_words_garbled_refused():
    words = words_of(SENT, 0, "even_first", 10)
    with pytest.raises(ValueError):
        compare_words(SENT, {"even": words["even"]}, 0, "even_first", (10, 60))
    with pytest.raises(ValueError):
        compare_words(SENT, {"even": words["even"], "odd": words["odd"][:5]}, 0, "even_first", (10, 60))
    with pytest.raises(ValueError):
        compare_words(SENT, {"even": words["even"] * 2, "odd": words["odd"]}, 0, "even_first", (10, 60))
    with pytest.raises(ValueError):
        compare_words(SENT, words, 0, "even_first", (10, 600))
    with pytest.raises(ValueError):
        compare_words(SENT, words, 0, "first", (10, 60))
