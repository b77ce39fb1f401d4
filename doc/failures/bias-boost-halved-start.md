# bias: a smaller park boost slowed the start past 1 us at ss, 85 C

**Seen.** The bias drew 0.319 and 0.327 mW at ff (-40 and 85 C) with park
high, against the 0.3 mW budget. The 4 uA vcas branch of the steered band
legs' reference adds to that. So the park boost (the second iDAC diode and
its sink, which join the reference while park is high) went from 60 to
40 uA. That brought the power to 0.271 and 0.281 mW (`signoff sim
signoff/zarin.toml bias --corner ff --at temp=-40|85`, 2026-12-21). It also
moved start_us at ss, 85 C from 0.936 to 1.047 us, over the 1 us budget
(the same command at ss, 85 C, before and after; scratch reruns of its deck
with the two bias netlists).

**Cause.** The last current to settle is the iDAC line's (start_us is set by
it). v(idac) against time in that run:
- It slews down from vdd to about 0.9 V by 0.6 us.
- It then closes the last 100 mV with a time constant of about 140 ns.
- That tail is Cf (20 pF) through the park bypass's resistance, not the
  diodes' gm. At ss, 85 C the line sits about 0.8 V below vdd, so the bypass
  is its NMOS half alone (2 um wide; the PMOS half is at threshold there).
- With less boost current the slew took longer, and the slow tail pushed the
  end past 1 us.

**Fix.** The bypass transmission gate 4x wider in its NMOS half (8 um) and
2x in its PMOS half (16 um). The bias bench after it:

| corner, temperature | start | power |
|---|---|---|
| ss, 85 C | 0.750 us | |
| ss, -40 C | 0.727 us | |
| tt | 0.542 us | |
| ff, 85 C | 0.385 us | 0.281 mW |

The ring's tail current settles within 2 % 0.594, 0.794 and 0.448 us after
en at tt, ss and ff (CI run of 0a109e7, model bench). The wider gate's
charge on Cf when park falls is about 0.1 mV by hand, gone with Rf Cf. It is
within the drift run's figures (0.0043 %/us at ss, CI).
