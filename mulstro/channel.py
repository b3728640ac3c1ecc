"""Mulstro channel model"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

Z0 = 40.0
DELAY = 5.6e-12            # s/mm, 0.6c
SECTION = 1.0              # mm
L_LINE = Z0 * DELAY        # H/mm at 1 GHz
C_LINE = DELAY / Z0        # F/mm at 1 GHz
K_L = 0.04                 # inductive coupling to each neighbour
K_C = 0.03                 # mutual C as a fraction of C_LINE
TRACE_MM = float(os.environ.get("MULSTRO_TRACE_MM", 60.0))
PACKAGE_NH = float(os.environ.get("MULSTRO_PACKAGE_NH", 1.0))
L_BOND = PACKAGE_NH * 1e-9
PAD = 200e-15
F_REF = 1e9

# Sections of 1 mm put the ladder's cutoff at 1 / (pi * 5.6 ps) = 57 GHz and keep its delay error
# near 0.5% at 10 GHz, far beyond what 50 ps edges need. Longer sections would save elements but
# bend the loss curve above 5 GHz, and 73 sections already give about 4,700 elements a copy.

# Skin and dielectric branch tables, each fitted once by least squares on the log error over
# 10 MHz to 10 GHz with four poles. Skin: R0 + sum of (R || L) equals sqrt(f / 1 GHz) within 2.5%
# for a unit coefficient. Dielectric: G + sum of (R - C) equals f / 1 GHz within 3.8%, later
# scaled by 2 pi (1 GHz) C tan(delta). Each entry is (corner frequency, weight).
SKIN_R0 = 0.0833
SKIN_BRANCHES = [(2.622e7, 0.1411), (1.622e8, 0.3232), (9.637e8, 0.7909), (6.341e9, 2.458)]
DIELECTRIC_G = 0.006289
DIELECTRIC_BRANCHES = [(3.252e7, 0.03945), (2.018e8, 0.2310), (1.221e9, 1.410), (8.849e9, 14.21)]

# Loss coefficients (ohm/mm at 1 GHz, loss tangent)
#
# A matched line loses alpha = R / (2 Z0) + G Z0 / 2 Np/mm, and with G = w C tan(d) the dielectric
# part is pi f DELAY tan(d). The package lines (13 mm at 0.15 ohm/mm, tan(d) 0.02) take
# 13 * (1.88e-3 + 0.35e-3) Np = 0.25 dB, which leaves 4.75 dB (9.1e-3 Np/mm) for the 60 mm trace.
# Three quarters of that is given to skin, R = 2 Z0 * 6.8e-3 = 0.55 ohm/mm, and a quarter to the
# dielectric, tan(d) = 2.3e-3 / (pi * 1 GHz * 5.6 ps) = 0.13. Both trace coefficients were then
# scaled together by 1.003 on the cascade to give 5.00 dB, which absorbs the bond wires, the
# ladder and the branch fits.
PACKAGE_RS, PACKAGE_TAND = 0.15, 0.02
TRACE_RS, TRACE_TAND = 0.5517, 0.1304


@dataclass
class Line:
    """Per-mm values of one coupled line section, all three conductors alike."""
    r0: float
    skin: list          # (R, L) parallel pairs in series
    l_ext: float
    g: float
    dielectric: list    # (R, C) series pairs in shunt
    c_inf: float

    def skin_impedance(self, w):
        z = self.r0 + np.zeros_like(w, dtype=complex)
        for r, l in self.skin:
            z = z + 1j * w * l * r / (r + 1j * w * l)
        return z

    def dielectric_admittance(self, w):
        y = self.g + np.zeros_like(w, dtype=complex)
        for r, c in self.dielectric:
            y = y + 1j * w * c / (1 + 1j * w * r * c)
        return y


def line(rs, tand):
    """Line with skin coefficient rs (ohm/mm at 1 GHz) and loss tangent tand, 40 ohm at 0.6c at 1 GHz."""
    skin = [(rs * weight, rs * weight / (2 * math.pi * corner)) for corner, weight in SKIN_BRANCHES]
    scale = 2 * math.pi * F_REF * C_LINE * tand
    dielectric = [(1 / (scale * weight), scale * weight / (2 * math.pi * corner))
                  for corner, weight in DIELECTRIC_BRANCHES]
    made = Line(rs * SKIN_R0, skin, 0.0, scale * DIELECTRIC_G, dielectric, 0.0)

    # trim external L and high-frequency C so that both hit their nominal values at 1 GHz
    w = np.array([2 * math.pi * F_REF])
    l_int = float(made.skin_impedance(w).imag[0] / w[0])
    c_branch = float(made.dielectric_admittance(w).imag[0] / w[0])
    made.l_ext = L_LINE - l_int
    made.c_inf = C_LINE - c_branch
    return made


def parts(trace_mm):
    return [(8.0, line(PACKAGE_RS, PACKAGE_TAND)),
            (trace_mm, line(TRACE_RS, TRACE_TAND)),
            (5.0, line(PACKAGE_RS, PACKAGE_TAND))]


def configure(trace_mm=60.0, package_nh=1.0):
    """Board trace length and each package's lumped inductance for every later call.

    The package lines and the trace's loss per mm stay, so the insertion loss scales with the
    trace. The setting goes into the environment too, so child processes build the same channel.
    """
    global TRACE_MM, PACKAGE_NH, L_BOND, PARTS
    trace_mm, package_nh = float(trace_mm), float(package_nh)
    if not (math.isfinite(trace_mm) and trace_mm >= SECTION):
        raise ValueError(f"trace_mm must be at least {SECTION:g} mm, got {trace_mm}")
    if not (math.isfinite(package_nh) and package_nh > 0):
        raise ValueError(f"package_nh must be positive, got {package_nh}")
    TRACE_MM, PACKAGE_NH, L_BOND = trace_mm, package_nh, package_nh * 1e-9
    PARTS = parts(trace_mm)
    os.environ["MULSTRO_TRACE_MM"] = f"{trace_mm:g}"
    os.environ["MULSTRO_PACKAGE_NH"] = f"{package_nh:g}"


def add_options(parser):
    """--trace-mm and --package-nh on a bench's command line, by default from the environment or 60 mm and 1 nH."""
    parser.add_argument("--trace-mm", type=float, default=TRACE_MM,
                        help="board trace length in mm (MULSTRO_TRACE_MM, 60 by default)")
    parser.add_argument("--package-nh", type=float, default=PACKAGE_NH,
                        help="lumped inductance of each package in nH (MULSTRO_PACKAGE_NH, 1 by default)")


PARTS = parts(TRACE_MM)

NEIGHBOURS = np.array([[0, 1, 0], [1, 0, 1], [0, 1, 0]])


def sections():
    """The ladder's sections in order from the controller, as (Line, length in mm)."""
    out = []
    for length, part in PARTS:
        count = max(1, round(length / SECTION))
        out += [(part, length / count)] * count
    return out


def pad_capacitances(esd_ff):
    if not 0 <= esd_ff < PAD * 1e15:
        raise ValueError(f"esd_ff must lie in 0 to {PAD * 1e15:.0f} fF, got {esd_ff}")
    return PAD - esd_ff * 1e-15, PAD


# SPICE view

# The kit's diodevdd_2kv and diodevss_2kv clamps together measure 52, 54 and 49 fF at VDDQ/2 and
# 1 GHz at tt, ss and ff (an ac run of the two diodes alone), so the controller pad keeps the rest
# of its 200 fF.
ESD_FF = 52.0


def spice_subckt(name="channel3", esd_ff=ESD_FF, pads=True):
    """Subcircuit NAME a1 a2 a3 b1 b2 b3: a is the controller, b the DRAM, conductor 2 the DQ."""
    pad_a, pad_b = pad_capacitances(esd_ff)
    out = [f"* {name}: {PACKAGE_NH:g} nH + 8 mm package, {TRACE_MM:g} mm trace, 5 mm package + {PACKAGE_NH:g} nH, "
           "three coupled conductors",
           f".subckt {name} a1 a2 a3 b1 b2 b3"]

    # pads and bond wires at the controller
    for c in (1, 2, 3):
        if pads:
            out.append(f"Cpa{c} a{c} 0 {pad_a:.6g}")
        out.append(f"Lba{c} a{c} n{c}_0 {L_BOND:.6g}")

    # coupled sections
    for s, (part, length) in enumerate(sections()):
        for c in (1, 2, 3):
            here, there = f"n{c}_{s}", f"n{c}_{s + 1}"
            out.append(f"R{c}_{s} {here} x{c}_{s}_0 {part.r0 * length:.6g}")
            for k, (r, l) in enumerate(part.skin):
                a, b = f"x{c}_{s}_{k}", f"x{c}_{s}_{k + 1}"
                out.append(f"Rs{c}_{s}_{k} {a} {b} {r * length:.6g}")
                out.append(f"Ls{c}_{s}_{k} {a} {b} {l * length:.6g}")
            out.append(f"L{c}_{s} x{c}_{s}_{len(part.skin)} {there} {part.l_ext * length:.6g}")
            ground = part.c_inf - NEIGHBOURS[c - 1].sum() * K_C * C_LINE
            out.append(f"C{c}_{s} {there} 0 {ground * length:.6g}")
            out.append(f"Rg{c}_{s} {there} 0 {1 / (part.g * length):.6g}")
            for k, (r, cap) in enumerate(part.dielectric):
                out.append(f"Rd{c}_{s}_{k} {there} d{c}_{s}_{k} {r / length:.6g}")
                out.append(f"Cd{c}_{s}_{k} d{c}_{s}_{k} 0 {cap * length:.6g}")
        for a, b in ((1, 2), (2, 3)):
            out.append(f"K{a}{b}_{s} L{a}_{s} L{b}_{s} {K_L}")
            out.append(f"Cm{a}{b}_{s} n{a}_{s + 1} n{b}_{s + 1} {K_C * C_LINE * length:.6g}")

    # bond wires and pads at the DRAM
    last = len(sections())
    for c in (1, 2, 3):
        out.append(f"Lbb{c} n{c}_{last} b{c} {L_BOND:.6g}")
        if pads:
            out.append(f"Cpb{c} b{c} 0 {pad_b:.6g}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def element_count(text):
    return sum(1 for row in text.splitlines() if row[:1].upper() in "RLCK")


# frequency-domain view

def _stages(w, pads, esd_ff):
    """Series (Z) and shunt (Y) 3x3 matrices from controller to DRAM, each shaped (F, 3, 3)."""
    pad_a, pad_b = pad_capacitances(esd_ff)
    eye3 = np.eye(3)
    jw = 1j * w[:, None, None]
    stages = []
    if pads:
        stages.append(("shunt", jw * pad_a * eye3))
    stages.append(("series", jw * L_BOND * eye3))
    for part, length in sections():
        z_self = part.skin_impedance(w) + 1j * w * part.l_ext
        z = z_self[:, None, None] * eye3 + jw * K_L * part.l_ext * NEIGHBOURS
        y_self = part.dielectric_admittance(w) + 1j * w * part.c_inf
        y = y_self[:, None, None] * eye3 - jw * K_C * C_LINE * NEIGHBOURS
        stages += [("series", z * length), ("shunt", y * length)]
    stages.append(("series", jw * L_BOND * eye3))
    if pads:
        stages.append(("shunt", jw * pad_b * eye3))
    return stages


def _abcd(stages, count):
    eye3 = np.broadcast_to(np.eye(3), (count, 3, 3))
    zero = np.zeros((count, 3, 3), dtype=complex)
    total = np.broadcast_to(np.eye(6, dtype=complex), (count, 6, 6)).copy()
    for kind, m in stages:
        if kind == "series":
            step = np.block([[eye3, m], [zero, eye3]])
        else:
            step = np.block([[eye3, zero], [m, eye3]])
        total = total @ step
    return total


def _drive(abcd):
    """S columns for the three ports on the near side, all ports in Z0."""
    a, b, c, d = abcd[:, :3, :3], abcd[:, :3, 3:], abcd[:, 3:, :3], abcd[:, 3:, 3:]
    far = np.linalg.solve(a + b / Z0 + Z0 * c + d, np.broadcast_to(np.eye(3), a.shape))
    near = (a + b / Z0) @ far
    return 2 * near - np.eye(3), 2 * far


def s_matrix(freqs, pads=True, esd_ff=0.0):
    """6-port S (ports a1 a2 a3 b1 b2 b3, Z0 everywhere), shaped (F, 6, 6)."""
    freqs = np.asarray(freqs, dtype=float)
    w = 2 * math.pi * freqs
    stages = _stages(w, pads, esd_ff)
    s = np.zeros((len(freqs), 6, 6), dtype=complex)
    s[:, :3, :3], s[:, 3:, :3] = _drive(_abcd(stages, len(freqs)))
    s[:, 3:, 3:], s[:, :3, 3:] = _drive(_abcd(stages[::-1], len(freqs)))
    return s


def network(freqs, pads=True, esd_ff=0.0, all_ports=False):
    """DQ 2-port (a2 to b2, neighbours in 40 ohm), or all six ports, as a scikit-rf Network.

    esd_ff is the capacitance taken out of the controller pad because the circuit supplies it
    itself. Left at 0 the full 200 fF sits at both ends.
    """
    s = s_matrix(freqs, pads, esd_ff)
    if not all_ports:
        s = s[:, [1, 4]][:, :, [1, 4]]
    frequency = skrf.Frequency.from_f(np.asarray(freqs, dtype=float), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name="channel3")


def loss_db(freq, pads=False):
    s21 = s_matrix([freq], pads)[0, 4, 1]
    return -20 * math.log10(abs(s21))


def delay_s(freq=F_REF):
    """DQ group delay at freq, pads included."""
    step = freq * 1e-3
    s21 = s_matrix([freq - step, freq + step])[:, 4, 1]
    return -np.angle(s21[1] / s21[0]) / (2 * math.pi * 2 * step)


def main():
    parser = argparse.ArgumentParser(description="Mulstro channel subcircuit and its loss")
    add_options(parser)
    args = parser.parse_args()
    configure(args.trace_mm, args.package_nh)
    root = Path(__file__).resolve().parent.parent
    target = root / "build" / "channel" / "channel3.sp"
    target.parent.mkdir(parents=True, exist_ok=True)
    text = spice_subckt()
    target.write_text(text)
    print(f"wrote {target} ({element_count(text)} elements)")
    print(f"loss_db_1ghz = {loss_db(F_REF):.3f}")
    print(f"delay_ps_1ghz = {delay_s() * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
