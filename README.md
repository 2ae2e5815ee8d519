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
  inp/inn --> Gmi -->(X1, C1)--> Gm12 -->(X2, C2)--> Gmo + R --> outp/outn --> comp_lp --> dec_lp
                      ^   |  ^                |                                  ^
                      |   |  +---- Gm21 <-----+                    strobe --> strobebuf
               GmQ <--+   +--> comp_bp (X1 against +-VREF, swapped by data) --> dec_bp
               q_code ^
  data, strobe, dec_lp, dec_bp --> adapt (SystemVerilog) --> fo_code, q_code
```

## Results

All figures below come from the schematics (no layout is drawn yet), with
the logic co-simulated as RTL, in the `signoff run signoff/riofil.toml` of CI
on the commit that returned comp_bp to its version without sampling switches
(run in a fresh clone, 2026-12-20), unless a row names another run. The
study figures come from the behavioural model (`make study`).

| row (limit) | tt | ss_hot | ss_cold | ff_cold | source |
|---|---|---|---|---|---|
| settled delay, typical (within +-100 ps) | +0.7 ps | | | | schematic, loop bench |
| settled delay, corners with 2 mismatch seeds (within +-200 ps) | +27.0, -9.6 ps | +228.7 ps (seed 2), seed 1 did not park | -125.7 ps (seed 1), seed 2 stopped with a time step too small at 1.12 us | -50.6, -46.9 ps | schematic, loop bench |
| settling from +8 / -8 LSB (at most 64 transitions, re-park within 1 LSB) | 41 / 41 | did not park again | 33 / 29, fo_code on the rail at 63 | 49 / 49 | schematic, loop bench |
| settled codes (fo, q) | 33, 33 | 60, 55 | 59 to 63, 45 to 48 | 12 to 16, 24 to 28 | schematic, loop bench |
| response at 250 MHz below DC (at least 18 dB) | 21.4 dB | no park | 20.8 dB | 21.5 dB | schematic, settled bench |
| HD3 at 300 mVppd, 10 MHz (at most -34 dBc) | -42.3 dBc | no park | -43.4 dBc | -33.2 dBc | schematic, settled bench |
| output noise, 1 kHz to 1 GHz (stretch, at most 0.8 mVrms) | 0.47 mV | no park | 0.49 mV | 0.34 mV | schematic, .noise estimate |
| CMFB phase margin, worst node and code extreme (at least 50 deg) | 54.3 deg | 54.9 deg | 55.2 deg | 53.3 deg | schematic, cmfb bench |
| start-up, worst CM error (at most 50 mV) | 10.9 mV | 22.4 mV | 11.7 mV | 5.8 mV | schematic, startup bench |
| supply current at codes 63, 63 (at most 2.2 mA) | 1.18 mA | | | | schematic, idd bench |
| comparator offset sigma, 30 seeds (stretch) | lp 4.6 mV, bp 4.4 mV | | | | schematic, comparators bench |
| park error over 576 cases, offsets 0 and 3 sigma, lag 0 and 30 ps | -30 to +50 ps, none beyond +-100 ps | | | | model, `make study` |
| settling from +-8, zero offset, 128 restarts | 40 to 63 transitions, median 47 to 49 | | | | model, `make study` |
| fo code wander after the park, 635 bits | 0 LSB in all 576 cases | | | | model, `make study` |

The settled bench at tt also gives the settled filter: fo 80.8 MHz and Q
0.70 (bare biquad, from the bandpass -3 dB points), DC gain -0.93 dB.

What is not met stands in signoff/pending, with its figure and reason: the
slow corners, where comp_bp's lag reads Q too high (ss_hot does not park,
and ss_cold parks with fo_code on the rail), HD3 at ff_cold, the model, the
logic's own bench and flow, the drawn integrator and the datasheet.

### Simulation cost

A closed-loop run simulates about 210 MOSFETs with the logic co-simulated.
At tt the delay run takes 217 bits at 191 accepted points per bit, 454 s of
CPU, and each restart run 175 bits and 305 s, measured in CI with 8 runs
sharing the 8 cores (the loop bench prints cpu_s and points_per_bit). A run
alone on the machine is about a quarter faster. The whole CI run took
28.7 minutes (1722 s) on 8 cores.

## Running it

On a fresh machine of this kind, from the repository root:

| what | command |
|---|---|
| the closed loop at the typical corner (settled codes, delay, settling from both starts) | `make loop` |
| the tests (what CI runs) | `.ci/run`, which installs the packages and then runs `make check` |

`make check` builds the stimulus and the co-simulated logic from source, runs
the unit tests (`python3 -m pytest`), then `signoff run signoff/riofil.toml`,
whole. `make study` runs the behavioural study of the park rule and rewrites its
tables in doc/park_study.txt, and
`make pending` prints what is not met yet.

The project needs the machine's `signoff` command (it is the project's
sign-off, and the project does not copy or wrap it), ngspice 45 with d_cosim
and Icarus Verilog (for the co-simulated logic), Verilator and Yosys (for
the logic's lint), and Python 3 with numpy, pytest and matplotlib from PyPI.
The last line that `signoff run` prints is the verdict, and only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure stands in
signoff/pending, which lists every row not met and every part not built yet.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | one subcircuit per block; biquad and riofil are the levels above, included by the benches |
| rtl/ | the adaptation logic (adapt, adapt_search) and the bench wrapper used in the loop deck |
| benches/ | the ngspice decks and command benches that signoff runs |
| riofil/ | Python measurements (delay, settling, code wander, HD3) and the PRBS-7 stimulus |
| model/ | the behavioural study of the park rule, which grows into the loop model |
| sizing/ | the gm/ID sweep and the sizing script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design notes and the design-review table |
| tests/ | unit tests, test cases and planted faults |
