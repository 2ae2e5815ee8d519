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

Every figure below comes from the CI run of commit 5878eb3 (`.ci/run` in a
fresh clone with an empty HOME, 2026-12-21), with the logic co-simulated as
RTL, unless its row names another run. "extracted" means the loop or bench
simulated the drawn integrator's extraction with the rest as schematics; no
other block is drawn yet.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| settled delay, typical (within +-100 ps) | -24.3 ps | | | | extracted, loop bench |
| settled delay, 2 mismatch seeds (within +-200 ps) | -21.6, -6.7 ps | +38.1, +33.2 ps | +27.2, +10.2 ps | -91.2, -32.1 ps | extracted, loop bench |
| settling from -8 / +8 LSB (at most 64 transitions) | 46 / 40 | 46 / 36 | 48 / 48 | 49 / 34 | extracted, loop bench |
| settled codes (fo, q): nominal; seeds 1 and 2 | 32, 31; 26, 31; 28, 31 | 56, 34; 49, 34; 53, 34 | 52, 36; 42, 37; 45, 35 | 17, 24; 13, 25; 13, 23 | extracted, loop and settled benches |
| response at 250 MHz below DC (at least 18 dB) | 22.1 dB | 22.3 dB | 22.3 dB | 22.3 dB | extracted, settled bench |
| HD3 at 300 mVppd, 10 MHz (at most -34 dBc) | -42.5 dBc | -52.0 dBc | -40.4 dBc | -35.3 dBc | extracted, settled bench |
| output noise, 1 kHz to 1 GHz (stretch, at most 0.8 mVrms) | 0.56 mV | 0.72 mV | 0.51 mV | 0.46 mV | extracted, .noise estimate |
| settled filter: fo, Q (bare biquad, bandpass -3 dB points) | 82.7 MHz, 0.79 | 80.9 MHz, 0.82 | 82.2 MHz, 0.76 | 82.9 MHz, 0.77 | extracted, settled bench |
| CMFB phase margin, worst node and code extreme (at least 50 deg) | 51.3 deg | 52.1 deg | 52.2 deg | 50.3 deg | extracted, cmfb bench |
| headroom at codes 63, 63: PMOS loads, DAC sources | 305, 427 mV | 117, 226 mV | 244, 295 mV | 484, 599 mV | extracted, cmfb bench |
| start-up, worst CM error (at most 50 mV) | 11.6 mV | 26.8 mV | 16.4 mV | 7.8 mV | extracted, startup bench |
| supply current at codes 63, 63 (at most 2.2 mA) | 2.11 mA | | | | extracted, idd bench |
| output disturbance by the comparators (project's own, at most 5 mV) | 2.6, 2.6 mV | 1.4, 1.3 mV | 2.5, 2.3 mV | 4.5, 4.6 mV | extracted, loop bench |
| X1 disturbance by the comparators (project's own, at most 5 mV) | 0.11, 0.11 mV | 0.13, 0.11 mV | 0.12, 0.09 mV | 0.28, 0.20 mV | extracted, loop bench |
| delay while parked, drift between 1.08 V, -40 C and 1.32 V, 125 C (project's own, within +-200 ps) | | seed 1: +55.0 and -64.7 ps, seed 2: +49.9 and -82.8 ps (ss process) | | | extracted, drift bench |
| lowpass comparator lag from the strobe pin (project's own, within +-30 ps at tt, +-60 ps) | -2.5, -11.4 ps | +32.0, +19.1 ps | +34.3, +23.4 ps | -14.5, -19.2 ps | schematic, comparators bench |
| bandpass comparator lag from the strobe pin (project's own, within +-60 ps) | -19.8, -26.7 ps | +16.2, +5.2 ps | +23.6, +12.3 ps | -31.9, -34.7 ps | schematic, comparators bench |
| decision at 1 mV, lp / bp (project's own, at most 3.5 ns) | 0.57 / 0.63 ns | 0.94 / 1.04 ns | 0.85 / 0.89 ns | 0.37 / 0.40 ns | schematic, comparators bench |
| comparator offset sigma, 30 seeds (stretch) | lp 3.62 mV, bp 4.42 mV | | | | schematic, comparators bench |
| park error over 576 cases, offsets 0 and 3 sigma, lag 0 and 30 ps | -30 to +50 ps, none beyond +-100 ps | | | | model, `make study` |
| fo code wander after the park, 635 bits | 0 LSB in all 576 cases | | | | model, `make study` |

Two seeds are given as "seed 1, seed 2". The comparators' alternating
+-1 mV samples flipped every time at every corner. In the drift runs three
of the four parked pairs resumed and parked again, after 15 to 33
transitions. The pattern split at the port is -21 ps after a single-bit run
and -28 ps after a longer one at tt (single_run_ps, long_run_ps), and up to
41 ps apart at the other corners and seeds.

A loop run at tt with reltol 1e-4 instead of 1e-3 (the tt deck of the CI run
of aa01e9a, whose comparators had 2/0.13 um cross-coupled pairs, by hand)
kept the settled codes at 32 and 31 and moved the delay from -38.5 to
-22.8 ps, at 331 points per bit against 172 and 2.7 times the CPU.

What is not met stands in signoff/pending, with its figure and reason. Every
transistor row of the specification and the project's own rows hold at
every corner. X2's CMFB margin misses at one of the specification's
crossings (42.0 deg at ss, 1.08 V, 125 C with bcs passives; `make
crossings`), and the model, the logic's own bench and flow, two planted
faults and the datasheet are not built yet. Beyond the rows, ss_hot settles
its fo code at 56, 7 LSB from the rail against the 8 LSB plus half a span
that a restart needs, the comparators' offsets (3.62 and 4.42 mV sigma) are
over the 2 and 2.67 mV of the architecture's budget, Q settles at 0.76 to
0.82 rather than 0.7 with VREF at 114 mV, and CI is over its time aims
(below).

### The drawn integrator

`signoff run signoff/integ.toml` in the same CI run: zero DRC errors in the
kit's KLayout deck, an LVS match (Magic and netgen), 5,632 um2, and a CMFB
phase margin of 51.3 deg (tt), 52.1 deg (ss_hot), 52.2 deg (ss_cold) and
50.3 deg (ff_cold) (extracted, at X2 of the schematic biquad, fo and Q codes
0 and 63). The integrating plates are 20 um since the comparators changed
(doc/design_notes.rst). Its planted fault (a finger of the input pair wired
to the other side) is caught by LVS. The kit's own KLayout LVS (`make
lvs-kit`, run by hand on the same commit) also matches. It merges parallel
fingers and drops the shorted dummies, where Magic keeps them, and neither
flags the other's choice. doc/integ_layout.png is the
layout, drawn by `make layout-png`.

### Simulation cost

The same CI run took 32.2 minutes of wall time for `make check` (32.3 for
the whole of `.ci/run`) and 209.6 CPU-minutes (user 12,480 s plus sys 94 s)
on 8 cores, over the aims of 30 minutes and 180 CPU-minutes. A machine with
2 cores would need about 110 minutes of its 120. The shares:

| bench | runs | CPU-minutes | note |
|---|---|---|---|
| loop | 17 | 106.3 | 164 to 184 accepted points per bit, 241 to 583 s a run |
| comparators | 30 seeds at tt, 2 seeds at three more corners | 40.1 | 58 to 81 s a run |
| drift, settled, cmfb, integ.toml, idd, startup and its planted fault, unit tests | 2, 4, 4, 1, 1, 4 and 4, 1 | 63.2 (the rest) | each drift sample runs two acquisitions and two parked runs, about 18 CPU-minutes by the wall time of its four runs |

Six solver settings were tried against the loop deck, and none was cheaper
at equal figures (doc/design_notes.rst), so the cost stays open.

## Running it

On a fresh machine of this kind, from the repository root:

| what | command |
|---|---|
| the closed loop at the typical corner (settled codes, delay, settling from both starts) | `make loop` |
| the tests (what CI runs) | `.ci/run`, which installs the packages and then runs `make check` |
| the drawn integrator's GDS, its picture, the kit's own LVS | `make layout`, `make layout-png`, `make lvs-kit` |
| the specification's crossings of its ranges (outside CI) | `make crossings` |

`make check` builds the stimulus, the co-simulated logic and the layout from
source, runs the unit tests (`python3 -m pytest`), then `signoff run` on every
configuration in signoff/ (integ.toml, then riofil.toml), whole. `make study`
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
| riofil/ | Python measurements (delay, settling, kick, code wander, HD3), the acquisition and the PRBS-7 stimulus |
| model/ | the behavioural study of the park rule, which grows into the loop model |
| sizing/ | the gm/ID sweep and the sizing script |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the specification's crossings, run outside CI |
| doc/ | design notes, the design-review table and the layout picture |
| tests/ | unit tests, test cases and planted faults |
