# Repeated breakpoint rows in ngspice tables

ngspice writes a breakpoint's time point more than once, each time re-solved, so a branch current can
differ by a fraction of a percent between the copies. The table reader first took any repeated time with
different values as a broken table, and stopped the 28-cycle loop run at tt before its Kvco runs. The
reader now merges rows of the same time whose values agree within 1% or 1 uV (1 uA) and keeps the last,
and it still rejects a step back in time or a repeat that disagrees further. Both cases have tests.
