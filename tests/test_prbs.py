import numpy as np
import pytest

from rxlane.prbs import compare_words, prbs7, words_to_bits


def pack(bits):
    bits = np.asarray(bits)
    count = bits.size // 40
    return [int(sum(int(bits[index * 40 + bit]) << bit for bit in range(40)))
            for index in range(count)]


def test_prbs7_known_start_and_recurrence():
    bits = prbs7(300, 0x7F)
    assert list(bits[:14]) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    for index in range(7, bits.size):
        assert bits[index] == bits[index - 6] ^ bits[index - 7]


def test_prbs7_period_and_balance():
    bits = prbs7(254, 0x01)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert not np.array_equal(prbs7(127, 0x01), prbs7(127, 0x7F))


@pytest.mark.parametrize("count, state", [(-1, 0x7F), (10, 0), (10, 128), (10, -3),
                                          (2.5, 0x7F), (10, True)])
def test_prbs7_bad_arguments_fail(count, state):
    with pytest.raises(ValueError):
        prbs7(count, state)


def test_bit_order_is_oldest_first():
    assert list(words_to_bits([0b1011])[:5]) == [1, 1, 0, 1, 0]


def test_aligned_stream_with_known_latency():
    sent = prbs7(400)
    result = compare_words(pack(sent[16:]), sent)
    assert result["errors"] == 0
    assert result["offset"] == 16
    # first boundary r with r + 16 >= 80 is r = 80
    assert result["first_sent_bit"] == 96
    assert result["bits"] == 280
    assert result["last_sent_bit"] == 375


def test_junk_ahead_of_the_data():
    sent = prbs7(330)
    rng = np.random.default_rng(1234)
    received = np.concatenate([rng.integers(0, 2, 30), sent[:270]])
    result = compare_words(pack(received), sent)
    assert result["offset"] == -30
    assert result["first_sent_bit"] == 90
    assert result["errors"] == 0
    assert result["bits"] == 160


@pytest.mark.parametrize("flip, errors", [(203, 1), (96, 1), (375, 1), (95, 0), (50, 0)])
def test_single_flip_inside_and_outside_the_window(flip, errors):
    sent = prbs7(400)
    received = sent[16:].copy()
    received[flip - 16] ^= 1
    assert compare_words(pack(received), sent)["errors"] == errors


def test_two_flips_count_twice():
    sent = prbs7(400)
    received = sent.copy()
    received[[120, 250]] ^= 1
    result = compare_words(pack(received), sent)
    assert (result["errors"], result["offset"]) == (2, 0)


def test_first_bit_moves_the_window():
    sent = prbs7(400)
    received = sent.copy()
    received[10] ^= 1
    assert compare_words(pack(received), sent, first_bit=0)["errors"] == 1
    assert compare_words(pack(received), sent, first_bit=0)["first_sent_bit"] == 0
    assert compare_words(pack(received), sent)["errors"] == 0


@pytest.mark.parametrize("damage", ["invert", "reverse_words", "random"])
def test_wrong_streams_find_no_alignment(damage):
    sent = prbs7(400)
    received = sent.copy()
    if damage == "invert":
        received = 1 - received
    elif damage == "reverse_words":
        received = received[:400].reshape(10, 40)[:, ::-1].ravel()
    else:
        received = np.random.default_rng(1234).integers(0, 2, 400)
    with pytest.raises(ValueError):
        compare_words(pack(received), sent)


def test_periodic_tie_raises_until_offsets_are_narrowed():
    sent = prbs7(500)
    received = sent[200:320]
    with pytest.raises(ValueError, match="ambiguous"):
        compare_words(pack(received), sent)
    result = compare_words(pack(received), sent, offsets=range(150, 250))
    assert (result["offset"], result["errors"], result["bits"]) == (200, 0, 120)


def test_short_stream_fails():
    sent = prbs7(200)
    with pytest.raises(ValueError, match="too short"):
        compare_words(pack(sent[:120]), sent)


@pytest.mark.parametrize("words", [[], [-1], [1 << 40], [1.5], "0123", [True]])
def test_garbled_words_fail(words):
    with pytest.raises(ValueError):
        compare_words(words, prbs7(200))


@pytest.mark.parametrize("sent", [[], [0, 1, 2], [[0, 1], [1, 0]]])
def test_garbled_sent_bits_fail(sent):
    with pytest.raises(ValueError):
        compare_words(pack(prbs7(200)), sent)
