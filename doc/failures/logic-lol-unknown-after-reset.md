# Logic: LOL read unknown after reset

**Seen.** The reset case of review M9 (logic bench, reset_no_unknown on the
RTL and reset_no_unknown_gates on the synthesised netlist with the kit's cell
models) failed on the RTL of 7e30cf6 in 120 of its 360 input combinations
(every one with REF stopped: LOL, and rdata at the status address, at x while
RST_N was low and after it) and on the gates in 319 (LOL at x also for the
first two REF edges of a reset with REF running).

**Cause.** The release synchronisers of the watchdog's trip (wd_ok) and of the
missing-edge check (miss_ok) are not reset by RST_N: their requests are held
low by it, so from power-up their flops keep unknown values until REF's second
edge, and LOL's at-once hold read them.

**Fix.** LOL's at-once hold reads them only from one REF edge after the RST_N
synchroniser's output rises (flop lol_armed in zarin_logic). A flop set by
RST_N and cleared by the trip would be simpler, but read_slang refuses two
asynchronous loads. Side effect: a watchdog trip while REF has not run since
RST_N (the PLL off, bias_en low) sets no LOL. Both cases pass since
(signoff sim of logic at 0fdc18a: cases 23, failures 0; CI run of 5a8e3ac).
