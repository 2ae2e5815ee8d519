# Riofil

Riofil is a self-tuning transmit pulse shaper for a microcontroller's wired
copper port, on IHP SG13G2 (sg13_lv devices, 1.2 V). A fully differential
gm-C biquad near 70 MHz and Q 0.7 shapes 100 Mb/s NRZ data. Its pole
frequency and Q are set by two 6-bit codes that adapt blind on the live data:
two clocked StrongARM comparators sample the filter at a strobe placed at the
target delay after each bit boundary, and sign-sign logic moves each code one
LSB per transition. The logic sorts the decisions by edge polarity and data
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

Every figure below comes from the CI run of commit 9fcdc1e (`.ci/run` in a
fresh clone with an empty HOME, 2026-12-21), with the logic co-simulated as RTL. "extracted"
means the loop or bench simulated the drawn integrator's extraction with the
rest as schematics; no other block is drawn yet.

| row (limit) | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| settled delay, typical (within +-100 ps) | +11.4 ps | | | | extracted, loop bench |
| settled delay, 2 mismatch seeds (within +-200 ps) | +9.7, +4.1 ps | no park (both seeds) | +25.9, +43.1 ps | +1.9, -30.7 ps | extracted, loop bench |
| settling from +8 / -8 LSB (at most 64 transitions) | 47 / 47 | no park | no park | 49 / 49 | extracted, loop bench |
| settled codes (fo, q): nominal; seeds 1 and 2 | 39, 33; 34, 38; 36, 34 | none | -; 60, 52; 63, 49 (fo on the rail) | 20, 24; 15, 26; 17, 25 | extracted, loop bench |
| response at 250 MHz below DC (at least 18 dB) | 21.6 dB | no park | no park | 22.1 dB | extracted, settled bench |
| HD3 at 300 mVppd, 10 MHz (at most -34 dBc) | -44.3 dBc | no park | no park | -36.2 dBc | extracted, settled bench |
| output noise, 1 kHz to 1 GHz (stretch, at most 0.8 mVrms) | 0.56 mV | no park | no park | 0.45 mV | extracted, .noise estimate |
| CMFB phase margin, worst node and code extreme (at least 50 deg) | 51.9 deg | 52.6 deg | 52.7 deg | 51.2 deg | extracted, cmfb bench |
| headroom at codes 63, 63: PMOS loads, DAC sources | 305, 427 mV | 117, 226 mV | 244, 295 mV | 484, 599 mV | extracted, cmfb bench |
| start-up, worst CM error (at most 50 mV) | 11.6 mV | 26.8 mV | 16.4 mV | 7.8 mV | extracted, startup bench |
| supply current at codes 63, 63 (at most 2.2 mA) | 1.52 mA | | | | extracted, idd bench |
| output disturbance by the comparators (project's own, at most 5 mV) | 77.8, 78.1 mV | no park | 45.1, 45.1 mV | 98.9, 97.5 mV | extracted, loop bench |
| X1 disturbance by the comparators (project's own, at most 5 mV) | 8.4, 9.3 mV | no park | 4.1, 4.5 mV | 15.1, 16.1 mV | extracted, loop bench |
| delay while parked, drift between 1.08 V, -40 C and 1.32 V, 125 C (project's own, within +-200 ps) | | seed 1: +38.0 and +16.5 ps, seed 2: +71.9 and -19.0 ps (ss process) | | | extracted, drift bench |
| comparator offset sigma, 30 seeds (stretch) | lp 4.63 mV, bp 4.43 mV | | | | schematic, comparators bench |
| park error over 576 cases, offsets 0 and 3 sigma, lag 0 and 30 ps | -30 to +50 ps, none beyond +-100 ps | | | | model, `make study` |
| fo code wander after the park, 635 bits | 0 LSB in all 576 cases | | | | model, `make study` |

The settled bench at tt also gives the settled filter: fo 83.4 MHz and Q
0.69 (bare biquad, from the bandpass -3 dB points), DC gain +0.86 dB. In the
drift runs every parked pair resumed and parked again, after 45 to 108
transitions. The pattern split at the port is +33 to +39 ps after a
single-bit run and -17 to -25 ps after a longer one at tt (single_run_ps,
long_run_ps).

What is not met stands in signoff/pending, with its figure and reason. The
slow corners fail on comp_bp, which samples in its integration phase and
lags 263 to 355 ps there, so Q reads high and the codes run toward 63. The
comparators also disturb the nodes that they sample (kick rows), the test of
their decision timing at 1 mV is not in the tree, two of the specification's
crossings miss (make crossings), and the model, the logic's own bench and
flow, two planted faults and the datasheet are not built yet.

### The drawn integrator

`signoff run signoff/integ.toml` in the same CI run: zero DRC errors in the
kit's KLayout deck, an LVS match (Magic and netgen), 5,925 um2, 98.9 fF of
extracted wiring, and a CMFB phase margin of 51.9 deg (tt), 52.6 deg (ss_hot), 52.7 deg (ss_cold) and 51.2 deg (ff_cold) (extracted, at X2 of
the schematic biquad, fo and Q codes 0 and 63). Its planted fault (a finger of
the input pair wired to the other side) is caught by LVS. The kit's own
KLayout LVS (`make lvs-kit`) also matches. It merges parallel fingers and
drops the shorted dummies, where Magic keeps them, and neither flags the
other's choice. doc/integ_layout.png is the layout, drawn by `make
layout-png`.

### Simulation cost

The same CI run took 48.4 minutes of wall time for `make check` (48.5 for
the whole of `.ci/run`) and 275.6 CPU-minutes (user plus sys) on 8 cores, over
the aims of 30 minutes and 180 CPU-minutes. A machine with 2 cores would need
about 140 minutes and would be cut off at CI's 120. The shares:

| bench | runs | CPU-minutes | note |
|---|---|---|---|
| loop | 17 | 139.1 | 190 to 203 accepted points per bit, 383 to 629 s a run; a run that does not park gives up after 255 bits (437 to 534 s) |
| comparators | 30 seeds at tt | 27.8 | about 55 s a seed |
| drift, settled, cmfb, integ.toml, unit tests | 2, 4, 4, 1 | 103 (the rest) | each drift sample runs two acquisitions and two parked runs, about 40 CPU-minutes |
| idd, startup and its planted fault | 1, 4, 4 | 5.4 | |

A loop run alone on the machine at tt takes 370 s for 41,335 points. Four
solver settings were tried against it and none was cheaper at equal figures
(doc/design_notes.rst), so the cost stays open. The delay_typical run gave
+11.35 ps in both CI runs of this session. A run with a tightened tolerance,
to show that the figures do not move with it, has not been made yet.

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
