"""ct_cal's trim search on a frequency curve, with the window's count quantisation and synchronisers.

Each window opens on a reference edge seen through a two-flop synchroniser and holds `window` reference
periods, once on the oscillator's rising edges and once on its falling edges. The count is the sum of both,
in half periods. ct_cal may open on either reference edge, which changes nothing here, because the
reference's phase is drawn at random for every window.
"""

import math

import numpy as np

SYNCHRONISER_STAGES = 2
COUNT_LIMIT = 2**17 - 1
TOP_CODE = 63


def edge_index(time, period, phase):
    """Index of the first oscillator edge at or after time, for edges at phase + k * period."""
    return math.ceil((time - phase) / period)


def window_counts(frequency, reference_period, window, reference_phase, oscillator_phase, limit=COUNT_LIMIT):
    """Rising and falling oscillator edges between the synchronised opening and closing reference edges."""
    period = 1 / frequency
    counts = []
    for offset in (0.0, period / 2):
        opening = edge_index(reference_phase, period, oscillator_phase + offset) + SYNCHRONISER_STAGES
        closing = edge_index(reference_phase + window * reference_period, period, oscillator_phase + offset) + SYNCHRONISER_STAGES
        counts.append(min(closing - opening, limit))
    return tuple(counts)


def window_count(frequency, reference_period, window, reference_phase, oscillator_phase, limit=COUNT_LIMIT):
    return sum(window_counts(frequency, reference_period, window, reference_phase, oscillator_phase, limit))


def distance(counts, target, limit=COUNT_LIMIT):
    """Distance of a window's count from the target; a saturated counter only says fast, so it reads as farthest."""
    if limit in counts:
        return math.inf
    return abs(sum(counts) - target)


def meter(frequencies, reference_frequency, window, random, limit=COUNT_LIMIT):
    """One window at a code, with a fresh draw of the reference's and the oscillator's phase."""
    reference_period = 1 / reference_frequency

    def measure(code):
        period = 1 / frequencies[code]
        return window_counts(frequencies[code], reference_period, window, random.uniform(0, reference_period),
                             random.uniform(0, period), limit)

    return measure


def trim(frequencies, reference_frequency, window, target, random, limit=COUNT_LIMIT):
    """Code chosen by the search, and the codes it measured with their counts, for one draw of the phases.

    A bit is kept while the count is at least the target, since a higher code is slower. The searched code S
    was measured at its lowest set bit's step and S + 1 at its lowest clear bit's step, so the last kept and
    the last dropped trial decide between them. Only S = 0 needs one more window.
    """
    measure = meter(frequencies, reference_frequency, window, random, limit)
    searched, kept, dropped, measured = 0, None, None, []
    for bit in range(5, -1, -1):
        trial = searched | 1 << bit
        counts = measure(trial)
        measured.append((trial, sum(counts)))
        if sum(counts) >= target:
            searched, kept = trial, counts
        else:
            dropped = counts

    if kept is None:
        kept = measure(0)
        measured.append((0, sum(kept)))

    # a tie keeps the searched code
    if searched < TOP_CODE and distance(dropped, target, limit) < distance(kept, target, limit):
        return searched + 1, measured
    return searched, measured


def lock_error_pct(frequencies, nominal, reference_frequency, window, target, draws, seed):
    """Frequency error after trim for each draw of the reference phase, percent of nominal."""
    random = np.random.default_rng(seed)
    codes = [trim(frequencies, reference_frequency, window, target, random)[0] for _ in range(draws)]
    return np.array([(frequencies[code] / nominal - 1) * 100 for code in codes]), codes
