# Riofil

Riofil is a self-tuning transmit pulse shaper for a microcontroller's wired
copper port, on IHP SG13G2 (sg13_lv devices, 1.2 V). A fully differential
gm-C biquad near 70 MHz and Q 0.7 shapes 100 Mb/s NRZ data. Its pole
frequency and Q are set by two 6-bit codes that adapt blind on the live data:
two clocked comparators (each an NMOS preamp into a StrongARM) sample the
filter at a strobe placed at the target delay after each bit boundary, and
sign-sign logic moves each code one LSB per transition. The logic sorts the decisions by edge polarity and data
pattern and parks each code at the centre of the span of codes over which the
classes disagree, so comparator offset leaves neither a biased code nor a
limit cycle.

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
devices, so the output stage's gain stays near 1 at every code and its pole
follows fo.

## Results

Every figure below comes from the CI run of commit f30cbab (`.ci/run` in a
fresh clone with an empty HOME, 2026-12-21), with the logic co-simulated as
RTL, unless its row names another run. The CI run of 6758f6e (the Q
reference's drive moved into one include) gave every figure again, digit for
digit. "extracted" means the loop or bench
simulated the drawn integrator's extraction with the rest as schematics; no
other block is drawn yet.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| settled delay, typical (within +-100 ps) | -24.9 ps | | | | extracted, loop bench |
| settled delay, 2 mismatch seeds (within +-200 ps) | -54.1, -9.1 ps | +12.0, +31.7 ps | +31.6, +6.3 ps | -98.7, -39.6 ps | extracted, loop bench |
| settling from -8 / +8 LSB (at most 64 transitions) | 43 / 43 | 43 / 43 | 62 / 59 | 55 / 46 (73 / 73 at reltol 1e-4, by hand) | extracted, loop bench |
| settled codes (fo, q): nominal; seeds 1 and 2 | 29, 31; 24, 32; 25, 31 | 53, 34; 47, 34; 50, 34 | 48, 35; 38, 35; 42, 35 | 14, 24; 10, 25; 10, 23 | extracted, settled and loop benches |
| response at 250 MHz below DC (at least 18 dB) | 22.1 dB | 22.3 dB | 22.5 dB | 22.2 dB | extracted, settled bench |
| HD3 at 300 mVppd, 10 MHz (at most -34 dBc) | -42.5 dBc | -52.0 dBc | -40.2 dBc | -35.3 dBc | extracted, settled bench |
| output noise, 1 kHz to 1 GHz (stretch, at most 0.8 mVrms) | 0.56 mV | 0.72 mV | 0.51 mV | 0.46 mV | extracted, .noise estimate |
| settled filter: fo, Q (bare biquad, bandpass -3 dB points) | 82.7 MHz, 0.79 | 80.9 MHz, 0.82 | 81.4 MHz, 0.77 | 83.0 MHz, 0.77 | extracted, settled bench |
| CMFB phase margin, worst node and code extreme (at least 50 deg) | 51.2 deg | 51.6 deg | 52.2 deg | 50.3 deg | extracted, cmfb bench |
| headroom at codes 63, 63: PMOS loads, DAC sources | 296, 426 mV | 111, 223 mV | 238, 294 mV | 477, 598 mV | extracted, cmfb bench |
| start-up, worst CM error (at most 50 mV) | 11.8 mV | 28.5 mV | 17.0 mV | 7.9 mV | extracted, startup bench |
| supply current at codes 63, 63 (at most 2.2 mA) | 2.17 mA | | | | extracted, idd bench |
| output disturbance by the comparators (project's own, at most 5 mV) | 2.5, 2.6 mV | 1.5, 1.3 mV | 2.6, 2.3 mV | 4.5, 4.6 mV | extracted, loop bench |
| X1 disturbance by the comparators (project's own, at most 5 mV) | 0.14, 0.08 mV | 0.13, 0.11 mV | 0.11, 0.09 mV | 0.28, 0.22 mV | extracted, loop bench |
| delay while parked, drift between 1.08 V, -40 C and 1.32 V, 125 C (project's own, within +-200 ps) | | seed 1: +61.8 and -48.4 ps, seed 2: +48.3 and -78.4 ps (ss process) | | | extracted, drift bench |
| lowpass comparator lag from the strobe pin (project's own, within +-30 ps at tt, +-60 ps) | -2.9, -7.6 ps | +38.7, +29.2 ps | +42.0, +30.1 ps | -13.2, -15.7 ps | schematic, comparators bench |
| bandpass comparator lag from the strobe pin (project's own, within +-60 ps) | -17.5, -22.9 ps | +23.4, +11.0 ps | +32.2, +17.8 ps | -30.0, -33.0 ps | schematic, comparators bench |
| decision at 1 mV, lp / bp (project's own, at most 3.5 ns) | 0.58 / 0.62 ns | 0.97 / 1.04 ns | 0.84 / 0.90 ns | 0.39 / 0.41 ns | schematic, comparators bench |
| comparator offset sigma, 30 seeds (stretch) | lp 2.49 mV, bp 4.09 mV | | | | schematic, comparators bench |
| park error over 576 cases, offsets 0 and 3 sigma, lag 0 and 30 ps | -30 to +50 ps, none beyond +-100 ps | | | | model, `make study` |
| fo code wander after the park, 635 bits | 0 LSB in all 576 cases | | | | model, `make study` |

Two seeds are given as "seed 1, seed 2"; the nominal codes are the settled
bench's, and the seeds' come from the delay runs. The comparators'
alternating +-1 mV samples flipped every time at every corner. In the drift
runs all four parked pairs resumed and parked again, after 15 to 69
transitions (69 from 1.32 V, 125 C to 1.08 V, -40 C at seed 1, more than
the 64 that a restart from +-8 LSB is allowed; not a row). The pattern split
at the port is -21.5 ps after a single-bit run and -28.3 ps after a longer
one at tt (single_run_ps, long_run_ps), and up to 42 ps apart at the other
corners and seeds (ff_cold, seed 1).

The nominal tt loop deck of commit 92b2777 (the same cells and deck as this
run), run by hand with reltol 1e-4 instead of 1e-3, kept the
acquisition (30 transitions) and the settled codes (29, 31), and gave a
delay of -25.6 against -24.9 ps and kicks of 2.49 and 0.09 mV against 2.51
and 0.11 mV, at 335 points per bit against 173 and 1.7 times the CPU
(doc/design_notes.rst). The two ff_cold restart decks of this CI run did
move: at reltol 1e-4 they parked first on the same codes (14, 24) but then
took 73 and 73 transitions to settle from +8 and -8, against 46 and 55 in
CI and the 64 of the row, and with xtrtol 2 (the whole loop bench) 77 and
77. Both starts reach the settled codes within about 15 transitions and
spend the rest in the dead-band search around the park, so the count
follows the solver's path, and settle_corners at ff_cold is not shown to
hold (design review T10). The ss_cold restart decks at reltol 1e-4 kept
their first park (48, 35) and their counts (59 and 62) exactly.

What is not met stands in signoff/pending, with its figure and reason. Every
transistor row of the specification and the project's own rows hold at
every corner in this CI run, but settle_corners at ff_cold holds there only
on the path that reltol 1e-3 takes (above); signoff judges the CI figure,
so the row is not in signoff/pending, and the park rule's search is where
it has to be mended. X2's CMFB margin misses at one of the specification's
crossings (39.4 deg at ss, 1.08 V, 125 C with bcs passives, fo 63, q 0;
`make crossings`, schematic); ten variants of the CMFB were tried, and the
one that met 50 deg moved ff_cold's fo code into its rail margin. The model,
the logic's own bench and flow, two planted faults and the datasheet are not
built yet. Beyond the rows, the comparators' offsets (2.49 and 4.09 mV
sigma) are over the 2 and 2.67 mV of the architecture's budget, and the
drift budget of a parked code with the worst lag and split of this run
(42 ps each) allows 1.9 mV for comp_lp; Q settles at 0.77 to 0.82 rather
than 0.7 with VREF at 114 mV; and CI kept its time aims in one of its two
runs on this commit line, not in the other (below).

### The drawn integrator

`signoff run signoff/integ.toml` in the same CI run: zero DRC errors in the
kit's KLayout deck, an LVS match (Magic and netgen), 5,632 um2, and a CMFB
phase margin of 51.2 deg (tt), 51.6 deg (ss_hot), 52.2 deg (ss_cold) and
50.3 deg (ff_cold) (extracted, at X2 of the schematic biquad, fo and Q codes
0 and 63). The integrating plates are 20 um since the comparators changed
(doc/design_notes.rst). Its planted fault (a finger of the input pair wired
to the other side) is caught by LVS. The kit's own KLayout LVS (`make
lvs-kit`, run by hand on the same commit) also matches. It merges parallel
fingers and drops the shorted dummies, where Magic keeps them, and neither
flags the other's choice. doc/integ_layout.png is the
layout, drawn by `make layout-png`.

### Simulation cost

The CI run of f30cbab took 28.0 minutes of wall time for `make check`
(28.2 for the whole of `.ci/run`) and 172.1 CPU-minutes (user 10,229.9 s
plus sys 97.2 s) on 8 cores, inside the aims of 30 minutes and 180
CPU-minutes. The CI run of 6758f6e, the same work with the same figures two
hours later, took 35.0 minutes for `make check` (35.1 in all) and 218.7
CPU-minutes (user 12,993.6 s plus sys 125.6 s), over both aims: the tt loop
deck took 441.6 s of CPU there against 309.8 s, at the same 173 points per
bit. So the aims hold at this machine's better hours and not at its worse
ones. A machine with 2 cores would need about 90 to 110 minutes of its
120. The shares, as the sum over each bench's decks of the time from
deck to log (one ngspice a deck, so about its CPU time; it reads high where
runs waited for a core, as at the end, where each drift run holds two):

| bench | runs | minutes (f30cbab) | note |
|---|---|---|---|
| loop | 17 | 92.8 (130.1 in the run of 6758f6e) | 163 to 184 accepted points per bit, 211 to 418 s of CPU a run; the seeded acquisitions took 38 to 72 transitions |
| drift | 2 seeds, each two acquisitions and two parked runs on two threads | 41.7 (46.5) | the last bench to start (signoff orders the locked rows first), so it sets the end of CI; 31.7 CPU-minutes by hand the same day |
| comparators | 30 seeds at tt, 2 seeds at three more corners | 21.4 (22.3) | 27 to 46 s a run |
| settled | 4 | 10.7 (14.0) | acquisition, .ac, .noise, HD3 |
| cmfb, idd, startup and its planted fault | 4, 1, 4 and 4 | 4.5 | |
| integ.toml, the build and the unit tests | 1, 1, 38 tests | about 3 | the unit tests take 57 s |

CPU time on this machine varies with the hour: the comparators deck of
ss_hot, seed 1 (10,260 accepted points either time) took 21.6 s by hand at
12:36, 41.6 s in this CI run at 13:27 and 42.0 s by hand at 13:43, while the
loop decks took the same in CI as by hand (tt 309.8 and 308.8 s). The
accepted time points do not vary, so the cost of a change is judged by its
points and its CPU together.

What the parts not built yet add, estimated from the runs above (the
specification's rows and faults under signoff/pending):

| part | runs | CPU-minutes, estimate | basis |
|---|---|---|---|
| model bench | 4 corners | about 20 | block benches (.op and .ac of each transconductor at several codes, node capacitance, output stage, comparator lag and .noise) under a minute, one seeded transistor acquisition stopped at the park 1.5 to 3 minutes, the model's records about 2 minutes |
| the model row's planted fault | 4 corners, the model bench again | about 20 | a fault reruns its row at every corner |
| logic bench with the reset test, and its planted fault | 2 | about 1 | Icarus on the RTL |
| flow | 1 | about 5 | the stock OpenROAD flow on adapt |
| datasheet | 1 | under 1 | Python from values.csv |

That is about 46 CPU-minutes more, about 218 in all at the better hour's
cost, over the 180 of the aim, so the whole specification does not fit at
the present cost of a run. The places left are the drift bench (two of its four
acquisitions could be the re-parks of its parked runs, about 5 CPU-minutes,
at the price of a longer last bench), a model bench that keeps its
transistor acquisition short (seeded, stopped at the park), and the loop
decks' points (every solver setting that removed points moved a park or a
restart's count, doc/design_notes.rst).

## Running it

On a fresh machine of this kind, from the repository root:

| what | command |
|---|---|
| the closed loop at the typical corner (settled codes, delay, settling from both starts, the strobe moves) | `make loop` |
| the tests (what CI runs) | `.ci/run`, which installs the packages and then runs `make check` |
| the drawn integrator's GDS, its picture, the kit's own LVS | `make layout`, `make layout-png`, `make lvs-kit` |
| the specification's crossings of its ranges (outside CI) | `make crossings` |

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
that has the klayout module), Verilator and Yosys (for the logic's lint), and
Python 3 with numpy, pytest, matplotlib and gdstk from PyPI. The last line
that `signoff run` prints for a configuration is its verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure
stands in signoff/pending, which lists every row not met and every part not
built yet.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one subcircuit per block; biquad and riofil are the levels above, included by the benches |
| layout/ | the gdstk script that draws integ from the netlists' sizes, its make targets and picture |
| rtl/ | the adaptation logic (adapt, adapt_search) and the bench wrapper used in the loop deck |
| benches/ | the ngspice decks and command benches that signoff runs |
| riofil/ | Python measurements (delay, settling, kick, code wander, HD3), the acquisition, the start-code prediction and the PRBS-7 stimulus |
| model/ | the behavioural study of the park rule, which grows into the loop model |
| sizing/ | the gm/ID sweep and the sizing script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the specification's crossings, run outside CI |
| doc/ | design notes, the design-review table and the layout picture |
| tests/ | unit tests, test cases and planted faults |
