"""fb's high share of the divide cycle at each factor, from the program counter's counts."""

import numpy as np

# (P, S) of each factor, N = 2P + S
COUNTER_SETTINGS = {8: (4, 0), 9: (4, 1), 10: (5, 0), 12: (6, 0), 14: (7, 0), 16: (8, 0)}


def halves(p, s):
    """Ring periods with fb high and with fb low in one divide cycle."""
    # Each half counts K = P/2 prescaler cycles, rounded down, of two ring periods.
    # The swallow counter loads on the rising fb edge, so its S cycles of three
    # periods fall in the high half. For odd P the counted low half runs one cycle
    # longer, and the output latch holds fb high for the first ring period of it.
    k = p // 2
    return 2 * k + s + p % 2, 2 * k + p % 2


# Rising fb edges from the one after which the logic presents P and S to the one
# at which the counters take them, so the period in between keeps the old modulus.
TAKE_EDGES = 1


def moduli(start, presented):
    """Ring periods of each fb period, one for each rising fb edge from the first.

    start is the factor in force at the first edge, and presented[j] the factor
    that the logic presents just after edge j, or None. Each period takes its
    modulus whole from the factor presented TAKE_EDGES edges before it starts.
    """
    taken = start
    periods = []
    for edge in range(len(presented)):
        source = edge - TAKE_EDGES
        if source >= 0 and presented[source] is not None:
            taken = presented[source]
        periods.append(taken)
    return periods


HIGH_SHARE = {n: halves(p, s)[0] / n for n, (p, s) in COUNTER_SETTINGS.items()}

_TABLE = np.full(max(COUNTER_SETTINGS) + 1, np.nan)
_TABLE[list(HIGH_SHARE)] = list(HIGH_SHARE.values())


def high_share(modulus):
    """fb's high time over its period for each divide factor; a factor we don't have raises."""
    modulus = np.asarray(modulus)
    known = (modulus >= 0) & (modulus < _TABLE.size)
    share = np.where(known, _TABLE[np.where(known, modulus, 0)], np.nan)
    if np.isnan(share).any():
        missing = sorted(set(np.atleast_1d(modulus[np.isnan(share)]).tolist()))
        raise ValueError(f"no fb high share for divide factor {missing}")
    return share
