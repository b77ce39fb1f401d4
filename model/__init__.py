"""ZARIN's loop model (architecture, section Model).

    params.py    LoopParams: one corner's block figures; plan_params()
    osc.py       f(band, Vctr, T) from the table; the ring's phase in closed form; a band hop's own hit
    pump.py      up and down currents at Vctr, mismatch, switching charge at lock
    filt.py      R, C, Cx: the exact state space under a constant current
    detector.py  tristate PFD with reset pulse, skew, dead zone, up_late/dn_late
    divider.py   counts N ring cycles, delay t_div, restart on mmd_rst
    loop.py      the edge-by-edge event loop (Numba), step_response(), step_figures()
    linear.py    the continuous loop: G(s), fc, phase margin, -3 dB bandwidth, noise transfers
    cosim.py     the cocotb plant: the loop model with the RTL in it
    store.py     a LoopParams to and from one .npz file
    state.py     the event loop's state array and event kinds
    jitter.py    jitter by source (its own module's docstring)
"""
