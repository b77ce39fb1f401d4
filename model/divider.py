"""The loop model's divider (architecture, Blocks, zarin_mmd): FB's rising edge t_div
after every N-th ring edge, PHI_FB being the ring phase (cycles) that completes the count.

A restart sets PHI_FB = floor(PHI) + 1, not PHI + N: the chain is held one ring cycle
before a feedback edge, so the first FB edge follows the first ring edge after the
release, the closing REF edge's partner (failure notes "div23: the first restart gave
the loop a large start phase error", "model: the divider's restart a whole period late").
"""

import math

from numba import njit

from .state import INF, PHI, PHI_FB, T_FB


@njit(cache=False)
def restart(st, n):
    st[PHI_FB] = math.floor(st[PHI]) + 1.0
    st[T_FB] = INF


@njit(cache=False)
def hold(st):
    st[PHI_FB] = INF
    st[T_FB] = INF


@njit(cache=False)
def count_done(st, t, n, t_div):
    """The ring reached PHI_FB at t: FB's edge follows t_div later; the next count begins."""
    st[T_FB] = t + t_div
    st[PHI_FB] += n
