Design review
=============

The plan was reviewed against the specification before design work, by
reading and with small numpy models of an ideal biquad and the park logic.
A second reading of the plan added cases S1 to S3. Each row gives the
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
     - The model's block benches measure the output stage's delay with its
       load, the comparators' lag, and gm and node capacitance in place.
     - pending (model)
   * - R10
     - With the output pole, a VREF of 131 mV settled Q at 0.733.
     - minor
     - VREF is 0.84 of the output amplitude at the strobe (126 mV).
     - settled bench prints q_settled and fo_mhz at the settled codes
   * - R11
     - The co-simulated logic draws no current in the decks, about 60 uA
       at 100 MHz.
     - minor
     - supply_current is the transistors' current and says so; the budget
       keeps room for the logic, and the flow's power estimate is added
       apart.
     - idd bench; pending (flow)
   * - S1
     - comp_lp's budgeted 12 mV at 3 sigma splits the polarities by +-210
       ps at 57 mV/ns, so a parked fo code holds until the mean delay is
       268 ps off. A park at 1.08 V and -40 C followed by warming or a
       supply rise can pass 200 ps after 1.6% of drift.
     - major
     - comp_lp is aimed at 4.5 mV at 3 sigma, which halves the span. The
       study's drift case (fo ramped +-4% after the park) gives at most
       122 ps while parked at 4.5 mV, and a code that holds through the
       whole ramp at 12 mV. The comparators bench measures a comp_lp
       sigma of 4.6 mV over 30 seeds (about 14 mV at 3 sigma), so the aim
       is not met yet, and a transistor bench that parks and then moves
       supply and temperature is not built. The case stays open.
     - ``make study`` (drift table); pending (drift_bench)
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
