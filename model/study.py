#!/usr/bin/env python3
"""Behavioural study of the fo and Q park on a biquad with the output pole, under the transistors' conditions."""

import argparse
import itertools
import multiprocessing
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from loop import settle  # noqa: E402
from park import Adapt, CODE_MAX, PARK  # noqa: E402
from riofil.measure import code_wander  # noqa: E402
from riofil.predict import DAC_BASE, FO_EXPONENT  # noqa: E402
from plant import (AMPLITUDE, TARGET, VREF_RATIO, Biquad, prbs7, ramp_end,  # noqa: E402
                   ramp_start, settled_response)

W_BARE = 2 * np.pi * 70e6
Q_BARE = 0.7
SLOPE = 57e6
SETTLE_LIMIT = 64
SETTLE_P95 = 48
ACQUIRE_GOAL = 100
ACQUIRE_LIMIT = 400
HOLD_BITS = 635
DRIFT_BITS = 1600
DRIFT_SPAN = 0.04
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Transistor conditions at each corner's settled codes: the nominal die's
# settled codes (CI run of 22538c1), the lowpass comparator's lag at those
# codes (comparators bench by hand, at code 32 where the settled code was not
# run), and the four classes' crossing delays about their mean in the delay
# window of each corner's nominal loop run from reset (falling after a long
# run, falling after a single bit, rising after a long run, rising after a
# single bit; hand runs of the loop bench on the pair park, extracted
# integrator).
CORNERS = {
    "tt": {"fo": 29, "q": 31, "lag": -5e-12, "split": (-3.4e-12, 8.3e-12, -3.3e-12, -1.5e-12)},
    "ss_hot": {"fo": 53, "q": 34, "lag": 93e-12, "split": (-12.9e-12, 15.4e-12, -12.8e-12, 10.3e-12)},
    "ss_cold": {"fo": 48, "q": 35, "lag": 42e-12, "split": (-16.8e-12, 23.1e-12, -17.1e-12, 10.8e-12)},
    "ff_cold": {"fo": 14, "q": 24, "lag": -28e-12, "split": (13.0e-12, -6.7e-12, 13.3e-12, -19.6e-12)},
}
# comparator offset sigma over 30 seeds (comparators bench), and the decision
# noise: the port's integrated noise from the settled bench's .noise (0.46 to
# 0.72 mVrms), an estimate
SIGMA_LP = 2.49e-3
SIGMA_BP = 4.09e-3
# the comparators' 3-sigma offsets in the architecture's budget
LP_BUDGET = 6e-3
BP_BUDGET = 8e-3
NOISE = 0.7e-3


def optimum():
    """wo and Q where the mean delay is the target and the mean X1 at the sample is VREF."""
    def residual(v):
        delays, x1, _ = settled_response(W_BARE * v[0], Q_BARE * v[1])
        return np.array([(delays.mean() - TARGET) * 1e9, x1.mean() / AMPLITUDE - VREF_RATIO])

    v = np.array([1.07, 1.0])
    for _ in range(5):
        r = residual(v)
        jacobian = np.zeros((2, 2))
        for k in range(2):
            dv = v.copy()
            dv[k] *= 1.001
            jacobian[:, k] = (residual(dv) - r) / (v[k] * 0.001)
        v = v - np.linalg.solve(jacobian, r)
    return W_BARE * v[0], Q_BARE * v[1]


class Case:
    """One die and data phase: optimum codes (fractional), offsets, lag, class split and noise."""

    def __init__(self, fo_opt, q_opt, phase=0, lp_offset=0.0, bp_offset=0.0, lag=0.0,
                 corner=None, split=None, noise=0.0, seed=1):
        self.fo_opt, self.q_opt = fo_opt, q_opt
        self.phase = phase
        self.lp_offset, self.bp_offset = lp_offset, bp_offset
        self.lag = lag
        self.corner = corner
        self.split = split
        self.noise = noise
        self.seed = seed


class Loop:
    """The biquad, the two comparators and the logic, one bit at a time.

    With a corner, the fo law is the DAC's (base plus code to a power) and
    each class's crossing is moved to the transistors' split by a per-class
    threshold on the lowpass comparator.
    """

    def __init__(self, case, wo_opt, q_value, adapt):
        if case.corner is None:
            base, exponent = 17.0, 0.5
        else:
            base, exponent = float(DAC_BASE), FO_EXPONENT
        fo_scale = wo_opt / (base + case.fo_opt) ** exponent
        q_scale = q_value * 1.02 ** case.q_opt
        self.case = case
        self.biquad = Biquad(fo_scale, q_scale, case.lag, base, exponent)
        self.bits = prbs7(case.phase)
        self.adapt = adapt
        self.class_threshold = np.zeros(4)
        if case.split is not None:
            delays, _, classes = settled_response(wo_opt, q_value, lag=case.lag)
            for k in range(4):
                ideal = delays[classes == k].mean() - delays.mean()
                polarity = 1.0 if k >= 2 else -1.0
                self.class_threshold[k] = -polarity * SLOPE * (case.split[k] - ideal)
        self.rng = np.random.default_rng(case.seed)
        self.z = np.zeros(5)
        self.z[:3] = AMPLITUDE if self.bits[-1] else -AMPLITUDE
        self.n = 0
        self.log = []
        self.trace = []

    def codes(self):
        return self.adapt.fo.code, self.adapt.q.code

    def parked(self):
        return self.adapt.fo.state == PARK and self.adapt.q.state == PARK

    def bit(self, preset=None, frozen=False):
        bit = self.bits[self.n % len(self.bits)]
        previous = self.bits[(self.n - 1) % len(self.bits)]
        before = self.bits[(self.n - 2) % len(self.bits)]
        cls = (2 if bit else 0) + (1 if previous != before else 0)
        fo, q = self.codes()
        ramp, to_sample, to_fall, to_next = self.biquad.matrices(fo, q)
        z = ramp_end(ramp @ ramp_start(self.z, previous, bit), bit)
        z = to_sample @ z
        vref = VREF_RATIO * AMPLITUDE
        noise_lp, noise_bp = self.rng.normal(0.0, self.case.noise, 2) if self.case.noise else (0.0, 0.0)
        dec_lp = z[2] + self.case.lp_offset + self.class_threshold[cls] + noise_lp > 0
        dec_bp = z[0] + self.case.bp_offset + noise_bp > (vref if bit else -vref)
        z = to_fall @ z
        if not frozen:
            self.log.append((bit, dec_lp, dec_bp, preset))
            self.adapt.step(bit, dec_lp, dec_bp, preset)
        fo, q = self.codes()
        self.trace.append((fo, q))
        self.z = self.biquad.matrices(fo, q)[3] @ z
        self.n += 1
        return bit != previous

    def settle(self, limit, preset=None):
        return settle(self, limit, preset)

    def hold(self, bits):
        start = len(self.trace)
        for _ in range(bits):
            self.bit()
        held = self.trace[start:]
        return code_wander([c[0] for c in held]), code_wander([c[1] for c in held]), held

    def delay_of(self, codes):
        delays, _, _ = settled_response(self.biquad.wo(codes[0]), self.biquad.q(codes[1]))
        return delays.mean()

    def delay_error(self, held=None):
        """Delay less the lagged target, in ps, at the present codes or averaged over held codes."""
        if held is None:
            held = [self.codes()]
        cache = {}
        total = 0.0
        for codes in held:
            if codes not in cache:
                cache[codes] = self.delay_of(codes)
            total += cache[codes]
        return (total / len(held) - TARGET - self.case.lag) * 1e12

    def fo_step_ps(self):
        code = self.case.fo_opt
        q = self.biquad.q(self.case.q_opt)
        low = settled_response(self.biquad.wo(code - 0.5), q)[0].mean()
        high = settled_response(self.biquad.wo(code + 0.5), q)[0].mean()
        return (low - high) * 1e12

    def flips(self):
        """Each fo class's flip code, apparent to the comparator, and the noise in codes."""
        step = self.fo_step_ps() * 1e-12
        delays, _, classes = settled_response(self.biquad.wo(self.case.fo_opt), self.biquad.q(self.case.q_opt),
                                              lag=self.case.lag)
        flips = []
        for k in range(4):
            polarity = 1.0 if k >= 2 else -1.0
            shift = delays[classes == k].mean() - delays.mean()
            shift -= polarity * (self.case.lp_offset + self.class_threshold[k]) / SLOPE
            flips.append(self.case.fo_opt + shift / step)
        return flips, self.case.noise / SLOPE / step

    def span_exists(self):
        """True where a code lies inside the flips' span, three noise sigma from every flip."""
        flips, noise = self.flips()
        margin = 3 * noise
        low, high = min(flips) + margin, max(flips) - margin
        return np.floor(high) > low and np.floor(high) >= np.ceil(low)


def run_case(case, wo_opt, q_value, resume):
    """Acquire from reset, hold, then restart from the settled codes +8 and -8."""
    adapt = Adapt(1, resume)
    loop = Loop(case, wo_opt, q_value, adapt)
    for _ in range(4):
        loop.bit(frozen=True)
    result = {"acquire": loop.settle(ACQUIRE_LIMIT), "step": loop.fo_step_ps(), "span": loop.span_exists()}
    if result["acquire"] is None:
        result["error"] = loop.delay_error()
        return result, loop
    settled = loop.codes()
    result["settled"] = settled
    fo_wander, q_wander, held = loop.hold(HOLD_BITS)
    result["wander"] = (fo_wander, q_wander)
    result["error"] = loop.delay_error(held)
    for offset in (8, -8):
        start = tuple(min(max(c + offset, 0), CODE_MAX) for c in settled)
        count = loop.settle(ACQUIRE_LIMIT, preset=start)
        codes = loop.codes()
        _, _, held = loop.hold(2 * 127)
        result[offset] = (count, max(abs(codes[0] - settled[0]), abs(codes[1] - settled[1])),
                          loop.delay_error(held))
    return result, loop


def grid_case(case, wo_opt, q_value, resume):
    """run_case's figures alone, so that a worker sends back no loop and its logs."""
    return run_case(case, wo_opt, q_value, resume)[0]


# drift of the optimum with the codes parked

def drift_run(loop, direction, steps=80):
    """Park, then ramp fo by DRIFT_SPAN over DRIFT_BITS in steps.

    Returns the worst delay error over each step's bits (less the lagged
    target), the error over one period after the ramp, and the codes before
    and after the ramp, or None if the loop never parked."""
    for _ in range(4):
        loop.bit(frozen=True)
    if loop.settle(ACQUIRE_LIMIT) is None:
        return None
    for _ in range(HOLD_BITS // 5):
        loop.bit()
    base = loop.biquad.fo_scale
    first = loop.codes()
    worst = 0.0
    for k in range(1, steps + 1):
        loop.biquad.fo_scale = base * (1 + direction * DRIFT_SPAN * k / steps)
        loop.biquad.cache.clear()
        start = len(loop.trace)
        for _ in range(DRIFT_BITS // steps):
            loop.bit()
        worst = max(worst, loop.delay_error(loop.trace[start:]), key=abs)
    _, _, held = loop.hold(127)
    final = loop.delay_error(held)
    return worst, final, first, loop.codes()


def drift_log(loop):
    drift_run(loop, 1, steps=20)


def drift_table(wo_opt, q_value, quick):
    print("\n== drift: fo moved by +-%.0f%% over %d bits after parking ==" % (DRIFT_SPAN * 100, DRIFT_BITS))
    print("Delay is the mean over each step's bits less the lagged target, worst over the ramp;")
    print("after is the mean over one period at the end. comp_bp offset as listed.")
    print("corner   comp_lp mV  comp_bp mV  ramp  worst ps  after ps  codes")
    corners = ("tt", "ff_cold") if quick else tuple(CORNERS)
    offsets = ((0.0, 0.0), (3 * SIGMA_LP, 0.0), (-3 * SIGMA_LP, 0.0), (3 * SIGMA_LP, 3 * SIGMA_BP))
    if quick:
        offsets = offsets[:2]
    rows = []
    for name in corners:
        for lp, bp in offsets:
            for direction in (1, -1):
                case = corner_case(name, 0.37, 0.61, 26, lp, bp)
                loop = Loop(case, wo_opt, q_value, Adapt())
                outcome = drift_run(loop, direction)
                if outcome is None:
                    print("%-8s %10.2f  %10.2f  %+4d  not parked" % (name, lp * 1e3, bp * 1e3, direction))
                    rows.append(None)
                    continue
                worst, final, first, last = outcome
                rows.append(worst)
                print("%-8s %10.2f  %10.2f  %+4d  %8.0f  %8.0f  %s -> %s"
                      % (name, lp * 1e3, bp * 1e3, direction, worst, final, first, last))
    missed = sum(1 for r in rows if r is None or abs(r) > 200)
    print("drift runs with the delay beyond 200 ps or never parked: %d of %d" % (missed, len(rows)))


# legacy rule for the review case: the first edge is taken where the first disagreement is seen

class FirstDisagreement:
    """fo alone, Q held parked at its code."""

    def __init__(self, q_code):
        self.fo = type("Code", (), {})()
        self.q = type("Code", (), {})()
        self.fo.code, self.fo.state = 32, "walk"
        self.q.code, self.q.state = q_code, PARK
        self.direction = 0
        self.marks = set()
        self.data_last = False
        self.trans_last = False

    def step(self, data, dec_lp, dec_bp, preset=None):
        transition = data != self.data_last
        cls = (2 if data else 0) + (1 if self.trans_last else 0)
        self.data_last, self.trans_last = data, transition
        if not transition or self.fo.state == PARK:
            return
        step = -1 if dec_lp == data else 1
        if self.fo.state == "walk":
            if self.direction == 0:
                self.direction = step
            if step == self.direction:
                self.fo.code += step
            else:
                self.first = self.fo.code
                self.fo.state = "cross"
        elif step == -self.direction:
            self.marks.add(cls)
            if len(self.marks) == 4:
                last = self.fo.code + step
                self.fo.code = (self.first + last + 1) >> 1
                self.fo.state = PARK
        else:
            self.marks = set()
            self.fo.code += step


def review_case(wo_opt, q_value, resume, phases):
    """fo alone with Q parked, 4 mV on comp_lp, the fo optimum where one LSB is about 45 ps."""
    fo_opt, q_opt = 19.6, 32
    rows = []
    for phase in phases:
        case = Case(fo_opt, q_opt, phase, lp_offset=4e-3)
        row = [phase]
        for controller in (FirstDisagreement(q_opt), Adapt(1, resume)):
            if isinstance(controller, Adapt):
                controller.q.state = PARK
                controller.q.code = q_opt
            loop = Loop(case, wo_opt, q_value, controller)
            for _ in range(4):
                loop.bit(frozen=True)
            transitions = 0
            while controller.fo.state != PARK and transitions < ACQUIRE_LIMIT:
                transitions += loop.bit()
            row += [controller.fo.code, transitions, loop.delay_error()]
        rows.append(row)
    return rows, Loop(Case(fo_opt, q_opt), wo_opt, q_value, Adapt())


def class_flips(loop, lp_offset):
    """Mean delay, about the target, at which each fo class changes its decision."""
    fo_code = loop.case.fo_opt
    delays, _, classes = settled_response(loop.biquad.wo(fo_code), loop.biquad.q(loop.case.q_opt))
    skew = lp_offset / SLOPE
    flips = []
    for k, name in enumerate(("falling, long run", "falling, single", "rising, long run", "rising, single")):
        apparent = delays[classes == k].mean() - delays.mean() + (-skew if k >= 2 else skew)
        flips.append((name, -apparent * 1e12))
    return flips


def q_span_lsb(loop, bp_offset):
    """Width in q LSB of the span that comp_bp's offset opens: the rising and
    falling classes flip where |X1| is VREF less and VREF plus the offset."""
    q = loop.case.q_opt
    x1 = [settled_response(loop.biquad.wo(loop.case.fo_opt), loop.biquad.q(c))[1].mean()
          for c in (q - 0.5, q + 0.5)]
    return 2 * bp_offset / abs(x1[1] - x1[0])


# grid under the transistors' conditions

def corner_case(name, fo_fraction, q_fraction, phase, lp, bp, seed=1, noise=NOISE):
    corner = CORNERS[name]
    return Case(corner["fo"] + fo_fraction, corner["q"] + q_fraction, phase, lp, bp, corner["lag"],
                corner=name, split=corner["split"], noise=noise, seed=seed)


def grid(quick):
    if quick:
        lp_steps = (-3, 0, 3)
        bp_steps = (0, 3)
        fractions = ((0.5, 0.4),)
        phases = (26,)
        corners = ("tt", "ff_cold")
    else:
        lp_steps = (-3, -2, -1, -0.5, 0, 0.5, 1, 2, 3)
        bp_steps = (-3, -1, 0, 1, 3)
        fractions = ((0.1, 0.4), (0.5, 0.9), (0.9, 0.2))
        phases = (0, 63)
        corners = tuple(CORNERS)
    cases = []
    for index, (name, lp, bp, (ffo, fq), phase) in enumerate(
            itertools.product(corners, lp_steps, bp_steps, fractions, phases)):
        cases.append(corner_case(name, ffo, fq, phase, lp * SIGMA_LP, bp * SIGMA_BP, seed=index + 1))
    return cases


def percentiles(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        return "no cases"
    q = np.percentile(values, [0, 5, 50, 95, 100])
    return "min %6.1f  p5 %6.1f  median %6.1f  p95 %6.1f  max %6.1f" % tuple(q)


def report_grid(results, resume, wo_opt, q_value):
    print("\n== grid, resume %d: %d cases ==" % (resume, len(results)))
    print("comp_lp offsets -3 to +3 sigma of %.2f mV, comp_bp -3 to +3 sigma of %.2f mV, decision noise %.1f mV"
          % (SIGMA_LP * 1e3, SIGMA_BP * 1e3, NOISE * 1e3))
    misses = []

    def off_target(r):
        return "settled" in r and abs(r["error"]) > 0.5 * r["step"] + 20

    for name in dict.fromkeys(r["case"].corner for r in results):
        chosen = [r for r in results if r["case"].corner == name]
        step = np.mean([r["step"] for r in chosen])
        print("\n%s: fo step %.1f ps per LSB at code %d, lag %+.0f ps"
              % (name, step, CORNERS[name]["fo"], CORNERS[name]["lag"] * 1e12))
        loop = Loop(corner_case(name, 0.5, 0.4, 0, 0.0, 0.0), wo_opt, q_value, Adapt(1, resume))
        print("  q span that comp_bp's offset opens: %.1f LSB at 3 sigma (%.1f mV), %.1f LSB at %.0f mV;"
              " inside it half the classes step the code, so crossing it takes about two transitions a code"
              % (q_span_lsb(loop, 3 * SIGMA_BP), 3 * SIGMA_BP * 1e3, q_span_lsb(loop, BP_BUDGET), BP_BUDGET * 1e3))
        acquire = [r["acquire"] for r in chosen]
        failed = sum(a is None for a in acquire)
        over = sum(a is None or a > ACQUIRE_GOAL for a in acquire)
        print("  from reset:                         %s  over %d: %d, not parked: %d"
              % (percentiles([a for a in acquire if a is not None]), ACQUIRE_GOAL, over, failed))
        for offset in (8, -8):
            for group, label in ((chosen, "every case"),
                                 ([r for r in chosen if abs(r["case"].bp_offset) <= BP_BUDGET],
                                  "comp_bp within %.0f mV" % (BP_BUDGET * 1e3))):
                counts = [r[offset][0] for r in group if "settled" in r]
                missing = sum(c is None for c in counts)
                counts = [c for c in counts if c is not None]
                over = sum(c > SETTLE_LIMIT for c in counts) + missing
                p95 = np.percentile(counts, 95) if counts else float("nan")
                print("  restart %+d, %-21s %s  over %d: %d of %d"
                      % (offset, label + ":", percentiles(counts), SETTLE_LIMIT, over, len(counts) + missing))
                if over or p95 > SETTLE_P95:
                    misses.append("%s restart %+d, %s: p95 %.1f, %d over %d"
                                  % (name, offset, label, p95, over, SETTLE_LIMIT))
        errors = [r["error"] for r in chosen if "settled" in r]
        limit = 0.5 * step + 20
        beyond = [r for r in chosen if off_target(r)]
        print("  park error, ps:                     %s  beyond half a step + 20 ps: %d" % (percentiles(errors), len(beyond)))
        budget = [r for r in chosen if abs(r["case"].lp_offset) <= LP_BUDGET and abs(r["case"].bp_offset) <= BP_BUDGET]
        print("  park error within comp_lp %.0f mV and comp_bp %.0f mV:  beyond half a step + 20 ps: %d of %d"
              % (LP_BUDGET * 1e3, BP_BUDGET * 1e3,
                 sum(off_target(r) for r in budget), len(budget)))
        if beyond:
            misses.append("%s park error beyond %.0f ps in %d cases" % (name, limit, len(beyond)))
        restart_errors = [r[o][2] for r in chosen if "settled" in r for o in (8, -8) if r[o][0] is not None]
        print("  restart error, ps:                  %s" % percentiles(restart_errors))
        for span in (True, False):
            group = [r for r in chosen if "wander" in r and r["span"] == span]
            for index, code in ((0, "fo"), (1, "q")):
                counts = np.bincount([r["wander"][index] for r in group], minlength=1).tolist() if group else []
                print("  wander after the park, %s, %-15s LSB p-p 0, 1, 2...: %s"
                      % (code, "span exists" if span else "no span", counts))
            fo_limit = 0 if span else 1
            wide = sum(r["wander"][0] > fo_limit for r in group)
            if wide:
                misses.append("%s fo wander over %d LSB (%s) in %d cases"
                              % (name, fo_limit, "span" if span else "pair", wide))
    print("\ngoals missed: %d" % len(misses))
    for miss in misses:
        print("  " + miss)
    return misses


# the U1 case: a nominal die at ff_cold, classes within one fo step

def hunting_case(wo_opt, q_value, resume):
    case = corner_case("ff_cold", 0.5, 0.4, 26, 0.0, 0.0, noise=0.0)
    result, loop = run_case(case, wo_opt, q_value, resume)
    return result, loop


# RTL against the rule, cycle by cycle

TESTBENCH = """`timescale 1ns/1ps
module compare;
  reg strobe = 1'b1, rst_n = 1'b1, data = 1'b0, dec_lp = 1'b0, dec_bp = 1'b0, preset = 1'b0;
  reg [5:0] preset_fo = 6'd0, preset_q = 6'd0;
  wire [5:0] fo_code, q_code;
  wire fo_parked, q_parked, fo_rail, q_rail;
  reg [16:0] vectors [0:%(count)d];
  integer n, out;

  adapt #(.RESUME(%(resume)d)) dut (.strobe(strobe), .rst_n(rst_n), .data(data), .dec_lp(dec_lp), .dec_bp(dec_bp),
             .preset(preset), .preset_park(1'b0), .preset_fo(preset_fo), .preset_q(preset_q),
             .fo_code(fo_code), .q_code(q_code), .fo_parked(fo_parked), .q_parked(q_parked),
             .fo_rail(fo_rail), .q_rail(q_rail));

  initial begin
    $readmemh("%(vectors)s", vectors);
    out = $fopen("%(output)s", "w");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    for (n = 0; n < %(count)d; n = n + 1) begin
      #3 strobe = 1'b1;
      {preset_q, preset_fo, preset, dec_bp, dec_lp, data} = vectors[n];
      #5 strobe = 1'b0;
      #1 $fwrite(out, "%%0d %%0d %%0d %%0d %%0d %%0d\\n", fo_code, q_code, fo_parked, q_parked, fo_rail, q_rail);
      #1;
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


def compare_rtl(logs, resume, folder):
    os.makedirs(folder, exist_ok=True)
    mismatches = 0
    cycles = 0
    for index, log in enumerate(logs):
        vectors = os.path.join(folder, "vectors_%d.hex" % index)
        output = os.path.join(folder, "rtl_%d.txt" % index)
        bench = os.path.join(folder, "compare_%d.sv" % index)
        with open(vectors, "w") as f:
            for bit, dec_lp, dec_bp, preset in log:
                fo, q = preset if preset is not None else (0, 0)
                word = int(bit) | int(dec_lp) << 1 | int(dec_bp) << 2 | (preset is not None) << 3 | fo << 4 | q << 10
                f.write("%05x\n" % word)
        with open(bench, "w") as f:
            f.write(TESTBENCH % {"count": len(log), "vectors": vectors, "output": output, "resume": resume})
        binary = os.path.join(folder, "compare_%d.vvp" % index)
        sources = [os.path.join(ROOT, "rtl", name) for name in ("adapt_search.sv", "adapt.sv")] + [bench]
        subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                       check=True, capture_output=True)
        subprocess.run(["vvp", "-n", binary], check=True, capture_output=True)

        adapt = Adapt(1, resume)
        with open(output) as f:
            lines = f.read().split("\n")
        for n, (bit, dec_lp, dec_bp, preset) in enumerate(log):
            adapt.step(bit, dec_lp, dec_bp, preset)
            expected = " ".join(str(int(v)) for v in adapt.outputs())
            cycles += 1
            if lines[n] != expected:
                if mismatches < 5:
                    print("  mismatch log %d cycle %d: rtl %s python %s" % (index, n, lines[n], expected))
                mismatches += 1
    return cycles, mismatches


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--quick", action="store_true", help="few cases, for tests")
    parser.add_argument("--rtl", action="store_true", help="compare rtl/adapt.sv with the rule in Icarus")
    parser.add_argument("--resume", type=int, default=2)
    parser.add_argument("--jobs", type=int, default=1, help="worker processes for the grid")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "logic"))
    args = parser.parse_args()
    started = time.time()

    wo_opt, q_value = optimum()
    print("operating point: fo %.2f MHz (%.1f%% above the bare biquad), Q %.3f (%.1f%%)"
          % (wo_opt / 2 / np.pi / 1e6, (wo_opt / W_BARE - 1) * 100, q_value, (q_value / Q_BARE - 1) * 100))

    print("\n== review case: fo alone, Q parked, comp_lp 4 mV ==")
    rows, loop = review_case(wo_opt, q_value, args.resume, (26,) if args.quick else (0, 26, 63, 101))
    print("fo step at the optimum %.1f ps per LSB" % loop.fo_step_ps())
    for name, flip in class_flips(loop, 4e-3):
        print("  class %-18s changes at %+6.0f ps" % (name, flip))
    print("phase   first-disagreement rule: code trans error ps   class-confirmed rule: code trans error ps")
    for phase, code_a, count_a, error_a, code_b, count_b, error_b in rows:
        print("%5d   %30d %5d %8.1f   %27d %5d %8.1f" % (phase, code_a, count_a, error_a, code_b, count_b, error_b))

    print("\n== U1: nominal die at ff_cold, no offset, no noise ==")
    result, loop = hunting_case(wo_opt, q_value, args.resume)
    flips, _ = loop.flips()
    print("fo step %.1f ps per LSB; class flip codes %s" % (result["step"], ", ".join("%.2f" % f for f in flips)))
    if "settled" in result:
        print("acquired in %d transitions at %s; fo wander %d LSB, q wander %d LSB over %d bits; error %+.1f ps"
              % (result["acquire"], result["settled"], result["wander"][0], result["wander"][1], HOLD_BITS,
                 result["error"]))
        print("restarts +8 / -8: %s / %s transitions" % (result[8][0], result[-8][0]))
    else:
        print("never parked")

    cases = grid(args.quick)
    with multiprocessing.Pool(args.jobs) as pool:
        outcomes = pool.starmap(grid_case, [(case, wo_opt, q_value, args.resume) for case in cases])
    results = []
    for case, result in zip(cases, outcomes):
        result["case"] = case
        results.append(result)
    report_grid(results, args.resume, wo_opt, q_value)

    drift_table(wo_opt, q_value, args.quick)

    if args.rtl:
        logs = []
        for case in (corner_case("tt", 0.5, 0.4, 26, 0.0, 0.0), corner_case("ff_cold", 0.5, 0.4, 26, 0.0, 0.0, noise=0.0),
                     corner_case("ss_hot", 0.1, 0.9, 63, 3 * SIGMA_LP, -3 * SIGMA_BP),
                     corner_case("tt", 0.9, 0.2, 0, -3 * SIGMA_LP, 3 * SIGMA_BP),
                     Case(60.5, 59.2, 0, 12e-3, 8e-3), Case(3.5, 4.2, 0, -12e-3, -8e-3)):
            _, loop = run_case(case, wo_opt, q_value, args.resume)
            logs.append(loop.log)
        for name, lp in (("tt", 0.0), ("ss_cold", -3 * SIGMA_LP)):
            loop = Loop(corner_case(name, 0.37, 0.61, 26, lp, 0.0), wo_opt, q_value, Adapt(1, args.resume))
            drift_log(loop)
            logs.append(loop.log)
        cycles, mismatches = compare_rtl(logs, args.resume, args.folder)
        print("\n== rtl/adapt.sv against the rule ==")
        print("%d logs, %d strobe cycles, %d mismatches" % (len(logs), cycles, mismatches))

    print("\nwall time %.1f s with %d worker processes for the grid" % (time.time() - started, args.jobs))


if __name__ == "__main__":
    main()
