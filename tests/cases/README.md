# Test cases

wrdata_rc.txt is generated: it is the table that wrdata_rc.sp writes at the typical corner, made with
`signoff sim signoff/boxelder.toml wrdata_case --corner tt` and copied here from the run folder
(build/signoff/boxelder.sim.wrdata_case/spec/wrdata_case/tt/wrdata_rc.txt). The reader's tests
compare its crossings with the deck's own .meas results.

pll_ctrl_unknown.sv and pll_ctrl_broken.sv stand in for pll_ctrl in the tests of benches/logic.py.
The first leaves five known output bits unknown after reset (band[4:2], locked and bus_rdata[7] at
address 5), and the second does not compile.
