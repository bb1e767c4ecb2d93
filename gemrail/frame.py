from .measure import CLOCK_NS, CLOCKS_PER_CONVERSION

# First rising clock edge after the reset is released; it starts conversion 0.
START_S = 312.5e-9
CONVERSION_S = CLOCKS_PER_CONVERSION * CLOCK_NS * 1e-9
# Results are read this long after the edge that registers them.
READ_DELAY_S = 60e-9
STRAP_OHM = 0.5


def end_of(index):
    """Time of the edge that registers the result of conversion INDEX."""
    return START_S + (index + 1) * CONVERSION_S


def rail_amps(input_mv):
    return input_mv * 1e-3 / STRAP_OHM


def pin_volts(c, vdd):
    """Levels of T_IN4 to T_IN0 for trim code C."""
    return [vdd if (c >> bit) & 1 else 0.0 for bit in range(4, -1, -1)]


def pin_sources(c):
    """Deck lines for the trim pins, set to code C."""
    return "\n".join(f"vtin{bit} tin{bit} 0 dc {{vdd*{(c >> bit) & 1}}}" for bit in range(4, -1, -1))


def held_pwl(levels, lead=0, edge_s=1e-9):
    """PWL points holding LEVELS[k] for conversion k.

    A level changes READ_DELAY_S after the edge that registers conversion k - 1 - LEAD. Trim
    pins are taken at the end of a conversion, so they take LEAD = 1.
    """
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        change = end_of(k - 1 - lead) + READ_DELAY_S
        points += [(change, levels[k - 1]), (change + edge_s, levels[k])]
    return " ".join(f"{time:.6e} {level:.9g}" for time, level in points)


def pin_steps(codes, vdd):
    """Deck lines for the trim pins, at CODES[k] for conversion k."""
    lines = []
    for position, bit in enumerate(range(4, -1, -1)):
        levels = [pin_volts(c, vdd)[position] for c in codes]
        lines.append(f"vtin{bit} tin{bit} 0 pwl({held_pwl(levels, lead=1)})")
    return "\n".join(lines)
