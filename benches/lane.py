#!/usr/bin/env python3

import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive import measure, prbs, spice, waveform  # noqa: E402

UI = 1.0 / 2.56e9
CK_PERIOD = 2 * UI
RTL = ["rtl/prbs_gen.sv", "rtl/regs.sv", "rtl/ser32to16.sv", "rtl/lane_logic.sv", "rtl/lane_cosim.sv"]
LEVELS = ["spice/ser16to2.spice", "spice/driver.spice", "spice/lane.spice"]

# RUN LENGTH
T_DATA = 85e-9          # far-end data valid from here on (reset, pipeline fill and cable delay)
N_BITS = 130            # compared bits, more than one PRBS7 period
T_STOP = T_DATA + (N_BITS + 6) * UI


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"lane: {name} is not set; run this bench through signoff")
    return value


def load_codes():
    codes = {}
    for name in ("taps_tt.toml", "blocks_tt.toml"):
        with open(ROOT / "codes" / name, "rb") as handle:
            codes.update(tomllib.load(handle))
    return codes


def build_logic(run_dir, codes):
    vvp = run_dir / "lane_cosim.vvp"
    params = {
        "TAP_PRE_RESET": codes["taps"]["pre"],
        "TAP_MAIN_RESET": codes["taps"]["main"],
        "TAP_POST_RESET": codes["taps"]["post"],
        "TERM_RESET": codes["term"]["code"],
        "DCC_RESET": codes["dcc"]["code"],
    }
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "lane_cosim"]
    command += [f"-Plane_cosim.{key}={value}" for key, value in params.items()]
    command += [str(ROOT / path) for path in RTL]
    subprocess.run(command, check=True)
    return vvp


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def lane_deck(run_dir, vvp, header, netlist):
    vdd = float(env("SIGNOFF_VDD"))
    levels = "\n".join(f".include {ROOT / path}" for path in LEVELS)
    codes_out = " ".join([bus("pre", 5), bus("main", 5), bus("post", 5), bus("term", 4), bus("dcc", 7)])
    outputs = bus("w", 16).split() + codes_out.split()
    driver_lines = "\n".join(f"rb{name} b{name} {name} {300 if name.startswith('w') else 1000}" for name in outputs)
    deck = f"""* cadcabledrive lane, PRBS7 through the 15 dB cable
.include {header}
.include {netlist}
{levels}
.include {ROOT / 'spice' / 'cable15.spice'}

* SUPPLY THROUGH ITS PADS
* Bond wire and pad resistance only: with 1 nH in each wire the transient
* stalled at start-up (doc/notes/lane-supply-inductance.md).
vsupply vsup 0 {vdd}
rpkgp vsup vdd 0.5
rpkgn vss 0 0.5

* CLOCK, 50 OHM PER SIDE, 60 PS EDGES
vckp ckp_src 0 pulse(0.7 1.1 0 60p 60p {CK_PERIOD / 2 - 60e-12} {CK_PERIOD})
vckn ckn_src 0 pulse(1.1 0.7 0 60p 60p {CK_PERIOD / 2 - 60e-12} {CK_PERIOD})
rckp ckp_src ckin_p 50
rckn ckn_src ckin_n 50

* BIAS AND RESET
iref 0 iref 100u
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_src rst 100

* LOGIC IN ICARUS
* The bridges are ideal sources, so each drives its pin through the output
* resistance of a logic gate; an ideal source straight onto a gate stalls the
* time step on its own branch current.
aclkin [rst ck160 ck80] [drst dck160 dck80] adc_in
.model adc_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
alogic [drst dck160 dck80] [{" ".join("d" + name for name in outputs)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]
aword [{" ".join("d" + name for name in outputs)}] [{" ".join("b" + name for name in outputs)}] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
{driver_lines}

* LANE
xlane ckin_p ckin_n {bus("w", 16)} rst iref {codes_out} tx_p tx_n ck160 ck80 vdd vss lane

* CABLE AND FAR END
xcable tx_p tx_n rx_p rx_n cable15
crxp rx_p 0 200f
crxn rx_n 0 200f
rrx rx_p rx_n 100

.options abstol=1e-10
.tran 5p {T_STOP} 0 20p
.control
set num_threads=1
run
wrdata {run_dir / 'far.txt'} v(rx_p)-v(rx_n) i(vsupply)
quit
.endc
.end
"""
    return deck


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    run_dir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))

    codes = load_codes()
    vvp = build_logic(run_dir, codes)
    deck_text = lane_deck(run_dir, vvp, header, netlist)

    spice.run(run_dir, "lane", deck_text, timeout_s=2400)

    far = waveform.read_wrdata(run_dir / "far.txt", names=["vdiff", "isupply"])
    time, vdiff = far["vdiff"]
    _, isupply = far["isupply"]

    # PRBS7 repeats every 127 bits, so the alignment is a rotation of one period.
    period = np.array(prbs.prbs7(127))
    trials = []
    for rotation in range(127):
        sent = np.resize(np.roll(period, -rotation), N_BITS)
        trials.append((measure.align_and_count(time, vdiff, sent, UI, T_DATA, N_BITS, latency=0), rotation, sent))
    found, rotation, sent = min(trials, key=lambda trial: trial[0].errors)
    opening = measure.eye(time, vdiff, sent, UI, T_DATA, found.latency, found.phase)
    power = measure.power_mw(time, isupply, vdd, T_DATA, time[-1])

    print("netlist: every block from its schematic, with junction areas and estimated wire loads")
    print(f"codes: pre {codes['taps']['pre']} main {codes['taps']['main']} post {codes['taps']['post']} "
          f"term {codes['term']['code']} dcc {codes['dcc']['code']}")
    print(f"alignment: PRBS7 rotated by {rotation} bits, sampled {found.phase:.2f} UI into each bit")
    print(f"errors = {found.errors}")
    print(f"bits = {found.bits}")
    print(f"eye_height_mv = {opening.height_mv:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.3f}")
    print(f"power_mw = {power:.2f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in used):.1f}")


if __name__ == "__main__":
    main()
