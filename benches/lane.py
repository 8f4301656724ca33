#!/usr/bin/env python3
"""Transistor lane at one corner on the codes that training on the RTL around the model chose."""

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# one thread a bench, numpy's BLAS included; ngspice runs get one thread each
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402

from rxlane import drivers, prbs, spice  # noqa: E402
from rxlane.bench import Log, environment, print_cpu  # noqa: E402
from rxlane.capture import energy, sample_words, sent_bits_at  # noqa: E402
from rxlane.inventory import describe, ideal_parts, inventory  # noqa: E402
from rxlane.dither import dither_uipp, rising_edges  # noqa: E402
from rxlane.eye import eye_opening, plot_eye  # noqa: E402
from rxlane.pullin import pull_in  # noqa: E402
from rxlane.rtl import run_datapath  # noqa: E402
from rxlane.model import corner as model_corner  # noqa: E402
from rxlane.worst import largest_magnitude, worst, worst_value  # noqa: E402

# Errors count from the first word boundary at or after bit 80, which may lie up to a word
# later, over four whole words. The last bit of a word reaches the 40-bit words at most 17
# bits after it left the far end (channel, slicer and deserializer), so we keep 20 for that.
UI = drivers.UI
FIRST_BIT = 80
COMPARED_WORDS = 4
LATENCY_BITS = 20
BITS = FIRST_BIT + prbs.WORD_BITS - 1 + COMPARED_WORDS * prbs.WORD_BITS + LATENCY_BITS
EYE_BITS = prbs.PERIOD
VTERM = 1.2
VREF_HI = 1.1
VREF_LO = 0.7
VREF_IR = 0.2275
IBIAS = 20e-6
VICTIM_STATE = 0x7F

# supply ripple, off unless the variable holds "VPP,HZ" (make supply)
RIPPLE_VARIABLE = "LANE_SUPPLY_RIPPLE"
SUPPLY_INDUCTANCE = 1e-9
SUPPLY_RESISTANCE = 0.5

# control sequence
T_RESET = 2e-9
T_HOLD = 6e-9

PROBES = ["v(xlane.eqp)", "v(xlane.eqn)", "v(xlane.ckb0)", "v(xlane.ckb180)",
          "v(clk_word)"] + [f"v(dout{bit})" for bit in range(8)] + [
          "v(xlane.v_int)", "i(vdd_supply)", "i(vterm_supply)", "i(vir_supply)",
          "i(vmid_supply)", "i(vhi_supply)", "i(vlo_supply)"]


def sequences(pairing):
    """Victim and aggressor bits; an aggressor at lag L sends the victim's period L bits on."""
    victim = prbs.prbs7(BITS, VICTIM_STATE)
    period = prbs.prbs7(prbs.PERIOD, VICTIM_STATE)
    index = np.arange(BITS)
    left = period[(index + pairing["left_lag"]) % prbs.PERIOD]
    right = period[(index + pairing["right_lag"]) % prbs.PERIOD]
    return victim, left, right


def driver_lines(name, bits, delay):
    plus = drivers.nrz_pwl(bits, swing=1.0, common=VTERM, delay=delay)
    minus = drivers.nrz_pwl(1 - np.asarray(bits), swing=1.0, common=VTERM, delay=delay)
    return "\n".join([
        f"v{name}p src_{name}p 0 {drivers.pwl_text(plus)}",
        f"v{name}n src_{name}n 0 {drivers.pwl_text(minus)}",
        f"r{name}p src_{name}p tx_{name}p 50",
        f"r{name}n src_{name}n tx_{name}n 50",
    ])


def code_sources(prefix, value, width, vdd):
    return "\n".join(
        f"v{prefix}{bit} {prefix}{bit} 0 {vdd if (value >> bit) & 1 else 0}"
        for bit in range(width))


def step_source(name, node, vdd, at, rising=True):
    low, high = (0, vdd) if rising else (vdd, 0)
    return f"{name} {node} 0 PWL(0 {low} {at:.3e} {low} {at + 100e-12:.3e} {high})"


def supply_ripple(text):
    """Peak-to-peak volts and hertz of the ripple from "VPP,HZ"; None when the option is unset."""
    if text is None:
        return None
    try:
        vpp, hertz = (float(part) for part in text.split(","))
    except ValueError:
        raise ValueError(f"{RIPPLE_VARIABLE} is {text!r}, not 'VPP,HZ' in volts and "
                         f"hertz") from None
    if not (math.isfinite(vpp) and math.isfinite(hertz) and vpp > 0 and hertz > 0):
        raise ValueError(f"{RIPPLE_VARIABLE} is {text!r}: both values must be positive")
    return {"vpp": vpp, "hertz": hertz}


def supply_lines(vdd, ripple):
    """The lane's vdd source, behind the ripple network when the option is set."""
    if ripple is None:
        return f"vdd_supply vdd 0 {vdd}"
    amplitude = ripple["vpp"] / 2
    return "\n".join([
        f"* vdd: ideal DC plus a {amplitude * 1e3:g} mV sine at {ripple['hertz'] / 1e6:g} MHz, "
        f"behind {SUPPLY_INDUCTANCE * 1e9:g} nH and {SUPPLY_RESISTANCE:g} ohm",
        f"vdd_supply vdd_source 0 DC {vdd} SIN({vdd} {amplitude:.6g} {ripple['hertz']:.6g} 0 0 0)",
        f"lsupply vdd_source vdd_series {SUPPLY_INDUCTANCE:.6g}",
        f"rsupply vdd_series vdd {SUPPLY_RESISTANCE:.6g}",
    ])


def write_deck(env, workdir, codes, v_preset, pairing, ripple=None):
    vdd = env["vdd"]
    victim, left, right = sequences(pairing)
    deck = workdir / "lane.sp"
    text = f"""* receive lane, PRBS7 through channel and pads, {env['corner']}
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/spice/deser.sp
.include {ROOT}/spice/cdr.sp
.include {ROOT}/spice/lane.sp
.include {ROOT}/channel/channel.sp
.option num_threads=1 klu

* supplies and references; vref_mid presets v_int while int_hold is high
{supply_lines(vdd, ripple)}
vterm_supply vterm 0 {VTERM}
vmid_supply vref_mid 0 {v_preset:.4f}
vhi_supply vref_hi 0 {VREF_HI}
vlo_supply vref_lo 0 {VREF_LO}
vir_supply vref_ir 0 {VREF_IR}
ibias_supply vdd ibias DC {IBIAS}

* codes and control
{code_sources('ctle', codes['ctle'], 3, vdd)}
{code_sources('band', codes['band'], 4, vdd)}
{code_sources('dac', codes['dac'], 6, vdd)}
{step_source('vrst', 'rst_n', vdd, T_RESET)}
{step_source('vhold', 'int_hold', vdd, T_HOLD, rising=False)}
{step_source('vcdr', 'cdr_en', vdd, T_HOLD)}
vwin win_clk_src 0 PULSE(0 {vdd} 20n 200p 200p 63.8n 128n)
rwin win_clk_src win_clk 100

* far end and aggressors behind 50 ohm per side
{driver_lines('v', victim, 0.0)}
{driver_lines('l', left, pairing['left_offset_ui'] * UI)}
{driver_lines('r', right, pairing['right_offset_ui'] * UI)}

xch tx_lp tx_ln tx_vp tx_vn tx_rp tx_rn rx_lp rx_ln rx_vp rx_vn rx_rp rx_rn channel
* aggressor far ends: matched loads
rload_lp rx_lp vterm 50
rload_ln rx_ln vterm 50
rload_rp rx_rp vterm 50
rload_rn rx_rn vterm 50

xlane rx_vp rx_vn ibias vterm vref_mid vref_hi vref_lo vref_ir ctle2 ctle1 ctle0
+ band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 cdr_en int_hold rst_n
+ win_clk win_hi win_lo dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 clk_word
+ vdd 0 lane

.ic v(xlane.v_int)={v_preset:.4f}
.save {' '.join(PROBES)}
.tran 5p {BITS * UI:.4e} 0 10p
.control
run
linearize
set wr_singlescale
set wr_vecnames
wrdata lane.txt {' '.join(PROBES)}
.endc
.end
"""
    deck.write_text(text)
    return deck, victim, left, right


def supply_powers(table, vdd, v_preset):
    """Power drawn from every supply and reference of the lane; ibias is fed from vdd."""
    sources = {"vdd_supply": vdd, "vterm_supply": VTERM, "vir_supply": VREF_IR,
               "vmid_supply": v_preset, "vhi_supply": VREF_HI, "vlo_supply": VREF_LO}
    return [-table[f"i({name})"] * volts for name, volts in sources.items()]


def simulate(env, name, codes, v_preset, pairing, ripple=None):
    workdir = env["workdir"] / name
    workdir.mkdir(parents=True, exist_ok=True)
    deck, victim, left, right = write_deck(env, workdir, codes, v_preset, pairing, ripple)
    spice.run(deck, workdir)
    table = spice.read_table(workdir / "lane.txt", ["time"] + PROBES)
    return {"name": name, "workdir": workdir, "table": table, "victim": victim,
            "left": left, "right": right, "pairing": pairing}


def measure(env, run, delay, v_preset, log):
    """Words, errors and eye of one transistor run."""
    table, vdd = run["table"], env["vdd"]
    edges, words = sample_words(table["time"], table["v(clk_word)"],
                                [table[f"v(dout{bit})"] for bit in range(8)], vdd / 2)
    words40 = run_datapath(words, run["workdir"] / "rtl")
    result = prbs.compare_words(words40, run["victim"], first_bit=FIRST_BIT,
                                min_bits=prbs.PERIOD)
    first, last = result["first_sent_bit"], result["last_sent_bit"]
    log(f"{run['name']}: {result['errors']} errors in {result['bits']} bits compared, sent "
        f"bits {first} to {last} (first word boundary at or after bit {FIRST_BIT}); "
        f"alignment {result}")

    # pull-in of the data clock after cdr_en
    origin = delay + (UI + drivers.EDGE) / 2
    data_clock = np.sort(np.concatenate([
        rising_edges(table["time"], table["v(xlane.ckb0)"], vdd / 2),
        rising_edges(table["time"], table["v(xlane.ckb180)"], vdd / 2)]))
    data_clock = data_clock[data_clock >= T_HOLD]
    # lock point over one whole PRBS7 period: the clock's phase follows the pattern, so a
    # shorter tail sees only part of its band
    pulled = pull_in(data_clock, origin, UI, settled=prbs.PERIOD)
    eye_first = max(pulled["bit"], first)
    if last - eye_first + 1 < EYE_BITS:
        raise RuntimeError(f"{run['name']}: the loop pulled in at bit {pulled['bit']}, which "
                           f"leaves {last - eye_first + 1} compared bits for the eye, fewer "
                           f"than {EYE_BITS}")
    log(f"{run['name']}: data clock within 0.1 UI of its lock point "
        f"({pulled['lock_ui']:+.3f} UI from the nominal instant) from bit {pulled['bit']}; "
        f"eye, dither and ring period over sent bits {eye_first} to {last} "
        f"({last - eye_first + 1} bits)")

    start, stop = first * UI + delay, (last + 1) * UI + delay
    eye_start = eye_first * UI + delay
    in_window = data_clock[(data_clock >= eye_start) & (data_clock <= stop)]
    vint = np.interp([eye_start, stop], table["time"], table["v(xlane.v_int)"])
    keep = (table["time"] >= eye_start) & (table["time"] <= stop)
    vint_mean = float(np.mean(table["v(xlane.v_int)"][keep]))
    differential = table["v(xlane.eqp)"] - table["v(xlane.eqn)"]
    decisions = (np.interp(in_window, table["time"], differential) > 0).astype(int)
    expected = sent_bits_at(in_window, decisions, run["victim"], origin, UI)
    eye = eye_opening(table["time"], differential, in_window, bits=expected)
    plot_eye(eye, run["workdir"] / "eye.png",
             title=f"Slicer input, {env['corner']}, transistors, {in_window.size} bits")
    ring_edges = rising_edges(table["time"], table["v(xlane.ckb0)"], vdd / 2)
    ring_edges = ring_edges[(ring_edges >= eye_start) & (ring_edges <= stop)]
    period = float(np.mean(np.diff(ring_edges)))
    joules = energy(table["time"], supply_powers(table, vdd, v_preset), start, stop)
    quiet = worst_value([drivers.transitions(run["left"][first:last + 1]),
                         drivers.transitions(run["right"][first:last + 1])], bad="low")
    centre = 0.5 * (eye["left_s"] + eye["right_s"])
    log(f"{run['name']}: eye {eye['height_mv']:.1f} mV, {eye['width_ui']:.3f} UI, "
        f"opening {eye['left_s'] / UI:+.3f} to {eye['right_s'] / UI:+.3f} UI around the "
        f"sampling instant; ring period {period * 1e12:.1f} ps, "
        f"v_int {vint[0]:.3f} V to {vint[1]:.3f} V (mean {vint_mean:.3f} V)")
    return {
        "errors": result["errors"], "bits": result["bits"], "transitions": quiet,
        "pull_in_bit": pulled["bit"], "eye_bits": last - eye_first + 1,
        "height_mv": eye["height_mv"], "width_ui": eye["width_ui"],
        "sample_offset_ui": -centre / UI if eye["width_ui"] > 0 else float("nan"),
        "energy_pj": joules / ((stop - start) / UI) * 1e12,
        "dither_uipp": dither_uipp(ring_edges),
        "vint_drift_mv": (vint[1] - vint[0]) * 1e3, "vint_mean": vint_mean,
        "vint_slope": (vint[1] - vint[0]) / (stop - eye_start),
        "ring_hz": 1.0 / period, "eye_path": run["workdir"] / "eye.png",
    }


def main():
    env = environment("lane")
    ripple = supply_ripple(os.environ.get(RIPPLE_VARIABLE))
    log = Log(env["workdir"] / "lane_summary.log")
    log(f"corner {env['corner']}, vdd {env['vdd']} V, header {env['header']}")
    if ripple:
        log(f"supply ripple {ripple['vpp'] * 1e3:g} mVpp at {ripple['hertz'] / 1e6:g} MHz on vdd "
            f"behind {SUPPLY_INDUCTANCE * 1e9:g} nH and {SUPPLY_RESISTANCE:g} ohm")
    lane_text = "\n".join([env["netlist"].read_text()] + [
        (ROOT / "spice" / name).read_text() for name in ("deser.sp", "cdr.sp", "lane.sp")])
    blocks = inventory(lane_text)
    log("blocks of the lane, by what they contain:")
    for line in describe(blocks):
        log("  " + line)
    ideal = ideal_parts(blocks)
    if ideal:
        raise ValueError(f"ideal or behavioural parts in the lane: {ideal}")

    # block simulations, model and training on the model at this corner
    found = model_corner.train(env["header"], env["netlist"], env["workdir"] / "model",
                               env["vdd"], env["corner"], log=log)
    codes = found["codes"]
    v_preset = found["v_int"]
    log(f"codes from {found['source']}: "
        f"band {codes['band']}, dac {codes['dac']}, ctle {codes['ctle']}; "
        f"v_int preset to {v_preset:.3f} V, where the model's loop settles, "
        f"by int_hold until {T_HOLD * 1e9:.0f} ns; far end to slicer input "
        f"{found['delay_s'] * 1e12:.0f} ps on the model")

    # aggressor pairings the model found worst for the chosen code
    runs = [("height", found["pairings"]["height"])]
    if env["corner"].startswith("ss") and found["pairings"]["width"] != runs[0][1]:
        runs.append(("width", found["pairings"]["width"]))
    for name, pairing in runs:
        log(f"run {name}: victim PRBS7 from 0x{VICTIM_STATE:02X}; aggressors at lags "
            f"{pairing['left_lag']} and {pairing['right_lag']} bits, launched "
            f"{pairing['left_offset_ui']:.3f} and {pairing['right_offset_ui']:.3f} UI after "
            f"the victim (worst eye {name} for ctle {codes['ctle']} on the model)")
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        jobs = [pool.submit(simulate, env, name, codes, v_preset, pairing, ripple)
                for name, pairing in runs]
        done = [job.result() for job in jobs]
    log(f"transistor lane: {len(done)} run(s) of {BITS} bits")

    results = []
    for run in done:
        figures = measure(env, run, found["delay_s"], v_preset, log)
        figures["model_height_mv"] = found["model_eye_mv"](run["pairing"])
        figures["model_ring_hz"] = found["ring_hz"](figures["vint_mean"], figures["vint_slope"])
        results.append(figures)
        log(f"{run['name']}: model eye {figures['model_height_mv']:.1f} mV at the same codes "
            f"and pairing, sampled by its loop with its dither; model ring "
            f"{figures['model_ring_hz'] / 1e6:.3f} MHz at the mean v_int and slope against "
            f"{figures['ring_hz'] / 1e6:.3f} MHz in the lane")
    low = worst(results, key=lambda item: item["height_mv"], bad="low")
    narrow = worst(results, key=lambda item: item["width_ui"], bad="low")
    agreement = worst_value([abs(item["model_height_mv"] - item["height_mv"])
                             / abs(item["height_mv"]) * 100.0 for item in results], bad="high")
    ring_error = worst_value([abs(item["model_ring_hz"] / item["ring_hz"] - 1.0) * 100.0
                              for item in results], bad="high")
    os.replace(low["eye_path"], env["workdir"] / "eye.png")

    log(f"CPU {model_corner.cpu_seconds():.0f} s, simulations included")

    def each(key, bad):
        return worst_value([item[key] for item in results], bad=bad)

    print(f"errors = {each('errors', 'high')}")
    print(f"bits_compared = {each('bits', 'low')}")
    print(f"first_compared_bit = {FIRST_BIT}")
    print(f"pull_in_bit = {each('pull_in_bit', 'high')}")
    print(f"eye_bits = {each('eye_bits', 'low')}")
    print(f"aggressor_transitions = {each('transitions', 'low')}")
    print(f"eye_height_mv = {low['height_mv']:.1f}")
    print(f"eye_width_ui = {narrow['width_ui']:.3f}")
    print(f"eye_agreement_pct = {agreement:.1f}")
    print(f"energy_pj_per_bit = {each('energy_pj', 'high'):.2f}")
    print(f"dither_uipp = {each('dither_uipp', 'high'):.3f}")
    print(f"vint_drift_mv = "
          f"{abs(largest_magnitude([item['vint_drift_mv'] for item in results])):.1f}")
    print(f"sample_offset_ui = {low['sample_offset_ui']:.3f}")
    print(f"ring_model_error_pct = {ring_error:.3f}")
    print(f"ctle_code = {codes['ctle']}")
    print(f"band_code = {codes['band']}")
    print(f"dac_code = {codes['dac']}")


if __name__ == "__main__":
    try:
        main()
        print_cpu()
    except (spice.SimulationError, ValueError, RuntimeError, OSError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
