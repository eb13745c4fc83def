#!/usr/bin/env python3
"""Fit the coupled RLGC ladder of the channel model and write channel/channel.spice."""

import argparse
import functools
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from sst_tx import channel

HERE = Path(__file__).resolve().parent
OUTPUT = HERE / "channel.spice"

Z0 = 50.0
PAD = 200e-15
NYQUIST = 1.25e9
OMEGA = 2 * np.pi * NYQUIST

# Each conductor couples to the one of the same polarity in the neighbouring pair,
# so the crosstalk is purely differential and the victim's legs stay balanced.
CONDUCTORS = ("a1_p", "a1_n", "v_p", "v_n", "a2_p", "a2_n")
COUPLINGS = (("a1_p", "v_p"), ("a1_n", "v_n"), ("v_p", "a2_p"), ("v_n", "a2_n"))

# Four sections is the fewest that keep the victim's SDD11 under -15 dB to 5 GHz
# (fit.py --scan); SDD21 and its group delay are smooth to 5 GHz from three up.
SECTIONS = 4

# The ladder holds 200 ps because the whole loss sits in it. At 150 ps the loss
# tangent would be 0.6, and three branches then miss a flat tangent from 0.1 to
# 5 GHz by 27% (2.5% at 200 ps) unless the permittivity above 5 GHz drops under
# PERMITTIVITY_FLOOR, which bounds the line's impedance up there.
LADDER_DELAY = 200e-12
LINE_DELAY = 100e-12
DC_RESISTANCE = 0.5
SKIN_STAGES = 4
DIELECTRIC_BRANCHES = 3
PERMITTIVITY_FLOOR = 0.2

# targets at 1.25 GHz
LOSS_DB = -6.0
FEXT_DB = -26.0
XTALK_1010 = 0.036

# 1010 aggressor, complementary 0/1.2 V sides with linear edges of 70 ps from 20 to 80%
UI = 400e-12
SWING = 1.2
EDGE = 70e-12 / 0.6

SKIN_BAND = np.geomspace(50e6, 6e9, 80)
DIELECTRIC_BAND = np.geomspace(100e6, 5e9, 80)

INDEX = {name: index for index, name in enumerate(CONDUCTORS)}
ADJACENT = np.zeros((6, 6))
for first, second in COUPLINGS:
    ADJACENT[INDEX[first], INDEX[second]] = ADJACENT[INDEX[second], INDEX[first]] = 1


def near_port(conductor):
    lane, polarity = conductor.split("_")
    return f"{lane}n_{polarity}"


def far_port(conductor):
    lane, polarity = conductor.split("_")
    return f"{lane}f_{polarity}"


# skin effect: R_dc plus parallel R-L stages in series

def stage_impedance(frequency, resistance, corner):
    x = 1j * np.asarray(frequency)[:, None] / np.asarray(corner)
    return (np.asarray(resistance) * x / (1 + x)).sum(axis=1)


@functools.lru_cache
def skin_stages():
    """Stage resistances and corners for (1 + j) sqrt(f / 1.25 GHz) ohm."""
    target = (1 + 1j) * np.sqrt(SKIN_BAND / NYQUIST)

    def resistances(corner):
        columns = np.array([(1j * SKIN_BAND / fc) / (1 + 1j * SKIN_BAND / fc) for fc in corner]).T
        weight = 1 / np.abs(target)
        # the real part carries the loss, so it is weighted twice
        matrix = np.vstack([2 * (columns * weight[:, None]).real, (columns * weight[:, None]).imag])
        vector = np.concatenate([2 * (target * weight).real, (target * weight).imag])
        return optimize.nnls(matrix, vector)[0]

    def error(log_corner):
        corner = np.exp(log_corner)
        z = stage_impedance(SKIN_BAND, resistances(corner), corner)
        return np.concatenate([2 * (z.real / target.real - 1), z.imag / target.imag - 1])

    start = np.log(np.geomspace(1e8, 8e9, SKIN_STAGES))
    corner = np.exp(optimize.least_squares(error, start).x)
    resistance = resistances(corner)
    return resistance / stage_impedance([NYQUIST], resistance, corner)[0].real, corner


# dielectric: permittivity e(f) = e_inf + sum x_k / (1 + j f / f_k), real part 1 at 1.25 GHz

def permittivity(frequency, weight, corner, e_inf):
    x = 1j * np.asarray(frequency)[:, None] / np.asarray(corner)
    return e_inf + (np.asarray(weight) / (1 + x)).sum(axis=1)


def dielectric_branches(tangent):
    """Debye branches for a flat loss tangent, with e_inf held at PERMITTIVITY_FLOOR or above."""
    def unpack(values):
        weight = np.exp(values[:DIELECTRIC_BRANCHES])
        corner = np.exp(values[DIELECTRIC_BRANCHES:])
        e_inf = 1 - np.sum(weight / (1 + (NYQUIST / corner) ** 2))
        return weight, corner, e_inf

    def error(values):
        weight, corner, e_inf = unpack(values)
        e = permittivity(DIELECTRIC_BAND, weight, corner, e_inf)
        shortfall = max(0.0, PERMITTIVITY_FLOOR - e_inf)
        return np.append(-e.imag / tangent - 1, 30 * shortfall)

    start = np.concatenate([np.log(np.full(DIELECTRIC_BRANCHES, 0.4)),
                            np.log(np.geomspace(1e8, 5e9, DIELECTRIC_BRANCHES))])
    weight, corner, e_inf = unpack(optimize.least_squares(error, start).x)
    return weight, corner, e_inf


@dataclass
class Ladder:
    sections: int
    ladder_delay: float
    line_delay: float
    skin_ohm: float
    tangent: float
    kc: float
    kl: float
    stage_resistance: np.ndarray
    stage_corner: np.ndarray
    weight: np.ndarray
    corner: np.ndarray
    e_inf: float
    rdc: float
    lext: float
    lint: float
    c0: float


def build(skin_ohm, tangent, kc, kl, sections=SECTIONS, ladder_delay=LADDER_DELAY,
           line_delay=LINE_DELAY):
    """Per-section values for a ladder with the given totals.

    skin_ohm is the skin resistance of the whole ladder at 1.25 GHz, tangent the
    dielectric's loss tangent there; L and C are set for 50 ohm and ladder_delay at 1.25 GHz.
    """
    unit, stage_corner = skin_stages()
    weight, corner, e_inf = dielectric_branches(tangent)
    stage_resistance = skin_ohm * unit / sections
    lint = stage_impedance([NYQUIST], stage_resistance, stage_corner)[0].imag / OMEGA
    return Ladder(sections, ladder_delay, line_delay, skin_ohm, tangent, kc, kl,
                  stage_resistance, stage_corner, weight, corner, e_inf,
                  rdc=DC_RESISTANCE / sections, lext=Z0 * ladder_delay / sections - lint,
                  lint=lint, c0=ladder_delay / Z0 / sections)


def s_parameters(ladder, frequency, skin=1.0, dielectric=1.0):
    """S-parameters of the model by ABCD cascade, keyed like sst_tx.channel.s_parameters.

    skin and dielectric scale the loss the way the subckt's parameters do: a mechanism
    turned off keeps its reactance at 1.25 GHz, so the line stays at 50 ohm there.
    """
    frequency = np.asarray(frequency, dtype=float)
    series_z = skin * (ladder.rdc
                       + stage_impedance(frequency, ladder.stage_resistance, ladder.stage_corner))
    e = (dielectric * permittivity(frequency, ladder.weight, ladder.corner, ladder.e_inf)
         + (1 - dielectric))
    self_l = ladder.lext + (1 - skin) * ladder.lint
    inductance = self_l * (np.eye(6) + ladder.kl * ADJACENT)
    capacitance = ladder.c0 * (np.eye(6) - ladder.kc * ADJACENT)
    unit, zero = np.eye(6), np.zeros((6, 6))
    result = np.empty((frequency.size, 12, 12), dtype=complex)
    for index, f in enumerate(frequency):
        omega = 2 * np.pi * f
        series = np.block([[unit, series_z[index] * unit + 1j * omega * inductance], [zero, unit]])
        # The coupling capacitance sits in the same lossy dielectric as the ground
        # capacitance. Its falling permittivity is what flattens the crosstalk above 0.5 GHz.
        shunt = 1j * omega * e[index] * capacitance
        pad = 1j * omega * PAD * unit
        chain = np.block([[unit, zero], [pad + shunt / 2, unit]])
        for section in range(ladder.sections):
            last = section == ladder.sections - 1
            chain = chain @ series @ np.block([[unit, zero], [shunt / 2 if last else shunt, unit]])
        theta = omega * ladder.line_delay
        line = np.block([[np.cos(theta) * unit, 1j * Z0 * np.sin(theta) * unit],
                         [1j * np.sin(theta) / Z0 * unit, np.cos(theta) * unit]])
        chain = chain @ line @ np.block([[unit, zero], [pad, unit]])
        a, b, c, d = chain[:6, :6], chain[:6, 6:], chain[6:, :6], chain[6:, 6:]
        p = a + b / Z0 + Z0 * c + d
        q = a - b / Z0 + Z0 * c - d
        r = a + b / Z0 - Z0 * c - d
        u = a - b / Z0 - Z0 * c + d
        inverse = np.linalg.inv(p)
        result[index, 6:, :6] = 2 * inverse
        result[index, 6:, 6:] = -inverse @ q
        result[index, :6, :6] = r @ inverse
        result[index, :6, 6:] = 0.5 * (u - r @ inverse @ q)
    names = [near_port(name) for name in CONDUCTORS] + [far_port(name) for name in CONDUCTORS]
    return {(out, into): result[:, i, j] for i, out in enumerate(names) for j, into in enumerate(names)}


def through(s):
    return channel.mixed_mode(s, channel.VICTIM_FAR, channel.VICTIM_NEAR)


def fext(s, aggressor):
    return channel.mixed_mode(s, channel.VICTIM_FAR, channel.AGGRESSOR_NEAR[aggressor])


def xtalk_1010(ladder, aggressor=1):
    """Steady-state peak at the victim's far end for a full-swing 1010 aggressor, by harmonics."""
    period = 2 * UI
    harmonics = np.arange(1, 60)
    frequency = harmonics / period
    # complementary 0/1.2 V sides give an open-circuit differential swing of +-SWING
    coefficient = 2 * (2 * SWING / period) * channel.trapezoid_spectrum(frequency, UI, EDGE)
    response = 0.5 * coefficient * fext(s_parameters(ladder, frequency), aggressor)
    time = np.linspace(0, period, 800, endpoint=False)
    phase = np.exp(2j * np.pi * frequency[None, :] * time[:, None])
    return float(np.max(np.abs(np.real(response[None, :] * phase).sum(axis=1))))


def figures(ladder):
    at = [NYQUIST]
    total = channel.db(through(s_parameters(ladder, at)))[0]
    skin_only = channel.db(through(s_parameters(ladder, at, dielectric=0)))[0]
    dielectric_only = channel.db(through(s_parameters(ladder, at, skin=0)))[0]
    s = s_parameters(ladder, at)
    return {"loss_db": total, "skin_only_db": skin_only, "dielectric_only_db": dielectric_only,
            "fext1_db": channel.db(fext(s, 1))[0], "fext2_db": channel.db(fext(s, 2))[0],
            "xtalk_1010_mv": 1e3 * xtalk_1010(ladder)}


def solve(sections=SECTIONS):
    def residual(values):
        figure = figures(build(*values, sections=sections))
        return [figure["loss_db"] - LOSS_DB, figure["skin_only_db"] - figure["dielectric_only_db"],
                figure["fext1_db"] - FEXT_DB, (figure["xtalk_1010_mv"] - 1e3 * XTALK_1010) / 2]

    result = optimize.least_squares(residual, [30.0, 0.45, 0.18, 0.12], x_scale=[10, 0.1, 0.05, 0.05])
    if np.max(np.abs(result.fun)) > 1e-3:
        raise RuntimeError(f"fit did not converge: residuals {result.fun}")
    return build(*result.x, sections=sections)


# netlist

def value(number):
    return f"{number:.6g}"


def netlist(ladder):
    lines = [
        "* Generated by channel/fit.py from its fitted ladder. Edit the fit, not this file.",
        "* Project model of the module flex and package, a victim pair between two aggressor pairs.",
        "* Every capacitance, the coupling ones too, sits in the same lossy dielectric.",
        "* skin=0 or dielectric=0 turns that loss off and keeps its reactance at 1.25 GHz.",
        "",
        "* skin effect of one section: R_dc and parallel R-L stages",
        ".subckt channel_skin a b params: skin=1",
        ".param s={max(skin, 1e-6)}",
        f"r0 a 0s {{s*{value(ladder.rdc)}}}",
    ]
    chain = [f"{stage}s" for stage in range(SKIN_STAGES)] + ["b"]
    for stage, (resistance, corner) in enumerate(zip(ladder.stage_resistance, ladder.stage_corner), 1):
        ends = f"{chain[stage - 1]} {chain[stage]}"
        lines.append(f"r{stage} {ends} {{s*{value(resistance)}}}")
        lines.append(f"l{stage} {ends} {{s*{value(resistance / (2 * np.pi * corner))}}}")
    lines += [".ends channel_skin", ""]

    lines += [
        "* lossy dielectric under a capacitance c (its value at 1.25 GHz): C_inf and series R-C branches",
        ".subckt channel_dielectric a b params: c=1p dielectric=1",
        ".param d={max(dielectric, 1e-6)}",
        f"c0 a b {{c*(1 - d*{value(1 - ladder.e_inf)})}}",
    ]
    for branch, (weight, corner) in enumerate(zip(ladder.weight, ladder.corner), 1):
        lines.append(f"c{branch} a {branch}d {{d*c*{value(weight)}}}")
        lines.append(f"r{branch} {branch}d b {{{value(1 / (2 * np.pi * corner * weight))}/(d*c)}}")
    lines += [".ends channel_dielectric", ""]

    ports = " ".join(channel.PORTS)
    lines += [
        f".subckt channel {ports} params: skin=1 dielectric=1",
        f".param lself={{{value(ladder.lext)} + (1 - max(skin, 1e-6))*{value(ladder.lint)}}}",
        f".param kl={value(ladder.kl)}",
        f".param cg_outer={value(ladder.c0 * (1 - ladder.kc))} "
        f"cg_inner={value(ladder.c0 * (1 - 2 * ladder.kc))}",
        f".param cm={value(ladder.c0 * ladder.kc)}",
        "",
        "* pad and ESD capacitance",
    ]
    for port in channel.PORTS:
        lines.append(f"cpad_{port} {port} 0 {value(PAD)}")

    def node(conductor, index):
        return near_port(conductor) if index == 0 else f"{conductor}_{index}"

    for index in range(ladder.sections + 1):
        end = index in (0, ladder.sections)
        share = "/2" if end else ""
        if index > 0:
            lines += ["", f"* section {index}"]
            for conductor in CONDUCTORS:
                inner = f"{conductor}_{index}s"
                lines.append(f"xskin{index}_{conductor} {node(conductor, index - 1)} {inner} "
                             f"channel_skin skin={{skin}}")
                lines.append(f"l{index}_{conductor} {inner} {node(conductor, index)} {{lself}}")
            for first, second in COUPLINGS:
                aggressor = first if first.startswith("a") else second
                lines.append(f"k{index}_{aggressor} l{index}_{first} l{index}_{second} {{kl}}")
        else:
            lines += ["", "* shunt at the near end"]
        for conductor in CONDUCTORS:
            ground = "cg_inner" if conductor.startswith("v") else "cg_outer"
            lines.append(f"xground{index}_{conductor} {node(conductor, index)} 0 channel_dielectric "
                         f"c={{{ground}{share}}} dielectric={{dielectric}}")
        for first, second in COUPLINGS:
            aggressor = first if first.startswith("a") else second
            lines.append(f"xcouple{index}_{aggressor} {node(first, index)} {node(second, index)} "
                         f"channel_dielectric c={{cm{share}}} dielectric={{dielectric}}")

    total = ladder.ladder_delay + ladder.line_delay
    lines += [
        "",
        f"* The channel delays {total * 1e12:.0f} ps at 1.25 GHz ({ladder.ladder_delay * 1e12:.0f} ps "
        f"in the ladder, {ladder.line_delay * 1e12:.0f} ps in these lines),",
        "* which is about 40 mm of flex and package route at 7 ps/mm.",
    ]
    for conductor in CONDUCTORS:
        lines.append(f"t_{conductor} {node(conductor, ladder.sections)} 0 {far_port(conductor)} 0 "
                     f"z0={value(Z0)} td={value(ladder.line_delay)} rel=10")
    lines += [".ends channel", ""]
    return "\n".join(lines)


def smoothness(ladder, reference_sections=24):
    """Pulse-response and SDD21 distance from the same ladder cut into many sections."""
    frequency = np.arange(513) * 50e6
    fine = build(ladder.skin_ohm, ladder.tangent, ladder.kc, ladder.kl, sections=reference_sections)
    _, reference = channel.pulse_response(frequency, through(s_parameters(fine, frequency)), UI, EDGE, 1e-9)
    _, pulse = channel.pulse_response(frequency, through(s_parameters(ladder, frequency)), UI, EDGE, 1e-9)
    band = frequency <= 5e9
    s21 = channel.db(through(s_parameters(ladder, frequency[band])))
    s11 = channel.db(channel.mixed_mode(s_parameters(ladder, frequency[band]), channel.VICTIM_NEAR,
                                        channel.VICTIM_NEAR))
    return {"pulse_error": float(np.max(np.abs(pulse - reference)) / np.max(reference)),
            "monotonic": bool(np.all(np.diff(s21) < 0)), "worst_sdd11_db": float(s11[1:].max())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scan", action="store_true",
                        help="fit 3 to 6 sections and print how smooth each is")
    args = parser.parse_args()
    if args.scan:
        for sections in range(3, 7):
            ladder = solve(sections)
            result = smoothness(ladder)
            print(f"sections {sections}: pulse off the 24-section ladder by {result['pulse_error']:.2%} "
                  f"of its peak, SDD21 monotonic {'yes' if result['monotonic'] else 'no'}, "
                  f"worst SDD11 to 5 GHz {result['worst_sdd11_db']:.1f} dB")
        return
    ladder = solve()
    for key, number in figures(ladder).items():
        print(f"{key} = {number:.4f}")
    for key in ("skin_ohm", "tangent", "kc", "kl", "e_inf"):
        print(f"{key} = {getattr(ladder, key):.4f}")
    OUTPUT.write_text(netlist(ladder))
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
