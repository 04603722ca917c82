# A mismatch sample whose operating point is not found

On the design with the ring's four steering pairs and the buffer tail biased from the bias block,
`make mismatch CORNER=ff` stopped at sample seed 12: the operating point of the open-loop pll_core
failed with both node sets of the loop bench and at both maximum steps, so the bench exited without
figures. The same deck with no node set, with a ring guess of 0.6 vdd, and with 200 gmin and source
steps failed the same way. The 19 other samples had not all run when it stopped, and every sample at
ss and tt converged.

The earlier design ran all 20 samples at ff, so the new bias output (vbn_buf) or the steering pairs
under this draw are the first suspects. Until the cause is found the bench stops at that sample, and
the duty rows at ff are not measured, which signoff counts as missed.
