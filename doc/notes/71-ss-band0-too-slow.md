# Cold start at ss and 400 MHz ends in OOR_SHORT

**Seen:** the logic bench's case `cold_start_ss_400mhz` fails with "band rule gives oor_short at Tp
2.500 ns" and "no lock within 1500 cycles". The logic stops in its out-of-range state with OOR_SHORT
set after one search, on band 0, as the band rule does for the same table. The table is
`tests/cases/line_table_ss.csv`, written by `tools/line_table.py` from
`signoff sim signoff/moltap.toml line --corner ss --samples 0` (schematic, nominal, 16 bands).

**Cause:** band 0 of the present 16-band line is 2.541 ns at VREFH at ss, slower than the 2.5 ns
period, so no band reaches 400 MHz at ss. The logic reads this correctly. It is the line's range at
ss (the row band_cover_low), not a fault of the search, and with the modulo-2Tp reading and D4 the
search neither aliases nor repeats.

**Fix (not in the logic):** the six-bit line (see "Six-bit band bank"). Band 0 at VREFH is
2.276 ns at ss (line bench, schematic, nominal), and `tests/cases/line_table_tt.csv` and
`line_table_ss.csv` now hold 64 bands, written by `tools/line_table.py` from the line bench runs
at tt and ss. On these tables `python3 tb/logic_bench.py` builds the RTL with NB = 6 and reports
0 failures in 20 cases; `cold_start_ss_400mhz` passes.
