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
