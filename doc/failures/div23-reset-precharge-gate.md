# div23: the reset device cut the precharge in normal operation

**Seen.** First drawing of `zarin_div23` with the synchronous restart, four
cells, fin 1.5 GHz, tt (throwaway ngspice deck, kit tt models). After rst fell,
the first cell's `fo` rose once and never again; every cell stopped.

**Cause.** The PMOS in series with stage 2's precharge (`ya`, `ye`) was gated by
an inverted rst (rstb). A PMOS conducts with its gate low, so it cut the
precharge exactly when rst was low: `ya` could no longer be precharged and
stayed low after the first evaluation.

**Fix.** The series PMOS is gated by the reset itself (rst for `ye`, and `ra` =
rst.not(modin) for `ya`, see the restart note), so it conducts while running
and cuts the precharge only in reset; the rstb inverter left the cell.
