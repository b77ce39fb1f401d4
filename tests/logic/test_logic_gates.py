"""The logic's gate-level case: Yosys's netlist of the RTL (the logic bench's
synthesis onto the kit's sky130_fd_sc_hd tt Liberty) on the kit's cell models
(sky130_fd_sc_hd/verilog, FUNCTIONAL with a 1 ns UNIT_DELAY on the flops),
run by Icarus through cocotb_tools.runner from bench/logic.py.

  reset_no_unknown_gates   the reset case of reset_case.py (review M9) on the
                           gates: there a flop without a reset, or one whose
                           reset comes from an unknown net, keeps the x it
                           starts with

The kit's flop primitives cannot be set to x from the bench, so only the
first combination starts from every flop at x (time 0). Before each later
one, the power-up's x pins (RST_N and both clocks at x for 5 ns) turn x every
flop that holds a 1 (its reset at x) and every flop whose D differs from its
Q (its clock at x).
"""

import cocotb

import reset_case


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def reset_no_unknown_gates(dut):
    """Review M9 on the gates: the reset case's 360 combinations, every output
    known from 20 ns after RST_N's fall and at each of the 400 REF edges after
    the release."""
    n, reads, failed, failures = await reset_case.run(dut, dut._log, rtl=False)
    dut._log.info("reset case (gates): %d combinations, %d reads of the %d outputs, %d combinations failed", n,
                  reads, len(reset_case.OUTPUTS), failed)
    for line in failures:
        dut._log.error("check failed: %s", line)
    assert not failures, f"{failed} combination(s) read an unknown output: " + "; ".join(failures)
