"""The tristate phase-frequency detector of the loop model (architecture, Blocks,
zarin_pfd), on the state array of model/state.py.

    REF rising edge      UP rises (if neither UP is high already nor a reset is on)
    FB rising edge       DN rises skew later (the measured skew: DN's edge delay less UP's;
                         a negative skew moves DN earlier, no earlier than the
                         ring edge that makes FB: model/loop.py)
    UP and DN both high  both fall t_rst after the later of the two (the reset pulse)
    samplers             up_late = UP at REF + tau_late, dn_late = DN at FB + tau_late
                         (review R2): high when the other input is later than
                         tau_late - t_rst, the lock window
    dead zone            a net pulse shorter than t_dead delivers no net charge
                         (model/loop.py cancels the lone conduction's charge)

A REF (FB) edge while UP (DN) is high, or during the reset pulse, changes nothing,
as in a flip-flop detector: with FB held (mmd_rst) UP stays high.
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
