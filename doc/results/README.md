# Results of the last clean-clone run

`values.csv` is the table of values that `signoff run signoff/moltap.toml` wrote to
`build/signoff/moltap/spec/values.csv` in the clean-clone run of `make test` (commit be2a16d) that README, Results
names. It is copied here as written (one line a row and corner: the row, where it was measured,
the value, its unit and the netlist). signoff labels every row "schematic" because each bench also
holds blocks with no layout; in that run dl_line itself was the extraction (the runs' `cells.spice`
hold it as "extracted by the project", Magic's extraction with parallel fingers merged). To make it again, run
`make test` and copy that file.
