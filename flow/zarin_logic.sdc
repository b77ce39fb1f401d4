# ZARIN's logic (top zarin_logic): constraints for the flow and for the
# bench's timing of the routed design (bench/flow.py). Times in ns, loads
# in pF (the kit's Liberty units).
#
# Two clocks: REF, the 25 MHz reference (the port `ref`, an escaped name in
# the Verilog), and FB, the divider's output. FB runs at any rate in park and
# the search and is only phase-aligned to REF in lock, so the two are
# asynchronous; every crossing passes a synchroniser or a handshake (the
# logic's description, sections Clocks and resets, FB counter, Missing REF
# edge). Both are given REF's period: in lock FB runs at 25 MHz.

create_clock -name ref -period 40 [get_ports ref]
create_clock -name fb  -period 40 [get_ports fb]

# REF and FB have no phase relation that the logic relies on: every path
# between them is cut here, and each crossing's first stage is named below.
set_clock_groups -asynchronous -group [get_clocks ref] -group [get_clocks fb]

# Once the clock tree is built (POST_CTS_TCL sets ::clock_tree_built before
# it reads this file again; the bench sets it too) the clocks are propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Jitter and margin: REF's crystal and FB's divider jitter are tens of ps.
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# A 5 % derate on every cell and net delay, early and late, on data and
# clock paths alike (the slow and fast Liberty are each timed alone).
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ---- ports: driven by kit cells on the chip (the reference's input buffer,
# the divider's output stage, the comparators and detector, the host's bus)
# and loading the analog blocks' inputs and the host.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The bus (we, addr, wdata) and RST_N are synchronous to REF: the host
# changes them on REF's falling edge (the logic's description, Registers),
# settled within 5 ns of it, and holds them at least 1 ns after it.
set bus_inputs [get_ports {we addr[*] wdata[*] rst_n}]
set_input_delay -clock ref -clock_fall -max 5.0 $bus_inputs
set_input_delay -clock ref -clock_fall -min 1.0 $bus_inputs

# The comparators (lo, hi), the detector's late flags (up_late, dn_late) and
# EN are asynchronous to both clocks: each passes a two-flop REF synchroniser
# (EN the release synchroniser u_en, its assertion asynchronous). They are
# given a delay against REF only so that their paths start somewhere, and
# every path from them is false.
set async_inputs [get_ports {lo hi up_late dn_late en}]
set_input_delay -clock ref 0 $async_inputs
set_false_path -from $async_inputs

# Outputs: levels into the analog blocks (band, p, n, cp_en, park, parkb,
# bias_en, mmd_rst, lock, lol) and the bus's combinational read (rdata).
# They settle within 35 ns of REF's rising edge, 5 ns before the next one
# (the wiring and the host's setup), and move no earlier than the edge
# itself.
set_output_delay -clock ref -max 5.0 [all_outputs]
set_output_delay -clock ref -min 0.0  [all_outputs]

# ---- synchronisers' first stages. The clock groups and the asynchronous
# inputs' false paths above cut most of their paths already; these
# exceptions name each first stage, so that none is timed as a normal path.

# first stage of a synchroniser: the two-flop REF synchronisers of the
# comparators and the detector's late flags (zarin_sync u_lo, u_hi, u_up, u_dn).
set_false_path -to [get_pins {u_lo.meta*/D u_hi.meta*/D u_up.meta*/D u_dn.meta*/D}]

# first stage of a synchroniser: the search's gate into FB (zarin_sync
# u_fbcount.u_gate, FB-clocked) and its return into REF (u_fbcount.u_ack).
set_false_path -from [get_clocks ref] -to [get_pins {u_fbcount.u_gate.meta*/D}]
set_false_path -from [get_clocks fb]  -to [get_pins {u_fbcount.u_ack.meta*/D}]

# first stage of a synchroniser: the watchdog's REF Gray code into FB
# (zarin_sync u_watchdog.g_sync[0..3].u_bit, FB-clocked).
set_false_path -from [get_clocks ref] -to [get_pins {u_watchdog.g_sync*.u_bit.meta*/D}]

# first stage of a synchroniser: the FB-clocked gate flops of the
# missing-edge check that take REF-timed signals (REF's edge toggles into
# s_rise and s_fall, LOCK into miss; the logic's description, Missing REF
# edge, argues their resolution time: a whole FB period). Only the paths
# from REF: miss's own FB-clocked inputs (s_rise, s_fall, miss) stay timed.
set_false_path -from [get_clocks ref] -to [get_pins {u_refmiss.s_rise*/D u_refmiss.s_fall*/D u_refmiss.miss*/D}]

# first stage of a synchroniser: FB's Gray-coded edge count into REF, at
# REF's rising edge (p1) and half a period later (n1) (zarin_slip).
set_false_path -from [get_clocks fb] -to [get_pins {u_slip.p1*/D u_slip.n1*/D}]

# first stage of a synchroniser: the release synchronisers (zarin_rst_sync
# u_rst, u_en, u_wdrel, u_missrel). Their request clears both flops at once
# and is released through the two: the asynchronous clear is their input.
set_false_path -to [get_pins {u_rst.*/RESET_B u_en.*/RESET_B u_wdrel.*/RESET_B u_missrel.*/RESET_B}]

# The sequencer reads the FB counter (u_fbcount.count) only while the gate's
# return (ack) is low and the counter frozen (zarin_fbcount): no first stage
# there, and the clock groups above cut its paths.
