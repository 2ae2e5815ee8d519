"""Model bench: block benches at the corner, the loop model on their parameters, one transistor acquisition."""

import json
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(1, str(ROOT / "model"))

from riofil import bench, measure, prbs  # noqa: E402
from riofil.acquire import acquire  # noqa: E402
from riofil.deck import inline  # noqa: E402
from riofil.frozen import frozen  # noqa: E402
from riofil.predict import start_codes  # noqa: E402
from riofil.waveform import read_table  # noqa: E402

import loop as model  # noqa: E402
import sweep  # noqa: E402

NAME = "model"
RATE_FO = (0, 8, 16, 24, 32, 40, 48, 56, 63)
RATE_Q = (0, 8, 16, 24, 32, 40, 48, 56, 63)
FREQUENCIES = "lin 5 40meg 120meg"
START_NS = 20.0
DRIFT_ENDS = {"low": (1.08, -40.0), "high": (1.32, 125.0)}
NODES = {
    "u": ("inp", "inn"),
    "x1": ("xdut.x1p", "xdut.x1n"),
    "x2": ("xdut.xbiquad.x2p", "xdut.xbiquad.x2n"),
    "y": ("outp", "outn"),
}


def run_deck(directory, name, body):
    return bench.run_deck(NAME, directory, name, body, ROOT)


def printed(output, name):
    return bench.printed(output, name, NAME)


# DAC: the replica's current and vcm at every code

def dac_table(directory):
    lines = ["vbias vdda 0 {vdd}", "vvddd vddd 0 {vddd}", "xbias ibias vdda 0 bias",
             "xdac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdda 0 fodac"]
    lines += [f"vfo{bit} fo{bit} 0 0" for bit in range(6)]
    # printed after the last operating point, so that no solver note falls inside a line
    control = [".control", "set num_threads=1", f"let current = vector({model.CODES})",
               f"let common = vector({model.CODES})"]
    for code in range(model.CODES):
        for bit in range(6):
            control.append(f"alter vfo{bit} dc={'$&vddd_m' if (code >> bit) & 1 else 0}")
        control += ["op", f"let current[{code}] = @n.xdac.xmr.nsg13_lv_nmos[ids]", f"let common[{code}] = v(vcm)"]
    control += ["let code = 0", f"while code < {model.CODES}", "let amps = current[code]", "let volts = common[code]",
                'echo "dac_table $&code $&amps $&volts"', "let code = code + 1", "end", ".endc"]
    body = "\n".join(lines) + "\n.csparam vddd_m={vddd}\n" + "\n".join(control) + "\n"
    output = run_deck(directory, "dac", body)
    table = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "dac_table":
            table[int(float(fields[1]))] = (float(fields[2]), float(fields[3]))
    missing = [code for code in range(model.CODES) if code not in table]
    if missing:
        raise bench.BenchError(f"{NAME}: the DAC table has no code {missing[0]}")
    current = [table[code][0] for code in range(model.CODES)]
    vcm = [table[code][1] for code in range(model.CODES)]
    return current, vcm


# filter: node rates in place from the frozen top's AC response

def code_lines(fo_code, q_code):
    lines = []
    for prefix, code in (("fo", fo_code), ("q", q_code)):
        for bit in range(6):
            lines.append(f"alter v{prefix}{bit} dc={'$&vddd_m' if (code >> bit) & 1 else 0}")
    return lines


def response_lines(name):
    lines = [f"ac {FREQUENCIES}"]
    columns = []
    for node, (plus, minus) in NODES.items():
        lines.append(f"let {node}_re = real(v({plus}) - v({minus}))")
        lines.append(f"let {node}_im = imag(v({plus}) - v({minus}))")
        columns += [f"{node}_re", f"{node}_im"]
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12", f"wrdata {name}.dat " + " ".join(columns)]
    return lines


def read_response(directory, name):
    table = read_table(directory / f"{name}.dat", [f"{node}_{part}" for node in NODES for part in ("re", "im")],
                       scale="frequency")
    return 2 * np.pi * table["frequency"], {node: table[f"{node}_re"] + 1j * table[f"{node}_im"] for node in NODES}


def fit_rates(omega, v):
    """Least-squares rates of the three node equations from the complex node voltages."""
    def solve(columns, target):
        a = np.vstack([np.column_stack([c.real for c in columns]), np.column_stack([c.imag for c in columns])])
        b = np.concatenate([target.real, target.imag])
        solution, residual, _, _ = np.linalg.lstsq(a, b, rcond=None)
        scale = np.linalg.norm(b)
        return solution, float(np.sqrt(residual[0]) / scale) if residual.size else 0.0

    s = 1j * omega
    x1_rates, x1_error = solve([v["u"], -v["x1"], -v["x2"]], s * v["x1"])
    x2_rates, x2_error = solve([v["x1"], -v["x2"]], s * v["x2"])
    y_rates, y_error = solve([v["x2"], -v["y"]], s * v["y"])
    rates = dict(zip(("w_i", "w_q", "w_21"), x1_rates))
    rates.update(zip(("w_12", "w_2"), x2_rates))
    rates.update(zip(("w_o", "w_L"), y_rates))
    rates = {name: float(value) for name, value in rates.items()}
    rates["fit_error"] = max(x1_error, x2_error, y_error)
    return rates


def filter_rates(directory, settled):
    """Rates at the measured code grid and at the predicted codes, and the noise at the predicted codes."""
    pairs = [(fo, q) for q in RATE_Q for fo in RATE_FO]
    body = frozen(ROOT, 32, 32, "vdatasig datasig 0 dc 0 ac 1", alterable=True) + ".csparam vddd_m={vddd}\n"
    control = [".control", "set num_threads=1", "option sparse"]
    for fo, q in pairs + [settled]:
        control += code_lines(fo, q) + response_lines(f"rates_{fo}_{q}")
    control += code_lines(*settled)
    for node, (plus, minus) in (("y", NODES["y"]), ("x1", NODES["x1"])):
        # the integrated noise is the current plot after each noise analysis
        control += [f"noise v({plus}, {minus}) vdatasig dec 20 1k 1g",
                    f"let noise_{node} = onoise_total", f'echo "noise_{node} = $&noise_{node}"']
    control.append(".endc")
    output = run_deck(directory, "rates", body + "\n".join(control) + "\n")
    rates = []
    for fo, q in pairs:
        entry = fit_rates(*read_response(directory, f"rates_{fo}_{q}"))
        entry.update(fo=fo, q=q)
        rates.append(entry)
    at_settled = fit_rates(*read_response(directory, f"rates_{settled[0]}_{settled[1]}"))
    return rates, at_settled, {"lp": printed(output, "noise_y"), "bp": printed(output, "noise_x1")}


def frozen_response(directory, codes, bits=150):
    """Delay of the frozen filter on PRBS-7 at full swing over its last period, and X1 at its strobes."""
    pattern = prbs.prbs7(bits)
    source = prbs.format_pwl("vdatasig", "datasig 0", prbs.pwl_points(pattern, -1.0, 1.0, START_NS))
    stop = (START_NS + bits * prbs.BIT_NS) * 1e-9
    body = frozen(ROOT, *codes, source) + f"""
.option method=gear reltol=1e-3
.control
set num_threads=1
tran 0.02n {stop + 1e-9:g} 0 0.05n
* on a uniform grid, because the raw record repeats its last time point
linearize v(outp) v(outn) v(xdut.x1p) v(xdut.x1n)
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata frozen.dat v(outp) v(outn) v(xdut.x1p) v(xdut.x1n)
.endc
"""
    run_deck(directory, "frozen", body)
    table = read_table(directory / "frozen.dat", ["v(outp)", "v(outn)", "v(xdut.x1p)", "v(xdut.x1n)"])
    time = table["time"]
    bit_s, start_s = prbs.BIT_NS * 1e-9, START_NS * 1e-9
    strobe = measure.target_strobe(time, start_s + prbs.TARGET_NS * 1e-9, bit_s)
    first = bits - prbs.PERIOD_BITS
    window = (start_s + first * bit_s, stop)
    delay = measure.settled_delay(time, table["v(outp)"] - table["v(outn)"], strobe, 0.5, window)["delay_ps"]
    instants, signs = sweep.transition_samples([bool(b) for b in pattern[first:]], start_s + first * bit_s,
                                               bit_s, prbs.TARGET_NS * 1e-9)
    x1 = measure.signed_mean(time, table["v(xdut.x1p)"] - table["v(xdut.x1n)"], instants, signs)
    return delay, x1


def conditions(end):
    supply, temperature = DRIFT_ENDS[end]
    return f".temp {temperature:g}\n.param vdd={supply:g} vddd={supply:g}\n"


def drift_rates(directory, settled):
    """Rates at the predicted codes at both ends of the supply and temperature range."""
    ends = {}
    for end in DRIFT_ENDS:
        body = (conditions(end) + frozen(ROOT, *settled, "vdatasig datasig 0 dc 0 ac 1")
                + "\n".join([".control", "set num_threads=1"] + response_lines(f"drift_{end}") + [".endc"]) + "\n")
        run_deck(directory, f"drift_{end}", body)
        ends[end] = fit_rates(*read_response(directory, f"drift_{end}"))
    return ends


def common_mode(directory, fo_code, name, extra=""):
    """vcm of the bias and DAC alone at one code."""
    lines = [extra, "vbias vdda 0 {vdd}", "xbias ibias vdda 0 bias",
             "xdac fo0 fo1 fo2 fo3 fo4 fo5 ibias vcm vdda 0 fodac"]
    lines += [f"vfo{bit} fo{bit} 0 {{vddd}}" if (fo_code >> bit) & 1 else f"vfo{bit} fo{bit} 0 0"
              for bit in range(6)]
    lines += [".control", "set num_threads=1", "op", 'echo "vcm_v = $&v(vcm)"', ".endc"]
    return printed(run_deck(directory, name, "\n".join(lines) + "\n"), "vcm_v")


# comparators at the bench's fo code

def figures(output):
    values = {}
    for line in output.splitlines():
        fields = line.strip().split(" = ")
        if len(fields) == 2:
            try:
                values[fields[0]] = float(fields[1])
            except ValueError:
                pass
    return values


def deck_figures(directory, name, include, vcm, keys, extra=""):
    """The named figures of one of the comparators' decks at this vcm; a missing one fails the bench."""
    body = extra + f".param vcm={vcm:.6g}\n" + inline(ROOT / include, ROOT)
    values = figures(run_deck(directory, name, body))
    for key in keys:
        if key not in values:
            raise bench.BenchError(f"{NAME}: {name} printed no {key}")
    return values


def comparator_timing(directory, vcm, name, extra=""):
    """Lag, offset and reference error from the comparators bench's deck."""
    timing = deck_figures(directory, name, "benches/comparators.inc", vcm,
                          ("lag_lp_ps", "lag_bp_ps", "offset_lp_mv", "offset_bp_mv", "vref_err_bp_mv"), extra)
    return {"lag_lp": timing["lag_lp_ps"] * 1e-12, "lag_bp": timing["lag_bp_ps"] * 1e-12,
            "offset_lp": timing["offset_lp_mv"] * 1e-3, "offset_bp": timing["offset_bp_mv"] * 1e-3,
            "vref_error": timing["vref_err_bp_mv"] * 1e-3}


def comparator_noise(directory, vcm):
    """Each preamp's input-referred noise, a .noise estimate with the StrongARM in reset."""
    values = deck_figures(directory, "comp_noise", "benches/comp_noise.inc", vcm,
                          ("comp_noise_lp_mv", "comp_noise_bp_mv"))
    return {"lp": values["comp_noise_lp_mv"] * 1e-3, "bp": values["comp_noise_bp_mv"] * 1e-3}


def comparator_memory(directory, vcm):
    """Thresholds after a high and after a low decision."""
    memory = deck_figures(directory, "memory", "benches/memory.inc", vcm, ("memory_lp_mv", "memory_bp_mv"))
    return {"memory_lp": memory["memory_lp_mv"] * 1e-3, "memory_bp": memory["memory_bp_mv"] * 1e-3}


# the run

SIGMA_LP = 2.6e-3
SIGMA_BP = 4.3e-3


def cpu_seconds():
    """CPU of this process and of every ngspice it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reference_volts():
    match = re.search(r"^\.param vref=(\S+)", (ROOT / "benches/vref.inc").read_text(), re.MULTILINE)
    if match is None:
        raise bench.BenchError(f"{NAME}: benches/vref.inc sets no vref")
    return float(match.group(1))


def write_csv(path, rows):
    names = list(rows[0])
    lines = [",".join(names)] + [",".join(str(row[name]) for name in names) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", NAME))
    started = cpu_seconds()

    # block benches
    predicted = start_codes(NAME, directory, ROOT)
    current, vcm = dac_table(directory)
    rates, at_predicted, noise = filter_rates(directory, predicted)
    ends = drift_rates(directory, predicted)
    comparators = comparator_timing(directory, vcm[predicted[0]], "comparators")
    comparators.update(comparator_memory(directory, vcm[predicted[0]]))
    preamp = comparator_noise(directory, vcm[predicted[0]])
    # the filter's noise at each sampled node and the preamp's, uncorrelated
    decision_noise = {key: (noise[key] ** 2 + preamp[key] ** 2) ** 0.5 for key in noise}
    drift = {}
    for end, values in ends.items():
        vcm_end = common_mode(directory, predicted[0], f"common_mode_{end}", conditions(end))
        drift[end] = {"scale": {name: values[name] / at_predicted[name] for name in model.RATES},
                      "comparators": comparator_timing(directory, vcm_end, f"comparators_{end}", conditions(end))}
    parameters = {"corner_codes": list(predicted), "dac_current": current, "dac_vcm": vcm, "rates": rates,
                  "noise": decision_noise, "vref": reference_volts(), "comparators": comparators, "drift": drift}
    frozen_ps, frozen_x1 = frozen_response(directory, predicted)
    parameters["large_signal_speed"] = sweep.large_signal_speed(parameters, predicted, frozen_ps)
    (directory / "parameters.json").write_text(json.dumps(parameters, indent=1))
    parameters = model.load_parameters(directory / "parameters.json")
    blocks_s = cpu_seconds() - started

    # the model, nominal die, acquired from reset
    loop, count = sweep.acquire(parameters)
    model_codes = loop.codes()

    # the transistors, from the model's codes, to their park
    transistor_codes = acquire(NAME, directory, ROOT, seed=model_codes)

    rows = sweep.wander_sweep(parameters, SIGMA_LP, SIGMA_BP)
    write_csv(directory / "wander.csv", rows)
    drift_nominal = sweep.drift_case(parameters, 0.0, 0.0)
    drift = drift_nominal + sweep.drift_case(parameters, SIGMA_LP, SIGMA_BP)
    write_csv(directory / "drift.csv", drift)

    print(f"predicted_fo_code = {predicted[0]}")
    print(f"predicted_q_code = {predicted[1]}")
    print(f"frozen_delay_ps = {frozen_ps:.4g}")
    print(f"large_signal_speed = {parameters['large_signal_speed']:.5g}")
    # X1 at the strobe, the frozen filter's and the model's, beside the q codes
    print(f"frozen_x1_mv = {frozen_x1 * 1e3:.4g}")
    print(f"model_x1_mv = {sweep.bandpass_at_strobe(parameters, predicted) * 1e3:.4g}")
    print(f"model_fo_code = {model_codes[0]}")
    print(f"model_q_code = {model_codes[1]}")
    print(f"model_acquire_transitions = {count}")
    print(f"model_delay_ps = {sweep.delay_ps(parameters, [model_codes]):.4g}")
    print(f"transistor_fo_code = {transistor_codes[0]}")
    print(f"transistor_q_code = {transistor_codes[1]}")
    print(f"fo_code_error_lsb = {model_codes[0] - transistor_codes[0]}")
    print(f"q_code_error_lsb = {model_codes[1] - transistor_codes[1]}")
    print(f"wander_lsb = {sweep.worst_wander(rows)}")
    print(f"records = {len(rows)}")
    print(f"record_transitions = {sweep.RECORD_TRANSITIONS}")
    print(f"drift_parked_ps = {measure.worst_signed(row['delay_ps'] for row in drift):.4g}")
    print(f"drift_nominal_ps = {measure.worst_signed(row['delay_ps'] for row in drift_nominal):.4g}")
    print(f"sigma_lp_mv = {SIGMA_LP * 1e3:.4g}")
    print(f"sigma_bp_mv = {SIGMA_BP * 1e3:.4g}")
    for name, value in comparators.items():
        unit, factor = ("ps", 1e12) if name.startswith("lag") else ("mv", 1e3)
        print(f"{name}_{unit} = {value * factor:.4g}")
    print(f"filter_noise_lp_mv = {noise['lp'] * 1e3:.4g}")
    print(f"filter_noise_bp_mv = {noise['bp'] * 1e3:.4g}")
    print(f"preamp_noise_lp_mv = {preamp['lp'] * 1e3:.4g}")
    print(f"preamp_noise_bp_mv = {preamp['bp'] * 1e3:.4g}")
    print(f"blocks_cpu_s = {blocks_s:.4g}")
    print(f"cpu_s = {cpu_seconds() - started:.4g}")


if __name__ == "__main__":
    main()
