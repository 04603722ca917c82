# The first kick had no settled cycle before it at ss

The first model bench run at ss stopped in the budget with "a kick falls before the ring's first
settled crossing". The kick runs read the ring's rising crossings from 0.8 x FIRST_KICK = 1.28 ns,
and each kick needs two of them before it: the one it follows and the one a cycle earlier, from which
its phase step is measured. At tt the crossings fell at 1.30 and 1.55 ns, both before the first kick
at 1.60 ns. At ss they fell at 1.22, 1.47 and 1.72 ns, so only one lay between 1.28 and 1.60 ns.

The crossings and the amplitude are now read from 1.0 ns (SETTLED). From the fourth crossing on
(0.80 ns at tt, 0.72 ns at ss) each period lies within 0.1 ps of the settled one, and the 600 ps
before the first kick hold at least two crossings for any period up to 286 ps (3.5 GHz). Nothing
before the first kick enters a phase step, since each step is a difference against the kick-free run.
