# The whole transistor loop outruns CI

The plan budgeted 400 devices at 0.03 s per device and ns. The loop deck as built has about 900
transistors, and with the kit cells' extracted RC ngspice solves about 6300 equations. It needs a 2 ps
maximum step (doc/notes/kit-gate-current-step.md) and takes about 3.7 Newton iterations a step. A 3 ns
profile of the typical deck, with five other runs on the machine, cost 32 s of CPU for each simulated ns.
The first run of the loop bench at tt was stopped by its own 100-minute limit before the closed-loop run
ended. The ss run was stopped unfinished after 66 minutes of its closed-loop run, so
neither gave a figure.

The same profile with the dz_pfd replaced by a stub ran 37% faster, and without the sixteen lane INVx4
cells 16% faster. The dz_pfd's four DFFASRHQNx1 cells bring most of their cost through the extracted RC
of the kit layout.

We took the whole loop out of CI (bench loop_full, run by make loop) and left the loop rows pending
until the split pair of runs is built. The next steps are a dz_pfd on our own flip-flops, which keeps its
thresholds and drops the kit RC, and the split pair itself.
