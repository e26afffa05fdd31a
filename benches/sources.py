"""Bench sources"""

WORD = 4e-9
EDGE = 40e-12
SOURCE_OHMS = 100
CODES = 127


def pwl(times, levels):
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, levels))
    return f"pwl({points})"


def data_source(name, word_bits, vdd):
    """Drive one serialiser input: a new word each 4 ns, changing 2 ns after each ck250 rise."""
    times, levels = [0.0], [vdd * word_bits[0]]
    for index in range(1, len(word_bits)):
        change = 2e-9 + (index - 1) * WORD
        times += [change, change + EDGE]
        levels += [vdd * word_bits[index - 1], vdd * word_bits[index]]
    return (f"v_{name} {name}_source 0 {pwl(times, levels)}\n"
            f"r_{name} {name}_source {name} {SOURCE_OHMS}\n")


def clock_source(name, period, vdd):
    return (f"v_{name} {name}_source 0 pulse(0 {vdd} 0 {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g})\n"
            f"r_{name} {name}_source {name} {SOURCE_OHMS}\n")


def thermometer(code, high):
    """Tie the first code of the 127 deskew enables to high and the rest to ground, 16 to a line."""
    return "\n+ ".join(" ".join(high if index < code else "0" for index in range(begin, min(begin + 16, CODES)))
                       for begin in range(0, CODES, 16))
