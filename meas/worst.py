"""Worst-of picker: the entry farthest on the wrong side of a limit."""
from __future__ import annotations

import math


def worst_of(entries, max_limit=None, min_limit=None):
    entries = list(entries)
    if not entries:
        raise ValueError("nothing to pick from")
    if max_limit is None and min_limit is None:
        raise ValueError("a limit is needed to know which side is worse")

    def margin(value):
        if value is None or (isinstance(value, float) and math.isnan(value)):
            return -math.inf  # a missing figure is the worst of all
        m = math.inf
        if max_limit is not None:
            m = min(m, max_limit - value)
        if min_limit is not None:
            m = min(m, value - min_limit)
        return m

    return min(entries, key=lambda e: (margin(e[1]), str(e[0])))
