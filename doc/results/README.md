# Results of the last clean-clone run

`values.csv` is the table of values that `signoff run signoff/moltap.toml` wrote to
`build/signoff/moltap/spec/values.csv` in the clean-clone run of `make test` (commit a3885ae) that README, Results
names. It is copied here as written (one line a row and corner: the row, where it was measured,
the value, its unit and the netlist, which is the schematic for every row). To make it again, run
`make test` and copy that file.
