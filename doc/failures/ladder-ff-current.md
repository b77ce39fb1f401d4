# ladder: current over budget at ff

**Seen.** `signoff sim signoff/zarin.toml park --corner ff`: i_ua = 100.47
(budget <= 100 uA at every corner); tt was 80.0 uA.

**Cause.** The ladder was sized for 80 uA at tt; at ff the supply is 1.89 V
and res_high_po is low, together +26 %.

**Fix.** All four segment lengths x 1.03 (ratios kept): i_ua = 77.8 (tt),
97.7 (ff), 63.4 (ss); taps unchanged within 0.5 mV; park_vc_us 0.76 (tt),
0.95 (ss).
