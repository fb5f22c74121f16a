"""ct_cal's trim search on a frequency curve, with the window's count quantisation and synchronisers.

Each window opens and closes on a reference edge seen through a two-flop synchroniser, once on the
oscillator's rising edges and once on its falling edges. The count is the sum of both, in half periods.
"""

import math

import numpy as np

SYNCHRONISER_STAGES = 2
COUNT_LIMIT = 2**17 - 1
CODE_START = 32


def edge_index(time, period, phase):
    """Index of the first oscillator edge at or after time, for edges at phase + k * period."""
    return math.ceil((time - phase) / period)


def window_count(frequency, reference_period, window, reference_phase, oscillator_phase, limit=COUNT_LIMIT):
    """Rising plus falling oscillator edges between the synchronised opening and closing reference edges."""
    period = 1 / frequency
    count = 0
    for offset in (0.0, period / 2):
        opening = edge_index(reference_phase, period, oscillator_phase + offset) + SYNCHRONISER_STAGES
        closing = edge_index(reference_phase + window * reference_period, period, oscillator_phase + offset) + SYNCHRONISER_STAGES
        count += min(closing - opening, limit)
    return count


def trim(frequencies, reference_frequency, window, target, random, limit=COUNT_LIMIT):
    """Code chosen by the search, and the codes it measured, for one draw of the reference's phase.

    A bit is kept while the count is at least the target, since a higher code is slower. The searched code is
    then compared with its neighbour on the side of the target, and a tie keeps the searched code.
    """
    reference_period = 1 / reference_frequency

    def count(code):
        period = 1 / frequencies[code]
        return window_count(frequencies[code], reference_period, window, random.uniform(0, reference_period),
                            random.uniform(0, period), limit)

    code, measured = CODE_START, []
    for bit in range(5, -1, -1):
        code |= 1 << bit
        value = count(code)
        measured.append((code, value))
        if value < target:
            code &= ~(1 << bit)
    value = count(code)
    measured.append((code, value))
    distance = abs(value - target)
    if value == target:
        return code, measured
    neighbour = code + 1 if value > target else code - 1
    if not 0 <= neighbour < len(frequencies):
        return code, measured
    other = count(neighbour)
    measured.append((neighbour, other))
    return (neighbour if abs(other - target) < distance else code), measured


def lock_error_pct(frequencies, nominal, reference_frequency, window, target, draws, seed):
    """Frequency error after trim for each draw of the reference phase, percent of nominal."""
    random = np.random.default_rng(seed)
    codes = [trim(frequencies, reference_frequency, window, target, random)[0] for _ in range(draws)]
    return np.array([(frequencies[code] / nominal - 1) * 100 for code in codes]), codes
