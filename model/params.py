"""The loop model's inputs: one corner's block figures in SI units (specification,
Figures, model), filled by the model bench from its corner's transistor runs.
"""

from dataclasses import dataclass, field

import numpy as np

F_REF = 25e6                    # reference, Hz (specification)
N_MIN, N_MAX = 16, 31           # divide ratios (specification)
BANDS = 32                      # 5-bit band code
# the pump's and detector's figures held by temperature, each as NAME_t
BY_TEMP = ("i_up", "i_dn", "q_lock", "i_leak", "t_rst", "skew", "t_dead", "tau_late")


@dataclass
class LoopParams:
    source: str                 # "plan" or e.g. "measured: corner ss, run build/..."
    vdd: float                  # V
    # ---- oscillator: output frequency f(T, band, Vctr)
    temps: np.ndarray           # (nT,) degC, ascending: the corner's own and both ends (-40, 85)
    v_grid: np.ndarray          # (nV,) V, ascending, spanning the whole Vctr range (0..vdd)
    f_table: np.ndarray         # (nT, 32, nV) Hz
    temp_nominal: float         # degC, the corner's own temperature
    # ---- charge pump: currents at N = 16..31 against Vctr (magnitudes, A)
    cp_v: np.ndarray            # (nC,) V, ascending, 0..vdd
    i_up: np.ndarray            # (16, nC) A, into Vctr while UP
    i_dn: np.ndarray            # (16, nC) A, out of Vctr while DN
    q_lock: np.ndarray          # (16,) C, net charge into Vctr a cycle at zero phase error (switching charge)
    i_leak: float               # A, into Vctr with the pump idle
    # ---- phase-frequency detector
    t_rst: float                # s, reset pulse: UP and DN both high this long after the later edge
    skew: float                 # s, DN's edge delay less UP's for simultaneous inputs
    t_dead: float               # s, shortest phase error that gives a net pulse (0 if none)
    tau_late: float             # s, up_late = UP still high at REF + tau_late (dn_late likewise at FB)
    # ---- divider and filter
    t_div: float                # s, VCO output edge to FB edge
    r: float                    # ohm, series R (vctr to vc)
    c: float                    # F, series C (vc to vss)
    cx: float                   # F, shunt Cx (vctr to vss)
    # ---- window comparators and ladder (trip points as Vctr moves)
    vl_fall: float              # V, lo rises when Vctr falls below this
    vl_rise: float              # V, lo falls when Vctr rises above this
    vh_rise: float              # V, hi rises when Vctr rises above this
    vh_fall: float              # V, hi falls when Vctr falls below this
    t_cmp: float                # s, comparator delay
    vm: float                   # V, park voltage
    t_park: float               # s, time constant of Vctr and vc towards VM while parked
    t_bias: float               # s, bias start-up from bias_en rising until the ring runs
    notes: dict = field(default_factory=dict)   # what each figure was measured from
    # ---- band hop's own phase hit (design review, N1), measured at the carries;
    # None: not measured, and a band change with the loop closed is an error
    hop_temps: np.ndarray = None    # (nH,) degC, ascending: the two ends
    hop_bands: np.ndarray = None    # (nK,) the lower band of each carry, ascending (0, 7, 15, 23)
    hop_lost: np.ndarray = None     # (nH, 2, nK) s of output time lost against an instant step;
                                    # [:, 0] up (k -> k + 1), [:, 1] down (k + 1 -> k)
    hop_settle: np.ndarray = None   # (nH, 2, nK) s, to stay within 1 % of the step
    # ---- the pump and detector by temperature (architecture, Model), on temps as f_table;
    # the row at temp_nominal is the figures above. None: those figures at every temperature
    i_up_t: np.ndarray = None       # (nT, 16, nC) A
    i_dn_t: np.ndarray = None       # (nT, 16, nC) A
    q_lock_t: np.ndarray = None     # (nT, 16) C
    i_leak_t: np.ndarray = None     # (nT,) A
    t_rst_t: np.ndarray = None      # (nT,) s
    skew_t: np.ndarray = None       # (nT,) s
    t_dead_t: np.ndarray = None     # (nT,) s
    tau_late_t: np.ndarray = None   # (nT,) s

    def n_index(self, n):
        if not N_MIN <= n <= N_MAX:
            raise ValueError(f"N = {n} is outside {N_MIN}..{N_MAX}")
        return n - N_MIN


def plan_params(vdd=1.8):
    """The architecture's plan values (section Loop plan), labelled "plan": no bench's
    result is read; the band hop's hit is the ring's budget (Blocks, zarin_ring)."""
    temps = np.array([-40.0, 27.0, 85.0])
    v = np.linspace(0.0, vdd, 37)
    vl, vm, vh = 0.35 * vdd, 0.48 * vdd, 0.62 * vdd
    kvco = 125e6                                     # Hz/V (plan 80-250)
    f27 = (330e6 + 17e6 * np.arange(32))[:, None] + kvco * (v[None, :] - vl)
    f27 = np.maximum(f27, 0.8 * (330e6 + 17e6 * np.arange(32))[:, None] - kvco * vl)
    scale = 1 + 0.0005 * (temps - 27.0)
    cp_v = np.linspace(0.0, vdd, 37)
    compliance = np.clip(np.minimum(cp_v, vdd - cp_v) / 0.15, 0, 1)
    iu = 3e-6
    i = np.array([n * iu * compliance for n in range(N_MIN, N_MAX + 1)])
    return LoopParams(
        source="plan", vdd=vdd, temps=temps, v_grid=v,
        f_table=scale[:, None, None] * f27[None, :, :], temp_nominal=27.0,
        cp_v=cp_v, i_up=i.copy(), i_dn=i.copy(), q_lock=np.zeros(16), i_leak=0.0,
        t_rst=0.6e-9, skew=0.0, t_dead=0.0, tau_late=2.8e-9, t_div=0.5e-9,
        r=16e3, c=45e-12, cx=3e-12,
        vl_fall=vl, vl_rise=vl + 0.03, vh_rise=vh, vh_fall=vh - 0.03, t_cmp=20e-9,
        vm=vm, t_park=0.25e-6, t_bias=0.1e-6,
        hop_temps=np.array([27.0]), hop_bands=np.array([0.0, 7.0, 15.0, 23.0]),
        hop_lost=np.full((1, 2, 4), 1e-9), hop_settle=np.full((1, 2, 4), 100e-9),
        notes={"all": "plan values of the architecture (section Loop plan), not measured",
               "hop": "the ring's budget (architecture, Blocks, zarin_ring), not measured"})


def temp_weights(temps, temp):
    """The rows k, k1 of temps either side of temp and the weight w of k1, clamped at the
    ends (k = k1, w = 0): a figure at temp is x_k + w (x_k1 - x_k)."""
    t = temps
    if len(t) == 1 or temp <= t[0]:
        return 0, 0, 0.0
    if temp >= t[-1]:
        return len(t) - 1, len(t) - 1, 0.0
    k = int(np.searchsorted(t, temp, side="right")) - 1
    return k, k + 1, ((temp - t[k]) / (t[k + 1] - t[k]) if t[k + 1] > t[k] else 0.0)
