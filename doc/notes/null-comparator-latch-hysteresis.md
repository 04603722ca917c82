# Null comparator held its last decision at 2 mV

The first null comparator fed the StrongARM outputs straight into a NAND set-reset latch, and it
returned the same decision for +2 mV and -2 mV of held input. The latch input device that sits above a
conducting stack loads its StrongARM output with more gate capacitance than the one above an off stack,
so the side that won last time is slower the next time. This gave a hysteresis of more than 2 mV. Each
StrongARM output now drives one inverter of equal size, and the inverters set a NOR latch. The bench
resolves both +/-2 mV and +/-0.5 mV at tt, ss and ff.
