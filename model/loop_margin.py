"""Sampled-loop margins of the clock multiplier"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REFERENCE_PERIOD = 6.25e-6
MULTIPLIER = 100
VCO_GAIN = 2e6
PUMP_CURRENTS = {0: 4e-6, 1: 16e-6, 2: 1e-6}
RSEL_CODES = (0, 1, 2)
CORNERS = (("wcs", -40), ("typ", 25), ("bcs", 85))
DECK = Path(__file__).parent / "decks" / "loop_margin.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
REQUIRED = tuple(f"{name}_rsel{rsel}_ohm" for name in ("rz", "rloop") for rsel in RSEL_CODES) + ("ci_f", "cp_f")


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    """Charge-pump loop with C_p parallel to R_z in series with C_I, from x to t"""

    current: float
    resistance: float
    integrating: float
    proportional: float
    vco_gain: float = VCO_GAIN
    multiplier: float = MULTIPLIER
    period: float = REFERENCE_PERIOD

    # UP draws current out of x and the integrator inverts it, so vctrl rises with UP and the loop
    # closes with negative feedback through positive gains.
    @property
    def gain(self):
        """K = I K_vco / (N (C_I + C_p)), in 1/s^2"""
        return self.current * self.vco_gain / (self.multiplier * (self.integrating + self.proportional))

    @property
    def tau_zero(self):
        return self.resistance * self.integrating

    @property
    def tau_pole(self):
        series = self.integrating * self.proportional / (self.integrating + self.proportional)
        return self.resistance * series

    def continuous(self, omega):
        """G(s) = K (1 + s tau_z) / (s^2 (1 + s tau_p))"""
        s = 1j * np.asarray(omega, dtype=float)
        return self.gain * (1 + s * self.tau_zero) / (s**2 * (1 + s * self.tau_pole))

    def transfer(self):
        """Numerator and denominator of L(z), highest power of z first

        L(z) = T sum over n >= 1 of g(nT) z^-n, with g(t) = K (t + (tau_z - tau_p)(1 - exp(-t / tau_p)))
             = K T z (T (z - beta) + c (z - 1)) / ((z - 1)^2 (z - beta)),
        beta = exp(-T / tau_p), c = (tau_z - tau_p)(1 - beta).
        """
        period = self.period
        beta = math.exp(-period / self.tau_pole) if self.tau_pole > 0 else 0.0
        c = (self.tau_zero - self.tau_pole) * (1 - beta)
        numerator = self.gain * period * np.array([period + c, -(period * beta + c), 0.0])
        denominator = np.polymul(np.polymul([1.0, -1.0], [1.0, -1.0]), [1.0, -beta])
        return numerator, denominator

    def sampled(self, omega):
        """L(e^(j omega T)), the loop through one comparison per reference period"""
        z = np.exp(1j * np.asarray(omega, dtype=float) * self.period)
        numerator, denominator = self.transfer()
        return np.polyval(numerator, z) / np.polyval(denominator, z)

    def closed_loop_poles(self):
        numerator, denominator = self.transfer()
        return np.roots(np.polyadd(denominator, numerator))

    def stable(self):
        return bool(np.all(np.abs(self.closed_loop_poles()) < 1))


@dataclass(frozen=True)
class Margins:
    continuous_crossover_hz: float
    continuous_deg: float
    crossover_hz: float | None
    sampled_deg: float | None
    gain_margin_db: float
    stable: bool


def unity_crossing(response, low, high, points=2000):
    """Lowest angular frequency in [low, high] where |response| falls through 1, or None"""
    omegas = np.geomspace(low, high, points)
    above = np.abs(response(omegas)) >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        return None

    # bisect the bracketing step
    lower, upper = omegas[falls[0]], omegas[falls[0] + 1]
    for _ in range(100):
        middle = math.sqrt(lower * upper)
        if abs(response(middle)) >= 1:
            lower = middle
        else:
            upper = middle
    return math.sqrt(lower * upper)


def phase_margin(response, omega):
    # Map the principal angle into -360 to 0 degrees, because the loop holds two integrators.
    phase = float(np.angle(response(omega)))
    if phase > 0:
        phase -= 2 * math.pi
    return 180 + math.degrees(phase)


def margins(loop):
    scale = math.sqrt(loop.gain)
    low = 1e-3 * min(scale, 1 / loop.tau_zero)
    high = 1e3 * max(scale, loop.gain * loop.tau_zero)

    # solve the continuous loop
    continuous = unity_crossing(loop.continuous, low, high)
    if continuous is None:
        raise ValueError(f"no unity crossing of the continuous loop between {low:g} and {high:g} rad/s")
    continuous_deg = phase_margin(loop.continuous, continuous)

    # solve the sampled loop up to half the reference
    nyquist = math.pi / loop.period
    crossover = unity_crossing(loop.sampled, min(low, nyquist / 10), nyquist)
    sampled_deg = None if crossover is None else phase_margin(loop.sampled, crossover)

    # L(-1) is real and negative, and the sampled phase stays above -180 degrees below half the reference.
    # An unstable loop therefore shows a gain margin under 0 dB and no unity crossing.
    gain_margin_db = -20 * math.log10(abs(loop.sampled(nyquist)))

    return Margins(
        continuous_crossover_hz=continuous / (2 * math.pi),
        continuous_deg=continuous_deg,
        crossover_hz=None if crossover is None else crossover / (2 * math.pi),
        sampled_deg=sampled_deg,
        gain_margin_db=gain_margin_db,
        stable=loop.stable(),
    )


def worst_phase(by_corner):
    """Corner and margins of the least sampled phase margin

    No crossover counts as less than any margin, and among such corners the least gain margin is the worst.
    """
    def key(item):
        result = item[1]
        if result.sampled_deg is None:
            return (False, result.gain_margin_db)
        return (True, result.sampled_deg)

    return min(by_corner.items(), key=key)


def worst_gain(by_corner):
    """Corner and margins of the least gain margin"""
    return min(by_corner.items(), key=lambda item: item[1].gain_margin_db)


def corner_header(text, corner, temperature):
    """Copy of a header with the passive corners and the temperature of one corner"""
    for kind in ("RES", "CAP"):
        pattern = re.compile(rf"^(\s*\.lib\s+\S*corner{kind}\.lib\s+)\S+?(_mismatch)?(?=\s*$)", re.I | re.M)
        text, count = pattern.subn(rf"\g<1>{kind.lower()}_{corner}\g<2>", text)
        if count != 1:
            raise SimulationError(f"header holds {count} corner{kind}.lib lines, not one")

    text, count = re.subn(r"^\s*\.temp\s+\S+", f".temp {temperature}", text, flags=re.I | re.M)
    if count == 0:
        text = text.rstrip("\n") + f"\n.temp {temperature}\n"
    return text


def read_values(log):
    if re.search(r"simulation\(s\) aborted|^\s*error", log, re.I | re.M):
        raise SimulationError("ngspice reports an error")

    figures = dict(FIGURE.findall(log))
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise SimulationError("no value for " + ", ".join(missing))

    values = {}
    for name in REQUIRED:
        try:
            value = float(figures[name])
        except ValueError:
            raise SimulationError(f"{name} reads {figures[name]!r}, not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise SimulationError(f"{name} reads {value:g}, not a positive value")
        values[name] = value
    return values


def simulate(folder, header, netlist, corner, temperature, supply):
    folder.mkdir(parents=True, exist_ok=True)
    passives = f"* passives at res_{corner}, cap_{corner}, {temperature} C\n"
    supply_line = f".param supply={supply}\n"
    (folder / "corner.lib").write_text(passives + corner_header(header, corner, temperature) + supply_line)
    (folder / "cell.spice").write_text(f".include {Path(netlist).resolve()}\n")
    (folder / DECK.name).write_text(DECK.read_text())

    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}, see {folder / 'run.log'}")
    return read_values(log)


def loops(values):
    for isel, current in PUMP_CURRENTS.items():
        for rsel in RSEL_CODES:
            yield isel, rsel, Loop(current, values[f"rloop_rsel{rsel}_ohm"], values["ci_f"], values["cp_f"])


def scaled(value, unit, digits=1):
    return "none" if value is None else f"{value / unit:.{digits}f}"


def report(parts):
    results = {}
    print()
    print("| Corner | isel | rsel | R_z kOhm | I uA | Crossover kHz | Continuous deg | Sampled deg "
          "| Gain margin dB | Stable |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner, values in parts.items():
        for isel, rsel, loop in loops(values):
            result = margins(loop)
            results[isel, rsel, corner] = result
            print(f"| {corner} | {isel} | {rsel} | {loop.resistance / 1e3:.1f} | {loop.current * 1e6:.0f} "
                  f"| {scaled(result.crossover_hz, 1e3)} | {result.continuous_deg:.1f} "
                  f"| {scaled(result.sampled_deg, 1)} | {result.gain_margin_db:.2f} "
                  f"| {'yes' if result.stable else 'no'} |")
    print()

    # print the filter values
    for corner, values in parts.items():
        for rsel in RSEL_CODES:
            print(f"rz_rsel{rsel}_{corner}_kohm = {values[f'rz_rsel{rsel}_ohm'] / 1e3:.4g}")
            print(f"rloop_rsel{rsel}_{corner}_kohm = {values[f'rloop_rsel{rsel}_ohm'] / 1e3:.4g}")
        print(f"ci_{corner}_pf = {values['ci_f'] * 1e12:.4g}")
        print(f"cp_{corner}_pf = {values['cp_f'] * 1e12:.4g}")

    # print the margins of each pairing
    for (isel, rsel, corner), result in results.items():
        pairing = f"isel{isel}_rsel{rsel}_{corner}"
        print(f"fc_ct_{pairing}_khz = {result.continuous_crossover_hz / 1e3:.4g}")
        print(f"pm_ct_{pairing}_deg = {result.continuous_deg:.4g}")
        if result.crossover_hz is not None:
            print(f"fc_{pairing}_khz = {result.crossover_hz / 1e3:.4g}")
            print(f"pm_{pairing}_deg = {result.sampled_deg:.4g}")
        print(f"gm_{pairing}_db = {result.gain_margin_db:.4g}")
        print(f"stable_{pairing} = {int(result.stable)}")
        if result.crossover_hz is None:
            print(f"isel={isel} rsel={rsel} at {corner}: loop gain above 1 up to half the reference, "
                  "no phase margin")
        if not result.stable:
            print(f"isel={isel} rsel={rsel} at {corner}: unstable")

    # print the least margins over the corners
    for isel in PUMP_CURRENTS:
        for rsel in RSEL_CODES:
            by_corner = {corner: results[isel, rsel, corner] for corner in parts}
            phase_corner, result = worst_phase(by_corner)
            if result.sampled_deg is not None:
                print(f"pm_isel{isel}_rsel{rsel}_worst_deg = {result.sampled_deg:.4g}")
            gain_corner, result = worst_gain(by_corner)
            print(f"gm_isel{isel}_rsel{rsel}_worst_db = {result.gain_margin_db:.4g}")
            print(f"isel={isel} rsel={rsel}: least phase margin at {phase_corner}, "
                  f"least gain margin at {gain_corner}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sampled-loop margins of every isel and rsel pairing")
    parser.add_argument("--header", required=True, help="file of .lib lines of one corner")
    parser.add_argument("--netlist", required=True, help="netlist that holds lf_filter")
    parser.add_argument("--out", required=True, help="run folder")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", 1.2)))
    args = parser.parse_args(argv)

    header = Path(args.header).read_text()
    parts = {}
    for corner, temperature in CORNERS:
        print(f"simulating lf_filter at res_{corner}, cap_{corner}, {temperature} C", flush=True)
        folder = Path(args.out) / corner
        try:
            parts[corner] = simulate(folder, header, args.netlist, corner, temperature, args.vdd)
        except SimulationError as error:
            print(f"error at {corner}: {error}", file=sys.stderr)
            return 1

    report(parts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
