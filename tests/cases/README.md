# Test cases

wrdata_rc.txt is generated: it is the table that wrdata_rc.sp writes at the typical corner, made with
`signoff sim signoff/boxelder.toml wrdata_case --corner tt` and copied here from the run folder
(build/signoff/boxelder.sim.wrdata_case/spec/wrdata_case/tt/wrdata_rc.txt). The reader's tests
compare its crossings with the deck's own .meas results.
