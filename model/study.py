#!/usr/bin/env python3
"""Behavioural study of the fo and Q park on an ideal biquad with the output pole."""

import argparse
import itertools
import os
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from park import Adapt, CODE_MAX, PARK  # noqa: E402
from riofil.measure import code_wander  # noqa: E402
from plant import (AMPLITUDE, TARGET, VREF_RATIO, Biquad, prbs7, ramp_end,  # noqa: E402
                   ramp_start, settled_response)

W_BARE = 2 * np.pi * 70e6
Q_BARE = 0.7
SLOPE = 57e6
SETTLE_LIMIT = 64
ACQUIRE_LIMIT = 400
HOLD_BITS = 635
DRIFT_BITS = 1600
DRIFT_SPAN = 0.04
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# operating point of the ideal loop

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
    def __init__(self, fo_opt, q_opt, phase=0, lp_offset=0.0, bp_offset=0.0, lag=0.0):
        self.fo_opt, self.q_opt = fo_opt, q_opt
        self.phase = phase
        self.lp_offset, self.bp_offset = lp_offset, bp_offset
        self.lag = lag


class Loop:
    """The biquad, the two comparators and the logic, one bit at a time."""

    def __init__(self, case, wo_opt, q_value, adapt):
        fo_scale = wo_opt / np.sqrt(17.0 + case.fo_opt)
        q_scale = q_value * 1.02 ** case.q_opt
        self.case = case
        self.biquad = Biquad(fo_scale, q_scale, case.lag)
        self.bits = prbs7(case.phase)
        self.adapt = adapt
        self.z = np.zeros(5)
        self.z[:3] = AMPLITUDE if self.bits[-1] else -AMPLITUDE
        self.n = 0
        self.log = []

    def codes(self):
        return self.adapt.fo.code, self.adapt.q.code

    def bit(self, preset=None, frozen=False):
        bit = self.bits[self.n % len(self.bits)]
        previous = self.bits[(self.n - 1) % len(self.bits)]
        fo, q = self.codes()
        ramp, to_sample, to_fall, to_next = self.biquad.matrices(fo, q)
        z = ramp_end(ramp @ ramp_start(self.z, previous, bit), bit)
        z = to_sample @ z
        vref = VREF_RATIO * AMPLITUDE
        dec_lp = z[2] + self.case.lp_offset > 0
        dec_bp = z[0] + self.case.bp_offset > (vref if bit else -vref)
        z = to_fall @ z
        if not frozen:
            self.log.append((bit, dec_lp, dec_bp, preset))
            self.adapt.step(bit, dec_lp, dec_bp, preset)
        fo, q = self.codes()
        self.z = self.biquad.matrices(fo, q)[3] @ z
        self.n += 1
        return bit != previous

    def settle(self, limit, preset=None):
        """Transitions until both codes park (None past the limit)."""
        transitions = 0
        if preset is not None:
            self.bit(preset)
        while transitions < limit:
            if self.bit():
                transitions += 1
            if self.adapt.fo.state == PARK and self.adapt.q.state == PARK:
                return transitions
        return None

    def hold(self, bits):
        fo_codes, q_codes = [], []
        for _ in range(bits):
            self.bit()
            fo_codes.append(self.adapt.fo.code)
            q_codes.append(self.adapt.q.code)
        return code_wander(fo_codes), code_wander(q_codes)

    def delay_error(self):
        fo, q = self.codes()
        delays, _, _ = settled_response(self.biquad.wo(fo), self.biquad.q(q))
        return (delays.mean() - TARGET) * 1e12


def run_case(case, wo_opt, q_value, confirm, resume):
    """Acquire from reset, hold, then restart from the settled codes +8 and -8."""
    adapt = Adapt(confirm, resume)
    loop = Loop(case, wo_opt, q_value, adapt)
    for _ in range(4):
        loop.bit(frozen=True)
    result = {"acquire": loop.settle(ACQUIRE_LIMIT)}
    if result["acquire"] is None:
        result["error"] = loop.delay_error()
        return result, loop
    settled = loop.codes()
    result["settled"] = settled
    result["error"] = loop.delay_error()
    result["wander"] = loop.hold(HOLD_BITS)
    result["error_held"] = loop.delay_error()
    for offset in (8, -8):
        start = tuple(min(max(c + offset, 0), CODE_MAX) for c in settled)
        count = loop.settle(ACQUIRE_LIMIT, preset=start)
        codes = loop.codes()
        result[offset] = (count, max(abs(codes[0] - settled[0]), abs(codes[1] - settled[1])),
                          loop.delay_error())
    return result, loop


# slow drift of the optimum with the codes parked

def drift_run(loop, direction, steps=80):
    """Park, then ramp fo by DRIFT_SPAN over DRIFT_BITS in steps.

    Returns one row per step: drift, codes and whether both were parked at the step's start,
    and the drift at which either code first left PARK (None if never)."""
    for _ in range(4):
        loop.bit(frozen=True)
    if loop.settle(ACQUIRE_LIMIT) is None:
        return None, None
    for _ in range(HOLD_BITS // 5):
        loop.bit()
    base = loop.biquad.fo_scale
    rows = []
    resumed = None
    for k in range(1, steps + 1):
        drift = direction * DRIFT_SPAN * k / steps
        loop.biquad.fo_scale = base * (1 + drift)
        loop.biquad.cache.clear()
        parked = loop.adapt.fo.state == PARK and loop.adapt.q.state == PARK
        rows.append((drift, loop.codes(), parked))
        for _ in range(DRIFT_BITS // steps):
            loop.bit()
            if resumed is None and not (loop.adapt.fo.state == PARK and loop.adapt.q.state == PARK):
                resumed = drift
    loop.biquad.fo_scale = base
    return rows, resumed


def drift_log(loop):
    drift_run(loop, 1, steps=20)


def settled_error(loop, codes):
    delays, _, _ = settled_response(loop.biquad.wo(codes[0]), loop.biquad.q(codes[1]))
    return (delays.mean() - TARGET) * 1e12


def drift_table(wo_opt, q_value, quick):
    print("\n== drift: fo ramped by +-%.0f%% over %d bits after parking, comp_bp offset zero =="
          % (DRIFT_SPAN * 100, DRIFT_BITS))
    print("Worst delay is the settled delay error of the parked codes at the end of each step,")
    print("over every step that began with both codes parked.")
    print("comp_lp mV  fo opt  ramp  first resume at %  worst delay parked ps  delay after ramp ps  codes")
    fractions = (0.0,) if quick else (0.0, 0.5)
    for lp in (0.0, 4.5e-3, 12e-3):
        for frac in fractions:
            for direction in (1, -1):
                case = Case(35 + frac, 28 + (frac + 0.37) % 1.0, 26, lp, 0.0)
                loop = Loop(case, wo_opt, q_value, Adapt())
                base = loop.biquad.fo_scale
                rows, resumed = drift_run(loop, direction)
                if rows is None:
                    print("%10.1f  %6.2f  %+4d  not parked" % (lp * 1e3, case.fo_opt, direction))
                    continue
                worst = 0.0
                for drift, codes, parked in rows:
                    if parked:
                        loop.biquad.fo_scale = base * (1 + drift)
                        worst = max(worst, abs(settled_error(loop, codes)), key=abs)
                loop.biquad.fo_scale = base * (1 + rows[-1][0])
                final = settled_error(loop, loop.codes())
                if not (loop.adapt.fo.state == PARK and loop.adapt.q.state == PARK):
                    final = float("nan")
                first = rows[0][1]
                print("%10.1f  %6.2f  %+4d  %17s  %21.0f  %19.0f  %s -> %s"
                      % (lp * 1e3, case.fo_opt, direction,
                         "none" if resumed is None else "%+.2f" % (resumed * 100), worst, final,
                         first, loop.codes()))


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


def review_case(wo_opt, q_value, confirm, resume, phases):
    """fo alone with Q parked, 4 mV on comp_lp, the fo optimum where one LSB is about 45 ps."""
    fo_opt, q_opt = 19.6, 32
    rows = []
    for phase in phases:
        case = Case(fo_opt, q_opt, phase, lp_offset=4e-3)
        row = [phase]
        for controller in (FirstDisagreement(q_opt), Adapt(confirm, resume)):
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


# sweeps

def percentiles(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        return "no cases"
    q = np.percentile(values, [0, 5, 50, 95, 100])
    return "min %7.1f  p5 %7.1f  median %7.1f  p95 %7.1f  max %7.1f" % tuple(q)


def offset_sets(quick):
    sets = [("zero", 0.0, 0.0, 0.0)]
    for lp in (12e-3, 4.5e-3):
        for s_lp, s_bp in itertools.product((1, -1), (1, -1)):
            sets.append(("3 sigma, lp %.1f mV" % (lp * 1e3), s_lp * lp, s_bp * 8e-3, 0.0))
    if quick:
        sets = sets[:2] + sets[5:6]
    return sets


def sweep(wo_opt, q_value, confirm, resume, quick):
    fractions = (0.0, 0.5) if quick else (0.0, 0.25, 0.5, 0.75)
    distances = ((3, -4),) if quick else ((3, -4), (-5, 2))
    phases = (26,) if quick else (0, 26, 63, 101)
    lags = (0.0, 30e-12)
    results = []
    for frac, (dfo, dq), phase, (group, lp, bp, _), lag in itertools.product(
            fractions, distances, phases, offset_sets(quick), lags):
        case = Case(32 + dfo + frac, 32 + dq + (frac + 0.37) % 1.0, phase, lp, bp, lag)
        result, loop = run_case(case, wo_opt, q_value, confirm, resume)
        result["group"] = group
        result["lag"] = lag
        result["case"] = case
        results.append(result)
    return results


def report_sweep(results, title):
    print("\n== %s ==" % title)
    print("cases %d" % len(results))
    for lag in (0.0, 30e-12):
        for group in dict.fromkeys(r["group"] for r in results):
            chosen = [r for r in results if r["group"] == group and r["lag"] == lag]
            errors = [r["error"] for r in chosen]
            errors += [r[o][2] for r in chosen if "settled" in r for o in (8, -8) if r[o][0] is not None]
            beyond = np.mean(np.abs(errors) > 100) if errors else 0.0
            print("park error, ps, offsets %-20s lag %2.0f ps: %s  beyond 100 ps %5.1f%% of %d"
                  % (group, lag * 1e12, percentiles(errors), 100 * beyond, len(errors)))

    for group in dict.fromkeys(r["group"] for r in results):
        chosen = [r for r in results if r["group"] == group]
        print("offsets %s" % group)
        acquire = [r["acquire"] for r in chosen]
        failed = sum(a is None for a in acquire)
        print("  transitions to park from reset:      %s  not parked within %d: %d"
              % (percentiles([a for a in acquire if a is not None]), ACQUIRE_LIMIT, failed))
        for offset in (8, -8):
            counts = [r[offset][0] for r in chosen if "settled" in r]
            missing = sum(c is None for c in counts)
            counts = [c for c in counts if c is not None]
            over = sum(c > SETTLE_LIMIT for c in counts) + missing
            print("  transitions to park from settled %+d: %s  over %d: %d of %d"
                  % (offset, percentiles(counts), SETTLE_LIMIT, over, len(counts) + missing))
            distance = [r[offset][1] for r in chosen if "settled" in r and r[offset][0] is not None]
            print("    re-parked code distance from the first park, LSB 0, 1, 2...: %s" % np.bincount(distance).tolist())
    print("code wander over %d bits after the first park, LSB p-p 0, 1, 2...:" % HOLD_BITS)
    for group in dict.fromkeys(r["group"] for r in results):
        chosen = [r for r in results if r["group"] == group and "wander" in r]
        for index, name in ((0, "fo"), (1, "q")):
            wander = [r["wander"][index] for r in chosen]
            print("  offsets %-20s %-2s %s" % (group, name, np.bincount(wander).tolist()))


def span_table(wo_opt, q_value):
    """Half span of the fo and Q dead-bands against comparator offset."""
    delays, x1, classes = settled_response(wo_opt, q_value)
    pattern = max(abs(delays[classes == k].mean() - delays.mean()) for k in range(4))
    _, x1_low, _ = settled_response(wo_opt, q_value / 1.02)
    x1_step = x1.mean() - x1_low.mean()
    x1_pattern = max(abs(x1[classes == k].mean() - x1.mean()) for k in range(4))
    fo_step = -(settled_response(wo_opt * 1.01, q_value)[0].mean() - delays.mean())
    print("\n== dead-band half span against offset ==")
    print("fo: pattern %.0f ps, %.1f ps per 1%% fo; q: pattern %.1f mV, %.2f mV per q LSB"
          % (pattern * 1e12, fo_step * 1e12, x1_pattern * 1e3, x1_step * 1e3))
    print("comp_lp offset mV   half span ps   fo drift ignored %")
    for offset in (0.0, 2.0, 4.0, 4.5, 6.0, 8.0, 12.0):
        half = pattern + offset * 1e-3 / SLOPE
        print("%15.1f   %12.0f   %15.1f" % (offset, half * 1e12, half / fo_step))
    print("comp_bp offset mV   half span q LSB")
    for offset in (0.0, 4.0, 8.0):
        print("%15.1f   %15.1f" % (offset, (x1_pattern + offset * 1e-3) / x1_step))


def ps_per_lsb(loop, code):
    delays = [settled_response(loop.biquad.wo(c), loop.biquad.q(loop.case.q_opt))[0].mean()
              for c in (code - 0.5, code + 0.5)]
    return (delays[0] - delays[1]) * 1e12


# RTL against the rule, cycle by cycle

TESTBENCH = """`timescale 1ns/1ps
module compare;
  reg strobe = 1'b1, rst_n = 1'b1, data = 1'b0, dec_lp = 1'b0, dec_bp = 1'b0, preset = 1'b0;
  reg [5:0] preset_fo = 6'd0, preset_q = 6'd0;
  wire [5:0] fo_code, q_code;
  wire fo_parked, q_parked, fo_rail, q_rail;
  reg [16:0] vectors [0:%(count)d];
  integer n, out;

  adapt #(.CONFIRM(%(confirm)d), .RESUME(%(resume)d)) dut (.strobe(strobe), .rst_n(rst_n), .data(data), .dec_lp(dec_lp), .dec_bp(dec_bp),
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


def compare_rtl(logs, confirm, resume, folder):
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
            f.write(TESTBENCH % {"count": len(log), "vectors": vectors, "output": output,
                                "confirm": confirm, "resume": resume})
        binary = os.path.join(folder, "compare_%d.vvp" % index)
        sources = [os.path.join(ROOT, "rtl", name) for name in ("adapt_search.sv", "adapt.sv")] + [bench]
        subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                       check=True, capture_output=True)
        subprocess.run(["vvp", "-n", binary], check=True, capture_output=True)

        adapt = Adapt(confirm, resume)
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
    parser.add_argument("--confirm", type=int, default=1)
    parser.add_argument("--resume", type=int, default=2)
    parser.add_argument("--counts", action="store_true", help="also sweep the confirm and resume counts")
    parser.add_argument("--folder", default=os.path.join(ROOT, "build", "logic"))
    args = parser.parse_args()
    started = time.process_time()

    wo_opt, q_value = optimum()
    print("operating point: fo %.2f MHz (%.1f%% above the bare biquad), Q %.3f (%.1f%%)"
          % (wo_opt / 2 / np.pi / 1e6, (wo_opt / W_BARE - 1) * 100, q_value, (q_value / Q_BARE - 1) * 100))
    span_table(wo_opt, q_value)

    print("\n== review case: fo alone, Q parked, comp_lp 4 mV ==")
    rows, loop = review_case(wo_opt, q_value, args.confirm, args.resume, (26,) if args.quick else (0, 26, 63, 101))
    print("fo step at the optimum %.1f ps per LSB" % ps_per_lsb(loop, loop.case.fo_opt))
    for name, flip in class_flips(loop, 4e-3):
        print("  class %-18s changes at %+6.0f ps" % (name, flip))
    print("phase   first-disagreement rule: code trans error ps   class-confirmed rule: code trans error ps")
    for phase, code_a, count_a, error_a, code_b, count_b, error_b in rows:
        print("%5d   %30d %5d %8.1f   %27d %5d %8.1f" % (phase, code_a, count_a, error_a, code_b, count_b, error_b))

    results = sweep(wo_opt, q_value, args.confirm, args.resume, args.quick)
    report_sweep(results, "sweep, confirm %d, resume %d" % (args.confirm, args.resume))

    drift_table(wo_opt, q_value, args.quick)

    if args.counts:
        for confirm, resume in ((1, 1), (2, 2), (1, 4)):
            report_sweep(sweep(wo_opt, q_value, confirm, resume, True),
                         "quick sweep, confirm %d, resume %d" % (confirm, resume))

    if args.rtl:
        logs = []
        for case in (Case(35.25, 28.6, 26), Case(27.75, 34.1, 63, 12e-3, -8e-3, 30e-12),
                     Case(33.5, 31.9, 101, -4.5e-3, 8e-3), Case(60.5, 59.2, 0, 12e-3, 8e-3),
                     Case(35.75, 28.12, 0), Case(27.0, 34.37, 0), Case(35.5, 28.87, 63, 0.0, 0.0, 30e-12)):
            _, loop = run_case(case, wo_opt, q_value, args.confirm, args.resume)
            logs.append(loop.log)
        for lp, direction in ((0.0, 1), (12e-3, -1)):
            loop = Loop(Case(35.5, 28.87, 26, lp, 0.0), wo_opt, q_value, Adapt(args.confirm, args.resume))
            drift_log(loop)
            logs.append(loop.log)
        cycles, mismatches = compare_rtl(logs, args.confirm, args.resume, args.folder)
        print("\n== rtl/adapt.sv against the rule ==")
        print("%d logs, %d strobe cycles, %d mismatches" % (len(logs), cycles, mismatches))

    print("\ncpu time %.1f s" % (time.process_time() - started))


if __name__ == "__main__":
    main()
