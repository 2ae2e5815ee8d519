# Riofil

Riofil is a self-tuning transmit pulse shaper for a microcontroller's wired
copper port, on IHP SG13G2 (sg13_lv devices, 1.2 V). A fully differential
gm-C biquad near 70 MHz and Q 0.7 shapes 100 Mb/s NRZ data. Its pole
frequency and Q are set by two 6-bit codes that adapt blind on the live data:
two clocked comparators (each an NMOS preamp into a StrongARM) sample the
filter at a strobe placed at the target delay after each bit boundary, and
sign-sign logic moves each code one LSB per transition. The logic sorts the
decisions by edge polarity and data pattern and parks each code at the
centre of the span of codes over which the classes disagree, so comparator
offset leaves neither a biased code nor a limit cycle. Where every class
flips between two adjacent codes, so that no code lies inside a span (the
usual case on a well-matched die), the code dithers on that pair and slides
it when the target drifts.

```
  bias (constant gm, rppd) --> fodac (6-bit) --> replica NMOS --> vcm --> every CMFB target
                                        fo_code ^
  inp/inn --> Gmi -->(X1, C1)--> Gm12 -->(X2, C2)--> Gmo + diode load --> outp/outn --> comp_lp --> dec_lp
                      ^   |  ^                |                                          ^
                      |   |  +---- Gm21 <-----+                            strobe --> strobebuf
               GmQ <--+   +--> comp_bp (X1 against +-VREF, swapped by data) --> dec_bp
               q_code ^
  data, strobe, dec_lp, dec_bp --> adapt (SystemVerilog) --> fo_code, q_code
```

Gm12 with its two capacitors (integ) is drawn and extracted, and every bench
simulates its extraction. Gmo drives a load of diodes matched to its input
devices, so the output stage's gain stays between 1.0 and 1.31 at every code
and corner and its pole follows fo.

## Results

Every figure below comes from the CI run of commit 42826d2 (`.ci/run` in a
fresh clone with an empty HOME, 2026-12-22), with the logic co-simulated as
RTL, unless its row names another run. The CMFB of gm changed before it
(doc/design_notes.rst, "The cmfb bench's loop break read 6 to 7 degrees
high"), so every transistor figure is new against the CI run of dcb90ed.
The CI run of 383c696, which has the same circuit and failed only on the
planted CMFB fault's patch, gave every figure of values.csv exactly as this
one. The loop deck runs at xtrtol 2 (doc/design_notes.rst, "xtrtol 2 on the
pair park"). "extracted" means that the loop or bench simulated the drawn
integrator's extraction with the rest as schematics; no other block is
drawn yet. Two seeds are given as "seed 1, seed 2".

| row (limit) | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| settled delay, typical, acquired from reset (within +-100 ps) | -22.2 ps | | | | extracted, loop bench |
| settled delay, 2 mismatch seeds (within +-200 ps) | -28.7, -56.9 ps | +37.7, +41.9 ps | +31.6, +18.1 ps | -31.5, -2.6 ps | extracted, loop bench |
| settling from -8 / +8 LSB (at most 64 transitions) | 44 / 30 | 37 / 31 | 48 / 42 | 30 / 40 | extracted, loop bench |
| acquisition from reset, nominal die: transitions; fo, q codes | 48; 28, 31 | 53; 52, 34 | 39; 47, 35 | 48; 13, 24 | extracted, loop bench |
| fo code wander within the delay window, nominal from reset (project's own, at most 1 LSB) | 1 | 1 | 1 | 1 | extracted, loop bench |
| fo code wander within the delay window, 2 seeds (project's own, at most 1 LSB) | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted, loop bench |
| delay against a strobe moved 100 ps late, then 100 ps early (project's own, within +-100 ps) | -36.4, -16.7 ps | | | | extracted, loop bench |
| settled codes (fo, q): settled bench; seeds 1 and 2 | 29, 31; 23, 31; 26, 30 | 52, 34; 46, 33; 50, 34 | 48, 35; 38, 36; 42, 34 | 13, 24; 9, 25; 10, 23 | extracted, settled and loop benches |
| response at 250 MHz below DC (at least 18 dB) | 21.9 dB | 22.4 dB | 22.2 dB | 22.4 dB | extracted, settled bench |
| HD3 at 300 mVppd, 10 MHz (at most -34 dBc) | -44.8 dBc | -54.9 dBc | -42.7 dBc | -36.3 dBc | extracted, settled bench |
| output noise, 1 kHz to 1 GHz (stretch, at most 0.8 mVrms) | 0.56 mV | 0.72 mV | 0.51 mV | 0.46 mV | extracted, .noise estimate |
| settled filter: fo, Q (bare biquad, bandpass -3 dB points) | 83.4 MHz, 0.79 | 80.6 MHz, 0.81 | 82.3 MHz, 0.77 | 82.2 MHz, 0.77 | extracted, settled bench |
| CMFB phase margin, return ratio by double injection, worst node and code extreme (at least 50 deg) | 54.3 deg | 57.6 deg | 56.6 deg | 54.2 deg | extracted, cmfb bench (at tt and ff_cold the output node's closest approach to -1; X1 and X2 hold 55.4 deg or more) |
| headroom at codes 63, 63: PMOS loads, DAC sources | 296, 426 mV | 111, 223 mV | 238, 294 mV | 477, 598 mV | extracted, cmfb bench |
| start-up, worst CM error (at most 50 mV) | 10.9 mV | 28.0 mV | 16.2 mV | 6.1 mV | extracted, startup bench |
| supply current of the analog transistors and the code drivers (vdd and vddd) at codes 63, 63 (at most 2.2 mA); the adapt logic on vddd is not included, and its current is not measured (the flow's estimate is in the last row) | 2.18 mA | | | | extracted, idd bench |
| output disturbance by the comparators (project's own, at most 5 mV) | 2.6, 2.7 mV | 1.5, 1.4 mV | 2.4, 2.5 mV | 4.5, 4.8 mV | extracted, loop bench |
| X1 disturbance by the comparators (project's own, at most 5 mV) | 0.17, 0.10 mV | 0.12, 0.11 mV | 0.18, 0.16 mV | 0.27, 0.22 mV | extracted, loop bench |
| delay while parked, drift between 1.08 V, -40 C and 1.32 V, 125 C (project's own, within +-200 ps) | | nominal: -75.7 and +60.9 ps; seed 1: +80.3 and -80.4 ps; seed 2: +39.0 and -26.2 ps (ss process) | | | extracted, drift bench |
| the same, after the codes run free for 96 bits | | nominal: -16.7 and +22.5 ps; seed 1: -22.6 and -45.5 ps; seed 2: +54.9 and -45.6 ps | | | extracted, drift bench |
| lowpass comparator lag from the strobe pin (project's own, within +-30 ps at tt, +-60 ps) | -2.9, -7.6 ps | +38.7, +29.2 ps | +42.0, +30.1 ps | -13.2, -15.7 ps | schematic, comparators bench |
| bandpass comparator lag from the strobe pin (project's own, within +-60 ps) | -17.5, -22.9 ps | +23.4, +11.0 ps | +32.2, +17.8 ps | -30.0, -33.0 ps | schematic, comparators bench |
| decision at 1 mV, lp / bp (project's own, at most 3.5 ns) | 0.58 / 0.62 ns | 0.97 / 1.04 ns | 0.84 / 0.90 ns | 0.39 / 0.41 ns | schematic, comparators bench |
| comparator offset sigma, 30 seeds (stretch) | lp 2.49 mV, bp 4.09 mV | | | | schematic, comparators bench |
| settling from +-8 LSB, no offset, p95 (study's goal 48) | 40 / 42 | 40 / 39 | 40 / 36 | 43 / 43 | model, 12 cases a corner with decision noise, by hand (doc/design_notes.rst) |
| settling from +-8 LSB, offsets to 3 sigma, p95 and cases over 64 of 270 | 67.5 / 70.0; 25 / 25 | 77.0 / 67.0; 47 / 21 | 75.5 / 66.5; 45 / 21 | 68.5 / 73.5; 27 / 31 | model, `make study` |
| park error beyond half an fo step plus 20 ps, of 270 cases | 27 | 52 | 47 | 19 | model, `make study` |
| the same within comp_lp 6 mV and comp_bp 8 mV (the budgets), of 126 | 1 | 6 | 4 | 2 | model, `make study` |
| q span that comp_bp's 3-sigma offset (12.3 mV) opens | 13.3 LSB | 13.3 LSB | 13.3 LSB | 13.3 LSB | model, `make study` |
| fo code wander after the park, 635 bits: cases at 0, 1, 2 LSB | 218, 52, 0 | 223, 47, 0 | 226, 44, 0 | 193, 76, 1 | model, `make study` |
| settled fo code, the loop model less the transistors (within +-2 LSB) | +1 (29, 28) | 0 (53) | 0 (48) | 0 (13) | model and extracted, model bench |
| settled q code, the loop model and the transistors (not a row) | 32, 31 | 40, 34 | 38, 35 | 22, 23 | model and extracted, model bench |
| fo code wander after the park, 36 records of 20,000 transitions, offsets to 3 sigma (at most 2 LSB) | 1 | 2 | 1 | 2 | model, model bench |
| offset sigma that the model's sweep covers three times of (goals: at least the comparators bench's 2.49 and 4.09 mV) | lp 2.6, bp 4.3 mV | | | | model, model bench |
| delay while parked, drift between 1.08 V, -40 C and 1.32 V, 125 C, nominal and 3-sigma offsets (project's own, within +-200 ps) | -163.4 ps | +164.1 ps | -152.3 ps | +266.1 ps (unmet) | model, model bench |
| the same, nominal comparators alone | +149.2 ps | +100.7 ps | +127.7 ps | +266.1 ps | model, model bench |
| model's large-signal speed (the factor on every rate that matches the frozen filter's delay on PRBS-7) | 1.008 | 0.998 | 1.011 | 1.024 | model and extracted, model bench |
| logic bench: mismatches against the park rule's reference traces (at most 0) | 0 of 23,695 strobe periods, 17 cases | | | | RTL in Icarus, logic bench |
| reset test: output bits unknown after reset (at most 0) | 0 of 16 | | | | RTL in Icarus, logic bench |
| stock OpenROAD flow on adapt: routing, DRC and antenna violations and unrouted nets (at most 0) | 0 | | | | flow, flow bench (reads 5_route_drc.rpt and 6_corners.rpt) |
| the same: worst setup slack, slow and fast Liberty corners with a 5% derate (at least 0) | -0.16 ns slow (unmet), +0.75 ns fast | | | | flow, flow bench |
| the same: worst hold slack (at least 0) | +0.36 ns slow, +0.12 ns fast | | | | flow, flow bench |
| the same: power at 100 MHz with OpenSTA's default switching activity, an estimate and not a measurement | 4.06 mW slow, 6.22 mW fast | | | | flow, flow bench |

The settled bench's codes are those of its own acquisition from predicted
codes. The nominal die's fo code moves one LSB within the delay window at
every corner, as a pair park does. The comparators' alternating +-1 mV
samples flipped every time at every corner. In the strobe-move run at tt
the codes followed the late move in 9 transitions (fo 29 to 26) and the
early move, 200 ps back, in 32 (to 31). In the drift runs the codes, once
free for 96 bits, brought the delay to within 55 ps of the target. The
study's rows (model, `make study`) come from doc/park_study.txt, which was
not run again after the CMFB change.

What is not met stands in signoff/pending, with its figure and reason. Every
transistor row of the specification and of the project's own holds at every
corner in this CI run, and two rows do not: the flow's setup slack (a row of
the specification) and the model's drift case at ff_cold (a row of the
project's own), both below. Beyond the rows, the park study
misses three of its own goals with offsets, each in signoff/pending with its
attempts: settling from +-8 at p95 within 48 transitions and at most 64 holds
without offset but not over the grid to 3 sigma (66.5 to 77 at p95, 52 to 63
within comp_bp's budgeted 8 mV), because comp_bp's 3-sigma offset opens a q
span of 13.3 LSB that a search crosses at about two transitions a code; 145
of 1080 parks lie more than half an fo step plus 20 ps from the target (13
of 504 within the comparators' budgets), most of them because fo's edges are
taken while q still moves, and searching fo again at q's park, which mends
that, takes more than the 64 transitions of the specification
(doc/design_notes.rst, "fo searching beside q"); and fo moves one LSB after
the park in 53 cases where a span exists, 50 of them a single step that
completes the park. The loop runs used 623,246 accepted points, inside the
660,000 that the architecture budgets for them (below). X2's CMFB margin
misses at one of the specification's crossings: 45.0 deg at ss, 1.08 V, 125
C with bcs passives, fo 63, q 0 (double injection, `make crossings` by hand
on commit 567c116, schematic), where every other crossing holds 54.1 deg or
more.

The CMFB margins above are taken without mismatch, as the row is. With
mismatch seeds 1 and 2 (`signoff sim signoff/riofil.toml cmfb --samples 2`,
by hand) X2 fell to 46.6 deg at ss_cold with 8x8 um sense capacitors and
the first 8.4 um CMFB pair, and the pair of 12.6 um holds X1 and X2 at 54.3
deg or more at every corner (schematic, doc/design_notes.rst).

The loop model agrees with the transistors on the settled fo code
within 1 LSB at every corner and holds its code wander within 2 LSB over
every record, but its drift case, a project's own row, holds the parked
delay within 200 ps at tt, ss_hot and ss_cold and not at ff_cold: from the
cold, low-supply end to the hot, high-supply one Q moves at a fixed q code
(w_q falls 11.6% at tt and 14.7% at ff_cold), and the model's q codes sit
-1 to +6 LSB from the transistors'.

The stock flow routes adapt clean and meets hold, and misses
setup by 0.16 ns at the slow corner on one whole-period path through the
interlock of the two searches, after seven recorded runs
(doc/design_notes.rst). The flow's power estimate uses OpenSTA's default
switching activity on adapt's five copies of its step (61,101 um2 of cells),
so it stands far above the architecture's estimate of about 60 uA for the
logic and is not a measurement of it.

No planted circuit fault has been
found that moves a figure of the model past its limit (doc/design_notes.rst,
"The park tolerates what a model fault would move"), so that fault stands in
signoff/pending. doc/datasheet.rst is the datasheet of this CI run, written
by doc/datasheet.py, and doc/model_sweep.txt holds `make model-sweep` on its
model parameters. The comparators' offsets (2.49 and 4.09 mV sigma) are over
the 2 and 2.67 mV of the architecture's budget, and Q settles at 0.77 to
0.81 rather than 0.7 with VREF at 114 mV.

### The drawn integrator

`signoff run signoff/integ.toml` in the same CI run: zero DRC errors in the
kit's KLayout deck, an LVS match (Magic and netgen), 6,418 um2, and a CMFB
phase margin of 55.5 deg (tt), 57.6 deg (ss_hot), 56.6 deg (ss_cold) and
55.4 deg (ff_cold) (extracted, at X2 of the schematic biquad, return ratio
by double injection, fo and Q codes 0 and 63). The integrating plates are
18.75 um, 20 um less the area that gm's 8x8 um sense capacitors add to the
node (doc/design_notes.rst). Its planted fault (a finger of the input pair
wired to the other side) is caught by LVS. The kit's own KLayout LVS (`make
lvs-kit`, run by hand on commit 42826d2) also matches. It merges
parallel fingers and drops the shorted dummies, where Magic keeps them, and
neither flags the other's choice. doc/integ_layout.png is the layout, drawn
by `make layout-png`.

### Simulation cost

The CI run of 42826d2 took 18.5 minutes of wall time for the whole of
`.ci/run` (1,108 s for `make check`) and 128.7 CPU-minutes (user 7,644.9 s
plus sys 74.3 s) on 8 cores. The CI run of 383c696, at the same points,
took 21.3 minutes and 145.9 CPU-minutes (user 8,672.2 s plus sys 84.5 s),
which is the machine's hour, since its loop runs took 4.6 to 5.0 ms a
point. The CI run of dcb90ed, before the CMFB change, took 16.7 minutes and
117.5 CPU-minutes. All are inside the aims of 30 minutes and 180
CPU-minutes, and a machine with 2 cores would need about 65 to 95 of its
120 minutes for the run of 42826d2. CPU time per point on this machine
varies by a factor of 2 with the hour, so the loop runs are budgeted in
accepted time points, which do not vary with the load. They used 623,246
points, against the 660,000 of the budget (609,770 before the CMFB
change):

| loop runs | runs | accepted points | note |
|---|---|---|---|
| nominal die, acquired from reset, one delay window | 4 | 134,000 | 31,680 to 35,273 a run; 39 to 53 transitions to the park |
| mismatch seeds, acquired from predicted codes, one delay window | 8 | 242,707 | 26,477 to 34,410; 23 to 59 transitions to the park |
| restarts from -8 and +8 LSB | 8 | 163,716 | 17,515 to 23,414; 23 to 30 transitions to the first park, 30 to 48 to the second |
| strobe moved late and then early at tt | 1 | 82,823 | 474 bits, two delay windows |
| all | 21 | 623,246 | 137 to 175 points per bit |

The shares of the run, as the sum over each bench's run folders of the time
from the first file to the last (one ngspice a run, so about its CPU time;
each drift run holds two, and the flow runs on three threads), in the run of
42826d2:

| bench | runs | minutes | note |
|---|---|---|---|
| loop | 21 | 45.8 | 623,246 accepted points |
| drift | nominal and 2 seeds, each two acquisitions and two parked runs on two threads | 18.3 | |
| model | 4 | 18.0 | 246.1 to 276.8 CPU-seconds a corner, of which 168.5 to 205.6 the block benches and the rest mostly the transistor acquisition from the model's codes; the model's 36 records about 15 s |
| comparators | 30 seeds at tt, 2 seeds at three more corners | 10.1 | |
| flow | 1 | 10.2 | 610 s of wall time, 1,161 CPU-seconds (19.4 CPU-minutes) on three threads |
| settled | 4 | 4.6 | acquisition, .ac, .noise, HD3 |
| cmfb, idd, startup and its planted fault | 4, 1, 4 and 4 | 2.8 | the cmfb bench runs two AC analyses a loop |
| logic and its planted fault | 1 and 1 | 0.2 | Icarus on the RTL |
| integ.toml, the build and the unit tests | 1, 1, 170 tests | about 2 | the unit tests take 61 s |

## Running it

On a fresh machine of this kind, from the repository root:

| what | command |
|---|---|
| the closed loop at the typical corner (settled codes, delay, settling from both starts, the strobe moves) | `make loop` |
| the tests (what CI runs) | `.ci/run`, which installs the packages and then runs `make check` |
| the drawn integrator's GDS, its picture, the kit's own LVS | `make layout`, `make layout-png`, `make lvs-kit` |
| the specification's crossings of its ranges (outside CI) | `make crossings` |
| the loop model's long sweeps on the last sign-off run's model parameters (outside CI) | `make model-sweep` |
| the logic's own bench and reset test, through sign-off | `make logic` |
| adapt through the kit's stock OpenROAD flow, by hand | `make flow` |
| the datasheet from the sign-off run in build/signoff | `make datasheet DATASHEET_RUN="CI of ..."` |

`make check` builds the stimulus, the co-simulated logic and the layout from
source, runs the unit tests (`python3 -m pytest`), then `signoff run` on every
configuration in signoff/ (integ.toml and riofil.toml side by side), whole,
and prints each one's log. `make study`
runs the behavioural study of the park rule and rewrites its tables in
doc/park_study.txt, and `make pending` prints what is not met yet.

The project needs the machine's `signoff` command (it is the project's
sign-off, and the project does not copy or wrap it), ngspice 45 with d_cosim
and Icarus Verilog (for the co-simulated logic), Magic, netgen and KLayout
with the kit (for the drawn integrator, with `$PYTHON_EXE` naming the Python
that has the klayout module), Verilator and Yosys (for the logic's lint),
OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME` and its
openroad, yosys and klayout (for the logic's flow), and Python 3 with numpy,
pytest, matplotlib and gdstk from PyPI. The last line
that `signoff run` prints for a configuration is its verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure
stands in signoff/pending, which lists every row not met and every part not
built yet.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one subcircuit per block; biquad and riofil are the levels above, included by the benches |
| layout/ | the gdstk script that draws integ from the netlists' sizes, its make targets and picture |
| rtl/ | the adaptation logic (adapt, adapt_search), the bench wrapper used in the loop deck, and the logic bench and reset test |
| benches/ | the ngspice decks and command benches that signoff runs |
| riofil/ | Python measurements (delay, settling, kick, code wander, HD3), the acquisition, the start-code prediction and the PRBS-7 stimulus |
| model/ | the park rule in Python (park.py), the loop model (loop.py, sweep.py) with its long sweeps, the reference traces for the logic bench, and the behavioural study of the park rule |
| flow/ | the script, configuration and constraints that take adapt through the kit's stock OpenROAD flow, and the flow bench |
| sizing/ | the gm/ID sweep and the sizing script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the specification's crossings, run outside CI |
| doc/ | design notes, the design-review table, the datasheet with its generator and plots, the model's long sweeps, and the layout picture |
| tests/ | unit tests, test cases and planted faults |
