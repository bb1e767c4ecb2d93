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
