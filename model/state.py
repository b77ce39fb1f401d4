"""The edge-by-edge model's state: one float64 array that the Numba kernels share,
its indices, and the kinds of the events the kernel reports."""

import math

import numpy as np

INF = math.inf

# ---- the state array
T = 0          # s, the model's time
V = 1          # V, Vctr (top of Cx)
VC = 2         # V, vc (between R and C)
PHI = 3        # cycles, the ring's phase since the start
UP = 4         # detector UP (0/1)
DN = 5         # detector DN (0/1)
T_UP = 6       # s, when UP rose
T_DN = 7       # s, when DN rose
T_RESET = 8    # s, when the pending reset pulse ends (INF: none)
PHI_FB = 9     # cycles, ring phase at which the divider's next count completes (INF: held)
T_FB = 10      # s, the pending FB edge at the detector's input (INF: none)
T_UPL = 11     # s, the pending up_late sample (INF: none)
T_DNL = 12     # s, the pending dn_late sample (INF: none)
UPL = 13       # up_late as driven
DNL = 14       # dn_late as driven
LO = 15        # lo as driven
HI = 16        # hi as driven
T_LO = 17      # s, when a pending lo change matures (inertial delay t_cmp; INF: none)
T_HI = 18      # s, likewise for hi
T_RING = 19    # s, the ring runs from this time on (bias_en + t_bias; INF: bias off)
T_REF = 20     # s, the REF edge inside the current window (INF: none)
T_DN_PEND = 21 # s, DN's rise at FB + skew (INF: none)
H = 22         # Hz, a band hop's frequency deficit now (model/osc.py)
TAU_H = 23     # s, its time constant
SIZE = 24

# ---- the controls array (from the logic, or fixed)
C_CP_EN = 0
C_PARK = 1
C_N = 2
C_I_EXTRA = 3  # A, extra current into vctr (plant.i_leak)
C_SIZE = 4

# ---- event kinds reported by the kernel: rows (kind, time, value)
EV_FB = 1      # FB rising edge at the detector and the logic
EV_UPL = 2     # up_late takes value
EV_DNL = 3     # dn_late takes value
EV_LO = 4      # lo takes value
EV_HI = 5      # hi takes value
EV_REF = 6     # the REF edge was applied; value = Vctr then
EV_RESET = 7   # the detector's reset pulse ended; value = the UP pulse less the DN pulse, s


def new_state(v0, vc0):
    st = np.full(SIZE, INF)
    st[[T, V, VC, PHI, UP, DN, T_UP, T_DN, UPL, DNL, LO, HI, H, TAU_H]] = [0.0, v0, vc0, 0.0, 0, 0, 0.0, 0.0, 0, 0, 0, 0,
                                                                         0.0, 0.0]
    return st
