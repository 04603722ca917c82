Design review
=============

The plan was reviewed before design by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and with short phase-domain
models, and simulated no circuit. A second reading of the plan added cases C1 to C4. Each finding is
kept below with the fix the plan took and the test or run that covers it. Where that test is not built
yet the table says pending, and signoff/pending carries the same item.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Zero at fc/4 and pole at 4.5 fc give 57 degrees at typical after the 6.5 degree sampling delay;
       R and C at 0.8 leave at most 54.5 degrees, and 13.5 MHz at ss gives 48 degrees.
     - serious
     - Zero near fc/6, pole near 8 fc, bandwidth held at 9 to 13 MHz.
     - model bench at every corner (CI): 71.0, 72.3 and 66.6 degrees at 10.7, 7.5 and 9.7 MHz (tt,
       ss, ff), exact sampled loop at the largest Kvco near the preset with the corner's R and C;
       pending: make crossings with passives against transistors
   * - R2
     - 32 linear bands with a 5% fine range overlap by only 15 to 29% at the corners.
     - serious
     - Fine range about 9% of the band's frequency, fine current a fixed share of the band current.
     - ring bench (overlap_min, uncovered_mhz) at every corner
   * - R3
     - The helper goes quiet 60 ps away from the sampler's lock point, so outside stays high, and the
       sampler's mean pull beats the helper during acquisition.
     - serious
     - dz_pfd's reference path carries a copy of the buffer and divider delay; helper and gm pump take
       turns; lock is judged on the 450 ps window.
     - loop bench count_err at every corner (CI); logic bench cold starts at N = 14, 16 and 19 on
       the model at every fit, all locked at the nearest band, but at ff with N = 19 only after a loss
       (doc/notes/handover-above-pull-in.md)
   * - R4
     - A wake phase within 7.8 ps of the detector's null takes 45 to 59 cycles to relock, and exactly at
       the null lock_detect would declare lock 125 ps off.
     - serious
     - The ring leaves its forced state through a copy of the sampler's clock path; a null comparator
       on the stage-2 copy qualifies lock.
     - directed Icarus test of a wake at the null, which never declares lock; logic bench
       wake_at_null around the model at every fit, no lock at the null; relock bench
       (doc/relock.md): 16 wake phases over plus and minus T/8 around the wake phase measured on
       transistors, lock_at_null checked in every phase, make relock CORNER=ss at -40, 25 and 125 C,
       and CI at every corner and temperature. pll_core has no copy of the sampler's clock path
       at the ring's start (ring_en comes from pll_ctrl through a kit inverter). On the redesigned
       ring, with ph2n held in standby, the wake lands within 32.18 ps of the lock point at every
       corner and temperature, the farthest at tt and 125 C, where the early end of the sweep
       (63.43 ps) takes 54 cycles (signoff sim relock at ss, tt and ff on a4d22ec)
   * - R5
     - Hold capacitance switching on the ring nodes moves the edges by up to 118 ps each reference
       cycle while vctrl hardly moves, so the ripple-based spur row passes anyway.
     - serious
     - An isolation stage ahead of each sampler; a second spur row from the CK0 edge times.
     - loop bench edge_spur_dbc at every corner, from its all-transistor run (CI)
   * - R6
     - Loss of lock fires in every standby and the search presets vctrl, losing the held voltage.
     - serious
     - Standby freezes lock_detect; div_rst also resets dz_pfd; re-arm two comparisons after wake.
     - directed Icarus tests (tests/test_logic_sequence.py): entry and wake steps, no loss and no
       preset through standby; logic bench standby and loss cases around the model at every fit
   * - R7
     - The transistor loop takes 30 to 50 minutes a corner.
     - serious
     - The loop bench measures and prints its own run time; above 30 minutes a corner the split pair of
       runs takes its place in CI.
     - The loop bench prints the CPU seconds per simulated ns of both its runs and its wall time;
       make loop prints the whole run's. The README's run-time table gives them with CI's wall time.
       The whole loop still takes over 30 minutes a corner, so the split pair stands in CI
   * - R8
     - With iso opening the oscillator side too, the ring's input floats in standby.
     - minor
     - iso opens only the pump side.
     - loop_filter as drawn; relock bench leakage with the stopped ring on the held node, 500.8 pA
       at ss and 125 C, of which 4.6 pA is the ring's input (doc/relock.md)
   * - R9
     - Temperature drift after calibration can leave the fine range.
     - minor
     - Wider fine range; the model ramps temperature after calibration.
     - logic bench ramp case around the model: the loop holds 15 to 22 K and then searches again;
       at ss the search cannot reach 4 GHz at -40 C (doc/notes/temperature-drift-beyond-fine-range.md).
       The same drift lands calibration at tt and 125 C on band 0, where the relock bench misses
       40 cycles (doc/notes/relock-hot-typical.md). Listed in signoff/pending
   * - R10
     - The divided clock reaches 580 MHz, not 470 MHz.
     - minor
     - Counter timed as a 600 MHz clock.
     - pending: flow bench
   * - R11
     - Quadrature and duty need about 36 fins per buffer input device.
     - budget note
     - Buffer input pairs of 32 fins or more.
     - mismatch bench at every corner (CI): quad_err_deg 23.56 at ss, far above 3. The buffers'
       loads and squaring inverters matter as much as their input pairs, and at ss the tail bias
       now puts the first stage's common mode below the squaring inverters' threshold
       (doc/notes/quadrature-mismatch.md); the rows stand in signoff/pending
   * - R14
     - The 4-fin beta multiplier and its mirrors moved the ring from 1.58 to 6.33 GHz over 20
       samples at ff; at 60% slow band 31 tops out near 2.8 GHz, so no band brings the sample to
       4.0 GHz.
     - serious
     - Ring current sigma within 4%; the bands cover 3.5 to 4.75 GHz with the ring current 12%
       either side at every corner; a sample that no band retunes is a printed failure.
     - A beta multiplier of its own for the ring and long mirrors; ring bench coverage at nominal
       current and 12% either side, 0 MHz uncovered at every corner (signoff sim ring on 9b150fa);
       mismatch bench: all 20 samples retuned to 4.0 GHz and confirmed within 20 MHz at tt, ss and
       ff (signoff sim mismatch on 50c23f5 and 2790510)
   * - R15
     - A preset search for every sample costs about 300 CPU s, 20 samples over 120 CPU minutes a
       corner, and the first shares already filled 240 CPU minutes.
     - serious
     - Each sample retuned by prediction from the nominal curve scaled by its own frequency and one
       confirming run within 20 MHz; CPU shares a corner restated; every bench prints its wall and
       CPU time.
     - mismatch bench (measure/retune.py): 20 of 20 samples within 2.05 MHz at ss on the merged
       ring and buffer, 1322 CPU s; every bench prints its CPU and wall seconds, and the README
       gives the bench times of the last CI run
   * - R16
     - The power counted four buffers, not eight.
     - serious
     - Eight buffers within 4 mW; dummies with the input load alone.
     - d2c_buffer bench on eecb54a: 750.7 uW a buffer and 648.0 uW a dummy at tt, 5.6 mW for the
       eight, over the 4 mW of the plan; loop bench power_mw at every corner (CI)
   * - R21
     - While a buffer coupling sits off its trip point after standby, the buffer loads the ring
       differently; 0.26% of frequency error over three reference cycles would move the phase 31 ps.
     - serious
     - The wake run on transistors lasts until the couplings settle, and the relock model starts
       from the phase and frequency measured there.
     - relock bench (doc/relock.md): the wake run ends on a sample three reference periods after
       the ring's start, prints the ring's frequency in each cycle and every sample's error, and the
       model starts from that sample. In signoff sim relock at ss, tt and ff on a4d22ec the first
       cycle runs 103 to 1364 ppm below the last and the second within 49 ppm of it, and the model
       starts 0.43 to 5.59 ps earlier than the first sample alone gives
   * - R22
     - A self-biased stage that switches rail to rail centres its input on its output's mean, not
       on its trip point, so 10 mV between the two at 0.1 V of swing gives about 1% of duty.
     - minor
     - The buffer's self-biased first stage is kept linear through the crossing by its diode loads
       (gain near 5).
     - d2c_buffer bench (benches/d2c_buffer.sp, schematic, on eecb54a): small-signal first-stage
       gain 5.24, 4.85 and 5.33 at tt, ss and ff; nominal duty of the four clocks after 4 ns
       49.945 to 49.963%, 49.880 to 49.921% and 49.946 to 49.963%, and 49.833 to 49.875% at ss with
       wire = 2, all within 50 plus or minus 0.3%
   * - C1
     - Handover after 8 cycles with outside low lets up to 28 ps a cycle through, about 0.7% at 4 GHz.
       From 24 MHz off the sampling loop slips about four periods, outside_wide stays high, and the
       search can restart without end.
     - serious
     - Acquisition hands over only after outside has been low for 32 cycles (about 6.5 MHz at most).
       The logic bench starts cold from many divider phases and frequency errors. The bench around
       the model showed 32 cycles admit 8.75 MHz through the measured 140 ps window, so the handover
       now waits 64 quiet cycles (4.4 MHz) and then a sample with null_q high.
     - directed Icarus tests: the handover comes 67 edges after outside last falls (64 quiet samples
       behind the synchroniser), 63 quiet cycles are not enough, and a quiet run at the null waits for
       null_q. The first transistor loop run showed the slip from a 21 MHz preset error
       (doc/notes/loop-preset-offset.md); the loop bench now presets within 1 MHz by a search on the
       transistor ring. The logic bench's cold-start and handover cases around the model hand over
       at 4.2 MHz at most and lock without a loss at every fit (doc/notes/handover-above-pull-in.md)
   * - C2
     - A part calibrated cold and then warmed can drift out of its band. vctrl rails, acquisition
       restarts in the same band, outside never stays low, and acquisition has no other exit.
     - serious
     - Acquisition gets a time limit longer than its slowest normal run; on expiry the band search
       restarts. The logic bench drifts the ring out of its band.
     - directed Icarus test: a limit of 4096 cycles restarts the search. The logic bench's
       drift_out case around the model restarts the search and locks again at every fit, and the limit
       is 4.0 times the slowest normal acquisition seen (1012 cycles at ff)
   * - C3
     - With a pulse-width code chosen per corner every loop row can pass although a real part powers
       up with one code and cannot tell its corner.
     - serious
     - One reset code in every bench and at every corner, now 2 after the flatter, steeper tuning
       curve (L3). If the model shows that one code cannot hold 9 to 13 MHz, an on-chip gain
       measurement must set it.
     - model bench bw_mhz at code 2, the one computation of the loop gain (model/loop_gain.py on
       the fit the bench measures): 10.67, 7.67 and 9.67 MHz at tt, ss and ff, so ss falls below
       9 MHz (pending review-C3). Pulse capacitors at 0.767 give 12.86, 9.05 and 12.93 MHz on the
       ring and buffer sized for matching (doc/notes/reset-code-bandwidth.md), and land with them.
       loop bench and make loop run code 2, the register's reset value, at every corner
   * - C4
     - The whole transistor loop runs longer than 30 minutes a corner, and a fallback whose spur
       figures come from a behavioural ring would never see sampler kickback.
     - serious
     - In the split pair of runs, spur_dbc, edge_spur_dbc and power_mw come from the ten-cycle
       all-transistor run started in settled lock. Only settling figures come from the behavioural run.
     - loop bench: spur_dbc, edge_spur_dbc, power_mw and the count come from its transistor run,
       started in lock with a 20 ps step for ten reference cycles, the last eight of which they
       read (CI, every corner)

Review of the first loop
------------------------

The first closed loop on transistors was reviewed in the same way. Its findings L1 to L8 are kept
below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - The whole transistor deck cost about 30 s of CPU a simulated ns, so lock could not be judged in
       CI. The dz_pfd's four kit flip-flops with their extracted RC took 37% of it and the sixteen lane
       INVx4 cells 16%.
     - serious
     - Hand-written static flip-flops in dz_pfd, lane_load equal to the kit INVx4 input, KLU for the
       transient (doc/notes/loop-run-time.md). A 3 or 4 ps step still stops trap.
     - loop bench prints transistor_cpu_s_per_ns at every corner (CI): 9.08, 8.59 and 9.55 at tt, ss
       and ff with pll_ctrl co-simulated in the last CI run, and 10.05 at ff on a busier machine
   * - L2
     - A straight-line preset left the ring 21 MHz fast and the loop slipped cycles.
     - serious
     - The loop bench presets by false position on the transistor ring to within 1 MHz.
     - loop bench preset_offset_mhz at every corner (CI); make loop CORNER=tt N=16 locks
   * - L3
     - Two weak-inversion steering pairs peak the tuning gain at their taps (1.67 GHz/V at the tt
       preset against 1.23 over the window), so the loop gain moves by a third with vctrl.
     - serious
     - Four weak-inversion steering pairs with taps spread evenly from 0.32 to 0.68 of vdd, the top
       source a fin larger for headroom (doc/notes/ring-tuning-gain.md). The mean gain is 1.7 GHz/V,
       so the reset pulse-width code became 2, which puts the unity-gain frequency at 12.3, 10.3 and
       11.2 MHz (tt, ss, ff) in benches/loop_margin.py, where code 3 gave 16.5, 14.2 and 14.5.
     - ring bench kvco_min, kvco_mean and kvco_max over the middle 80% of the window at the preset
       band (CI): 1.532/1.723/1.805, 1.514/1.678/1.769 and 1.429/1.686/1.835 GHz/V at tt, ss and ff,
       at most 15.3% from the mean; benches/loop_margin.py for the code; pending: the model bench's
       bw_mhz
   * - L4
     - The rshunt of 1e10 that let the operating point converge leaked about 3 ps of static phase
       offset off the filter.
     - serious
     - The operating point is solved at 1e10 and the shunt is raised to 1e20 2 ps into the transient
       (doc/notes/loop-operating-point.md).
     - loop bench prints rshunt_offset_ps, the leak's offset from the measured detector slope and the
       pump's nominal Gm, at every corner (CI): 3.3e-13, 3.6e-13 and 3.7e-13 ps at
       tt, ss and ff
   * - L5
     - overlap_min was 0.299 at ss (band 0 to 1).
     - serious
     - The four steering pairs steer 0.81 of the band current where the two steered 0.5, which widens
       the fine range past the first DAC step (doc/notes/ring-ss-overlap.md).
     - ring bench overlap_min at every corner (CI): 0.608, 0.483 and 0.664 at tt, ss and ff
   * - L6
     - f_high was 4.994 GHz at ss, 5% above 4.75, and doubled wire loads slow the ring.
     - moderate
     - The wider fine range reaches further; band 31 tops out well above the range.
     - ring bench at ss with wire = 2, outside CI (README): f_high 5.198 GHz and overlap_min 0.529 at ss with wire = 2, band 31 up to 7.07 GHz
   * - L7
     - The d2c_buffer's tail gate sat at vdd, so its delay followed supply and corner while the
       dz_pfd's reference copy is an inverter chain, and the helper's windows drift off the
       sampler's lock point.
     - moderate
     - The buffer tail is biased from the bias block (vbn_buf).
     - loop bench prints where div falls in the dz_pfd windows in lock (transistor_div_offset_ps,
       the dead zone being about 100 ps either side) at every corner (CI): 247.2, 13.3 and 249.2 ps at tt, ss
       and ff while the divider restarted one output period late at tt and ff. After its retimed
       reset (Q6) CI on 4aa5944 gave -4.0, 9.7 and -3.6 ps at tt, ss and ff
   * - L8
     - signoff prints only the pending rows with a colon, so the parts not built never showed in
       CI's log.
     - process
     - make test prints signoff/pending whole after `signoff run`.
     - make test

Reading of the corners landing
------------------------------

The landing that first ran every corner was read in the same way. Its findings Q1 to Q8 are kept
below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - Quadrature 23.56 deg at ss against 3, duty 41.32 to 53.00% against 47.5 to 52.5.
     - serious
     - Buffer with AC-coupled self-biased first stages and its own dummy, ring and bias sized for
       matching.
     - mismatch bench (CI, every corner): 1.872, 2.173 and 1.477 deg and duty 49.377 to 50.413%
       over 20 retuned samples at tt, ss and ff (signoff sim mismatch on 50c23f5 and 2790510,
       doc/notes/matching-redesign.md)
   * - Q2
     - Samples judged away from 4 GHz, 1.58 to 6.33 GHz at ff at the fixed preset.
     - serious
     - Every sample retuned to 4.0 GHz and confirmed within 20 MHz (R15).
     - mismatch bench prints every sample's band, vctrl and frequency error (CI, every corner)
   * - Q3
     - A sample without an operating point stopped the whole corner.
     - serious
     - Such a sample is printed as a failure, the others are still measured, and the bench exits 1.
       Seed 12 at ff had its operating point taken at the ring's balanced, unstable equilibrium,
       where Newton found no path (doc/notes/mismatch-operating-point.md). Taking it in the
       ring's start state fixed it on the first design, but the coupled buffer stores that state,
       so the bench keeps the loop deck's start, with which seed 12 converges on the merged design.
     - mismatch bench at ff (CI); the first design's seed 12 remains a printed failure there
   * - Q4
     - In standby the fll_pump's source charged its output node to 0.63 V, 496 pA into the held
       filter at ss and 125 C, and a kick on vctrl when iso closes. The note's droop was wrong by a
       thousand (496 pA x 10 us / 12.2 pF = 0.41 mV, not 0.4 V).
     - moderate
     - Both mirrors of fll_pump turned off at their gates and clamped to the far rail while fll_en
       is low (doc/notes/standby-fll-pump-leak.md, corrected).
     - relock bench prints filter_leak_pa and wake_kick_mv at every corner and temperature (CI):
       the leak at 125 C fell from 486 to 590 pA to -3.8 to -9.3 pA, and the kick after 100 us is
       -0.07 to -0.51 mV, which the model's wake takes
   * - Q5
     - Two bandwidths for one design: benches/loop_margin.py took the ring's slope from a typed
       table where the pump sees the held slope, 10.3 MHz at ss against the model bench's 7.5.
     - moderate
     - One computation of the loop gain, model/loop_gain.py on a fit measured in the same run;
       loop_margin is a thin caller of it and the typed table is gone.
     - tests/test_loop_gain.py; model bench prints every code's bandwidth and phase margin (CI)
   * - Q6
     - L7: after div_rst the divider restarted on one CK0 edge or the next by corner, so div sat
       one output period after the window centre at tt and ff.
     - moderate
     - The divider takes div_rst on a CK0 falling edge and holds the state one edge later, so its
       release no longer races a rising edge (doc/notes/divider-reset-release-phase.md). Its two
       models follow the same rule (doc/notes/divider-models-restart-edge.md).
     - divider bench: the same edge at tt, ss and ff at wire = 1 and 2, first grid edge 16.38,
       16.49 and 16.30 periods after the releasing reference edge; tests of both models; loop
       bench transistor_div_offset_ps at every corner (CI)
   * - Q7
     - CI took 57 minutes and 290 CPU minutes on 3cd7f88 (395 on 131c45d), where a 2-core
       machine allows about 200.
     - serious
     - Each bench prints its wall and CPU time and is cut toward its share: the loop bench's
       transistor run covers ten reference cycles after a warm start of 0.4 ns instead of 60 ns,
       the settling run 48 cycles, and the fit is cheaper (doc/notes/loop-bench-share.md,
       doc/notes/model-bench-share.md).
     - README bench times from the last CI run. The loop bench (about 28 to 32 CPU minutes a
       corner against 18), the relock bench (about 250 CPU s a run against 100) and the mismatch
       bench (about 22 CPU minutes against 15) are still over their shares (pending)
   * - Q8
     - The settling run at ff started 25.8 ps off where 40 ps was asked: the start run read its held
       point on a slope the sampler's kick had bent, and clamped.
     - moderate
     - Held values above the kicked slope are read one ring period earlier; the placement repeats
       until the first held point is within 0.5 ps, and the bench fails beyond 4 ps
       (doc/notes/settling-start-placement.md).
     - loop bench settling_start_err_ps at every corner (CI): +0.26, -0.02 and -0.49 ps at tt, ss
       and ff on the loop branch

Reading of the matching landing
-------------------------------

The landing that brought the ring and buffers sized for matching onto the main line was read in the
same way, and so were the start buffer and the fits that followed it. The findings W1 to W5 are
kept below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - Settle switches across the buffers' feedback resistors ran the ring 4% fast at tt and 17 to
       18% at ss while closed, and were still opening when div_rst fell, so model_agreement read
       102.42% at ss and relock at ss and 25 C took 44 cycles.
     - serious
     - No switch on the ring or in the buffers. The feedback resistor is 200 kohm, so every
       coupling recovers from the forced state with a time constant of about 1.5 ns
       (doc/notes/d2c-wake-coupling.md).
     - d2c_buffer bench wake case at every corner (CI): at ss on f009efd the first reference cycle
       after wake runs 0.11% above the settled frequency and the second within 0.002%, CK0 has its
       first edge 0.018 ns after release, and the clocks settle within 0.3 deg and 0.3% by 10.2 ns;
       relock bench's wake run (R21); loop bench step_mismatch_pct (CI)
   * - W2
     - At ff eight of 20 mismatch samples (seeds 4, 10, 12, 14, 15, 17, 19, 20) found no operating
       point, so the duty rows at ff could not be measured.
     - serious
     - The clock buffers' squaring latches sat at their unstable balance in the operating point.
       The bench holds every latch resolved for the operating point (an initial condition on its
       two nodes, released when the transient starts), which moves the ring and coupling nodes by
       under 0.1 uV; no product device changed (doc/notes/mismatch-start-transient.md).
     - mismatch bench at every corner (CI): 20 of 20 samples measured at tt, ss and ff in signoff
       sim mismatch on 50c23f5 and 2790510
   * - W3
     - The resized mirrors are drawn at l = 500n and 1u, but this kit's models are fitted at one
       gate length (21 nm), so such a device stands for a stack of gates in series and the model
       extrapolates it.
     - moderate
     - Every device longer than 20 nm says how many gates it stands for. A 24-gate stack of the
       tail mirror needs 90 mV more gate voltage than its l = 500n stand-in and runs at a gm/ID of
       6.2 against 10.9 /V, and read per gate its mirror current sigma is 0.495% against 4.71% for
       the stand-in read by fin count. The stand-ins stay in the schematic, which is pessimistic on
       matching and optimistic on headroom; the stacks are to be simulated before layout.
     - benches/long_device.sp at tt (signoff sim long_device on 23c58eb, doc/notes/long-devices.md)
   * - W4
     - The logic's pin driver swung the ring's 240-fin start device over 130 to 220 ps, and the ring
       left its forced state near the top of that edge, 38 ps later at 125 C than at -40 C at tt.
       The wake phase landed 11 ps early at ss and -40 C, so relock took 9 cycles there against
       the first design's 8, and err_ps at 125 C read 2.895 ps at ss and 9.875 ps at tt.
     - moderate
     - Two inverters inside ring_vco drive the start device with an edge of 10 to 18 ps, and ph1n
       is held in place of ph2n to take back the eighth of a period that the faster start gains.
       The first crossing's drift from -40 to 125 C fell from 37.7 to 15.0 ps at tt. tt at -40 C
       now takes 12 cycles against the first design's 10, because a fixed start delay cannot
       follow the samplers' own delay across corners; a start released by a copy of the samplers'
       clock path is the fix (doc/notes/relock-start-buffer.md).
     - relock bench at every corner and temperature (CI): signoff sim on 739ab8e and fa0e6f1
   * - W5
     - The fit reads the sampler's slope from a cubic through the transfer points near the null,
       and where the 16 points fall depends on the ring's start phase. The start buffer moved the
       slope at tt from 6.36 to 5.19 mV/ps with no change to the sampler, which moved bw at code 2
       from 12.848 to 10.479 MHz and rj_ps from 3.810 to 4.305 ps.
     - moderate
     - Not fixed yet: the fit is to read the slope from a harmonic fit through all the points, as
       the relock bench now does (doc/notes/fit-sampler-slope-scatter.md).
     - model bench at every corner (CI); jitter row in signoff/pending
   * - W6
     - The ring current rose hot, so band 0 started above 3.5 GHz at 125 C (tt, ff).
     - serious
     - Ring current from an NMOS VGS over a resistor, falling hot
       (doc/notes/ring-range-over-temperature.md).
     - ring bench at -40, 25, 125 C (CI)
