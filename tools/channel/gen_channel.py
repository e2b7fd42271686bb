#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

GENERATOR = "tools/channel/gen_channel.py"
SUBCKT = "channel"
PORTS = ["tx", "rx", "agg_a_tx", "agg_a_rx", "agg_b_tx", "agg_b_rx", "clk_tx", "clk_rx", "vss"]
TRACES = {
    "victim": ("tx", "rx"),
    "agg_a": ("agg_a_tx", "agg_a_rx"),
    "agg_b": ("agg_b_tx", "agg_b_rx"),
    "clock": ("clk_tx", "clk_rx"),
}
REFERENCE_IMPEDANCE = 50.0
LIGHT_SPEED = 299792458.0


class ChannelFileError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Design:
    length_mm: float = 15.0
    sections: int = 24
    impedance: float = 50.0
    permittivity: float = 3.7
    dc_resistance_per_mm: float = 0.33
    loss_tangent: float = 0.02
    pad_capacitance: float = 200e-15
    inductive_coupling: float = 0.10
    capacitive_coupling: float = 0.07
    skin_branches: int = 5
    dielectric_branches: int = 5
    fit_low: float = 10e6
    fit_high: float = 5e9
    target_frequency: float = 800e6
    target_loss_db: float = 6.0
    loss_scale: float = 1.0

    @property
    def length(self):
        return self.length_mm * 1e-3

    @property
    def velocity(self):
        return LIGHT_SPEED / math.sqrt(self.permittivity)

    @property
    def inductance(self):
        return self.impedance / self.velocity

    @property
    def capacitance(self):
        return 1.0 / (self.impedance * self.velocity)

    @property
    def delay(self):
        return self.length / self.velocity

    @property
    def step(self):
        return self.length / self.sections


@dataclasses.dataclass(frozen=True)
class Section:
    resistance: float
    inductance: float
    skin: tuple
    capacitance: float
    dielectric: tuple
    mutual_inductance: float
    mutual_capacitance: float


def fit_branches(target, corners, frequencies):
    """Nonnegative least squares on relative error for step-like branch responses."""
    ratio = (frequencies[:, None] / corners[None, :]) ** 2
    basis = ratio / (1.0 + ratio)
    weights = 1.0 / target
    values, _ = nnls(basis * weights[:, None], target * weights)
    return values, basis @ values


def fit_grid(design):
    return np.geomspace(design.fit_low, design.fit_high, 200)


def skin_corners(design):
    return np.geomspace(design.fit_low / 2.0, design.fit_high * 2.0, design.skin_branches)


def dielectric_corners(design):
    return np.geomspace(design.fit_low / 2.0, design.fit_high * 2.0, design.dielectric_branches)


def build_section(design, skin_coefficient):
    dx = design.step
    frequencies = fit_grid(design)

    # skin effect, parallel r-l in series
    skin_target = skin_coefficient * np.sqrt(frequencies)
    corners = skin_corners(design)
    resistances, _ = fit_branches(skin_target, corners, frequencies)
    skin = tuple(
        (r * dx, r * dx / (2 * math.pi * f)) for r, f in zip(resistances, corners) if r > 0
    )

    # dielectric loss, series r-c to ground
    conductance_target = (2 * math.pi * frequencies * design.capacitance * design.loss_tangent
                          * design.loss_scale)
    corners = dielectric_corners(design)
    conductances, _ = fit_branches(conductance_target, corners, frequencies)
    dielectric = tuple(
        (1.0 / (g * dx), g * dx / (2 * math.pi * f)) for g, f in zip(conductances, corners) if g > 0
    )

    # the branch capacitance is taken off the plain shunt so the line is 50 ohm at the target frequency
    omega = 2 * math.pi * design.target_frequency
    branch_capacitance = sum(
        (1j * omega * c / (1.0 + 1j * omega * r * c)).imag / omega for r, c in dielectric
    )
    capacitance = design.capacitance * dx - branch_capacitance

    return Section(
        resistance=design.dc_resistance_per_mm * design.loss_scale * dx * 1e3,
        inductance=design.inductance * dx,
        skin=skin,
        capacitance=capacitance,
        dielectric=dielectric,
        mutual_inductance=design.inductive_coupling * design.inductance * dx,
        mutual_capacitance=design.capacitive_coupling * design.capacitance * dx,
    )


def series_impedance(section, omega):
    z = section.resistance + 1j * omega * section.inductance
    for r, l in section.skin:
        zl = 1j * omega * l
        z = z + r * zl / (r + zl)
    return z


def shunt_admittance(section, omega, capacitance):
    y = 1j * omega * capacitance
    for r, c in section.dielectric:
        y = y + 1j * omega * c / (1.0 + 1j * omega * r * c)
    return y


def coupled_matrices(design, section, omega, coupled):
    """Series Z and shunt Y per section for the trace order (victim, agg_a, agg_b) or (clock,)."""
    size = 3 if coupled else 1
    shape = (len(omega), size, size)
    z = np.zeros(shape, dtype=complex)
    y_full = np.zeros(shape, dtype=complex)
    z_self = series_impedance(section, omega)
    cm = section.mutual_capacitance if coupled else 0.0
    for i in range(size):
        z[:, i, i] = z_self
        neighbours = (2 if i == 0 else 1) if coupled else 0
        ground = shunt_admittance(section, omega, section.capacitance - neighbours * cm)
        y_full[:, i, i] = ground + 1j * omega * neighbours * cm
    if coupled:
        for i in (1, 2):
            z[:, 0, i] = z[:, i, 0] = 1j * omega * section.mutual_inductance
            y_full[:, 0, i] = y_full[:, i, 0] = -1j * omega * cm
    return z, y_full


def abcd_to_s(abcd, impedance=REFERENCE_IMPEDANCE):
    """ABCD of a 2n-port (left ports first) to S with a real reference impedance, valid at DC."""
    count, size, _ = abcd.shape
    n = size // 2
    a, b = abcd[:, :n, :n], abcd[:, :n, n:]
    c, d = abcd[:, n:, :n], abcd[:, n:, n:]
    identity = np.broadcast_to(np.eye(n), (count, n, n))
    upper = np.concatenate([identity, -(a + b / impedance)], axis=2)
    lower = np.concatenate([-identity, -(impedance * c + d)], axis=2)
    left = np.concatenate([upper, lower], axis=1)
    upper = np.concatenate([-identity, a - b / impedance], axis=2)
    lower = np.concatenate([-identity, impedance * c - d], axis=2)
    right = np.concatenate([upper, lower], axis=1)
    return np.linalg.solve(left, right)


def cascade_abcd(design, section, frequencies, coupled):
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    size = 3 if coupled else 1
    identity = np.broadcast_to(np.eye(size), (len(omega), size, size))
    zero = np.zeros_like(identity, dtype=complex)
    z, y_full = coupled_matrices(design, section, omega, coupled)
    pad = np.einsum("f,ij->fij", 1j * omega * design.pad_capacitance, np.eye(size))

    def series(zm):
        return np.block([[identity, zm], [zero, identity]])

    def shunt(ym):
        return np.block([[identity, zero], [ym, identity]])

    end = shunt(pad + 0.5 * y_full)
    series_step = series(z)
    middle = series_step @ shunt(y_full)
    total = end.copy()
    for _ in range(design.sections - 1):
        total = total @ middle
    return total @ series_step @ end


def channel_networks(design, skin_coefficient, frequencies):
    section = build_section(design, skin_coefficient)
    frequency = skrf.Frequency.from_f(np.asarray(frequencies, dtype=float), unit="Hz")
    coupled = skrf.Network(
        frequency=frequency,
        s=abcd_to_s(cascade_abcd(design, section, frequencies, True)),
        z0=REFERENCE_IMPEDANCE,
        name="victim_agg_a_agg_b",
    )
    clock = skrf.Network(
        frequency=frequency,
        s=abcd_to_s(cascade_abcd(design, section, frequencies, False)),
        z0=REFERENCE_IMPEDANCE,
        name="clock",
    )
    return coupled, clock


# coupled port order is victim, agg_a, agg_b at the tx end, then the same at the rx end
VICTIM_TX, AGG_A_TX, AGG_B_TX, VICTIM_RX, AGG_A_RX, AGG_B_RX = range(6)


def victim_s21(design, skin_coefficient, frequencies):
    coupled, _ = channel_networks(design, skin_coefficient, frequencies)
    return coupled.s[:, VICTIM_RX, VICTIM_TX]


def solve_skin_coefficient(design):
    """Bisect the skin coefficient for the target victim loss, rounded to 4 digits for a stable file."""
    frequency = [design.target_frequency]
    scale = design.loss_scale
    design = dataclasses.replace(design, loss_scale=1.0)

    def loss(coefficient):
        return -20 * math.log10(abs(victim_s21(design, coefficient, frequency)[0]))

    low, high = 0.0, 1.0
    if loss(high) < design.target_loss_db:
        raise RuntimeError("skin coefficient bracket too small for the target loss")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if loss(middle) < design.target_loss_db:
            low = middle
        else:
            high = middle
    coefficient = float(f"{0.5 * (low + high):.4g}")
    return coefficient * scale


def scale_for_loss(design, loss_db):
    """Bisect the loss scale that gives the victim loss_db at the target frequency, rounded to 4 digits."""
    base = dataclasses.replace(design, loss_scale=1.0)
    coefficient = solve_skin_coefficient(base)
    frequency = [design.target_frequency]

    def loss(scale):
        scaled = dataclasses.replace(base, loss_scale=scale)
        return -20 * math.log10(abs(victim_s21(scaled, coefficient * scale, frequency)[0]))

    low, high = 0.5, 2.0
    if not loss(low) <= loss_db <= loss(high):
        raise RuntimeError(f"no loss scale from {low:g} to {high:g} gives {loss_db:g} dB")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if loss(middle) < loss_db:
            low = middle
        else:
            high = middle
    return float(f"{0.5 * (low + high):.4g}")


def spice_number(value):
    if value == 0:
        return "0"
    suffixes = [(1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"),
                (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")]
    for scale, suffix in suffixes:
        if abs(value) >= scale * 0.999999:
            return f"{value / scale:.5g}{suffix}"
    return f"{value:.5e}"


def parse_spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scales = {None: 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
              "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    return float(match.group(1)) * scales[match.group(2)]


def trace_node(trace, index, design):
    if index == 0:
        return TRACES[trace][0]
    if index == design.sections:
        return TRACES[trace][1]
    return f"{trace}_{index}"


def write_netlist(design, skin_coefficient):
    section = build_section(design, skin_coefficient)
    n = design.sections
    neighbours = {"victim": 2, "agg_a": 1, "agg_b": 1, "clock": 0}
    lines = [
        f"* generated by {GENERATOR}, do not edit by hand",
        f"* python3 {GENERATOR} --out spice/channel.sp --plot doc/channel_loss.png" if design.loss_scale == 1.0 else
        f"* loss scale {design.loss_scale:g} on the specified channel, for lane runs beyond it, not for spice/",
        f"* {design.length_mm:g} mm package trace, {n} pi sections, {design.impedance:g} ohm, "
        f"{design.delay * 1e12:.1f} ps",
        f"* r(f) = {design.dc_resistance_per_mm * design.loss_scale:g} ohm/mm + "
        f"{skin_coefficient * 1e-3:.4g} ohm/mm/sqrt(hz) * sqrt(f), tan delta {design.loss_tangent:g}",
        f"* agg_a and agg_b lie either side of the victim, k_l {design.inductive_coupling:g}, "
        f"k_c {design.capacitive_coupling:g}, the clock trace is uncoupled",
        "",
        f".subckt {SUBCKT} {' '.join(PORTS)}",
    ]

    lines += ["", "* pad and esd"]
    for trace, (near, far) in TRACES.items():
        for end in (near, far):
            lines.append(f"c_pad_{end} {end} vss {spice_number(design.pad_capacitance)}")

    def shunt(trace, index, scale):
        node = trace_node(trace, index, design)
        ground = section.capacitance - neighbours[trace] * section.mutual_capacitance
        out = [f"c_{trace}_{index} {node} vss {spice_number(ground * scale)}"]
        for k, (r, c) in enumerate(section.dielectric, 1):
            inner = f"{trace}_{index}_dielectric_{k}"
            out.append(f"r_{trace}_{index}_dielectric_{k} {node} {inner} {spice_number(r / scale)}")
            out.append(f"c_{trace}_{index}_dielectric_{k} {inner} vss {spice_number(c * scale)}")
        return out

    def series(trace, index):
        start = trace_node(trace, index - 1, design)
        end = trace_node(trace, index, design)
        inner = [f"{trace}_{index}_series_{k}" for k in range(len(section.skin) + 1)]
        out = [
            f"r_{trace}_{index} {start} {inner[0]} {spice_number(section.resistance)}",
            f"l_{trace}_{index} {inner[0]} {inner[1] if section.skin else end} "
            f"{spice_number(section.inductance)}",
        ]
        for k, (r, l) in enumerate(section.skin, 1):
            node_a = inner[k]
            node_b = inner[k + 1] if k < len(section.skin) else end
            out.append(f"r_{trace}_{index}_skin_{k} {node_a} {node_b} {spice_number(r)}")
            out.append(f"l_{trace}_{index}_skin_{k} {node_a} {node_b} {spice_number(l)}")
        return out

    for index in range(n + 1):
        scale = 0.5 if index in (0, n) else 1.0
        if index > 0:
            lines += ["", f"* section {index}"]
            for trace in TRACES:
                lines += series(trace, index)
            for other in ("agg_a", "agg_b"):
                lines.append(
                    f"k_victim_{other}_{index} l_victim_{index} l_{other}_{index} "
                    f"{design.inductive_coupling:g}"
                )
        else:
            lines += ["", "* tx end shunt"]
        for trace in TRACES:
            lines += shunt(trace, index, scale)
        for other in ("agg_a", "agg_b"):
            lines.append(
                f"c_victim_{other}_{index} {trace_node('victim', index, design)} "
                f"{trace_node(other, index, design)} {spice_number(section.mutual_capacitance * scale)}"
            )

    lines += ["", f".ends {SUBCKT}", ""]
    return "\n".join(lines)


@dataclasses.dataclass
class Netlist:
    ports: list
    elements: dict


def read_channel(path):
    path = Path(path)
    if not path.is_file():
        raise ChannelFileError(f"{path}: channel file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ChannelFileError(f"{path}: cannot read channel file ({error})") from error

    lines = text.splitlines()
    if not lines or GENERATOR not in lines[0]:
        raise ChannelFileError(f"{path}: first line does not name {GENERATOR}")

    ports = None
    ended = False
    elements = {}
    for number, raw in enumerate(lines, 1):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.lower().split()
        where = f"{path}:{number}"
        if fields[0] == ".subckt":
            if ports is not None:
                raise ChannelFileError(f"{where}: second .subckt line")
            if fields[1:2] != [SUBCKT] or fields[2:] != PORTS:
                raise ChannelFileError(f"{where}: expected '.subckt {SUBCKT} {' '.join(PORTS)}'")
            ports = fields[2:]
            continue
        if fields[0] == ".ends":
            if ports is None or ended:
                raise ChannelFileError(f"{where}: .ends without an open .subckt")
            ended = True
            continue
        if ports is None or ended:
            raise ChannelFileError(f"{where}: line outside the subcircuit: {raw.strip()!r}")
        kind = fields[0][0]
        if kind not in "rlck" or len(fields) != 4:
            raise ChannelFileError(f"{where}: expected 'name node node value' (r, l, c or k): {raw.strip()!r}")
        if fields[0] in elements:
            raise ChannelFileError(f"{where}: duplicate element {fields[0]}")
        try:
            value = parse_spice_number(fields[3])
        except ValueError as error:
            raise ChannelFileError(f"{where}: {error}") from error
        if not math.isfinite(value) or value <= 0 or (kind == "k" and value >= 1):
            raise ChannelFileError(f"{where}: value out of range: {fields[3]}")
        elements[fields[0]] = (kind, fields[1], fields[2], value)

    if ports is None:
        raise ChannelFileError(f"{path}: no .subckt {SUBCKT} line")
    if not ended:
        raise ChannelFileError(f"{path}: .ends missing, file truncated?")

    # couplings must name inductors, and every inner node needs two connections
    connections = {}
    for name, (kind, a, b, _) in elements.items():
        if kind == "k":
            for inductor in (a, b):
                if elements.get(inductor, ("",))[0] != "l":
                    raise ChannelFileError(f"{path}: {name} couples unknown inductor {inductor}")
            continue
        if a == b:
            raise ChannelFileError(f"{path}: {name} is shorted ({a})")
        for node in (a, b):
            connections[node] = connections.get(node, 0) + 1
    for port in PORTS:
        if port not in connections:
            raise ChannelFileError(f"{path}: port {port} is not connected")
    for node, count in connections.items():
        if count < 2 and node not in PORTS:
            raise ChannelFileError(f"{path}: node {node} has one connection")
    return Netlist(ports=ports, elements=elements)


def check_channel(path, design=Design()):
    """Read the file and require it to equal what the generator writes now."""
    netlist = read_channel(path)
    expected = write_netlist(design, solve_skin_coefficient(design))
    if Path(path).read_text() != expected:
        raise ChannelFileError(f"{path}: differs from the generator output, regenerate it")
    return netlist


def trapezoid_spectrum(frequencies, width, edge, start, amplitude=1.0):
    """Spectrum of a trapezoid pulse with linear edges, width at 50 %, first edge starting at start."""
    centre = start + 0.5 * edge + 0.5 * width
    return (amplitude * width * np.sinc(frequencies * width) * np.sinc(frequencies * edge)
            * np.exp(-2j * math.pi * frequencies * centre))


def pulse_response(design, kind="victim", width=625e-12, edge=30e-12, start=100e-12,
                   step=5e-12, points=4096, amplitude=1.0, skin_coefficient=None):
    """Received voltage for a pulse from a source behind 50 ohm into 50 ohm, by inverse FFT of S21."""
    if skin_coefficient is None:
        skin_coefficient = solve_skin_coefficient(design)
    frequencies = np.arange(points // 2 + 1) / (points * step)
    coupled, clock = channel_networks(design, skin_coefficient, frequencies)
    transfer = {
        "victim": coupled.s[:, VICTIM_RX, VICTIM_TX],
        "clock": clock.s[:, 1, 0],
        "fext": coupled.s[:, VICTIM_RX, AGG_A_TX],
        "next": coupled.s[:, VICTIM_TX, AGG_A_TX],
    }[kind]
    spectrum = 0.5 * transfer * trapezoid_spectrum(frequencies, width, edge, start, amplitude)
    time = np.arange(points) * step
    return time, np.fft.irfft(spectrum, n=points) / step


def compare_waveforms(reference, measured):
    """Peak error and RMS error, both as a fraction of the reference peak."""
    reference = np.asarray(reference, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if reference.shape != measured.shape or reference.size == 0:
        raise ValueError("waveforms must be non-empty and of equal length")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(measured))):
        raise ValueError("waveform contains a non-finite sample")
    peak = reference[np.argmax(np.abs(reference))]
    if peak == 0:
        raise ValueError("reference waveform is zero")
    measured_peak = measured[np.argmax(np.abs(measured))]
    peak_error = abs(measured_peak - peak) / abs(peak)
    rms_error = math.sqrt(np.mean((measured - reference) ** 2)) / abs(peak)
    return peak_error, rms_error


def fit_errors(design, skin_coefficient):
    """Worst relative error of the fitted skin resistance and dielectric conductance over the fit band."""
    section = build_section(design, skin_coefficient)
    frequencies = fit_grid(design)
    omega = 2 * math.pi * frequencies
    skin = series_impedance(section, omega).real - section.resistance
    skin_target = skin_coefficient * np.sqrt(frequencies) * design.step
    conductance = shunt_admittance(section, omega, section.capacitance).real
    conductance_target = omega * design.capacitance * design.loss_tangent * design.loss_scale * design.step
    return (np.max(np.abs(skin / skin_target - 1)), np.max(np.abs(conductance / conductance_target - 1)))


def figures(design, skin_coefficient):
    frequencies = [800e6, 1.6e9]
    coupled, clock = channel_networks(design, skin_coefficient, frequencies)
    section = build_section(design, skin_coefficient)
    dc_resistance = section.resistance * design.sections
    gain = REFERENCE_IMPEDANCE / (2 * REFERENCE_IMPEDANCE + dc_resistance)

    # characteristic impedance of the ladder's per-unit-length values
    omega = 2 * math.pi * 800e6
    z = series_impedance(section, omega)
    y = shunt_admittance(section, omega, section.capacitance)
    impedance_800 = abs(np.sqrt(z / y))

    time, victim = pulse_response(design, "victim", skin_coefficient=skin_coefficient)
    _, fext = pulse_response(design, "fext", skin_coefficient=skin_coefficient)
    _, near = pulse_response(design, "next", skin_coefficient=skin_coefficient)
    skin_error, dielectric_error = fit_errors(design, skin_coefficient)
    result = {
        "length_mm": design.length_mm,
        "sections": design.sections,
        "section_delay_ps": design.delay / design.sections * 1e12,
        "delay_ps": design.delay * 1e12,
        "impedance_ohm": math.sqrt(section.inductance / (y.imag / omega)),
        "impedance_800mhz_ohm": impedance_800,
        "skin_fit_error_pct": 100 * skin_error,
        "dielectric_fit_error_pct": 100 * dielectric_error,
        "dc_resistance_ohm": dc_resistance,
        "low_frequency_gain": gain,
        "victim_peak_v_per_v": victim.max(),
        "fext_peak_pct": 100 * np.abs(fext).max() / victim.max(),
        "next_peak_pct": 100 * np.abs(near).max() / victim.max(),
    }
    for k, f in enumerate(frequencies):
        tag = f"{f / 1e6:.0f}mhz"
        result[f"victim_loss_db_{tag}"] = -20 * math.log10(abs(coupled.s[k, VICTIM_RX, VICTIM_TX]))
        result[f"clock_loss_db_{tag}"] = -20 * math.log10(abs(clock.s[k, 1, 0]))
        result[f"victim_return_loss_db_{tag}"] = -20 * math.log10(abs(coupled.s[k, VICTIM_TX, VICTIM_TX]))
        result[f"next_db_{tag}"] = 20 * math.log10(abs(coupled.s[k, VICTIM_TX, AGG_A_TX]))
        result[f"fext_db_{tag}"] = 20 * math.log10(abs(coupled.s[k, VICTIM_RX, AGG_A_TX]))
    return result


def plot(design, skin_coefficient, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies = np.linspace(10e6, 5e9, 500)
    coupled, clock = channel_networks(design, skin_coefficient, frequencies)
    decibel = lambda s: 20 * np.log10(np.abs(s))
    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=90)
    ghz = frequencies / 1e9
    axes.plot(ghz, decibel(coupled.s[:, VICTIM_RX, VICTIM_TX]), label="victim S21")
    axes.plot(ghz, decibel(clock.s[:, 1, 0]), "--", label="clock S21")
    axes.plot(ghz, decibel(coupled.s[:, VICTIM_TX, AGG_A_TX]), label="NEXT from agg_a")
    axes.plot(ghz, decibel(coupled.s[:, VICTIM_RX, AGG_A_TX]), label="FEXT from agg_a")
    for marker in (0.8, 1.6):
        axes.axvline(marker, color="grey", linewidth=0.8)
        axes.text(marker, 1, f" {marker:g} GHz", fontsize=7, va="top")
    axes.set_xlim(0, 5)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB (50 ohm ports, pads included)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"channel, {design.length_mm:g} mm package trace", fontsize=9)
    figure.text(0.99, 0.01, f"generated by {GENERATOR}", fontsize=6, ha="right", color="grey")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel subcircuit and loss plot")
    parser.add_argument("--out", help="subcircuit to write, such as spice/channel.sp")
    parser.add_argument("--plot", help="loss plot to write, such as doc/channel_loss.png")
    parser.add_argument("--check", help="require an existing subcircuit to match the generator")
    parser.add_argument("--loss-db", type=float,
                        help="victim loss at 800 MHz, by the conductor and dielectric loss scale, for channels "
                             "beyond the specified one")
    args = parser.parse_args(argv)

    design = Design()
    if args.loss_db is not None:
        try:
            design = dataclasses.replace(design, loss_scale=scale_for_loss(design, args.loss_db))
        except RuntimeError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
    skin_coefficient = solve_skin_coefficient(design)

    if args.check:
        try:
            check_channel(args.check, design)
        except ChannelFileError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{args.check}: matches the generator")
    if args.out:
        Path(args.out).write_text(write_netlist(design, skin_coefficient))
    if args.plot:
        plot(design, skin_coefficient, args.plot)

    for name, value in figures(design, skin_coefficient).items():
        print(f"{name:26s} {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
