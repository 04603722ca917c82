# Test cases

wrdata_rc.txt is generated: it is the table that wrdata_rc.sp writes at the typical corner, made with
`signoff sim signoff/boxelder.toml wrdata_case --corner tt` and copied here from the run folder
(build/signoff/boxelder.sim.wrdata_case/spec/wrdata_case/tt/wrdata_rc.txt). The reader's tests
compare its crossings with the deck's own .meas results.

pll_ctrl_unknown.sv and pll_ctrl_broken.sv stand in for pll_ctrl in the tests of benches/logic.py.
The first leaves five known output bits unknown after reset (band[4:2], locked and bus_rdata[7] at
address 5), and the second does not compile.

fit_tt.json is a fit written by hand in the schema of model/params.py, for the tests of the model
that must not depend on a measured fit. Its gains are the loop bench's at the typical corner (slope
6.0 mV/ps, Kvco 1.72 GHz/V, Gm 88 uS, pulse code 2 of 159 ps) with R 8.7k, C1 10p and C2 0.2p. The
bands, the sine-shaped sampler curve, the tanh-shaped pump curve (saturating near 60 mV, its charge falling as the held value rises, as pll_core wires the pump), the
delays, the leak and the temperature coefficient are chosen values, not measurements. Its preset vctrl is the tuning curve's point at 4.0 GHz, its sampler null the
held curve's zero nearest 0 ps, and every band counts as measured.

logic_case_failed.log and logic_case_garbled.log are model outputs written by hand in the form of
model/tb/logic_tb.sv, for the tests of the logic bench's counting. The first has one failed check and
one model assertion, the second a check whose pass value is not a number.

budget_held_noise.txt is written by hand in the layout of ngspice's wrdata of a noise plot with
per-device vectors (a device's total, its flicker part, a repeated generator name), for the reader
of the held runs in budget/decks.py. The _garbled, _missing (no row at 1 MHz) and _no_total variants
must fail. budget_spectrum.txt is a one-column noise spectrum of 1e-24 + 1e-19 / f, written by a
one-line script.

kick_missing.txt is a wake-kick table written by hand in the layout of benches/relock.py's kick.txt,
with the second copy's vctrl column left out, so reading it must fail.
