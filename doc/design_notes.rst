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
