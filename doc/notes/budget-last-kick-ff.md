# The last kick was read too early at ff

The first model bench run at ff stopped in the budget with "a kick's phase still moves 25.3% of the
largest step a cycle before the next kick". Every kick but the last one was settled to within 0.1%
of the largest step. The kicks sit four nominal periods (4 x 250 ps) apart, while the ring at ff ran
at 249.96 ps and its first kick fell at 0.11 of a cycle. So the last kick (the complement's, at
phase 0.95) landed after crossing 98, only three crossings after the kick before it, and its step was
read at crossing 100 against crossing 99, which came 0.05 of a cycle after the kick and held only part
of its shift.

The last kick is now read as far on as the widest spacing between kicks (five crossings here), and the
runs last two periods past the last kick instead of one. Reading the saved ff runs again, the last
kick's residue falls to that of the others (1.2% of the largest step at most). Every other kick already had a gap of at least 3.875 cycles to
the next one, so its step was read at least two cycles after it.
