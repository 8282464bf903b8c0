# Cases for octant/measure.py

Files in wrdata layout (`t a t b ...`, or `t a b ...` as with `set wr_singlescale`). Regenerate with
`python3 generate.py` (all `*.txt` except `ngspice_*.txt`) and `ngspice -b ngspice_probe.sp` (`ngspice_*.txt`).

- `sine_800m_uneven.txt`: generate.py; 800 MHz sine, 0.9 V +/- 0.4 V, uneven steps (0.6..1.4 of period/32).
- `duty_60_40_single.txt`: generate.py; 800 MHz square, 60 % high, 50 ps edges; i(vdd) -1 mA low, -2 mA high.
- `phases_ph5_late_3deg.txt`: generate.py; ph0..ph7 at 800 MHz, 45 deg apart, ph5 3 deg late.
- `narrow_pulse_800m.txt`: generate.py; 800 MHz square, 40 ps edges, rises at 0.2 ns + k period; v(short_high)
  has one 0.5 ns high pulse (2.7 to 3.2 ns), v(short_low) one 0.5 ns low pulse (3.325 to 3.825 ns).
- `ref_leads_fb_200ps_multi.txt`: generate.py; 50 MHz ref and fb, fb 200 ps after ref, `t a t b` layout.
- `chatter_800m.txt`: generate.py; each rising edge passes 0.9 V up, down, up (at +0, +20, +40 ps).
- `named_header.txt`: generate.py; `set wr_vecnames` header line.
- `garbled_*.txt`: generate.py; truncated, ragged, cut number, bad token, nan, wrong columns, time backwards,
  one row, empty, time columns that differ.
- `ngspice_multi.txt`, `ngspice_single.txt`: ngspice_probe.sp; 800 MHz sine source and 1.8 V into 1 kohm.
