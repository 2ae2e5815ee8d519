"""Settled-code bench: acquire with the loop, freeze the codes, then .ac, HD3 and .noise.

Run by signoff as a command bench, once per corner, from the project root.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from riofil import bench  # noqa: E402
from riofil.acquire import acquire  # noqa: E402
from riofil.frozen import frozen as frozen_deck  # noqa: E402
from riofil.predict import start_codes  # noqa: E402
from riofil.spectrum import harmonic_dbc  # noqa: E402
from riofil.waveform import read_table  # noqa: E402

ROOT = Path.cwd()
HD3_HZ = 10e6
OUTPUT_VPPD = 0.3


def run_deck(directory, name, body):
    return bench.run_deck("settled", directory, name, body, ROOT)


def printed(output, name):
    return bench.printed(output, name, "settled")


def small_signal(directory, fo_code, q_code):
    body = frozen_deck(ROOT, fo_code, q_code, "vdatasig datasig 0 dc 0 ac 1") + """
.control
set num_threads=1
option sparse
ac dec 40 1k 1g
set acplot = $curplot
let gain = mag(v(outp) - v(outn))
let bandpass = mag(v(xdut.x1p) - v(xdut.x1n))
meas ac gain_low find gain at=1k
meas ac bandpass_peak max bandpass
let bandpass_half = bandpass_peak / sqrt(2)
meas ac bandpass_low when bandpass = bandpass_half rise = 1
meas ac bandpass_high when bandpass = bandpass_half fall = 1
echo "bandpass_low = $&bandpass_low"
echo "bandpass_high = $&bandpass_high"
meas ac gain_10m find gain at=10meg
meas ac gain_250m find gain at=250meg
echo "gain_low = $&gain_low"
echo "gain_10m = $&gain_10m"
echo "gain_250m = $&gain_250m"
noise v(outp, outn) vdatasig dec 20 1k 1g
setplot noise2
let total = onoise_total
echo "onoise_total = $&total"
* lowpass response for the datasheet, back in the ac plot that noise left
setplot $acplot
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata response.dat gain
.endc
"""
    output = run_deck(directory, "small_signal", body)
    return {name: printed(output, name)
            for name in ("gain_low", "gain_10m", "gain_250m", "onoise_total",
                         "bandpass_low", "bandpass_high")}


def distortion(directory, fo_code, q_code, gain_10m):
    # gain_10m is output volts per volt of datasig, so this gives 300 mVppd out
    amplitude = OUTPUT_VPPD / 2 / gain_10m
    source = f"vdatasig datasig 0 sin(0 {amplitude:.6g} {HD3_HZ:g})"
    # Five periods after 0.3 us and a 0.2 ns step gave HD3 within 0.01 dB of
    # ten periods at 0.1 ns (tt), at a third of the CPU.
    body = frozen_deck(ROOT, fo_code, q_code, source) + """
.option method=gear reltol=1e-4
.control
set num_threads=1
tran 0.05n 0.85u 0 0.2n
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata hd3.dat v(outp) v(outn)
.endc
"""
    run_deck(directory, "distortion", body)
    table = read_table(directory / "hd3.dat", ["v(outp)", "v(outn)"])
    output = table["v(outp)"] - table["v(outn)"]
    keep = table["time"] > 0.3e-6
    swing = float(output[keep].max() - output[keep].min())
    return harmonic_dbc(table["time"][keep], output[keep], HD3_HZ, 3, periods=5), swing


def main():
    directory = Path(bench.environment("SIGNOFF_DIR", "settled"))
    seed = start_codes("settled", directory, ROOT)
    fo_code, q_code = acquire("settled", directory, ROOT, seed=seed)
    print(f"fo_code = {fo_code}")
    print(f"q_code = {q_code}")
    small = small_signal(directory, fo_code, q_code)
    print(f"atten_250m_db = {20 * math.log10(small['gain_low'] / small['gain_250m']):.4g}")
    # datasig drives 0.15 V differential per volt
    print(f"dc_gain_db = {20 * math.log10(small['gain_low'] / 0.15):.4g}")
    print(f"noise_mvrms = {1000 * small['onoise_total']:.4g}")

    # a second-order bandpass is centred geometrically between its -3 dB points
    low, high = small["bandpass_low"], small["bandpass_high"]
    print(f"fo_mhz = {math.sqrt(low * high) / 1e6:.4g}")
    print(f"q_settled = {math.sqrt(low * high) / (high - low):.4g}")
    hd3, swing = distortion(directory, fo_code, q_code, small["gain_10m"])
    print(f"hd3_dbc = {hd3:.4g}")
    print(f"hd3_swing_mvppd = {1000 * swing:.4g}")


if __name__ == "__main__":
    main()
