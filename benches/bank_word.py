"""Decode of a bank's captured word, as rtl/tdc_ctrl.sv decodes it."""
import re

LAP = 62
UNITS = 31
COUNTER_BITS = 11
WORD_BITS = UNITS + 2 * COUNTER_BITS
# Unit k compares t_k with c_k, and every other tap is inverted along the ring.
ALTERNATE = 0x2AAAAAAA
# A bit between these fractions of the supply is undecided.
UNDECIDED = (0.2, 0.8)

WORD_LINE = re.compile(r"^word\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class WordError(Exception):
    pass


def windows(tick_a, tick_b, settle):
    """Phases from which lap copy A is read: [low, high), wrapping when low > high."""
    a_free = (tick_a + settle + 2) % LAP
    b_free = (tick_b + settle + 2) % LAP
    gap_low = (tick_b - 1 - a_free + LAP) % LAP
    gap_high = (tick_a - 1 - b_free + LAP) % LAP
    if gap_low < 1 or gap_high < 1 or gap_low + gap_high + 2 * (settle + 3) != LAP:
        raise WordError(f"ticks {tick_a} and {tick_b} with settle {settle} leave no settled gap")
    return (a_free + gap_low // 2) % LAP, (b_free + gap_high // 2) % LAP


def phase(units):
    """Phase 0 to 61 from the defect position and polarity of the 31 unit bits."""
    if len(units) != UNITS or any(bit not in (0, 1) for bit in units):
        raise WordError(f"expected {UNITS} unit bits of 0 or 1, got {units!r}")
    thermo = [bit ^ ((ALTERNATE >> k) & 1) for k, bit in enumerate(units)]
    ones = sum(thermo)
    majority = ones >= 16
    low = thermo[:15]
    minority_low = not all(low) if majority else any(low)
    first_half = minority_low if majority else not minority_low
    if first_half:
        return 31 - ones
    return 0 if ones == 31 else 31 + ones


def decode(bits, n_offset, tick_a, tick_b, settle):
    """Phase, lap, code (62 lap + phase) and DB (code less n_offset) of a 53-bit word."""
    if len(bits) != WORD_BITS or any(bit not in (0, 1) for bit in bits):
        raise WordError(f"expected {WORD_BITS} bits of 0 or 1, got {len(bits)}")
    found = phase(bits[:UNITS])
    low, high = windows(tick_a, tick_b, settle)
    use_a = low <= found < high if low < high else (found >= low or found < high)
    copy = bits[UNITS:UNITS + COUNTER_BITS] if use_a else bits[UNITS + COUNTER_BITS:]
    count = sum(bit << k for k, bit in enumerate(copy))
    ticked = found >= (tick_a if use_a else tick_b)
    lap = count - int(ticked)
    code = LAP * lap + found
    return {"phase": found, "copy": "a" if use_a else "b", "lap": lap, "code": code, "db": code - n_offset}


def bits_from_levels(levels, supply):
    """Logic bits from the voltages of the bank's outputs; an undecided level fails."""
    if supply <= 0:
        raise WordError(f"supply {supply} V")
    bits = []
    for k, level in enumerate(levels):
        fraction = level / supply
        if UNDECIDED[0] < fraction < UNDECIDED[1]:
            raise WordError(f"bit {k} undecided at {level:.3f} V of {supply:.3f} V")
        bits.append(int(fraction >= 0.5))
    return bits


def read_words(text, supply):
    """Every word printed as lines 'word LABEL BIT VOLTS', as bits, by label."""
    levels = {}
    for label, bit, volts in WORD_LINE.findall(text):
        try:
            index, value = int(bit), float(volts)
        except ValueError:
            raise WordError(f"unreadable word line: word {label} {bit} {volts}") from None
        if not 0 <= index < WORD_BITS:
            raise WordError(f"word {label}: bit {index} out of range")
        if index in levels.setdefault(label, {}):
            raise WordError(f"word {label}: bit {index} printed twice")
        levels[label][index] = value
    words = {}
    for label, found in levels.items():
        missing = sorted(set(range(WORD_BITS)) - set(found))
        if missing:
            raise WordError(f"word {label}: bits {missing[:5]} missing")
        words[label] = bits_from_levels([found[k] for k in range(WORD_BITS)], supply)
    return words
