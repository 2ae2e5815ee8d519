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

RESULTS_TABLE

## Running it

On a fresh machine of this kind, from the repository root:

| what | command |
|---|---|
| the closed loop at the typical corner (settled codes, delay, settling from both starts) | `make loop` |
| the tests (what CI runs) | `.ci/run`, which installs the packages and then runs `make check` |

`make check` builds the stimulus and the co-simulated logic from source, runs
the unit tests (`python3 -m pytest`), then `signoff run signoff/riofil.toml`,
whole. `make study` runs the behavioural study of the park rule, and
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
