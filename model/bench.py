"""Model bench: block simulations, the model's wake step and one transistor wake run per level"""

import argparse
import dataclasses
import json
import os
import pathlib
import subprocess
import sys

from model import spice, wake

LEVELS = (0.4, 0.6, 0.8)


def level_name(level):
    return f"{level:.1f}".replace(".", "p")


def blocks_at(level, header, netlist, folder, common):
    """Block figures at one held level, in SI units"""
    params = {"vhold": level}
    network = spice.block("network", header, netlist, folder, params,
                          ["leak_t_pa", "leak_tp_pa", "leak_x_pa", "relax_kohm", "c_p_pf", "c_i_pf",
                           "c_az_pf", "c_x_pf", "c_t_pf", "c_tp_pf", "c_n_pf"])
    entry = spice.block("entry", header, netlist, folder, params, ["entry_t_mv", "entry_tp_mv", "entry_x_mv"])
    charge = spice.block("charge", header, netlist, folder, params, ["eps_t_mv", "eps_tp_mv", "charge_wake_fc"])
    autozero = spice.block("autozero", header, netlist, folder, params, ["dn_mv"])
    drift = spice.bench("drift", "benches/drift.sp", header, netlist, folder, params, ["leak_pa"])

    errors = dict(zip(common["levels"], common["errors_uv"]))
    error_level = interpolate(common["levels"], common["errors_uv"], level) * 1e-6
    error_reference = errors[min(errors)] * 1e-6
    return wake.Blocks(
        error_level=error_level,
        error_reference=error_reference,
        gate=common["c_gate_ff"] * 1e-15,
        proportional=network["c_p_pf"] * 1e-12,
        integrating=network["c_i_pf"] * 1e-12,
        autozero=network["c_az_pf"] * 1e-12,
        summing_total=network["c_x_pf"] * 1e-12,
        control_total=network["c_t_pf"] * 1e-12,
        island_total=network["c_tp_pf"] * 1e-12,
        inverting_total=network["c_n_pf"] * 1e-12,
        entry_control=entry["entry_t_mv"] * 1e-3,
        entry_island=entry["entry_tp_mv"] * 1e-3,
        entry_summing=entry["entry_x_mv"] * 1e-3,
        held_control=charge["eps_t_mv"] * 1e-3,
        held_island=charge["eps_tp_mv"] * 1e-3,
        charge_wake=charge["charge_wake_fc"] * 1e-15,
        autozero_step=autozero["dn_mv"] * 1e-3,
        leak_control=network["leak_t_pa"] * 1e-12,
        leak_island=network["leak_tp_pa"] * 1e-12,
        leak_summing=network["leak_x_pa"] * 1e-12,
        drift_rate=drift["leak_pa"] / network["c_az_pf"],
        relax_resistance=network["relax_kohm"] * 1e3,
        hold_noise=common["noise_uv"] * 1e-6,
        temperature=common["temperature"],
    )


def interpolate(points, values, at):
    """Straight line between the two sweep points around at"""
    pairs = sorted(zip(points, values))
    if not pairs[0][0] - 1e-3 <= at <= pairs[-1][0] + 1e-3:
        raise spice.SimulationError(f"level {at} V lies outside the op-amp sweep")
    for (low, low_value), (high, high_value) in zip(pairs, pairs[1:]):
        if low - 1e-3 <= at <= high + 1e-3:
            return low_value + (high_value - low_value) * (at - low) / (high - low)
    raise spice.SimulationError(f"level {at} V lies outside the op-amp sweep")


def transistor_step(level, header, netlist, folder):
    """Wake step of the whole circuit with its sequencer, in mV"""
    figures = spice.bench(f"wake_{level_name(level)}", "benches/wake.sp", header, netlist, folder,
                          {"vhold": level}, ["step_mv"])
    return figures["step_mv"]


def margins(header, netlist, folder):
    """Figures of the sampled-loop margins, as the margin module prints them"""
    print("model: sampled-loop margins", flush=True)
    result = subprocess.run([sys.executable, "-m", "model.loop_margin", "--header", str(header),
                             "--netlist", str(netlist), "--out", str(folder / "margins")],
                            cwd=spice.ROOT, capture_output=True, text=True)
    (folder / "margins.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice.SimulationError(f"the margin module failed, see {folder / 'margins.log'}")
    return [line for line in result.stdout.splitlines() if spice.FIGURE.match(line.strip())]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "25")))
    parser.add_argument("--levels", type=float, nargs="+", default=list(LEVELS))
    parser.add_argument("--no-transistors", action="store_true", help="model alone, no wake runs")
    parser.add_argument("--no-margins", action="store_true")
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("a header and a netlist are needed, from signoff or by --header and --netlist")
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # run the level-free blocks once
    common = spice.block("opamp_dc", args.header, args.netlist, folder, {}, ["levels", "errors_uv", "c_gate_ff"])
    common.update(spice.block("noise", args.header, args.netlist, folder, {}, ["noise_uv"]))
    common["levels"] = [round(value, 3) for value in common["levels"]]
    common["temperature"] = args.temp

    # model and transistors at each held level
    record = {"corner": os.environ.get("SIGNOFF_CORNER", "by hand"), "levels": {}}
    for level in args.levels:
        name = level_name(level)
        blocks = blocks_at(level, args.header, args.netlist, folder, common)
        terms = wake.wake_step(blocks)
        terms_mv = {term: value * 1e3 for term, value in terms.items()}
        model_mv = wake.total(terms) * 1e3
        noise_mv = 3 * wake.noise_estimate(blocks) * 1e3
        for term, value in terms_mv.items():
            print(f"{term}_{name}_mv = {value:.5f}")
        print(f"step_model_{name}_mv = {model_mv:.5f}")
        print(f"noise_3sigma_{name}_mv = {noise_mv:.4f}")
        print(f"ktc_caz_{name}_uv = {wake.ktc(blocks) * 1e6:.2f}")
        entry = {"terms_mv": terms_mv, "model_mv": model_mv, "noise_3sigma_mv": noise_mv,
                 "blocks": dataclasses.asdict(blocks)}
        record["levels"][name] = entry
        if args.no_transistors:
            continue
        transistors_mv = transistor_step(level, args.header, args.netlist, folder)
        entry["transistors_mv"] = transistors_mv
        print(f"step_transistors_{name}_mv = {transistors_mv:.5f}")
        print(f"error_mv = {model_mv - transistors_mv:.5f}", flush=True)

    if not args.no_margins:
        record["margins"] = {}
        for line in margins(args.header, args.netlist, folder):
            print(line)
            name, value = spice.FIGURE.match(line.strip()).groups()
            record["margins"][name] = float(value)
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
