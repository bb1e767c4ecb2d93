from .measure import LSB_MV, MeasureError, crossings

# Code whose trial the offset bench decides, and the drop at which an ideal converter flips it
TRIAL_CODE = 256
TRIAL_MV = TRIAL_CODE * LSB_MV


def balance_mv(drops_mv, difference):
    """Drop at which DIFFERENCE crosses zero, interpolated; exactly one crossing allowed."""
    if len(drops_mv) != len(difference) or len(drops_mv) < 2:
        raise MeasureError(f"{len(drops_mv)} drops for {len(difference)} values")
    if any(later <= earlier for earlier, later in zip(drops_mv, drops_mv[1:])):
        raise MeasureError("drops do not increase")
    found = crossings(drops_mv, difference, 0.0)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} balance points between {drops_mv[0]} and {drops_mv[-1]} mV")
    return found[0]


def flip_mv(decide, centre_mv, half_window_mv, widenings, halvings):
    """Drop at which the boolean DECIDE changes, by bisection around CENTRE_MV.

    The window doubles up to WIDENINGS times until its ends decide apart, then HALVINGS
    bisections follow. DECIDE must be monotonic in the drop.
    """
    for _ in range(widenings + 1):
        low, high = centre_mv - half_window_mv, centre_mv + half_window_mv
        at_low, at_high = decide(low), decide(high)
        if at_low != at_high:
            break
        half_window_mv *= 2
    else:
        raise MeasureError(f"the decision does not change within {half_window_mv / 2:.3f} mV of {centre_mv:.3f} mV")
    for _ in range(halvings):
        middle = (low + high) / 2
        if decide(middle) == at_low:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def offset_mv(flip_at_mv):
    """Input-referred offset: the input the converter reads at the trial's flip point, less the true one."""
    return TRIAL_MV - flip_at_mv
