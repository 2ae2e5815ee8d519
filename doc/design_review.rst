Design review
=============

The plan was reviewed against the specification before design work, by
reading and with small numpy models of an ideal biquad and the park logic.
A second reading of the plan added cases S1 to S3, and a review of the
first cut (its netlists, the loop bench's waveforms at tt and the open
rows) added T1 to T9, and loop runs at a tighter tolerance added T10. A
review of the corners work (loop runs on cases that no bench ran, the
crossing times of the four classes in the delay windows, and every
netlist) added U1 to U9, and a third reading of the plan added Q1 to Q5.
A double-injection check of the cmfb bench's loop break added W1.
Each row gives the
failing case, its severity, the fix, and the test or run that covers it.
Where the covering part is not built yet, the row names its key in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The 64 crossings of a PRBS-7 period fall in a late group (after a
       single-bit run) and an early group, so the pattern looks like an
       offset dead-band. At tt with no offset, optimum at code 32.55, start
       8 below, PRBS phase 26, a park on single decisions landed at code 31
       (+108 ps).
     - blocker
     - Every decision is tagged with its class (polarity and run) and the
       code it was sampled at. A span edge needs all four classes at one
       code, and the code parks at the span's centre. Delay is averaged
       over whole PRBS-7 periods.
     - ``make study`` (576 cases, park error within +-50 ps, none beyond
       +-100 ps); loop bench (delay_typical, settle_typical)
   * - R2
     - With a 3-sigma comp_lp offset fo parked within a few transitions
       from reset while q was still 9 LSB away, and q's later walk moved
       the crossing by 198 ps inside fo's dead band.
     - blocker
     - fo parks last and reopens when q moves. fo also takes no edge while
       q searches and holds its code in a CHECK state until both codes are
       inside their spans.
     - ``make study`` (code wander 0 LSB in all 576 cases over 635 bits
       after the park); loop bench at start_lsb = +-8
   * - R3
     - A midpoint rounds to a code, and a decision registered with the next
       code moves both edges one more LSB. At a 2% step the park landed
       +61 ps off, +160 ps with the stale code.
     - major
     - Decisions are tagged with the sampled code, and the constant-gm bias
       narrows the fo range, so the step is about 1% near the typical code
       (1.15% at code 32 on the schematic).
     - ``make study`` (park error); loop bench delay_typical and
       delay_corners
   * - R4
     - A 3-sigma comp_bp offset of 16.5 mV spans more than +-8 LSB of Q, so
       both restarts began inside the span and the start was taken as an
       edge. A span reaching code 63 never parked.
     - major
     - A search that starts inside a span walks out first, a rail counts
       as an edge and is flagged, comp_bp is sized for 8 mV at 3 sigma,
       and every settled code keeps 8 + half its span + 2 LSB from the
       rails.
     - ``make study`` (restarts at 3 sigma); the RTL comparison log with a
       run into code 63 (tests/test_park_rule.py); loop bench at
       start_lsb = +-8
   * - R5
     - Registering decisions at the rising strobe raced the clock tree and
       delayed each update by one transition after a single-bit run, so the
       code hunted 3 LSB on 1010 stretches.
     - major
     - Decisions are registered and codes change at the falling strobe
       edge, 5 ns after the sample. vcm and every CM loop must settle
       before the next sample.
     - loop bench prints cm_unsettled_mv (vcm's move between each sample and
       the next code change); the flow's input delays are pending (flow)
   * - R6
     - The loop drives the crossing to the comparator's effective sampling
       instant. A clock buffer and the StrongARM's integration phase give
       60 to 90 ps of lag against 20 ps budgeted, the same sign for both
       polarities, which the park cannot remove.
     - major
     - One dedicated strobe buffer for both comparators, a lag figure from
       the comparators bench, and a data-signed reference pair on comp_lp
       that moves its sampling point earlier.
     - comparators bench (lag_lp_ps, lag_bp_ps); figures at each corner in
       doc/design_notes.rst
   * - R7
     - About 200 MOSFETs at about 7 ms per point and 200 to 300 points per
       bit made a loop run of 460 to 700 bits take 14 to 29 minutes, and CI
       46 to 69 minutes.
     - major
     - Settling rows run at the nominal corners only, the delay runs
       acquire and measure one PRBS-7 period, and each loop run stops once
       both codes park again.
     - loop bench prints cpu_s and points_per_bit; README records them
   * - R8
     - At gm/ID near 7, vcm reached 0.84 V at ss_cold and 0.98 V at code 63,
       leaving the PMOS loads and DAC sources in triode.
     - major
     - Input pairs at gm/ID 10 to 11 (vcm 0.53 V at ss_cold, code 63, on
       the schematic), with headroom shown at code 63.
     - cmfb bench prints headroom_load_mv and headroom_dac_mv at code 63
   * - R9
     - The output stage's pole (0.27 ns) sits inside the loop, so the
       transistors settle fo 6.8% and Q 4.7% above a model built from gm,
       offsets and leakage alone, 3.3 LSB apart at tt.
     - major
     - The model's block benches measure the output stage's rate and pole
       with its load, the comparators' lag, offset, memory and noise, and
       every node's rates in place (the frozen top's AC response at 81 code
       pairs), and the model carries the output stage as the third node of
       its state equations.
     - row model_agreement (model bench, every corner)
   * - R10
     - With the output pole, a VREF of 131 mV settled Q at 0.733.
     - minor
     - VREF is 0.84 of the output amplitude at the strobe (126 mV), and
       127.2 mV (0.848) with the diode-loaded output stage of T6.
     - settled bench prints q_settled and fo_mhz at the settled codes
   * - R11
     - The co-simulated logic draws no current in the decks, about 60 uA
       at 100 MHz.
     - minor
     - supply_current is the transistors' current and says so; the budget
       keeps room for the logic, and the flow's power estimate (README) is
       given apart.
     - idd bench; flow bench (power_uw, printed beside its rows)
   * - S1
     - comp_lp's budgeted 12 mV at 3 sigma splits the polarities by +-210
       ps at 57 mV/ns, so a parked fo code holds until the mean delay is
       268 ps off. A park at 1.08 V and -40 C followed by warming or a
       supply rise can pass 200 ps after 1.6% of drift.
     - major
     - comp_lp is aimed at 4.5 mV at 3 sigma, which halves the span. The
       study's drift case (fo ramped +-4% after the park) gives at most
       122 ps while parked at 4.5 mV, and a code that holds through the
       whole ramp at 12 mV. The second front end measures a comp_lp sigma
       of 3.62 mV over 30 seeds (about 11 mV at 3 sigma), so the aim is
       not met yet. The drift bench (T5) parks and then moves supply and
       temperature on transistors, and its two seeds stay within 83 ps
       while parked. The 3-sigma case waits for the model's drift row.
     - ``make study`` (drift table); row drift_parked (drift bench)
   * - S2
     - Stepping on every transition passes the first edge before the class
       that marks it appears. With q settled, a 4 mV comp_lp offset and 45
       ps per LSB, the first edge was logged three codes too far and fo
       parked near +73 ps instead of +5 ps.
     - major
     - An edge is the last code at which all four classes agreed, and a
       class's mark carries over to the next code only while it keeps
       agreeing, so no edge is passed.
     - ``make study`` (review case: the first-disagreement rule parked at
       +26.8 ps in 2 of 4 PRBS phases, the class-confirmed rule at -17.5 ps
       in all 4)
   * - S3
     - The settling rows only counted transitions to the second park, so a
       search that re-parked 5 LSB from the first park (225 ps of delay)
       passed with a lower count than a correct one.
     - major
     - The loop bench compares both re-parked codes with the first park,
       and reports a failing count (9999) when either differs by more than
       1 LSB.
     - tests/test_measure.py (wrong re-park of either code); loop bench at
       start_lsb = +-8
   * - T1
     - comp_bp's PMOS pair had its gates at vcm (0.40 to 0.55 V) and sampled
       in its integration phase, 263 ps (ss_hot) and 355 ps (ss_cold) after
       the strobe against 97 ps at tt. The late sample read Q too high, so
       ss_hot did not park (seed 1) or parked at codes 60/55 with +229 ps
       (seed 2), and ss_cold parked at fo 59 with -126 ps.
     - blocker
     - Both comparators now have an NMOS preamp at vcm into an NMOS
       StrongARM clocked straight from the strobe buffer, so the sampling
       instant follows the clock edge. comp_bp's lag is -35 to +24 ps over
       the four corners and two seeds (bench), and the slow corners park
       with it. The bottom-plate front end tried first met the lag but cost
       too much to simulate (doc/design_notes.rst).
     - rows lag_bp_corners, lag_lp_corners and lag_lp_typical
       (comparators bench, two seeds at every corner); loop bench
       (delay_corners, settle_corners)
   * - T2
     - Both comparators reset when the strobe falls, 4.95 ns after the
       sample, where the logic registers the decision. A comparator that
       resolved 13 mV in 3 to 5 ns at ss_hot had its decision read as the
       previous one, so q_code ran to 62.
     - major
     - Each comparator must resolve 1 mV within about 3.5 ns at every
       corner. The preamp's outputs sit near vdd - 0.25 V, so the NMOS
       StrongARM resolves 1 mV in 0.37 to 1.04 ns, and the alternating
       +-1 mV samples flip every time at every corner. The reset stays at
       the falling strobe edge.
     - rows decision_lp and decision_bp (comparators bench, clock to
       output at 1 mV, two seeds at every corner); the bench fails if an
       alternating sample repeats a decision
   * - T3
     - comp_lp's sampling switches reconnected the held gate charge to a
       port output that had moved about 130 mV since the sample, so the
       output jumped by 49 mV (median, 61 mV worst) at every falling strobe
       edge and 14 mV at every rising edge, on a level of 150 mV. X1 was
       kicked by 2 to 10 mV.
     - major
     - The preamp never switches, so the nodes see a fixed load, and two
       small cap_cmim per comparator cancel the differential kick that the
       StrongARM's reset sends back through the preamp's Cgd. The project's
       two rows measure it: a cubic fitted to the node over the 1 ns before
       each comparator clock edge is carried over the 0.5 ns after it, and
       the largest deviation counts (figures in the README).
     - rows kick_output and kick_x1 (loop bench, delay_corners runs, at
       most 5 mV within 0.5 ns after each clock edge); tests/test_kick.py
   * - T4
     - A parked code resumes only when all four classes agree, so the
       delay can drift by the pattern split (+33 and -32 ps at the port at
       tt), the offset term (16.7 ps per mV of comp_lp offset), the lag and
       half an fo step before anything moves. comp_lp measured 4.6 mV
       sigma with an input-history effect, and comp_bp 4.4 mV against
       2.67 mV budgeted.
     - major
     - The budget, with the measured split and lag, is in
       doc/design_notes.rst. The new comp_lp has no sampling switches, so
       no input history, and its preamp devices have 10 um2 each. Not met:
       four sizings of the StrongARM's cross-coupled pairs gave 4.53, 3.62,
       2.59 and 3.13 mV for comp_lp, and each larger latch lagged more,
       which shrinks the budget (2.6, 2.4 and 2.1 mV for the first three).
       Offset cancellation is the next step. Over 30 new draws (the
       bench on a fixed common mode, CI run of f30cbab) comp_lp gives
       2.49 mV and comp_bp 4.09 mV, against 1.9 mV that the budget allows
       with that run's worst lag and split (42 ps each). comp_bp's wider Q
       spread is shown from the loop to keep the settled q codes 20 codes
       or more from the rails.
     - comparators bench (offset_lp, offset_bp over 30 seeds); the budget
       in doc/design_notes.rst; the drift bench
   * - T5
     - No bench parked the loop and then moved supply and temperature, so
       the specification's drift case (S1) was not shown on transistors.
     - major
     - The drift bench parks at one end of 1.08 V, -40 C and 1.32 V,
       125 C, holds the parked codes at the other end for one PRBS-7
       period (loaded through the bench wrapper's parked preset), then lets
       the logic run and reports whether and how fast the codes resume and
       park again, in both directions, at the ss process where a fixed code
       drifts most.
     - row drift_parked (drift bench, both delay_corners seeds)
   * - T6
     - Gmo drove a fixed rppd load while its gm followed the fo code, so
       the output stage's gain was 0.81 at tt and 0.71 at ff_cold, Gmi took
       about 420 mVppd for 300 mVppd out, and HD3 was -33.2 dBc at ff_cold.
     - major
     - Gmo drives the cell diodeload: diodes of three fingers of gm's
       input device at its current density, fed by sources that copy Gmo's
       input devices, so the gain stays 1.0 to 1.31 over codes and corners
       and the output pole follows fo. VREF was re-derived as 127.2 mV, and
       as 114 mV with the comparators of T1.
     - settled bench (hd3 at every corner, dc_gain_db)
   * - T7
     - The loop run at ss_cold with seed 2 stopped at 1.12 us with a time
       step too small, so delay_corners had no figure there.
     - major
     - Not reproduced: a hand run of the committed deck at ss_cold with
       seed 2's models ran past 1.12 us without a stop, and with the diode
       load and the drawn integrator both ss_cold seeds finish in CI and
       park (loop bench, delay_corners). The cause was not found, so no
       tolerance was tightened.
     - loop bench (delay_corners at ss_cold, both seeds)
   * - T8
     - CI took 32 minutes and 234 CPU-minutes on 8 cores, and a loop run at
       a slow corner took over 8 minutes of CPU, before the drift runs and
       the extraction were added.
     - major
     - Closed on the CI run of 22538c1 in a fresh clone: 13.7 minutes and
       84.9 CPU-minutes on 8 cores, with the loop runs at 659,124 accepted
       points in all. The same work took 28.2 and 35.1 minutes (172.1 and
       218.7 CPU-minutes) at other hours, because CPU per point on this
       machine varies by a factor of 2 (4.4 to 8.4 ms), so the loop runs
       are now budgeted in accepted points (Q5). The cost came out of the
       benches around the loop: the comparators bench on a fixed common
       mode, shorter distortion and supply-current decks, acquisitions
       that stop at the park and start from codes predicted from the
       frozen filter, and the two configurations side by side.
     - README (the CI run's wall and CPU time and accepted points)
   * - T9
     - acquire_transitions counted from t = 0, a few transitions before
       reset is released.
     - minor
     - The count starts at the release of rst_n.
     - tests/test_loop_post.py (acquisition counted from the release)
   * - T10
     - The ff_cold restarts settle in 55 and 46 transitions in CI (reltol
       1e-3), but in 73 and 73 at reltol 1e-4 and in 77 and 77 with xtrtol
       2, against 64. Both starts reach the settled codes within about 15
       transitions and spend the rest in the dead-band search, whose cost
       near the park is about 43 transitions in the park study. The
       ss_cold restarts kept 59 and 62 at reltol 1e-4.
     - major
     - Carried into U2, whose shorter search brings the nominal restarts
       to 28 to 38 transitions on transistors.
     - U2
   * - U1
     - Without mismatch the four classes cross within about 12 ps of each
       other at tt, against an fo step of about 45 ps (70 ps at ff_cold's
       codes), so every class flips between two adjacent codes and no code
       lies inside a span. The rule needed a span to park on and resumed
       after two agreeing decisions per class, so the nominal run at
       ff_cold from reset moved fo between 12 and 15 inside its delay
       window, and 2 LSB at tt with the strobe moved. The delay runs with
       mismatch hid it.
     - blocker
     - Where the edges are adjacent the code dithers on the pair and slides
       it once every class asks past one end twice, and a parked code steps
       one LSB instead of searching again, a step straight back making a
       pair. The study runs each corner's class split, fo law and settled
       codes, and keeps the nominal ff_cold die as a test that the first
       rule fails (106 transitions, 2 LSB). The study's wander goal is
       not met in full: over 635 bits after the park fo moves 1 LSB in 53
       of the cases where a span exists (goal 0), 50 of them a single step
       that completes the park (22 a one-LSB move of q carrying fo, 28 fo
       leaving a code where every class agrees), and 2 LSB in one pair
       case at ff_cold whose classes straddle code 14 within decision noise
       (signoff/pending, park_wander_goal).
     - tests/test_park_rule.py (the nominal ff_cold die holds its pair);
       ``make study`` (wander after the park); rows wander_nominal and
       wander_corners (loop bench, fo code at each strobe within the delay
       window, at most 1 LSB at every corner, nominal runs from reset and
       the delay runs)
   * - U2
     - From +-8 LSB with 3-sigma offsets the study took 62 to 116
       transitions, and p95 56 to 63 without offset. On transistors the
       seeded acquisitions took 38 to 72, the ff_cold restarts 73 at
       reltol 1e-4 (T10), and acquisition from reset at ss_hot 64. Most of
       it was the confirmation of all four classes at one code for each
       edge, in two searches one after the other.
     - major
     - Partly met. The search starts toward its first decision, so the
       nearer edge is found first and the span crossed once, and fo takes
       its near edge once q stops walking, carried by q's moves at one fo
       LSB per two q LSB. Without offset the study settles in 36 to 43
       transitions at p95 at every corner, and the nominal restarts on
       transistors in 28 to 38. Over the study's whole grid (offsets to 3
       sigma) p95 is 67 to 77 and 21 to 47 of 270 restarts per corner pass
       64; within comp_bp's budgeted 8 mV it is 52 to 63. Twelve attempts
       on the study's whole grid are in doc/design_notes.rst ("fo searching
       beside q", "a class-bracket rule"). comp_bp's
       3-sigma offset opens a q span of 13.3 LSB, which a search crosses at
       about two transitions a code, so p95 48 over the grid is out of
       reach until that offset comes to its budget (the comparator work);
       the goal stands in signoff/pending (park_settling_goal).
     - ``make study`` (restart percentiles, every case and within
       comp_bp's budget, and the q span that comp_bp's offset opens); rows
       settle_typical and settle_corners; the ff_cold restarts at reltol
       1e-4 by hand (doc/design_notes.rst)
   * - U3
     - At ff_cold seed 1 the class means were -209, -222, +60 and -12 ps,
       so the midpoint of the extreme classes lay about 15 ps from the mean
       of the four, and the run parked at -98.7 ps, more than one fo step
       from the target.
     - major
     - Not mended. The park is still the midpoint of the edges where all
       four classes agree. The study with each corner's class split and
       the lag at the settled codes gives park errors of -95 to +68 ps over
       its grid, and 19 to 52 of 270 parks per corner beyond half a step
       plus 20 ps, all with offsets, most of them from fo's edges taken
       while q still moved. Searching fo again once q has finished brought
       the misses to 16 (27 and 49 where it searched again only after q
       moved 1 or 2 LSB), which confirms that cause, but 104 to 197 of 270
       restarts per corner then passed 64 transitions, the specification's
       limit, so it was not taken. Within the architecture's 3-sigma
       budgets (comp_lp 6 mV, comp_bp 8 mV) 13 of 504 parks miss. The goal
       stands in signoff/pending (park_error_goal). The lag is carried
       apart (the comparator work, U4).
     - ``make study`` (park error per corner, and within the comparators'
       budgets); rows delay_corners
   * - U7
     - The kit's PCell library writes fixed files in the system's
       temporary folder, so two layout builds at once crashed (3 of 20
       runs of two clones side by side).
     - minor
     - The GDS step runs under a lock file in the temporary folder that
       every clone shares; 20 of 20 paired runs then passed, with the same
       geometry.
     - layout/layout.mk (make layout)
   * - U9
     - Comments disagreed with the sizes beside them: bias said its NMOS
       fingers match the input device's (0.675 against 1.35 um),
       diodeload a gain near 1.1 (1.0 to 1.31 measured), integ settled
       codes of 12 to 56 (10 to 53 in CI).
     - minor
     - Each comment now says what the sizes and runs show: xm1 has the
       input device's length and current density at code 32, the gain is
       1.0 to 1.31, the codes 10 to 53.
     - reading of cells/bias.spice, cells/diodeload.spice, cells/integ.spice
   * - Q1
     - A code parked on one of a pair sees the same decisions whether the
       target sits just past its partner or 150 ps beyond it, so a rule
       that never visits the partner never follows drift, and a strobe
       moved 100 ps earlier at tt is never followed.
     - blocker
     - The pair park dithers on every decision, so both codes are seen,
       and slides toward drift. In the study's drift case (fo moved 4%
       after the park, both directions) the nominal dies stay within 33 ps
       at every corner.
     - ``make study`` (drift table); row strobe_follow (loop bench, strobe
       moved 100 ps late and then 100 ps early after the park at tt);
       the drift bench's nominal run (row drift_parked_nominal, and the
       delay after the held codes run free, printed beside it)
   * - Q4
     - fo reopened its search whenever q parked more than one LSB from the
       code of fo's low edge, and walked out of its span for 20 to 40
       transitions, while one q LSB moves fo's target by only about 22 ps.
     - major
     - fo keeps its park, and every two q LSB that q's park position moves
       carry it one fo LSB, as they carry fo's code and near edge while it
       searches. It steps further only when all its classes agree.
     - ``make study`` (RTL comparison logs with parked shifts); rows
       delay_corners and wander_corners
   * - Q5
     - The CPU budget was read at the machine's best hour: the review's CI
       run took 84.9 CPU-minutes with the tt loop deck at 168.7 s, where
       earlier runs took 309.8 and 441.6 s for the same deck and points.
     - major
     - The loop runs in CI are budgeted in accepted points, 660,000 in
       all, and each run prints its points. In the CI runs of 01a4266,
       7755425 and e2343a6 the 17 runs that CI had before used 520,496
       points (659,124 in the run of 22538c1), but the three new runs from
       reset and the strobe move added 208,516, 729,012 in all. The loop
       deck then went to xtrtol 2, which the pair park's paths tolerate
       (every transition count and code unchanged, delays within 0.6 ps,
       by hand at all four corners): 609,770 points by hand, and the same
       609,770 in the CI run of cf875f2 (12.7 minutes, 87.1 CPU-minutes
       on 8 cores).
     - README (accepted points of the CI run's loop runs)
   * - V1
     - The model's rates are small-signal. At 300 mVppd the transistors
       cross earlier: the frozen top at tt, codes 30 and 31, crosses at
       -71.4 ps, and at -29.4 ps with the drive at 0.3 of it, where the
       small-signal model gives -31.2 ps. On small-signal rates alone the
       model parked fo 1 to 2 LSB above the transistors.
     - major
     - The model bench runs the frozen top on PRBS-7 at its predicted codes
       and scales every rate by the one factor that gives the model the
       same delay (0.999 to 1.031 over the corners, by hand).
     - row model_agreement
   * - V2
     - The model's q codes sit 2 to 6 LSB from the transistors' (+2, +6,
       +3 and -2 at tt, ss_hot, ss_cold and ff_cold, CI of f71d194), and X1
       at the strobe is 1 to 9% larger in the frozen top than in the model,
       so X1's amplitude is not the cause.
     - minor
     - None yet. fo agrees within the row (one q LSB moves fo by about half
       an fo LSB), and the drift case carries the error.
     - pending (model_drift_parked); model bench prints q_code_error_lsb,
       frozen_x1_mv and model_x1_mv
   * - V3
     - The model's drift case at tt (nominal die, +201.3 ps) and at ff_cold
       (+314.2 ps) holds a parked delay beyond 200 ps. From the cold,
       low-supply end to the hot, high-supply one w_q falls 11.5% (tt) and
       14.5% (ff_cold) while w_i falls 5% and w_12 and w_21 move 0 to 3%,
       so Q drifts at a fixed q code. At ss_hot the model's nominal figure
       is 1.7 times the transistor drift bench's.
     - major
     - Open: the fixed-code drift of fo and Q (U6) and the model's q error
       (V2).
     - row model_drift_parked (model bench, every corner), in
       signoff/pending
   * - V4
     - After the decisions arrive (3.5 ns after the rising edge at the
       decision rows' limit), adapt's next-state logic took about 7.5 ns
       at the slow corner before the falling edge that registers it, 1.45
       ns later (flow, setup slack -5.86 ns slow, -1.51 ns fast). The
       decision rows' 3.5 ns leaves the logic less than its two levels of
       selection need.
     - blocker
     - adapt evaluates its step ahead for no transition and for each pair
       of decisions, and the data pin and the decisions only select among
       the results (registers and codes unchanged: 2,000,000 random cycles
       against the previous RTL and the logic bench's 23,695 periods
       against the rule, 0 mismatches). The flow takes the decisions at 2.0
       ns (the comparators bench's worst at 1 mV, 1.04 ns, plus 1 ns), so
       the decision rows' limit goes down with the comparators' redesign.
       A whole-period path through the q and fo interlock still misses by
       0.16 ns at the slow corner.
     - rows flow_setup_slack (in signoff/pending with its seven runs),
       logic_bench
   * - V5
     - The codes leave the registers about 1.1 ns after the falling edge
       (clock tree, clock to output and the drivers into 50 fF), where the
       loop decks apply them 50 ps after it.
     - minor
     - The flow gives the codes 1.5 ns after the fall. The loop deck was
       run by hand with the codes delayed 1.5 ns at tt and ss_cold
       (doc/design_notes.rst).
     - row flow_setup_slack; hand runs
   * - V6
     - A code at a rail sees its decisions one way only, so fo never
       reports parked while either code sits at a rail (logic bench rail
       cases, 1,051 to 1,651 periods, RTL and rule alike), and the loop
       bench gives up after 255 bits on such a die.
     - minor
     - None: a rail is flagged (fo_rail, q_rail), and no corner's die
       comes within 8 LSB of one.
     - logic bench (rail cases)
   * - W1
     - An ideal source on the sense gate hid its load: 50.3 to 52.2 deg
       read, 43.8 to 46.3 deg by double injection (X2).
     - major
     - Double injection; gm's sense caps 8x8 um, its CMFB pair 12.6 um.
     - row cmfb_phase_margin, tests/test_loopgain.py
