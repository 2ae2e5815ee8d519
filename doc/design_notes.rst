Design notes
============

Each entry is a failure met while building Riofil, with its cause and the
fix. Figures name the run that gave them and say whether they come from the
schematic or the behavioural study (model/study.py).

Transistor CMFB sense made HD3 of -27 dBc
-----------------------------------------

The first gm sensed its output common mode with a transistor pair. The pair
turned the differential swing into a common-mode second harmonic, which the
biquad folded into a third harmonic of -27 dBc at 300 mVppd (schematic, tt,
single-cell and biquad transients in the core's run folder). The sense is now
two rhigh resistors with cap_cmim bypass, into one device compared against a
reference device gated by vcm. The biquad then gave -44.3 dBc (schematic, tt).

Operating point latched at ss_cold with X1 low and X2 high
----------------------------------------------------------

The positive common-mode loop through X1 and X2 has a second state in which
X2 sits near 0.8 V and X1 near 0 V with the loads off. The operating point at
ss_cold found it. Two weak bleeders (0.15/10 um, gate at vdd) in integ pull
the outputs down when the loads are off, so only the intended state remains.

fo spread 2.1 to 1 over corners
-------------------------------

Without cascodes in the constant-gm reference, supply changed the beta
multiplier's ratio through channel-length modulation, and fo at a fixed code
spread 2.1 to 1 over the four corners. Two cascodes hold the drain of the
wide device near the diode's, and the spread fell to 1.69 to 1 (schematic,
bare biquad AC at code 32).

Minimum-width gmq units drifted against the input finger
--------------------------------------------------------

gmq's slices were first drawn as minimum-width units, and their current moved
by +-25% against the input finger over corners, so the Q code wandered with
the corner. Every gmq device now uses one 0.3/1.2 um unit.

fo parked while q still moved
-----------------------------

In the behavioural study, 14 of 576 cases (all at zero offset) moved 5 to 7
LSB peak to peak after parking. q measured its narrow span while fo was still
moving, so once fo parked, q's code could lie outside its span at fo's final
code. q then resumed and reopened fo. fo now takes no low edge while q
searches, ends its search in a CHECK state at the centre of its span, and
parks only once both codes are inside their spans. The study then showed 0
LSB of wander in all 576 cases over 635 bits after the first park.

Other failures of the park rule on the way
------------------------------------------

These were met in the study while the rule above was built.

* Reopening fo at once when q resumed made q search again while fo moved, so
  it parked at the same stale code every time and two acquisitions never
  parked. fo now holds its code while q searches.
* Letting fo search beside q with 1 to 3 LSB of q difference allowed gave a
  median of 37 transitions but park errors up to 151 ps at 3 sigma, because
  fo's edges were measured at moving q codes.
* Holding fo at its low edge while q searched made q measure its span 1.5 to
  4 fo LSB away from fo's final code, and the median settling rose to 100
  transitions.
* A full q search and a full fo search from CHECK cost about 45 transitions
  when q was just outside its span. Single-step tracking in CHECK, with q
  allowed 1 LSB from the code at fo's low edge, took the worst case from 94
  to 63 transitions from +-8.

vcm took 30 ns to settle after a code step
------------------------------------------

The first fodac switched each bit's source off at its drain. The drain steps
kicked the DAC's gate line, and vcm overshot a 1-LSB step by 14% and took
about 30 ns to settle within 1%, against 5 ns from a code change to the next
sample. Each bit now steers its current between the replica and a dump
diode, so the sources never switch off, the bit inverters scale with the bit
weight, and the vcm filter is gone. vcm now settles within 1% in 2.1 to 3.7
ns (schematic, 1-LSB and 31-to-32 steps at tt, ss_cold and ff_cold). The
loop bench prints cm_unsettled_mv, vcm's move between each sample and the
next code change, over the delay window.

CMFB phase margin below 50 degrees at the output node
-----------------------------------------------------

The output node's CM loop had 45.9 to 49.4 degrees at ff_cold and ss_cold,
and X2 had 46.3 degrees at ss_hot with codes (63, 0). The CMFB pair's
capacitance set a pole at its source node. The pair went from 12/0.5 um to
8.4/0.35 um at the same W/L, and the tail gate now sits on vcm directly. The
cmfb bench gives at least 53.2 degrees on every node at the four code
extremes and four corners (schematic). Larger sense capacitors (6x6 um)
helped X2 but pulled the output pole from 480 to 400 MHz, so they stay 4x4.

Measuring the CM loop by a test signal on vcm read 28 degrees
--------------------------------------------------------------

A first cmfb bench injected its test signal on the CMFB reference (vcm) and
took the loop gain as H/(1 - H). The CMFB pair is not symmetric in its two
inputs (one drain is the load diode, the other goes to vdd, and the tail
follows vcm), so that formula does not hold, and it read 28 degrees where a
loop break read 46. The bench now breaks every instance on a node at its
sense gate with an L/C break built from the netlist text. The loop gain of
X1 then starts at -180 degrees at DC, because with that node's CMFB broken
the positive CM loop through X1 and X2 exceeds unity. The bench reads the
margin against -180 degrees there (Nyquist with one right-half-plane pole).

A 1 kH break inductor shorted the loop at 1 Hz
----------------------------------------------

The first L/C break used 1 kH, which still closed the loop at the bottom of
the sweep, and the DC loop gain read -1.0. The break now uses 1 GH and 1 F.

DC operating point found the latched CM state
---------------------------------------------

At ss_cold with codes (63, 0) and (0, 0) the DC operating point failed, and
ngspice fell back to a transient one that landed in the latched state (X1 at
0.92 V, X2 at 0.04 V), so the loop gain read zero. The cmfb bench now refuses
an operating point that came from a transient or sits more than 150 mV off
vcm, and tries three start guesses in turn. The second DC state still exists
in the circuit. The startup bench shows that a supply ramp avoids it.

fo codes too close to the rails at the corners
----------------------------------------------

With a DAC base of 17 LSB the estimated settled fo codes were 11 at ff_cold
and 53 at ss_hot, inside the 12 LSB that a start of +-8 and half a span need.
About 1.49 of the 1.69 to 1 corner spread is the rppd and cap_cmim corners,
and about 10% is gm times R of the constant-gm bias moving with the corner.
The base went to 13 LSB and the capacitors were trimmed, which puts the
settled codes at 12.5 (ff_cold) to 49.9 (ss_hot), 12.5 LSB from either rail
(schematic, bare biquad fo interpolated to 74.9 MHz). The cost is a 2.4% fo
step at ff_cold's settled code.

Comparator SR latch gave a sticky offset
----------------------------------------

The first comparators fed a NAND SR latch straight from the StrongARM's
output nodes. The latch loaded each node according to the state it held,
which gave about 8 mV of offset whose sign followed the last decision. Equal
inverters now buffer both nodes before the latch.

comp_bp's reference swap
------------------------

Three ways of swapping comp_bp's reference failed before the swap at the
drains. Switching the reference gates let kickback through the switch
resistance pull the gates down by about 250 mV. Selecting one of two pairs by
its tail let the unused pair conduct between the sides. A weak driver on the
inverted pol made the two thresholds asymmetric. Kickback into refp and refn
is held by 1 pF MIM capacitors on those pins, which never switch.

The NMOS-input comparators were slow at the real common mode
-------------------------------------------------------------

The first comparators had NMOS input pairs, checked at an input common mode
of 0.65 V, where their lag from the strobe pin was 135 ps (lp) and 159 ps
(bp) at tt. The real common mode is vcm, 0.44 V at tt, where the pair is
barely on, and the closed loop settled its output crossing 286 ps after the
strobe (schematic loop run at tt). The comparators now have PMOS input pairs.

A PMOS StrongARM alone still lagged 115 ps (ff_cold) to 464 ps (ss_cold),
because its pair is near threshold at the slow corners. NMOS sampling
switches (20 um, gate on the inverted clock) now hold the inputs on the
pair's gates, so the sampling instant follows the clock path, and comp_lp
carries a small data-signed reference pair (0.3/0.7 um, steered at the
drains by pol, about 5 mV) that moves its sampling point earlier for both
polarities. The comparators bench gave these figures (schematic, seed 1
except where noted, one run per corner with the comparators deck):

=========  ============  ========  =======  ==========  ===========
corner     lp effective  lp raw    bp lag   VREF error  clock to
           lag (ps)      lag (ps)  (ps)     (mV)        output (ns)
=========  ============  ========  =======  ==========  ===========
tt         0.8 (11       89        97       -1.47       0.76
           seeds, sigma
           6.7)
ss_hot     50.5          112       263      +0.08       1.33
ss_cold    13.0          73        355      +0.97       1.44
ff_cold    -30.2         67        15       -3.75       0.47
=========  ============  ========  =======  ==========  ===========

comp_bp has no data-signed reference, so its lag is its raw lag, and it
reaches 355 ps at ss_cold. That moves the Q loop's sampling point, not the
delay directly.

The comparator offsets are still over budget. At tt over 11 seeds comp_bp
gave a sigma of 4.38 mV against 2.67 mV, and comp_lp 5.41 mV against 4 mV.
comp_lp's figure changed by a factor of about 1.8 between two versions of
the bench's search while comp_bp's did not, which points to an input-history
effect through the sampling switches that is not found yet, so the comp_lp
offset figure is not trusted.

comp_bp's VREF error was -10 mV
-------------------------------

The first comp_bp's reference pair was weaker than its signal pair, an error
of -10 mV (8% of VREF) at tt and -12.6 mV at ss_cold, which moves the settled
Q. The signal pair's cascodes and dummies now have gate drivers identical to
the pol drivers, and the error is -1.5 mV on average at tt.

A ddt() lead in the comparators bench depended on the time step
---------------------------------------------------------------

The bench first shaped the X1 source with ddt() so that the 1 pF node itself
carried the 57 mV/ns crossing. Lag and VREF error then moved with the solver
tolerance (lag_bp 38 ps against 175 ps between reltol 1e-4 and 3e-5). The
lead now comes from the current of a copy capacitor, and both tolerances
agree within about 1 ps and 0.06 mV.

A B-source expression evaluated wrong
-------------------------------------

In ngspice, ``({vdd/2} - v(x))/{vdd/2}`` inside a B-source evaluated to 0.25
instead of 1. That shrank the comparators bench's search to +-15 mV and hid
its range check. The expression is now written as ``1 - 2*v(x)/{vdd}``, and a
run forced out of range fails visibly.

comp_bp's lag drove q_code up at the slow corners
-------------------------------------------------

Without sampling switches comp_bp's PMOS pair is near threshold at the slow
corners, and its lag from the strobe pin was 263 ps at ss_hot and 355 ps at
ss_cold against 97 ps at tt (comparators bench, schematic, seed 1). The Q
loop parks where X1 at the effective sampling instant equals VREF, and X1 is
still rising there, so a late sample reads Q too high. In the closed loop
(schematic, full sign-off run) ss_hot settled at q_code 55 and fo_code 60,
225 ps late, and ss_cold at q_code 48 to 51 and fo_code 56 to 59.

A version of comp_bp that sampled through transmission gates on all four
gates, clocked by its own inverters so that the tail turns on before the
switches open, and that reset the pair drains behind its cascodes and
steering switches, held the bench's lag to 48 to 132 ps over the four corners
(VREF error -2.2 to +0.5 mV, offset sigma 3.20 mV over 11 seeds at tt). In
the closed loop at ss_hot it failed: its clock to output at a 13 mV overdrive
grew to 3 to 5 ns (the earlier version resolves in 1 to 2 ns), so the logic,
which registers the decision at the falling strobe 5 ns after the sample,
read the previous decision. At a transition that is the other polarity's
answer, so dec_bp always equalled the new bit, q_code ran to 62 and fo_code
to 63, and the delay was 297 ps late (schematic loop run at ss_hot, seed 2,
and a comp_bp deck with X1 at +113 mV and pol toggling 3.33 ns before each
strobe). The drain resets add the pair drains' capacitance to what the
integration phase must charge. comp_bp is back to the version without
switches, and the slow-corner lag of comp_bp stays open.

Three other things failed on the way to that version. NMOS switches alone
tracked X1 about 240 ps behind at ss_cold, where they have almost no
overdrive at 0.49 V, which made the sample early (-57 ps). Switches opened on
the clock before the tail turned on, and the held gate difference shrank to
about 0.35 of its value once the pair's channel formed, which tripled every
later mismatch at the input. Without the drain resets the floating drains
kept a charge set by the input, which gave 20 mV between rising and falling
thresholds and a lag of -131 ps at tt.

Loop run stopped with a time step too small at ss_cold
------------------------------------------------------

In CI the loop run at ss_cold with mismatch seed 2 stopped at 1.12 us with
"Timestep too small" (gear integration, reltol 1e-3, 200 ps time step), so
delay_corners has no figure for that sample. The loop decks run at reltol
1e-3 to keep a run near 8 minutes of CPU. Tighter tolerance (1e-4) has cured
such stops on sg13_lv devices before and is the next thing to try, at the
cost of CPU time.

Restart runs stopped at the edge of done
----------------------------------------

The loop deck stopped when done rose past 0.5 V, below the measurement's
threshold of vddd/2, so a run could end with done at 0.52 V and the
measurement saw no rising edge ("the run ended before the bench wrapper
raised done"). The deck now stops at 1.0 V.

Solver settings gave no cheaper loop run
----------------------------------------

A loop run at tt spends about 140 of its 190 accepted points per bit within
1.5 ns after the two strobe edges, where the comparators evaluate and
reset, and about 2.5 points per 0.5 ns elsewhere (hand runs of the loop
deck at tt, nominal, one thread each, four runs sharing the machine). Four
settings were tried against the deck as it stands (gear, reltol 1e-3, 200 ps
step, 370 s of CPU and 41,335 points to the end of the delay window):

* A 1 ns step gave 166 points per bit and 378 s, and the loop parked at
  codes 36/36 instead of 33/33 (delay -5.7 ps against +0.7 ps).
* A 1 ns step with vntol 20 uV gave 166 points per bit, 342 s, codes 35/35
  and +15.4 ps.
* KLU in place of the sparse solver gave 41,346 points and 385 s.
* xtrtol 7, which lifts ngspice's forced trtol of 1 for XSPICE devices,
  ended both runs silently at 0.79 us and 1.69 us, before the logic
  finished.

None is used. The loop deck keeps its settings, and the cost is held by the
run count and the bits per run.

With the second front end a loop run costs 290 to 510 s of CPU at 162 to
179 accepted points per bit in CI (17 runs, 116 CPU-minutes of 222.6 in
the CI run of aa01e9a). Two more settings were tried against the CI's own
decks by hand:

* xtrtol 2 gave 136 to 148 points per bit (17% fewer) with the same codes at
  tt, ss_hot and ff_cold, but ss_cold seed 1 parked at q_code 37 instead of
  36, 27.1 ps against 9.1 ps, and the ss_hot restart from +8 took 56
  transitions against 51.
* xtrtol 4 stopped at 1.03 us at tt with a time step too small.

The decks keep ngspice's forced trtol of 1. The same tt deck with reltol 1e-4
kept the codes (32 and 31) but moved the delay from -38.5 to -22.8 ps, at
331 points per bit and 2.7 times the CPU, so the delay figures carry an
error of about 16 ps from the solver at reltol 1e-3.

Where a loop run's CPU goes, and the third pass on cost
-------------------------------------------------------

A profile of a loop run (perf, ss_hot, 30 s of one ngspice) put 57% of the
time in the PSP103 model's evaluation and another 18% in the pow, log and
exp calls that it makes, so a run costs in proportion to its time points,
its Newton iterations (about four a point) and its 220 transistors. Every
change of the solver that removed points moved a park by an LSB. The cost
was therefore taken out of the benches around the loop (hand runs at tt,
seeds 1 and 2 where the bench has mismatch):

* Comparators bench: the bias and the DAC, which only set vcm there, run
  alone to an operating point, and a source holds that vcm in the
  transient, which then evaluates 76 transistors instead of 118. Four
  alternating samples follow the walk instead of eight. CPU fell from 72 to
  37 s a run. The mismatch draws of the comparators differ from before,
  because the netlist order changed, so the seeds are new samples.
  reltol 1e-3 in this bench saved 40% more but stopped 2 of 36 runs with a
  time step too small at the strobe and moved comp_lp's lag at ss_hot by
  10 ps, so it stays at 1e-4.
* Distortion deck: five periods of 10 MHz after 0.3 us at a 0.2 ns step
  instead of ten at 0.1 ns. HD3 was -42.529 against -42.531 dBc. The
  step alone halved the deck's CPU (65 against 125 s over the old record),
  and the shorter record takes off a further third.
* Supply current deck: a 200 ps step and reltol 1e-3 instead of 20 ps and
  1e-4 gave 2.10508 against 2.1055 mA, in 49 against 173 s.
* Acquisitions for the settled and drift benches stop when both codes park
  rather than when the delay window opens, and the bench wrapper waits 4
  bits after the park instead of 8 before the window or a restart.
* An acquisition that only has to find the settled codes starts its search
  from codes that riofil/predict.py takes from the frozen filter's bandpass
  at fo code 32 and q codes 16 and 48. At ss_hot it predicted 53 and 35
  against the loop's 53 and 34, and an ss_hot restart run took 175 instead
  of 209 bits (38 transitions to the park instead of 64, with a start 2 LSB
  off). This applies to every loop run but the nominal one at tt, which
  still acquires from reset, and to the settled and drift benches. A seeded
  delay run parks where the run from reset parks: ss_hot nominal 53 with
  22.3 against 22.2 ps, ss_hot seed 1 47 with 12.0 against 12.2 ps, in 213
  and 232 bits instead of 266 and 251.
* signoff/integ.toml and signoff/riofil.toml run side by side in `make
  signoff`.

Three more changes were tried and dropped. Trapezoidal integration took
18% fewer points per bit, but the ss_hot restart from +8 settled in 82
transitions instead of 36 and at fo code 55 instead of 56. Strobe edges from a tanh source,
which sets no breakpoints, removed 3% of the points at tt, ss_hot and
ff_cold, but the supply current deck stopped at 263 ns, ff_cold seed 1 at
203 ns and an ss_hot restart at 53 ns, each with a time step too small,
so the strobe stays a pulse source. A 1 ns maximum step removed 2% of the
points in the ss_hot restart from +8 with the same codes.

The figures at a tighter tolerance, and what is left to cut
-----------------------------------------------------------

The nominal tt loop deck of ``signoff sim signoff/riofil.toml loop --corner
tt --samples 0`` (commit 92b2777, extracted integrator, acquisition from
reset) was run again by hand with reltol 1e-4 in place of 1e-3:

=====================  ============  ============
figure                 reltol 1e-3   reltol 1e-4
=====================  ============  ============
acquire_transitions    30            30
settled codes          29, 31        29, 31
delay_ps               -24.92        -25.62
single_run_ps          -21.50        -22.28
long_run_ps            -28.33        -28.96
kick_out_mv            2.51          2.49
kick_x1_mv             0.115         0.087
points per bit         173           335
analysis CPU           309 s         526 s
=====================  ============  ============

So the delay figures of the present circuit carry well under 1 ps from
the solver, where the first front end's carried about 16 ps. Of the 309 s,
278 s were the matrix load (device evaluation), and 8,323 of 43,338 time
points (19%) were rejected and recomputed (18,092 of 85,725 at 1e-4).

Three more places were looked at, by hand on the same day, one ngspice per
run and up to eight sharing the machine:

* The seeded acquisitions are at the search's own floor. The park study's
  loop (model/study.py, 27 cases of fo and Q optimum and PRBS-7 phase) took
  a mean of 41.8 to 45.2 transitions to park from a preset anywhere within
  +-4 LSB of the park in both codes, against 37 to 101 from reset: the
  confirmations of four classes at both edges of both codes cost that, so a
  better prediction would not shorten them. The transistor loop took 38
  (ss_hot nominal, tt restarts) to 72 (ss_hot seed 2) from its seeds.
* A shorter walk in the comparators bench (8 cycles of ratio 0.55 from
  14 mV instead of 10 of 0.6 from 16 mV; 30.6 mV reach, 0.21 mV last step)
  took 17% of the points and 12% of the CPU off a run at ss_hot. comp_lp's
  figures moved by less than 0.6 ps and 0.1 mV, but comp_bp's lag at seed 1
  moved from 23.4 to 14.3 ps and its offset from 1.88 to 1.30 mV (seed 2:
  11.0 to 10.8 ps). comp_bp's threshold therefore depends on the walk's path
  by about 0.6 mV at that seed, which is more than either walk's last step,
  and the lag_bp figures carry about that much (10 ps). The walk stays at
  10 cycles; the path dependence is noted and not chased here.
* The drift bench at ss_hot with its two seeds took 8.75 minutes of wall
  time and 31.7 CPU-minutes (user 1,885 s and sys 16 s): per seed two
  acquisitions of 1.6 to 2.8 minutes and two parked runs of 4.3 to 7.1
  minutes. About 3 minutes of each parked run is the delay window, and the
  rest is the watch and the re-park after the codes resume (15 and 30
  transitions from low to high, 33 and 69 from high to low). The re-park of
  69 transitions, seed 1 from 1.32 V, 125 C to 1.08 V, -40 C, is longer than
  the 64 that the specification allows a restart from +-8 LSB; it is not a
  row, and it is noted here. The re-park is what the drift bench is asked to
  show, so it stays.

xtrtol 2 on the present loop
----------------------------

The loop bench was run once more at all four corners with xtrtol 2 in the
loop deck (``signoff sim signoff/riofil.toml loop --samples 2``, 17 runs,
extracted integrator, from caf51a6) and compared with the CI run of
f30cbab:

* accepted points per bit fell by 16 to 17% (ff_cold seed 1: 182 to 152)
  and Newton iterations by 14% (ss_hot seed 1: 155,437 to 133,028);
* the nine delay runs parked on the same codes, with delays within 0.4 ps
  (tt seed 2: -9.07 and -9.38 ps) and kicks within 0.06 mV;
* the tt run from reset took 39 transitions to the same park instead of 30;
* the restarts at tt, ss_hot and ss_cold settled in the same counts (43,
  43; 43, 43; 62, 59), but at ff_cold the first park came out at q 25
  instead of 24, and both restarts from it then took 77 transitions,
  against 55 and 46 from q 24 and the 64 that the row allows.

So xtrtol stays at ngspice's forced 1.

The ff_cold restarts do not hold at a tighter tolerance
-------------------------------------------------------

The two ff_cold restart decks of the CI run of f30cbab were run again by
hand with reltol 1e-4 instead of 1e-3 (same cells, extracted integrator,
one ngspice each):

=====================  ==============  ==============  ==============
                       reltol 1e-3     reltol 1e-4     xtrtol 2
                       (CI)            (by hand)       (loop bench)
=====================  ==============  ==============  ==============
first park (fo, q)     14, 24          14, 24          14, 25
seeded acquisition     38              53              48
settling from +8       46              73              77
settling from -8       55              73              77
=====================  ==============  ==============  ==============

Both starts reach fo 14, q 24 within about 10 to 15 transitions of the
restart at either tolerance, and spend the rest in the dead-band search
around the park, so the count is the search's, and it follows the
solver's path. The park study's ideal loop (model/study.py, no offsets, 42
cases of fo optimum 10 to 36, q optimum 24 and 24.5 and three PRBS-7
phases) settles from +-8 in 33 to 63 transitions: the rule's own worst case
sits one transition under the row's 64, and a seeded search from within
+-4 LSB of the park costs about 43 on its own (above). settle_corners at
ff_cold therefore holds in CI only on the path that reltol 1e-3 takes, and
is not shown to hold. The ss_cold restart decks, run the same way at
reltol 1e-4, kept their acquisition (51 transitions), first park (48, 35)
and counts (59 from +8, 62 from -8) exactly.

Where a restart's transitions go, in the park study's loop (model/study.py's
Loop and Case, run by hand with a log of both searches' states; 240
restarts from +-8 at fo optima 10 to 28.5, q optima 24 and 24.5 and nine
PRBS-7 phases, no offsets): 46.8 transitions on average and 61 at most.
The codes came within 1 LSB of the park after 7 transitions (9 at most),
and the rest went to q's low edge (about 9 after the walk), q's high edge
(9.2), fo's low edge (8.1), fo's high edge (8.5) and the final check (3.5).
Each edge costs about eight transitions because all four classes must agree
at one code, so four edges in turn make the floor, and the transistor
loop's departures from the ideal one take ff_cold past 64. The mend is in
the park rule: a search near the park that costs fewer transitions without
losing the class confirmations that hold the park against offset, to be
worked out in the loop model first. It is not made here.

The ss_cold, seed 2 time-step stop did not recur by hand
---------------------------------------------------------

A hand run of the committed loop deck at ss_cold with the mismatch models
and seed 2, in signoff's own order of the cells, ran through 1.12 us and
on to 1.47 us with no time-step failure. The stop seen in CI is therefore
not reproduced, and the runs of the loop bench in CI are what show whether
it is gone with the present circuit.

A parked pair of codes drifts most at the ss process
----------------------------------------------------

The bare biquad's fo at codes 32/32 moves between 1.08 V, -40 C and
1.32 V, 125 C by +0.8% at tt, +3.1% at ss with wcs passives and -0.7% at ff
with bcs passives (hand AC runs of the frozen-code deck of the settled
bench, schematic). At about 35 ps per 1% of fo the ss process moves the
delay of a parked pair by about 110 ps, so the drift bench runs there, with
the two mismatch seeds of delay_corners.

Output stage gain of 0.71 at ff_cold made HD3 -33.2 dBc
--------------------------------------------------------

Gmo drove a fixed rppd load while its gm followed the fo code, so the output
stage's gain was 0.81 at tt and 0.71 at ff_cold at the settled codes, and Gmi
took about 420 mVppd for 300 mVppd at the output. The load is now the cell
diodeload: one diode per side of three fingers of gm's input device at its
current density, fed by PMOS sources whose mirror copies Gmo's input devices
less a replica, so the sources deliver the even-order current that Gmo and
the diodes draw and the output common mode stays still at full swing. The
stage's gain is 1.0 to 1.31 over codes and corners (hand stage deck of Gmo
with its load, bias and fodac, 136 fF per side, schematic), and the settled
bench gives -44.6 dBc at tt and -36.4 dBc at ff_cold (``signoff sim ...
settled``, schematic integrator). Three versions failed on the way:

* Sources fed only from senses on outp and outn let the output common mode
  move 22 mVpp at 20 MHz, because nothing took Gmo's even-order current, and
  the stage gave -30.4 dBc at tt.
* One output sense with three input copies left 3.3 mVpp of common mode at
  ff_cold and -41.7 dBc for the stage (-34.1 dBc for the biquad at codes
  14/26).
* The copies' drains sit at the mirror gate (0.78 V at ff_cold against 0.38 V
  for Gmo's input devices) and carry about 24% more current, so the output
  common mode sits 6 to 11 mV high at ff_cold and 15 to 37 mV low at the slow
  corners at high codes. A cascode has no room at 1.08 V, so this is what
  spreads the gain from 1.0 to 1.31.

The diodes hold the output common mode by themselves, so Gmo's CMFB loop
gain fell to 0.94 to 1.27 and at some codes never crosses unity. The cmfb
bench gives such a loop (gain below 1 at every frequency, positive at DC)
the margin that a crossover at its closest approach to -1 would have,
2 asin(abs(1 + T)/2), which is stricter than a phase margin. VREF went from
126 to 127.2 mV (0.848 of the output amplitude), because with the new
output pole 126 mV settled Q at 0.687 and 128.4 mV at 0.712.

The integrator's CMFB bench read 30 degrees high alone
------------------------------------------------------

The first bench of the drawn integrator drove integ alone with its inputs
held at vcm and read 85.5 degrees at tt (schematic), against 54.3 from the
cmfb bench at X2. It left out the common-mode path from X2 through Gm21, X1
and Gm12 back to X2, which makes X2's DC loop gain negative (-2.9 to -14.9).
The bench now places the integrator at X2 of the schematic biquad with its
real bias, DAC and comparator loads, and gives the cmfb bench's X2 figures
exactly at tt and ff_cold.

The drawn integrator first had 46 degrees of CMFB margin
--------------------------------------------------------

The first DRC-clean layout gave 46.2 degrees at tt on its extraction against
54.3 on the schematic, with 19.8 fF of wiring on pg, 16.7 fF on cm and
10.2 fF on cs. Removing each in a hand deck showed pg and cs costing most.
Right-aligned rows with the inner nets on the first columns, the CMFB pair
in its own ring beside the PMOS well, sense-capacitor vias landing on the cm
column, 0.2 um tracks, the cm column between the two output columns and the
CMFB diode tied locally brought it to 51.65 degrees at tt and 50.9 at
ff_cold (``signoff run signoff/integ.toml``). The first DRC runs also failed
on pSD spacing between PMOS devices, via pads on a short PMOS, the tap ring
too close to the outer tracks and Metal3 notches, each fixed in the script.
With the diode load on X2 the extracted margin at ff_cold is 51.2 degrees
(``signoff sim signoff/integ.toml integ_cmfb --corner ff_cold``).

A sampled comparator front end met lag and speed but cost too much to simulate
------------------------------------------------------------------------------

Both comparators were redrawn with 10 fF bottom-plate sampling capacitors
whose top plates reset to a bias through switches opened by the clock, wide
transmission-gate input switches with their PMOS wells on the input, an NMOS
preamp with its offset stored on coupling capacitors, an NMOS StrongARM
fired on an internal RC-delayed phase, and VREF switched onto comp_bp's
bottom plates. The comparators bench (schematic, seeds 1 and 2) gave:

=========  ==========  ==========  ==============  =========  =========
corner     lag lp ps   lag bp ps   1 mV c2q ns     kick lp    kick bp
                                   lp / bp         mV         mV
=========  ==========  ==========  ==============  =========  =========
tt         53 to 54    42 to 43    1.72 / 1.78     8.9 to     10.3 to
                                                   9.3        11.1
ss_hot     53 to 56    39.5 to 40  2.42 / 2.45     21 to 23   9.8 to
                                                              10.6
ss_cold    -50 to -31  -28 to -18  3.13 / 3.15     5.6 (2 ns  2.7 to
                                                   window)    3.3
ff_cold    44 to 47    39 to 40    1.22 / 1.25     10.0 to    10.3 to
                                                   10.3       11.1
=========  ==========  ==========  ==============  =========  =========

The alternating +-1 mV samples flipped every time at every corner, so the
decision timing held. The kick stayed two to four times over 5 mV, from the
channel charge of the wide input switches, the two seeds spread the offsets
by 4 to 11 mV, the comparators drew 145 uA against 70 uA, and at ss_cold the
RC phase reconnected the plates about 2.5 ns after the falling edge. Each
comparators bench sample took 160 to 210 s of CPU against 50 s, and a
closed-loop run at ss_hot did not finish within the bench's 30-minute limit,
which the 17 loop runs of sign-off cannot afford. The design stays out of
the cells, and comp_lp and comp_bp are the first cut's. Its own failures on
the way were a preamp that recovered with 2.7 ns and kept 1.8 mV of the last
decision, 2 um switches that left the plates 35 mV behind X1 at ss_cold
(an 8 um gate measures 17 kOhm at 0.55 V there, 5.2 kOhm with its well on
the input), full-size switch dummies that kicked 16.7 mV at tt, and the
input-switch gates driven from the clock edge itself, which moved the plates
4 to 7 mV at the sampling instant.

A preamp in front of an NMOS StrongARM set the sampling instant by the clock
-----------------------------------------------------------------------------

The second front end keeps the StrongARM but moves it away from vcm. Each
comparator now has a pseudo-differential NMOS preamp with its gates on the
filter node, biased like the transconductors by the input common mode, with
rppd loads that put its outputs near vdd - 0.25 V at every corner. An NMOS
StrongARM on those outputs turns on hard at every corner, so its sampling
instant follows its clock edge, and it resolves 1 mV in 0.37 to 1.04 ns.
The preamp never switches, so the filter node sees a fixed load. comp_bp sums
its reference pairs into the same loads, each pair selected by a source
switch that has the full supply as gate drive. comp_lp keeps a small
data-signed reference pair.

The lag from the strobe pin is the clock path plus the StrongARM's
integration less the preamp's delay, because the StrongARM reads the
preamp's output, which shows the input as it was about R times C earlier.
The first version (6/0.5 um preamp devices, the old strobe buffer) lagged
48 to 108 ps, most of it in the strobe buffer, whose first stage took 113 ps
at ss_cold. The buffer's first stage grew to 8/16 um and its driver to
10/20 um (68 ps at ss_cold, 49 ps at tt from the pin to the clock), the
StrongARM's resets went to minimum size, and the preamp devices went to
11/0.9 um for the offset, which lengthens the preamp's delay. comp_lp's
data-signed reference (1.6 mV) now moves the sampling point later by about
28 ps
(its steering is reversed against the first cut's), which centres its lag
over the corners.

The StrongARM's reset kicked the port output by 4.2 to 5.8 mV through the
preamp's Cgd (comparators bench) and 5.1 to 6.8 mV in the loop. Two 1.5 um
cap_cmim per comparator, from each input to the opposite preamp output,
cancel the differential part. MOS capacitors for the same job cancelled
better but added junction capacitance to the preamp outputs and moved both
lags 30 ps earlier. With the MIM capacitors the loop's time step fell below
0.01 ps at some StrongARM decisions, and the eight digits that wrdata wrote
repeated a time, so the loop post refused the record. The decks now write
twelve digits.

The comparators bench gave these figures with the final cross-coupled
pairs of 3/0.3 um (schematic, mismatch seeds 1 and 2 at each corner, the CI
run of df31051):

=========  ==========  ==========  ===========  ===========  ========  ========
corner     lag lp      lag bp      1 mV c2q     VREF error   kick lp   kick bp
           (ps)        (ps)        lp/bp (ns)   (mV)         (mV)      (mV)
=========  ==========  ==========  ===========  ===========  ========  ========
tt         -11 to -2   -27 to -20  0.57/0.63    -1.6, -1.1   0.86      1.9
ss_hot     19 to 32    5 to 16     0.94/1.04    -1.2, -0.8   0.34      1.9
ss_cold    23 to 34    12 to 24    0.85/0.89    -1.7, -1.6   0.46      1.8
ff_cold    -19 to -15  -35 to -32  0.37/0.40    -1.5, -1.0   1.6       2.0
=========  ==========  ==========  ===========  ===========  ========  ========

The alternating +-1 mV samples flipped every time at every corner. Both
comparators and the strobe buffer draw 450 to 650 uA at fo code 32, against
about 70 uA before, and the supply current at maximum codes is 2.10 mA
against 2.2 mA (``signoff sim signoff/riofil.toml idd``, tt, schematic).

VREF went from 127.2 to 114 mV. With the new comparators and 127.2 mV the
loop settled q_code at 28 and Q at 0.778, and 118 mV gave q_code 32 and
Q 0.726 (settled bench at tt, schematic comparators, extracted integrator),
so 114 mV brings Q near 0.7.

fo_code ran into its rail at ss_hot
-----------------------------------

With the new comparators the slow corners no longer misread Q, and ss_hot
showed what the lag had hidden: the loop settles near 83 MHz (82 to 84 MHz
at tt and ff_cold in the settled bench), not the 74.9 MHz that the
capacitor trim assumed, and at ss_hot fo_code ran to 63 and stayed there
(loop deck at ss_hot, nominal models). Why ss_hot needs so much more fo
than a fixed code gives there was not isolated. Its loads had the least
headroom of the corners in the last CI run (117 mV). The integrating
plates were trimmed from 22.7 um, with these results (hand runs of the loop
deck, VREF 114 mV, extracted integrator, and ``signoff sim
signoff/integ.toml integ_cmfb --corner ff_cold``):

==========  ============  ============  ==============  ==================
plate (um)  ss_hot fo     ff_cold fo    ss_cold fo      drawn X2 CMFB at
            (nominal)     (seed 1, 2)   (nominal)       ff_cold (deg)
==========  ============  ============  ==============  ==================
21.3        rail, no      14, 17        60              50.9
            park
20          56            12, 13        52              50.29
19          52            11 (seed 1)   not run         49.85
17.5        44            7 (seed 1)    not run         not run
==========  ============  ============  ==============  ==================

The plates are 20 um. The spread from ff_cold's 12 to ss_hot's 56 is about
the width of the window that 8 LSB plus half a span leave at both rails,
so ss_hot sits 7 LSB from the top rail, one short of that rule, and a
smaller plate would put ff_cold's seeds and the drawn CMFB margin out
instead.

ss_hot's fo code sat one LSB inside its margin
----------------------------------------------

With 20 um plates ss_hot parked fo at 56 with nominal models, 7 LSB from the
top rail, while the span that the search measures there is 2 to 3 LSB wide
(edges at 55 and 57 or 58 in the ss_hot restart from +8, which clipped at
63). The corners need currents from 25.5 to 69 units of the DAC, a spread
of 43.5 codes, and the rule of 8 LSB plus half a span leaves 44 codes
between the rails, so the spread fits only if the base of the DAC puts it
in the middle. The base went from 13 to 16 units, which moves every code
down by three (hand runs of the loop deck, extracted integrator, base 16):

==========  ===============  ====================  =================
corner      fo code          fo code with          supply current at
            (nominal)        mismatch (seed 1, 2)  codes 63, 63 (mA)
==========  ===============  ====================  =================
tt          29               not run               2.170 (2.106 at base 13)
ss_hot      53               not run
ff_cold     14               10, 10
==========  ===============  ====================  =================

The drawn X2's CMFB margin did not move (50.29 degrees at ff_cold, where
code 63 is the worst). The supply current grows by the three units at full
codes and stays under 2.2 mA. ff_cold's nominal run resumed its parked fo
code in the delay window and moved it between 12 and 15 (fo_code_wander_lsb
3), where base 13 held code 17 still in the same run. Both have the same DAC
current, so the loop meets a different decision pattern there rather than
a different filter. The delay over the window was -23.6 ps.

The settled bench's operating point failed at ss_cold
-----------------------------------------------------

After the cross-coupled pairs grew to 3/0.3 um, the frozen-code distortion
deck at ss_cold failed its operating point (gmin and source stepping and the
transient start all failed, every node NaN), so the CI run of df31051 had
no HD3 or attenuation at ss_cold. The strobe is held low in those decks,
so both comparators' output latches hold either state. A nodeset for the
latches gives the start a state, and the deck then gives -40.38 dBc, as
before the change (``signoff sim signoff/riofil.toml settled --corner
ss_cold``).

The specification's crossings
-----------------------------

Each block's shortest bench ran once more at the crossings of the ranges
(``make crossings``, schematic, with the comparators of the second front
end and the 20 um plates): ff at 1.08 V and 125 C, tt and ss transistors
with bcs passives, and ff transistors with wcs passives. The comparators
ran with mismatch seeds 1 and 2.

==============  ============  =============  ============  ============
crossing        start-up CM   CMFB margin    lag lp (ps)   lag bp (ps)
                error (mV)    (deg)
==============  ============  =============  ============  ============
ff_hot_low      21.7          53.6           -11, -2       -31, -26
tt_bcs          12.7          51.6           -7, -2        -25, -21
ss_bcs          33.2          42.0           28, 34        7, 11
ff_wcs          5.7           53.7           -45, -41      -54, -51
==============  ============  =============  ============  ============

Every crossing holds its limit but one. X2's CMFB loop at ss_bcs, with
fo code 63 and q code 0, has 42.0 degrees. It had 43.2 degrees with the
22.7 um plates, and it is listed in signoff/pending.

The same run again after the DAC base went from 13 to 16 units and the
comparators bench moved to a fixed common mode (``signoff run
crossings/crossings.toml``, commit 92b2777 with the loop bench's as_printed
key, schematic; the comparators' seeds are new draws):

==============  ============  =============  ============  ============
crossing        start-up CM   CMFB margin    lag lp (ps)   lag bp (ps)
                error (mV)    (deg)
==============  ============  =============  ============  ============
ff_hot_low      22.9          53.5           13, 6         -5, -13
tt_bcs          13.5          51.6           8, 4          -10, -16
ss_bcs          35.3          39.4           58, 48        39, 29
ff_wcs          5.7           53.6           -34, -37      -44, -48
==============  ============  =============  ============  ============

X2's margin at ss_bcs fell to 39.4 degrees with the larger DAC current.
There its loop at fo 63, q 0 has a DC loop gain of only 1.9 and crosses at
60 MHz (2.9 at fo 0, q 0 with 54.8 degrees; 4.2 at fo 63, q 63 with 62.5
degrees), and the output stage's diode loads have 64 mV of headroom at
codes 63, 63, against 111 mV at ss_hot in the CI run of f30cbab. So at the top of the fo range
the loads run short of headroom there, and the CM loop loses its gain. A
mend needs headroom at code 63 at the slow, low-supply end with bcs
resistors (wider loads or a lower common mode), which moves every block of
the filter, and it is not made yet. comp_lp's lag at ss_bcs (58 ps at seed
1) is the nearest of the crossings to its 60 ps.

Attempts on X2's CMFB margin at the ss_bcs crossing
---------------------------------------------------

Ten variants of the transconductors were run through the cmfb bench at
the four crossings (``signoff sim crossings/crossings.toml cmfb``,
schematic) and at the four CI corners (``signoff sim signoff/riofil.toml
cmfb``; schematic, except for the first three rows, whose CI corners
simulated the integrator drawn with the new sizes), on 2026-12-21 from
commit caf51a6 in a scratch copy. Every change is to every gm instance
unless the row says otherwise; the figure is the worst node and code
extreme in degrees.

=============================================  ======  ===============  ===============
change                                         ss_bcs  other crossings  CI corners
=============================================  ======  ===============  ===============
none (extracted integrator at the CI corners)  39.4    51.6 tt_bcs      50.3 ff_cold
none, schematic                                39.4    51.6 tt_bcs      52.7 ff_cold
sense caps 4 to 5.5 um                         43.9    53.4 ff_wcs      53.2 tt
sense caps 4 to 8 um                           48.7    53.2 ff_wcs      53.0 tt
sense caps 10 um in integ's gm only            43.7    53.6 ff_wcs      53.3 ff_cold
CMFB pair 8.4/0.35 to 5.6/0.23 um              46.9    47.4 tt_bcs      42.0 ss_cold
sense caps 8 um, C1 18.33 um, C2 18.75 um      47.3    53.2 ff_wcs      52.9 ff_cold
sense caps 10 um, C1 16.24 um, C2 17.76 um     47.8    53.2 ff_wcs      52.9 ff_cold
GmQ's CMFB pair 12/0.5 to 8.4/0.35 um          39.9    51.5 tt_bcs      52.5 ff_cold
loads 4.9/0.24 um, diode 0.98/0.24 um          37.4    45.8 tt_bcs      46.4 ff_cold
loads 2.67/0.13 um, diode 0.53/0.13 um         43.2    53.6 tt_bcs      53.7 ff_cold
the last with 8 um sense caps, C1 18.33 um     51.2    53.3 tt_bcs      53.4 ff_cold
and C2 18.75 um
=============================================  ======  ===============  ===============

X2's loop is the one that starts at -180 degrees (the positive CM loop
through X1 and X2 exceeds unity when X2's CMFB is broken), so its margin
grows with its loop gain, which moves the crossover into the phase lead
that the sense capacitors give near 100 to 200 MHz. At ss_bcs, fo 63, q 0
its DC loop gain is only 1.9 (4.2 at q 63), and X2 sits about 100 mV above
X1 at codes 63, 63 (the integrator's loads have 467 mV of vsd there against
568 mV for the other transconductors). Larger sense capacitors raise the
lead, but each adds its area to the differential load of its node, so C1
and C2 have to give that back, and the sense capacitors of Gmo load the
port node with nothing to trim. Shorter loads lift the mirror pole.

Only the last row meets 50 degrees at every corner and crossing. The
settled bench (``signoff sim signoff/riofil.toml settled --corner
ss_hot,ff_cold --schematic``) then moved the settled codes from fo 49,
q 34 to 50, 29 at ss_hot and from 12, 24 to 9, 20 at ff_cold, so ff_cold's
mismatch seeds would sit inside the 8 LSB plus half a span that a restart
needs at the bottom rail; the noise at ss_hot rose from 0.72 to 0.79 mV
(0.8 mV stretch), the DC gain fell by 0.6 to 1.3 dB, and the loads' gate
area halves, which scales their share of each transconductor's offset by
about 1.4. It is not taken. A mend that holds every row needs more CMFB
loop gain at the top fo code at the slow, low-supply, hot end (for example
a CMFB amplifier with gain of its own, or headroom from a lower common
mode), with the fo range centred again after it, and the row stays in
signoff/pending with these attempts.

Drift budget of a parked fo code
--------------------------------

A parked pair resumes only after two agreeing decisions in every one of the
four classes, so while supply and temperature drift the delay can move by
the pattern split, the offset term, the lag and half an fo step before
anything moves. With the first cut's comparators:

==========================  =========  ==========================================
term                        ps         source
==========================  =========  ==========================================
pattern split               33         loop bench at tt, single_run_ps +32.9 and
                                       long_run_ps -31.6 (schematic, the committed
                                       deck run by hand)
comp_lp lag, worst corner   51         comparators bench, ss_hot, seed 1
half an fo step at code 33  20         1.15% step at 35 ps per 1% of fo
offset term                 16.7/mV    60 mV/ns at the port
==========================  =========  ==========================================

That leaves (200 - 33 - 51 - 20) / 16.7 = 5.7 mV of comp_lp offset at
3 sigma, a sigma of 1.9 mV. With the lag held to 20 ps it would be 7.6 mV.
comp_lp measures 4.6 mV sigma over 30 seeds (about 14 mV at 3 sigma, 230 ps),
so the budget is not met, and its input-history effect is not removed yet.
The drift bench runs the two delay_corners seeds, which do not reach 3 sigma.

With the second front end the pattern split at the port fell to 0.5 ps
at tt (single_run_ps -38.0, long_run_ps -38.9) and to 3 to 25 ps over the
corners and seeds (delay_corners runs of the CI run of aa01e9a, extracted
integrator), and comp_lp's worst lag is 27 ps (ss_cold, seed 1, comparators
bench). That leaves (200 - 25 - 27 - 20) / 16.7 = 7.7 mV at 3 sigma, a sigma
of 2.6 mV. comp_lp measures 4.53 mV sigma and comp_bp 5.62 mV over the 30
seeds of that run, so the budget was still missed. The preamp pair alone
accounts for about 1.7 mV and the StrongARM's input pair behind a gain of
2.6 for about 1.4 mV by the kit's Pelgrom coefficients. With the mismatch of
the StrongARM's cross-coupled devices switched off (mm_ok=0) the sigma over
six seeds fell to about 1.0 mV (lp) and 1.8 mV (bp), so those minimum-size
devices carried most of it. At 3/0.3 um they gave 2.83 mV (lp) and 3.45 mV
(bp) over ten seeds at tt, and at 4/0.5 um 2.59 and 3.12 mV with comp_lp's
lag at ss_hot up to 51 ps and 1.7 ns to resolve 1 mV, so they are
3/0.3 um (comparators deck by hand, seeds 1 to 10). Over the 30 seeds of
CI they give 3.62 mV (lp) and 4.42 mV (bp), and comp_lp's worst lag grew to
34 ps (ss_cold, seed 1), which leaves (200 - 25 - 34 - 20) / 16.7 = 7.3 mV
at 3 sigma, a sigma of 2.4 mV, so the drift budget is still missed by about
half. The drift bench's two seeds gave -64.7 and -96.8 ps while
parked (ss_hot row drift_parked).

Four sizings of the StrongARM's cross-coupled pairs were tried against the
budget (comparators bench, tt):

=========  =====================  =====================  ===========================
pairs      comp_lp sigma (mV)     comp_bp sigma (mV)     what stopped it
=========  =====================  =====================  ===========================
2/0.13 um  4.53 (30 seeds)        5.62 (30 seeds)        offset, CI run of aa01e9a
3/0.3 um   3.62 (30 seeds)        4.42 (30 seeds)        offset, kept
4/0.5 um   2.59 (10 seeds)        3.12 (10 seeds)        51 ps lag at ss_hot and
                                                         1.7 ns to resolve 1 mV
5/0.6 um   3.13 (10 seeds)        5.16 (10 seeds)        offset no better, lag up
                                                         to 24 ps at tt
=========  =====================  =====================  ===========================

Each sizing moves the budget as well as the offset, because a larger latch
regenerates more slowly and its lag comes out of the same 200 ps. With the
worst lag of the first three (27, 34 and 51 ps) the budget allows a sigma
of 2.6, 2.4 and 2.1 mV, against 4.53, 3.62 and 2.59 mV measured, so none
meets it, and the fourth sizing gave no smaller offset than the third (the
5/0.6 um run was the committed bench at reltol 1e-3, the others at 1e-4).
The rest of the offset is in the preamp pair and the StrongARM's input
pair, which are on nodes whose load sets the output pole (comp_lp sits on
the 100 fF port node) or the preamp's delay and with it the lag. Offset
cancellation would be the next step, and it is a new front end. The drift bench's seeds stay inside the row, and the 3-sigma
case is left to the model's drift row.

With the comparators bench on a fixed common mode the netlist order, and
with it the mismatch draws, changed. The same circuit's 30 new seeds give
2.49 mV (lp) and 4.09 mV (bp) in the CI run of f30cbab, against 3.62 and
4.42 mV from the old draws: a sigma from 30 seeds has a standard error of
about 13%, so the two lp figures are about two standard errors apart, and
neither is the circuit's sigma to better than that. In the same run the
worst lag_lp is 42.0 ps (ss_cold, seed 1) and the widest pattern split is
42 ps (ff_cold, seed 1), which leaves (200 - 42 - 42 - 20) / 16.7 = 5.7 mV
at 3 sigma, a sigma of 1.9 mV, so comp_lp is about 30% over the budget.
The drift bench's two seeds gave +61.8, -48.4, +48.3 and -78.4 ps while
parked.

comp_bp's 4.42 mV against 2.67 mV widens the spread of settled Q codes,
which R4 bounds by the rails. The loop shows how little Q moves with it:
seeds with comp_bp offsets of +5.7 and -2.8 mV settled q at the nominal code
at tt (31, 31, 31) and within one code of it at the other corners (ss_cold
36, 37, 35; ff_cold 24, 25, 23), so 3 sigma (13 mV) moves q by about 3 codes.
The settled q codes of 23 to 37 then stay 20 codes or more from either rail,
well beyond 8 LSB plus half a span.


A parked fo code hunted where every class flips between two codes
-----------------------------------------------------------------

Without mismatch the four classes cross within about 12 ps of each other at
tt (CI run of 22538c1), against an fo step of about 45 ps at tt and 60 to 70
ps at ff_cold's codes, so no code lies inside a span: every class asks up at
one code and down at the next. The first rule needed a code inside the span
to park on, and a parked code resumed a full search after two agreeing
decisions per class, so the nominal ff_cold run from reset parked and then
moved fo between 12 and 15 inside its delay window. The study now runs the
transistors' own class split, fo law and settled codes at each corner, and
the case shows there too: the nominal ff_cold die (classes flipping within
0.2 LSB of each other) acquired in 106 transitions and moved 2 LSB over 635
bits with the first rule, and with the optimum 0.1 or 0.9 LSB from a code it
never parked within 400 transitions. tests/test_park_rule.py keeps the case;
it fails on the first rule and passes on the present one.

The rule now keeps the pair. Where the search's two edges are adjacent, the
code dithers between them, one step per decision, and the pair slides one
code once every class has asked past one end twice in a row, so it follows
drift both ways. A parked code whose classes all agree no longer restarts the
search. It steps one LSB, and a step straight back makes a pair of the two
codes, which catches the pairs that a search with one edge a code too wide
leaves behind. The loop runs from reset at every corner (hand runs of the
loop bench on the extracted integrator, nominal die) then held fo within one
LSB over their delay windows: tt dithered 29 and 30 (90 and 37 of the 127
strobes), ff_cold 13 and 14 (65 and 62), ss_hot and ss_cold held 53 and 49.

Those figures are the fo code at each strobe's rising edge. Read over every
time point, as the bench first did, the dither read 3 LSB at ff_cold and 2
at tt, because the bits of 13 (001101) and 14 (001110) cross the threshold a
few picoseconds apart (next entry).

A class-bracket rule broke under decision noise
-----------------------------------------------

The first redesign kept, for each class, the last code at which it asked up
and the last at which it asked down, parked at the mean of the four flips
once every class was bracketed to one LSB, and walked toward the nearest
code that some class still needed. With the decisions made uncertain near
their flip codes (0.7 mV of noise, the port's integrated noise from the
settled bench's .noise, 0.38 q LSB), a class near its flip contradicted its
own bracket every few visits and reopened it. Most 3-sigma cases of the study
never parked within 400 transitions, and the nominal cases took 88 to 284.
It also took 45 transitions for q alone with zero offset, because fo moved
q's flips while q bracketed them. The rule was dropped, and the present one
keeps the class-confirmed edges, which tolerate a noisy class.

fo searching beside q
---------------------

After the pair park, most of a restart went to the two searches in turn: q's
walk (9 transitions), its near edge (9), its crossing (10), then fo's near
edge (8), crossing (7) and the final check (3), 45 on average with zero
offset in the study. One q LSB moves fo's target by 0.35 (ff_cold) to 0.81
(ss_hot) fo LSB, and one fo LSB moves q's by 0.40 to 0.80 q LSB (study's
biquad), so edges measured while the other code moves are wrong by a
fraction of that move. The attempts, each over the study's 1080 cases with
each corner's class split (``python3 model/study.py --jobs 6`` on each
variant of model/park.py by hand; restarts from +8 and -8 at p95 over the
four corners, and parks beyond half a step plus 20 ps summed over them):

=========================================  =================  ==============
variant                                    restarts, p95      park error
                                                              misses
=========================================  =================  ==============
fo waits for q's park, with the pair park  88 to 120          17
the search starts toward its first         87 to 99           25
decision
fo takes its near edge once q stops        69 to 78           185
walking, its edge carried by q
the same, fo crosses only at a parked q    79 to 93           178
fo's code and near edge carried by q       67 to 77           145
(kept)
the same with a carry ratio that follows   66 to 76           138
fo's code
the same, q carried by fo as well          66 to 74           171
the kept rule, walking two codes a         69 to 78           157
decision until the first disagreement
the kept rule, fo searching again once q   90.6 to 101.5      16
has finished its search
the same, only where q parked 1 LSB or     89.5 to 100        27
more from where fo took its near edge
the same, 2 LSB or more                    87 to 100.5        49
=========================================  =================  ==============

Two earlier variants, fo searching beside q from the start with and without
its edge carried, gave p95 of 69 to 83 and 145 to 188 misses with the tt
split at every corner, and were dropped first.

The kept rule searches in the direction of its first decision, so from
above it finds the upper edge first and crosses its span once. fo takes its
near edge once q has stopped walking, and every two q LSB that q moves
carry fo's code (while it walks), its near edge (while it crosses) or its
park one LSB along. With zero offset it settles from +-8 in 36 to 43
transitions at p95 (at most 47) at all four corners, against 54 to 64 (at
most 64) for the rule that waited, with no park beyond half a step plus 20
ps (12 cases a corner with decision noise, by hand). With offsets inside
a smaller grid of the comparators' budget (comp_lp within 2 sigma of 2.49
mV, comp_bp within 1 sigma of 4.09 mV) it settles in 51 to 65 at p95, and
6 to 30 of 324 parks per corner miss the park error goal by up to 84 ps,
where the rule that waited missed 3 to 9. The carry's fixed ratio of one fo
LSB per two q LSB is wrong by up to 40% at the extreme codes, but a ratio
that follows fo's code gave only 7 fewer misses, so most of the error is
fo's edges taken at q codes that later move inside q's own span. Sharing
the search between the codes is where the rest of U2 and U3 lies.
On transistors the nominal restarts took 28 to 38 transitions at every corner
(below).

The last four rows were tried after the kept rule landed, on copies of
model/ with the study's grid (``python3 model/study.py --jobs 6``). Walking
two codes a decision took one or two transitions off the median and
overshot into the span, so p95 did not move. Searching fo again once q has
finished its search brings the park error down to 16 misses, which shows
that fo's edges taken while q moves are the cause, but it costs a whole fo
search after q's: 104 to 197 of each corner's 270 restarts then take more
than 64 transitions, the specification's own limit, so the trade is not
taken. A floor lies under the settling goal too: comp_bp's offset opens a q
span of 2 x offset over X1's change per q LSB (1.84 mV), 13.3 LSB at 3
sigma (12.3 mV) and 8.7 LSB at 8 mV (doc/park_study.txt), and inside a span
only the classes on one side step the code, so a search crosses it at about
two transitions a code. With the confirmations of the two edges (about 8
transitions each, until each of the four classes has been seen) and fo's
last search, a 3-sigma case needs 45 or more transitions before noise and
coupling, so p95 within 48 over the grid waits for comp_bp's offset to come
to its budget (the comparator work). Within comp_lp 6 mV and comp_bp 8 mV,
the architecture's 3-sigma budgets, 13 of 504 study parks miss the park
error goal (1, 6, 4 and 2 per corner); with comp_bp within 8 mV and any
comp_lp offset of the grid the restarts take 52 to 63 at p95.

The loop bench by hand on the kept rule (``signoff sim`` of the loop bench at
each corner, commit c5defff, extracted integrator, every condition that
the rows use):

========  ==================  ===========  ============  ==============  =============
corner    from reset:         delay (ps)   wander (LSB)  restarts        seeds 1, 2:
          transitions, codes                             -8 / +8         delay (ps)
========  ==================  ===========  ============  ==============  =============
tt        30, 30/31 (pair)    -37.4        1             34 / 29         -54.0, -27.8
ss_hot    41, 53/34           +22.3        0             28 / 31         +12.1, +15.3
ss_cold   27, 49/36           +19.9        0             38 / 38         +29.8, +6.3
ff_cold   53, 13/24 (pair)    -23.6        1             29 / 29         -8.9, -39.6
========  ==================  ===========  ============  ==============  =============

The seeded acquisitions of the delay runs took 30 to 55 transitions, and
every seed held fo within 1 LSB over its window. The two ff_cold restart
decks, run again by hand at reltol 1e-4 (the decks of a hand run of the
same rule, the logic of commit d985c66), settled in 29 and 29 transitions, as
at reltol 1e-3, with the same seeded acquisition of 32, against 73 and 73
for the first rule (T10).

fo code wander read 63 LSB between the code bits' edges
-------------------------------------------------------

The loop bench took fo_code_wander_lsb as the peak to peak of the decoded fo
code over every time point of the delay window. The six code bits cross the
threshold a few picoseconds apart, so a point caught between them decodes to
a code that the logic never set, and a step from 31 to 32 read as a wander
of 63 LSB in the strobe-move run at tt (extracted),
where the window held codes 30, 31 and 32. We now read the code at each
rising strobe edge in the window, half a bit away from the falling clk edge
at which the codes change. The same run then gave 2 LSB, and the nominal
runs from reset kept their figures (0 LSB at tt, ss_hot and ss_cold, 3 LSB
at ff_cold).

A B-source strobe moved a seeded park at ss_cold
------------------------------------------------

The strobe-move run needs a strobe that can move after the park, so the
first version built every run's strobe from three copies of the pulse source
through a B-source that picks one. With no move all three copies are the
same waveform, yet the loop runs took other paths (extracted):

=======================================  ==================  ==================
run and figure                           pulse source        B-source
=======================================  ==================  ==================
tt nominal from reset, delay             -24.92 ps           -24.89 ps
tt nominal from reset, accepted points   35,015              35,008
ss_hot seeds 1 and 2, delay              +12.04, +31.70 ps   +12.12, +31.69 ps
ss_cold seed 1, q code and delay         35, +31.63 ps       36, +49.88 ps
ss_cold seed 1, transitions to the park  64                  71
=======================================  ==================  ==================

Two hand runs of the ss_cold seed 1 deck told the causes apart. With the
plain pulse source back in place and everything else of the move (the select
flags, their bridges and the longer .tran) the run gave the pulse source's
figures exactly, and with only the .tran stop put back to 6.02 us it gave
the B-source's. Most likely the B-source changes the solver's rounding, and
a loop whose decisions sit near a comparator's threshold follows that to
another code. The deck now uses ``.if (strobe_move_ps == 0)`` to keep the
plain pulse source in every run without a move, and only the strobe-move run
has the copies.

The drift bench's resume figures read 0 with the present rule
--------------------------------------------------------------

The drift bench held the parked codes through one period at the other end
of the supply and temperature range, then let the logic run and reported
whether a code left its park and how many transitions it took to park
again. A parked code now follows by single steps without leaving its park,
so the CI run of 01a4266 read 0 for both figures in every run, and the bench
no longer showed whether the codes followed at all. After the held period
the codes now run free for 96 bits, a move of more than one LSB is flagged,
and a second period measures the delay that they reach. By hand at ss_hot
(nominal die, extracted integrator, ``signoff sim`` of the drift bench): from
1.08 V, -40 C to 1.32 V, 125 C the held delay of -65.3 ps became -10.1 ps
with fo moving from 48 to 46 and 47 and q from 35 to 36, and the other way
+89.4 ps became +19.9 ps with fo moving from 47 to 49. The CI run of
7755425 gave the same, and for the seeds -12.4, -66.4, -15.0 and +23.8 ps
after running free; seed 1's -66.4 ps (from 1.32 V, 125 C to 1.08 V,
-40 C) lies inside its span, so its codes held, as a span park does.

The strobe-move run measured before the codes had followed
----------------------------------------------------------

The strobe-move run first opened its window once both codes had left their
park and parked again, or had held it for 64 bits. A parked code now
follows by single steps without leaving its park, so every move waited the
full 64 bits, and after the early move, 200 ps back from the late place, the
code was still stepping inside the window: fo moved 2 LSB at tt and 4 at
ss_hot and ss_cold, and ss_hot read +95 ps (``signoff sim`` of the loop
bench at each corner, extracted integrator). The wrapper now waits a fixed
48 bits after the late move and 96 after the early one, which is twice as
far, and the bench counts the transitions until the codes last left the
set that the window holds: 25 and 35 at tt, with the window's fo within
0 and 1 LSB.

Rounding the midpoint away from the start added park misses
-----------------------------------------------------------

With the search mirrored when it walks down, its midpoint first rounded
away from the start, that is down in real codes for a downward walk. Over
the study's grid (each corner with the tt class split) that gave 22 parks
beyond half an fo step plus 20 ps where the same rule rounding up in every
case gave 13, so the midpoint rounds up whichever way the search walked.


xtrtol 2 on the pair park
-------------------------

The loop runs used 729,012 accepted points in CI on the pair park (CI runs
of 7755425 and e2343a6), over the 660,000 that the loop runs are budgeted:
the shorter search saved 138,628 points on the runs that CI had before, and
the three new runs from reset and the strobe-move run added 208,516. Earlier
xtrtol 2 (ngspice's forced trtol of 1 for XSPICE devices lifted to 2) had
been dropped because it moved parks of the first rule by a code and pushed
the ff_cold restarts to 77 transitions (entry "xtrtol 2 on the present
loop"). The loop bench was run again with it on the pair park (``signoff
sim signoff/riofil.toml loop --corner C -j 2`` at each of the four corners,
commit 8808781 with xtrtol 2 in benches/loop.sp, extracted integrator, the
rows' seeds 1 and 2; sim also runs the tt-only strobe-move row at each
corner) and compared with the CI run of e2343a6:

=======================  ===================  ===================
figure                   CI of e2343a6        xtrtol 2
                         (xtrtol 1)
=======================  ===================  ===================
transitions, all runs    every count          the same in every run
settled codes            every code           the same in every run
delay_typical (tt)       -37.40 ps            -37.84 ps
delay_corners            -54.04, -27.82;      -54.06, -28.37;
                         +12.11, +15.31;      +12.21, +15.23;
                         +29.77, +6.26;       +29.45, +5.89;
                         -8.90, -39.59 ps     -9.13, -39.77 ps
strobe_follow (tt)       -29.22 ps            -29.39 ps
kick_output, worst       4.59 mV              4.61 mV
kick_x1, worst           0.28 mV              0.28 mV
wander rows              1/0/0/1; seeds 0     the same
                         but ss_hot seed 2
accepted points          729,012              609,770
=======================  ===================  ===================

The delays moved by 0.6 ps or less and every kick by 0.18 mV or less (ss_hot
seed 1's kick_output 1.37 to 1.54 mV, ss_cold seed 1's kick_x1 0.13 to 0.19
mV). The pair park makes the path insensitive to the solver's small
differences where the first rule was not: a code that dithers or steps by
one LSB inside its park does not start a new search. So the loop deck now
runs at xtrtol 2 and the loop runs fit the budget (nominal 123,597, seeds
260,275, restarts 144,501, strobe move 81,397; the CI run of cf875f2 gave
every one of these figures again). The drift bench and the
acquisitions of the settled bench keep xtrtol 1, because they are not in the
loop budget.

The strobe-move run also ran at the other three corners, where it is not a
row: the worse delay of the two moves was +68.1 ps at ss_hot, +28.6 ps at
ss_cold and -40.9 ps at ff_cold. At ss_hot, where one fo step is 27 ps, the
codes were still following in both windows (fo 51 down to 49 in the first,
53 up to 56 in the second; wander 2 and 3 LSB), because a parked code steps
one LSB per agreeing run of every class, about 10 transitions, and the
early move of 200 ps is 7.4 LSB there, more than the 96 bits of the fixed
follow allow. A parked code therefore follows a sudden move of the strobe
at about 20 bits per LSB; drift of supply and temperature is far slower.


fo moved one LSB after the park where a span exists
---------------------------------------------------

The park study's wander goal (0 LSB over 635 bits after the park where a
code lies inside the span, 1 LSB where none does) misses in 53 cases with a
span and one without (doc/park_study.txt). Each case's held period was
replayed with the fo code's moves logged (the study's grid, current rule, a
script by hand on model/study.py): 50 of the 53 are one step and no more,
22 of them a move of q by one LSB that carried fo (q's reference still held
half a carry from the search) and 28 fo leaving a code where every class
agreed, which completes a park made at an earlier q; two are pair parks
where the search found adjacent edges within the decision noise, and one
is a carry and a step back. The case without a span that moved 2 LSB is
the ff_cold die with classes at 13.79, 13.99, 14.31 and 14.31 (comp_bp
+12.3 mV), which parked on the pair 13 and 14, and after about 400 bits of
dither every class asked up twice in a row through the noise (0.2 LSB), so
the pair slid to 14 and 15 and stayed. None of them is a limit cycle beyond
one LSB; the goal stands in signoff/pending (park_wander_goal).

The loop model parked fo a code high at 300 mVppd
-------------------------------------------------

The model's node rates come from the frozen top's AC response (benches/model.py
fits the three node equations to it between 40 and 120 MHz). On those rates
alone the model parked fo one to two LSB above the transistors at every
corner (model bench by hand at the four corners, 1, 1, 2 and 2 LSB). A
transient of the frozen top on PRBS-7 at tt, codes 30 and 31, showed why:
the transistors cross at -71.4 ps at the port's 300 mVppd and at -29.4 ps
with the drive cut to 0.3 of it, where the small-signal model gives -31.2
ps. The filter is faster at full swing than its small-signal rates say, by
about 1% of fo. A sine at 150 mV (the describing function) moved the fitted
model only to -45.9 ps, so the block bench now runs the frozen top on 150
bits of PRBS-7 at the predicted codes, and the model multiplies every rate
by the one factor (the large-signal speed, 0.999 to 1.031 over the corners)
that gives it the same delay there. The fo error went to 1, 0, 0 and 0 LSB
(tt, ss_hot, ss_cold, ff_cold, by hand, and the same in the CI run of
f71d194).

Two other errors came out on the way. Rates measured at q codes 16 and 48
only, and taken linear in q between them, put w_q 1.8% low at q 31 and
moved the delay by 11 ps, so the grid now holds nine q codes at each of
nine fo codes (81 AC points, about 20 s of CPU). And the model's q codes sit
2 to 6 LSB from the transistors' (+2, +6, +3 and -2 at tt, ss_hot, ss_cold
and ff_cold in the CI run of f71d194). X1 at the strobe is 1 to 9% larger in
the frozen top than in the model, so a gain on X1, which would mend a
smaller X1, moved the q codes further up (2 to 7 LSB, tried by hand at the
four corners and taken out); the cause is open and stands beside the drift
row in signoff/pending.

The park tolerates what a model fault would move
------------------------------------------------

A planted circuit fault must make a model row fail while the row passes
without it. Static slips (a DAC bit a unit short) move the model's block
benches and the transistors alike, so model_agreement holds. The wander row
was tried on the model with the tt parameters of the model bench's hand
runs (tests/cases/model holds the last; scripts by hand on model/sweep.py). Records are 20,000 transitions after the park at
PRBS-7 phases 0 and 63 over the nine offset pairs to 3 sigma, except where
the table says 5,000 (phase 0 alone; for vcm, four offset pairs):

==========================================================  ==================
change                                                      worst wander (LSB)
==========================================================  ==================
none                                                        2
comp_lp memory of the last decision, +12 / -12 mV            1 / 2
comp_lp memory +4 / +8 / -4 / -8 mV (5,000)                  0 / 0 / 1 / 1
comp_bp memory, +8 / -8 / +15 / -15 mV                        2 / 2 / 2 / 2
decision noise on comp_lp 1.5 / 3 / 5 mV rms (5,000)         2 / 2 / 2
decision noise on comp_lp 8 / 12 / 20 mV rms (5,000)         3 / 4 / 4
vcm settling after a code step, 1 to 80 ns (5,000)           1 to 2
DAC bit 5 two or three units short, bit 4 1.5 units short     2, 2, 1
==========================================================  ==================

Memory acts like lag: after a run the previous decision is the previous
bit's, so a threshold that follows it moves both polarities alike and the
park moves with them. The circuits give far less than 8 mV of decision
noise: comp_lp's preamp is 0.22 mV (.noise estimate) and 0.56 mV with its
input pair cut to 2.75/0.13 um. Two slips were also run on comp_lp's
netlist: a NAND latch on the StrongARM's nodes in place of the output
inverters and NOR latch (the memory deck reads 0.003 mV of memory, and the
comparators deck's alternating 1 mV samples stick at every sample, which
fails that deck), and the reset of the internal nodes da and db removed
(0.05 mV). No slip was found that fails a model row which passes without
it, so fault_model stays in signoff/pending.

adapt's next state took 7.5 ns after the decisions
--------------------------------------------------

The stock flow (flow bench) timed adapt with the decisions arriving 3.5 ns
after the rising strobe edge, the decision rows' limit, and the registers
taking them at the falling edge 4.95 ns after it. The next-state logic
behind dec_lp and dec_bp was about 7.5 ns deep at the slow corner, so setup
missed by 5.86 ns (slow) and 1.51 ns (fast); even the measured 1.04 ns
decision would have missed. The decisions enter the logic only as fo's and
q's up bits, but they reach every register through both searches and their
interlocks. adapt now holds its registers in one packed struct, and
adapt_step computes the next value of all of them for each of the four
pairs of decisions from the present registers and the data, ahead of the
edge. The decisions select among the four finished results, two levels of
multiplexer. Every register and its order are the same, and the codes are
too: the logic bench gives 0 failures over its 23,695 strobe periods, and
the loop deck at tt and at ss_cold with the new RTL gave the CI run's
transitions, codes, delay and accepted points exactly (30 transitions, fo
30, q 31, -37.84 ps, 29,535 points at tt; 27 transitions, 49 and 36, 27,638
points at ss_cold).

The codes leave the registers about 1.1 ns after the falling edge (the
flow's clock tree, clock to output and the drivers into 50 fF), while the
loop deck applies them 50 ps after it. The flow gives them 1.5 ns. The loop
deck was run by hand with a 1.5 ns delay on every code bit (XSPICE buffers
between the logic and its output bridges): at tt the nominal die parked in
30 transitions at fo 29, q 31 with -25.1 ps and no wander (-37.8 ps on the
pair 29 and 30 without the delay), and at ss_cold in 38 transitions at the
same codes, 49 and 36, with 19.09 ps against 19.04 ps. vcm and the
common-mode loops settle well within the 3.5 ns left before the next
sample.

adapt's deepest path takes a whole period at the slow corner
------------------------------------------------------------

With the decisions and the data pin selecting among finished results, the
flow bench's worst setup path runs from one register of adapt to another in
one strobe period: from data_last through q's search, fo's search and the
interlock that clears q's marks when fo's position moves (q's
clear_run), about 9.4 ns of logic at 1.08 V and 125 C with the 5% derate.
Each attempt is one run of the flow bench (`signoff sim` with the bench in a
copy of signoff/riofil.toml, by hand); the step's four copies and the
steady one make 61,101 um2 of cells after synthesis, against 28,104 um2 for
one step.

=============================================================  ==========  =========
attempt                                                        slow (ns)   fast (ns)
=============================================================  ==========  =========
the RTL as it was, decisions at 3.5 ns (the decision rows)      -5.86       -1.51
the step for each pair of decisions                            -0.60       +0.60
and the data pin selecting too                                 -0.49       +0.63
decisions at 2.0 ns (the comparators bench's worst clock to
output at 1 mV, 1.04 ns, plus 1 ns), ABC at 5 ns               -0.51       +0.74
setup repair without rebuffering (it had strung 37 buffers
on one state bit's net), 45% utilisation                       -0.16       +0.75
the same at 55% with ABC at 3.5 ns and a 0.3 ns margin         -0.26       +0.70
the fifth with the copies indexed by each code's up decision
(53,545 um2), so the last bit reaches them only as the class   -0.51       +0.75
=============================================================  ==========  =========

The flow keeps the fifth. The last run shows how much the slow corner's
slack moves between placements of nearly the same logic (0.35 ns), so only
a shallower path will hold. Hold is met at both corners (+0.12 ns), and
routing leaves no violation. What is left is the depth of one cycle of the
rule: q's marks wait for fo's next position, which waits for q's next
state. A shallower interlock (for example q's marks cleared by fo's
decision to move rather than by its next position) changes the rule, so it
goes through the study, the RTL comparison and the loop runs together, and
flow_setup_slack stays in signoff/pending until then.

The cmfb bench's loop break read 6 to 7 degrees high
----------------------------------------------------

The cmfb bench broke each node's CM loop with a 1 GH inductor and drove the
sense gate through a 1 F capacitor, taking T as -v(return)/v(gate). The
sense gate was then driven by an ideal source, so the sense net lost the
load of the CMFB pair's gate (Cgs to the tail node, Cgd and Cgb), which is
about as large as the 4x4 um sense capacitors and the net's only other
capacitance. The bench now takes the return ratio by Middlebrook's double
injection at the same break (riofil/loopgain.py, one AC run with a series
voltage source and one with a shunt current source). The three instances
on X1 are broken together with their sense nets tied at the break. The
same circuit then gave X2 44.7, 44.7, 46.3 and 43.8 degrees at tt, ss_hot,
ss_cold and ff_cold (fo 63, q 0; ``signoff sim signoff/riofil.toml cmfb``,
extracted integrator), where the inductor break had read 51.2 to 52.2, and
28.8 degrees at the ss_bcs crossing.

X2's loop starts at -180 degrees, because the positive CM loop through X1
and X2 exceeds unity when X2's CMFB is open, so its margin grows with its
loop gain at crossover (3 at DC with q at 0). Above a few MHz the sensed CM
is the divider of the sense capacitors against the pair's gate, which took
about a quarter of that gain. Variants in a scratch copy, by
``signoff sim ... cmfb --schematic`` at the CI corners and the crossings
(worst over the four code extremes, degrees):

==============================================  =======  =======  =======
change                                          X2       X1       X2 at
                                                                  ss_bcs
==============================================  =======  =======  =======
none                                            44.1     52.4     28.8
sense caps 6x6 um, every instance               54.7     61.4     39.3
sense caps 8x8 um, every instance               58.8     62.3     46.3
CMFB pair 4.2/0.35 um                           24.7     32.9     9.1
sense resistors 110 um long                     37.8     47.5     12.2
sense resistors 27.5 um long                    46.0     52.1     39.9
sense caps 6x6 um in integ alone, C2 19.49 um   51.8     54.0     35.2
6x6 um but Gmo's, C1 19.3 um, C2 19.49 um       54.0     60.5     38.6
8x8 um but Gmo's, C1 16.99 um, C2 18.76 um      56.9     59.9     44.6
10x10 um but Gmo's, C1 13.44 um, C2 17.78 um    56.0     57.6     46.3
==============================================  =======  =======  =======

A longer resistor moves the divider's corner down and a smaller pair loses
gm, so both lose margin. Gmo's sense capacitors load the port node, which
has no capacitor to give their area back, so Gmo keeps its first CMFB as
its own cell (gmo). With 8x8 um caps the extracted loops held 56.1 to 57.5
degrees, but mismatch seeds 1 and 2 (``--samples 2``) took X2's DC loop
gain at fo 0, q 0 from 2.69 to 2.11 at ss_cold and its margin to 46.6
degrees (49.8 at tt, 50.3 at ff_cold), because the pair's offset moves the
node CM. A CMFB pair of 16.8/0.35 um held 51.7 degrees or more with both
seeds but 52.6 at ff_cold without (its gate loads the sense net again, and
10x10 um caps with it gave 49.5). A pair of 12.6/0.35 um holds 55.5
degrees on X1 and X2 at every corner without mismatch and 54.3 with either
seed (schematic).

gm now has 8x8 um sense capacitors and a 12.6/0.35 um CMFB pair, gmq 8x8
um sense capacitors, and C1 and C2 are 16.96 and 18.75 um, which keep the
node capacitance of the 20.8 and 20 um plates. The drawn integrator was
redrawn by its script (6,418 um2, DRC clean, LVS matched; ``signoff run
signoff/integ.toml``) and its extracted X2 loop has 55.4 to 57.6 degrees.
Before the sign-off run, hand runs on the extraction (``signoff sim
signoff/riofil.toml settled startup idd``) gave the settled codes 29/31,
52/34, 48/35 and 13/24 at tt, ss_hot, ss_cold and ff_cold, HD3 of -44.8,
-54.9, -42.7 and -36.3 dBc, 21.9 to 22.4 dB at 250 MHz, start-up CM errors
of 28.0 mV or less and 2.182 mA at codes 63, 63. X2 at ss_bcs has 45.0
degrees (``make crossings``), where its DC loop gain at fo 63, q 0 is 2.06
against 3.57 at fo 0, and it stays in signoff/pending.
