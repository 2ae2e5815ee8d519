The loop model
==============

The loop model (model/loop.py and model/sweep.py) runs the biquad, both
comparators and the park rule of model/park.py one bit at a time, with every
parameter taken from the model bench's own block benches at the corner
(benches/model.py). It is fast enough for records of 20,000 transitions over
the comparators' offsets, which the transistor loop can't run in CI, and it
is held to the transistors on one figure: the fo code that it settles on.

The filter
----------

The biquad is three differential nodes: X1 (the bandpass node, C1), X2 (the
lowpass node, C2) and the port output (Co, the diode load and the port's
100 fF). Their node equations are

.. math::

   C_1 \dot x_1 = g_{mi} u - (g_{mq} + g_1) x_1 - g_{m21} x_2

   C_2 \dot x_2 = g_{m12} x_1 - g_2 x_2

   C_o \dot y = g_{mo} x_2 - g_L y

and the model carries each term as a rate, a conductance over its node's
capacitance:

=========  ============================  ==========================================
symbol     rate                          what sets it
=========  ============================  ==========================================
w_i        g_mi / C1                     Gmi, input to X1
w_q        (g_mq + g_1) / C1             GmQ's slices at the q code, and X1's leakage
w_21       g_m21 / C1                    Gm21, X2 back to X1
w_12       g_m12 / C2                    Gm12, the drawn integrator
w_2        g_2 / C2                      X2's leakage
w_o        g_mo / Co                     Gmo with the diode load's sources
w_L        g_L / Co                      the diode load: the output pole
=========  ============================  ==========================================

The output stage's gain is w_o / w_L. The bench measures the rates in place:
the frozen top (every block as in the loop, codes tied, strobe held low) is
driven at 40 to 120 MHz, and each node equation is fitted by least squares to
the four nodes' complex voltages, at nine fo codes by nine q codes. Between
them each rate is linear in the DAC's current along fo (the DAC's table,
from the replica's current at all 64 codes) and linear in the q code. u is
the data source's 300 mVppd NRZ with 150 ps edges, and each bit is one exact
update of the state (matrix exponentials, cached per code pair), so no time
step is taken.

The rates are small-signal. At 300 mVppd the transistors cross earlier than
at small swing, so the bench also runs the frozen top on 150 bits of PRBS-7
at its predicted codes, and every rate is multiplied by the one factor (the
large-signal speed) that gives the model the same delay there.

The comparators
---------------

comp_lp decides on y and comp_bp on x1 against plus or minus VREF, the sign
of the new bit, each at its own sampling instant (the strobe plus its lag).
The bench takes each comparator's lag, offset and VREF error from the
comparators bench's deck at the predicted fo code, its memory of the last
decision from benches/memory.inc (thresholds after a high and after a low
decision), and its decision noise as the filter's integrated noise at the
sampled node plus the preamp's input-referred noise, both .noise estimates
(benches/comp_noise.inc; the StrongARM's own noise is not in it, since
ngspice has no noise analysis of a clocked circuit). The comparators decide
at every strobe, as the circuit does, so memory sees the decisions of bits
without a transition too.

What the bench prints
---------------------

=====================  =========================================================
figure                 meaning
=====================  =========================================================
fo_code_error_lsb      the model's settled fo code, nominal die from reset, less
                       the transistors' from the model's codes to their park
wander_lsb             the largest peak-to-peak fo code over records of 20,000
                       transitions after the park: offsets at 0 and 3 sigma of
                       each comparator, each sign and both, four PRBS-7 phases
sigma_lp_mv            the sigma the sweep reaches three times of (2.6 mV), held
sigma_bp_mv            at or above the comparators bench's by the goals (4.3 mV)
drift_parked_ps        the delay while codes parked at one end of 1.08 V, -40 C
                       and 1.32 V, 125 C are held at the other, with the rates
                       and comparator timing of each end at the predicted codes
=====================  =========================================================

wander.csv and drift.csv in each run folder hold every record, and
parameters.json every parameter that the model read. `make model-sweep`
runs the longer sweeps on those parameters (offsets on a 7 by 7 grid,
PRBS-15 and random data, the strobe moved by 50 ps each way) and writes
doc/model_sweep.txt.
