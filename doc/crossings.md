# Crossings

The three sign-off corners pair slow devices with heat and fast devices with cold. The ring-side blocks
were also run once at the crossings that the specification's ranges allow and the corners leave out,
with `make crossings` (`sweeps/crossings.toml`, bench `octant/crossing.py`, schematics with estimated wire
loads, no mismatch). The bench runs the free ring at codes 0, 32 and 63, then 45 ns at code 32 with its
eight phase buffers and the ring divider. These runs were made on the circuits of the commit that added this note.

| crossing | code 0 | code 32 | code 63 | margin above 800 MHz at 63 | margin below at 0 | buffered duty error | ring / divider |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, -40 C, high R and C | 556.8 MHz | 776.1 MHz | 1004.8 MHz | 25.6 % | 30.4 % | 3.09 % | 8.0004 |
| ff, 1.71 V, 125 C, low R and C | 592.0 MHz | 849.9 MHz | 1113.0 MHz | 39.1 % | 26.0 % | 1.01 % | 8.0004 |
| ss, 1.71 V, 125 C, low R and C | 576.5 MHz | 810.0 MHz | 1040.5 MHz | 30.1 % | 27.9 % | 0.64 % | 8.0003 |
| ff, 1.89 V, -40 C, high R and C | 627.8 MHz | 827.5 MHz | 1055.4 MHz | 31.9 % | 21.5 % | 2.37 % | 7.9994 |

Every block works at every crossing: the ring oscillates over its whole bank, 800 MHz lies well inside
the bank, and the ring divider divides by 8. The phase buffers miss the duty row at ss, -40 C: 3.09 %
against 3 % on the free ring, without mismatch. Their systematic duty follows the first inverter's
threshold, which moves with process and temperature together. The case is kept as the row
`crossing_duty` of `sweeps/crossings.toml` and listed in `signoff/pending`.
