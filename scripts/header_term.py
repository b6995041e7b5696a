"""Header and bias jitter from a model bench run's tables and the estimate's header deck"""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from havring import loopnoise, model_bench, ringnoise, spice  # noqa: E402
from model import jitter, response  # noqa: E402
from model.tables import Tables  # noqa: E402

CORNERS = {"tt": (1.2, 27.0), "ss_hot": (1.14, 125.0), "ff_cold": (1.26, -40.0)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the model bench's folder of one corner, such as build/x/spec/model/tt")
    parser.add_argument("--out", type=Path, required=True, help="folder for the header deck")
    args = parser.parse_args(argv)
    log_text = (args.run / "command.log").read_text()
    corner = args.run.name
    vdd, temp = CORNERS[corner]

    # Read the lock point and the ring's gain from header current, as the bench logged them
    point = re.search(r"jitter estimate at band (\d+), code (\d+), vctrl ([0-9.]+) V", log_text)
    gain = re.search(r"header step [0-9.]+ uA into vring: [0-9.]+ MHz, ([0-9.]+) MHz/uA", log_text)
    if not point or not gain:
        sys.exit(f"{args.run / 'command.log'} gives no lock point or header gain")
    band, code = int(point.group(1)), int(point.group(2))
    header_hz_per_a = float(gain.group(1)) * 1e12
    print(f"{corner}: band {band}, code {code}, header gain {header_hz_per_a / 1e12:.3f} MHz/uA", flush=True)

    # Take the ring's mean rail from the kicked run's record
    t, waves = spice.read_wrdata(args.run / f"ringnoise_b{band}" / "kicked.dat", list(ringnoise.COLUMNS))
    vring = float(np.mean(waves["vring"][t > t[-1] / 2]))
    print(f"mean rail in the kicked run {vring:.4f} V", flush=True)

    # Build the loop at the lock point as the model bench does
    tables_path = args.run / "tables.json"
    tables = Tables.load(tables_path)
    vctrl = response.lock_voltage(tables, band, model_bench.F_OUT)
    icp = (tables.i_faster(code, vctrl) + tables.i_slower(code, vctrl)) / 2
    kvco = response.kvco_hz_per_v(tables, band, vctrl)
    values = tables.filter
    loop = jitter.Loop(icp, kvco, model_bench.N_LOOP, values["r_ohm"], values["c1_f"], values["c2_f"], tables.f_ref_hz)
    print(f"loop at vctrl {vctrl:.4f} V: Icp {icp * 1e6:.2f} uA, Kvco {kvco / 1e6:.1f} MHz/V", flush=True)

    # Run the header deck and take its spectrum through the loop
    args.out = args.out.resolve()
    args.out.mkdir(parents=True, exist_ok=True)

    # Load the kit's device models as signoff's own ngspice start file does for that run
    start = args.run.resolve().parents[2] / "spice" / ".spiceinit"
    if not start.is_file():
        sys.exit(f"{start} is missing, so ngspice would not load the kit's device models")
    (args.out / ".spiceinit").write_text(start.read_text())
    env = {"corner": corner, "vdd": vdd, "temp": temp, "dir": args.out,
           "header": str((args.run / "header.spice").resolve()), "netlist": str((args.run / "cells.spice").resolve())}
    psd, current = loopnoise.header_noise(env, vring, print)
    freq = loopnoise.FREQ_HZ
    phase = (header_hz_per_a / freq) ** 2 * psd * np.abs(loop.high_pass(freq)) ** 2
    term = jitter.rms_jitter_s(freq, phase, model_bench.F_OUT)
    found = {"corner": corner, "band": band, "code": code, "vring_v": vring, "header_current_a": current,
             "header_hz_per_a": header_hz_per_a, "header_psd_1mhz": float(np.interp(1e6, freq, psd)),
             "header_and_bias_ps": term * 1e12}
    (args.out / "header_term.json").write_text(json.dumps(found, indent=1) + "\n")
    print(f"header current noise at 1 MHz {found['header_psd_1mhz']:.3e} A2/Hz (estimate)")
    print(f"header and bias: {term * 1e12:.3f} ps rms, 10 kHz to 25 MHz (estimate)")


if __name__ == "__main__":
    main()
