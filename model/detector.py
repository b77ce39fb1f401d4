"""The loop model's tristate phase-frequency detector (architecture, Blocks, zarin_pfd)
on the state array. An edge that finds its output high, or the reset pulse on, changes
nothing, as in the flip-flop detector: with FB held (mmd_rst) UP stays high. up_late
and dn_late (review R2) sample UP at REF + tau_late and DN at FB + tau_late. A negative
skew (DN ahead) is scheduled from the divider's count, and the dead zone's charge taken
back, in model/loop.py.
"""

from numba import njit

from .state import INF, UP, DN, T_UP, T_DN, T_RESET, T_UPL, T_DNL, T_DN_PEND


@njit(cache=False)
def _arm_reset(st, t_rst):
    if st[UP] > 0.5 and st[DN] > 0.5 and st[T_RESET] == INF:
        st[T_RESET] = max(st[T_UP], st[T_DN]) + t_rst
        return True
    return False


@njit(cache=False)
def ref_edge(st, t, t_rst, tau_late):
    """REF's rising edge (UP's input) at t; returns True when it completes a UP/DN pair."""
    st[T_UPL] = t + tau_late
    if st[UP] < 0.5 and st[T_RESET] == INF:
        st[UP] = 1.0
        st[T_UP] = t
        return _arm_reset(st, t_rst)
    return False


@njit(cache=False)
def fb_edge(st, t, skew, tau_late):
    """FB's rising edge at the detector's input at t: DN rises skew later (a negative
    skew is scheduled from the divider's count instead: model/loop.py)."""
    st[T_DNL] = t + tau_late
    if skew >= 0.0:
        st[T_DN_PEND] = t + skew


@njit(cache=False)
def dn_rise(st, t, t_rst):
    st[T_DN_PEND] = INF
    if st[DN] < 0.5 and st[T_RESET] == INF:
        st[DN] = 1.0
        st[T_DN] = t
        return _arm_reset(st, t_rst)
    return False


@njit(cache=False)
def reset(st):
    """The reset pulse ends: UP and DN fall. Returns UP's pulse less DN's, s
    (positive: FB was late)."""
    width = st[T_DN] - st[T_UP]
    st[UP] = 0.0
    st[DN] = 0.0
    st[T_RESET] = INF
    return width
