"""The logic's gate-level case: the reset case (review M9) on Yosys's netlist with the
kit's sky130_fd_sc_hd cell models (FUNCTIONAL, a 1 ns UNIT_DELAY on the flops), run by
bench/logic.py. The kit's flop primitives cannot be set to x from the bench: only the
first combination starts from every flop at x.
"""

import cocotb

import reset_case


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def reset_no_unknown_gates(dut):
    """Review M9 on the gates: the reset case's 360 combinations."""
    n, reads, failed, failures = await reset_case.run(dut, dut._log, rtl=False)
    dut._log.info("reset case (gates): %d combinations, %d reads of the %d outputs, %d combinations failed", n,
                  reads, len(reset_case.OUTPUTS), failed)
    for line in failures:
        dut._log.error("check failed: %s", line)
    assert not failures, f"{failed} combination(s) read an unknown output: " + "; ".join(failures)
