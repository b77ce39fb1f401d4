"""The divider of the loop model (architecture, Blocks, zarin_mmd: four TSPC
divide-by-2/3 cells, N = 16 + p): it counts N rising edges of the ring and puts
out FB's rising edge t_div after the N-th (the measured VCO-edge-to-FB delay).

The ring's phase PHI is in cycles, rising edges at whole numbers. The divider
keeps PHI_FB, the phase at which its current count completes:

    restart (mmd_rst falls)   PHI_FB = floor(PHI) + 1: the chain is held in its
                              state one ring cycle before a feedback edge, so
                              the first FB edge follows the first ring edge
                              after the release (doc/failures, div23 restart
                              latency: the closing REF edge's partner), the
                              next N ring cycles later
    count completes           FB edge at t + t_div; PHI_FB += N (N as read now)
    hold (mmd_rst high)       no count, no FB edge (PHI_FB = INF)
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
