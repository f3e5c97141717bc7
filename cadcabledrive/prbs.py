PRBS7 = (7, 6)
PRBS31 = (31, 28)
WORD_BITS = 32


def sequence(order, tap, count):
    """Bits b[0] .. b[count-1] of x^order + x^tap + 1.

    b[n] = b[n - tap] xor b[n - order], and the history before b[0] is all
    ones, the reset state of the generator.
    """
    if not 0 < tap < order:
        raise ValueError(f"tap {tap} must lie between 0 and the order {order}")
    if count < 0:
        raise ValueError(f"bit count {count} is negative")
    bits = [1] * order
    for _ in range(count):
        bits.append(bits[-tap] ^ bits[-order])
    return bits[order:]


def prbs7(count):
    return sequence(*PRBS7, count)


def prbs31(count):
    return sequence(*PRBS31, count)


def to_words(bits):
    """Pack bits into 32-bit words, the first bit in bit 0."""
    if len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} bits are not a whole number of words")
    words = []
    for start in range(0, len(bits), WORD_BITS):
        value = 0
        for position, bit in enumerate(bits[start:start + WORD_BITS]):
            if bit not in (0, 1):
                raise ValueError(f"bit {start + position} is {bit!r}, not 0 or 1")
            value |= bit << position
        words.append(value)
    return words


def from_words(words, width=WORD_BITS):
    """Unpack words into bits, bit 0 of each word first."""
    bits = []
    for value in words:
        if not 0 <= value < 1 << width:
            raise ValueError(f"word {value:#x} does not fit in {width} bits")
        bits.extend((value >> position) & 1 for position in range(width))
    return bits
