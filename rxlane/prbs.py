"""PRBS7 generation and comparison of received 40-bit words with the sent bits."""

import numpy as np

PERIOD = 127
WORD_BITS = 40


def prbs7(count, state=0x7F):
    """`count` bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit start state.

    Each step forms bit 6 XOR bit 5 of the state, emits it and shifts it in at
    bit 0, so that b[n] = b[n-6] ^ b[n-7].
    """
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 0:
        raise ValueError(f"bit count must be a whole number >= 0, got {count!r}")
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)) \
            or not 0 < state < 128:
        raise ValueError(f"start state must be 1 to 127, got {state!r}")
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def words_to_bits(words40):
    """Received stream of 40-bit words as bits, bit 0 of the first word first."""
    if isinstance(words40, (str, bytes)):
        raise ValueError("words must be a sequence of integers")
    words = list(words40)
    for word in words:
        if isinstance(word, bool) or not isinstance(word, (int, np.integer)) \
                or not 0 <= word < 1 << WORD_BITS:
            raise ValueError(f"not a 40-bit word: {word!r}")
    bits = np.zeros(len(words) * WORD_BITS, dtype=np.uint8)
    for index, word in enumerate(words):
        for bit in range(WORD_BITS):
            bits[index * WORD_BITS + bit] = (int(word) >> bit) & 1
    return bits


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("sent bits must be a non-empty 1-D sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("sent bits must be 0 or 1")
    return bits.astype(np.int64)


def _correlation(received, sent):
    """sum over r of a[r] * b[r + offset] for +-1 streams, for every offset.

    Index offset + len(received) - 1 holds that offset, which runs from
    -(len(received) - 1) to len(sent) - 1.
    """
    a = 2 * received - 1
    b = 2 * sent - 1
    size = 1 << int(np.ceil(np.log2(a.size + b.size)))
    spectrum = np.fft.rfft(b, size) * np.conj(np.fft.rfft(a, size))
    circular = np.rint(np.fft.irfft(spectrum, size)).astype(np.int64)
    return np.concatenate([circular[size - (a.size - 1):], circular[:b.size]])


def compare_words(words40, sent_bits, first_bit=80, offsets=None, min_bits=80,
                  min_margin=16):
    """Align the received words with the sent bits and count the errors.

    The alignment `offset` is the sent index of received bit 0. We take the
    offset with the largest +-1 correlation over the whole overlap, so settling
    junk counts for little and good bits count once each. A periodic image of
    a PRBS covers fewer good bits. The best offset must beat every other one by
    `min_margin` and agree on 3/4 of its overlap, or we raise rather than guess
    (`offsets` can then name a narrower latency range).
    Errors are then counted over whole received words, from the first word
    boundary whose sent index is at least `first_bit` to the last word that
    lies inside the sent bits.
    """
    received = words_to_bits(words40).astype(np.int64)
    sent = _check_bits(sent_bits)
    if received.size == 0:
        raise ValueError("no received words")
    if first_bit < 0:
        raise ValueError("first_bit must not be negative")

    correlation = _correlation(received, sent)
    candidates = np.arange(-(received.size - 1), sent.size)
    if offsets is not None:
        wanted = np.unique(np.asarray(list(offsets), dtype=np.int64))
        if wanted.size == 0:
            raise ValueError("no candidate offsets")
        keep = (wanted > -received.size) & (wanted < sent.size)
        if not np.all(keep):
            raise ValueError("candidate offsets leave no overlap")
        correlation = correlation[wanted + received.size - 1]
        candidates = wanted

    order = np.argsort(correlation)[::-1]
    best = int(candidates[order[0]])
    score = int(correlation[order[0]])
    runner_up = int(correlation[order[1]]) if order.size > 1 else None
    overlap = min(received.size, sent.size - best) - max(0, -best)
    if score < overlap // 2:
        raise ValueError(f"no alignment: best offset {best} agrees on "
                         f"{(score + overlap) // 2} of {overlap} bits")
    if runner_up is not None and score - runner_up < min_margin:
        rival = int(candidates[order[1]])
        raise ValueError(f"ambiguous alignment: offsets {best} and {rival} score "
                         f"{score} and {runner_up}; give a narrower offsets range")

    # whole words from the first boundary at or after first_bit
    start = max(0, first_bit - best)
    start = -(-start // WORD_BITS) * WORD_BITS
    stop = min(received.size, sent.size - best)
    stop = start + max(0, stop - start) // WORD_BITS * WORD_BITS
    bits = stop - start
    if bits < min_bits:
        raise ValueError(f"only {bits} bits to compare after sent bit {first_bit}, "
                         f"need {min_bits}: stream too short")
    errors = int(np.count_nonzero(received[start:stop] != sent[start + best:stop + best]))
    return {
        "errors": errors,
        "bits": int(bits),
        "offset": best,
        "first_word": start // WORD_BITS,
        "words": bits // WORD_BITS,
        "first_sent_bit": start + best,
        "last_sent_bit": stop + best - 1,
        "score": score,
        "runner_up": runner_up,
    }
