#------------------------------------------------------------------------------
# phalf_model.py  z-domain model of the PHALF biquad
#------------------------------------------------------------------------------
import math
import os
import re
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
CLOCK     = 8e6


class ModelError(Exception):
    pass


#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """Instance lines of every subcircuit, as lists of fields, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)

    blocks, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1].lower()
            blocks[current] = []
        elif keyword.startswith(".ends"):
            current = None
        elif current is not None:
            blocks[current].append(fields)
    return blocks


def cmim_instances(fields_list):
    """Name, its two nets, width and length (um) of each cap_cmim instance."""
    result = []
    for fields in fields_list:
        words = [word.lower() for word in fields]
        if not fields[0].upper().startswith("X") or "cap_cmim" not in words:
            continue
        nets = [net.upper() for net in fields[1:words.index("cap_cmim")]]
        if len(nets) != 2:
            raise ModelError(f"{fields[0]}: cap_cmim with {len(nets)} nets, not 2")
        parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(fields)))
        parameters = {key.lower(): value for key, value in parameters.items()}
        if "w" not in parameters or "l" not in parameters:
            raise ModelError(f"{fields[0]}: cap_cmim without w and l")
        result.append((fields[0].upper(), tuple(nets), spice_number(parameters["w"]) * 1e6,
                       spice_number(parameters["l"]) * 1e6))
    return result


# Nets of each coefficient's capacitors, per side. An extracted netlist renumbers
# its devices but keeps these nets, so instance names are never used.
GROUPS = {
    "phalf_integrator1": {
        "ca": {"P": ("SP", "OUTP"), "N": ("SN", "OUTN")},
        "k1": {"P": ("BP", "A1P"),  "N": ("BN", "A1N")},
        "k4": {"P": ("BP", "A4P"),  "N": ("BN", "A4N")},
    },
    "phalf_integrator2": {
        "cb": {"P": ("SP", "OUTP"), "N": ("SN", "OUTN")},
        "k5": {"P": ("BP", "A5P"),  "N": ("BN", "A5N")},
        "k6": {"P": ("BP", "A6P"),  "N": ("BN", "A6N")},
        "k2": {"P": ("SP", "INN"),  "N": ("SN", "INP")},
    },
}


#------------------------------------------------------------------------------
# Kit capacitor
#------------------------------------------------------------------------------
def models_folder():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def arithmetic(expression):
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", expression):
        raise ModelError(f"cannot evaluate '{expression}'")
    return float(eval(expression, {"__builtins__": {}}))


@dataclass
class CmimModel:
    area:      float = 1.5e-15     # F/um2, cap_carea of the section
    perimeter: float = 40e-18      # F/um, CJSW
    tc1:       float = 3.6e-6
    tc2:       float = 2e-9
    tnom:      float = 27.0
    temp:      float = 27.0

    def value(self, width, length):
        """ngspice capacitor model: CJ w l + 2 CJSW (w + l), w and l in um."""
        nominal = self.area * width * length + 2 * self.perimeter * (width + length)
        delta = self.temp - self.tnom
        return nominal * (1 + self.tc1 * delta + self.tc2 * delta ** 2)


def cmim_model(section="cap_typ", temp=27.0, folder=None):
    """cmim_core from the kit, with cap_carea of one corner section of cornerCAP.lib."""
    folder = folder or models_folder()
    try:
        with open(os.path.join(folder, "capacitors_mod.lib")) as handle:
            devices = handle.read()
        with open(os.path.join(folder, "cornerCAP.lib")) as handle:
            corners = handle.read()
    except OSError as error:
        raise ModelError(f"kit capacitor models: {error}")

    match = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", devices, re.M | re.I)
    if not match:
        raise ModelError("no cmim_core model in capacitors_mod.lib")
    card = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", match.group(1))}

    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", corners, re.M | re.S | re.I)
    if not match:
        raise ModelError(f"no section {section} in cornerCAP.lib")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(.+?)\s*$", match.group(1), re.M | re.I)
    if not area or card.get("cj", "").lower() != "cap_carea":
        raise ModelError(f"section {section} does not set cap_carea for cmim_core")

    return CmimModel(area=arithmetic(area.group(1)), perimeter=spice_number(card["cjsw"]),
                     tc1=spice_number(card["tc1"]), tc2=spice_number(card["tc2"]),
                     tnom=spice_number(card["tnom"]), temp=temp)


def corner_of_header(text):
    """Capacitor section and temperature named by a signoff header."""
    section = re.search(r"^\.lib\s+\S*cornerCAP\.lib\s+(\S+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not section or not temp:
        raise ModelError("header names no cornerCAP.lib section or no .temp")
    return section.group(1), spice_number(temp.group(1))


#------------------------------------------------------------------------------
# Capacitors of the loop
#------------------------------------------------------------------------------
@dataclass
class Capacitors:
    """Per-side capacitance of each coefficient, farads, as (side P, side N)."""
    ca: tuple = (4.5e-12, 4.5e-12)
    k1: tuple = (0.5e-12, 0.5e-12)
    k4: tuple = (0.5e-12, 0.5e-12)
    cb: tuple = (3.0e-12, 3.0e-12)
    k5: tuple = (0.75e-12, 0.75e-12)
    k6: tuple = (0.75e-12, 0.75e-12)
    k2: tuple = (20.8e-15, 20.8e-15)

    def mean(self, name):
        return 0.5 * sum(getattr(self, name))

    def imbalance(self, name):
        side_p, side_n = getattr(self, name)
        return side_p - side_n


def read_units(texts, cmim=None):
    """Value (F) and area (um2) of every unit of each coefficient, per side, from netlist texts.

    The first text that holds a cell wins, so $SIGNOFF_NETLIST goes ahead of the schematic files.
    A unit belongs to the coefficient whose two nets it joins, in either order. A unit with both
    plates on one net is a dummy and is skipped; any other unit is an error.
    """
    cmim = cmim or CmimModel()
    found = {}
    for text in texts:
        for cell, fields_list in subcircuits(text).items():
            if cell in GROUPS and cell not in found:
                found[cell] = cmim_instances(fields_list)

    units = {}
    for cell, groups in GROUPS.items():
        if cell not in found:
            raise ModelError(f"no subcircuit {cell} in the netlist")
        owner = {frozenset(nets): (name, side) for name, sides in groups.items() for side, nets in sides.items()}
        collected = {name: {"P": [], "N": []} for name in groups}
        for instance, nets, width, length in found[cell]:
            if nets[0] == nets[1]:
                continue
            if frozenset(nets) not in owner:
                raise ModelError(f"{cell}: {instance} joins {nets[0]} and {nets[1]}, which is no coefficient")
            name, side = owner[frozenset(nets)]
            collected[name][side].append((cmim.value(width, length), width * length))
        for name, sides in collected.items():
            if not (sides["P"] and sides["N"]):
                nets = groups[name]
                raise ModelError(f"{cell}: no cap_cmim between {' and '.join(nets['P'])} "
                                 f"and between {' and '.join(nets['N'])}")
            units[name] = (sides["P"], sides["N"])
    return units


def summed(units):
    """Capacitors of each coefficient, per side, from its units."""
    return Capacitors(**{name: tuple(sum(value for value, _ in side) for side in sides)
                         for name, sides in units.items()})


def read_capacitors(texts, cmim=None):
    return summed(read_units(texts, cmim))


def mismatch_sigma(folder=None):
    """Relative area mismatch of cap_cmim at 1 um2, from the kit's agauss card."""
    path = os.path.join(folder or models_folder(), "capacitors_mod_mismatch.lib")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"kit capacitor mismatch: {error}")
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", text)
    if not match:
        raise ModelError("no agauss card for cap_cmim in capacitors_mod_mismatch.lib")
    return float(match.group(1))


def with_mismatch(units, sigma, generator):
    """Capacitors with every unit redrawn at relative sigma SIGMA / sqrt(area in um2)."""
    values = {}
    for name, sides in units.items():
        values[name] = tuple(sum(value * (1 + generator.normal() * sigma / math.sqrt(area))
                                 for value, area in side) for side in sides)
    return Capacitors(**values)


#------------------------------------------------------------------------------
# OTA and settling
#------------------------------------------------------------------------------
@dataclass
class Ota:
    gain:       float = 1e9      # V/V at DC
    bandwidth:  float = 1e12     # unity-gain frequency, Hz
    input:      float = 0.0      # input capacitance per side at DC, pair Miller part included, F
    input_fast: float = 0.0      # the same while it settles, above the dominant pole, F


def settling_error(time, tau_loop, tau_switch):
    """Step error left after TIME by the closed loop in series with the switch pole."""
    if tau_switch <= 0:
        return math.exp(-time / tau_loop)
    if abs(tau_loop - tau_switch) < 1e-6 * tau_loop:
        return (1 + time / tau_loop) * math.exp(-time / tau_loop)
    return (tau_loop * math.exp(-time / tau_loop) - tau_switch * math.exp(-time / tau_switch)) \
        / (tau_loop - tau_switch)


#------------------------------------------------------------------------------
# Model
#------------------------------------------------------------------------------
@dataclass
class Model:
    capacitors:   Capacitors = field(default_factory=Capacitors)
    ota1:         Ota = field(default_factory=Ota)
    ota2:         Ota = field(default_factory=Ota)
    parasitic1:   float = 0.0          # summing-node wiring and switches besides the array, F
    parasitic2:   float = 0.0
    plate1:       float = 0.0          # bottom plates and switches that join the summing node in transfer, F
    plate2:       float = 0.0
    wiring1:      float = 0.0          # wiring between summing node and output, beside C_A, F
    wiring2:      float = 0.0          # the same beside C_B, F
    clock:        float = CLOCK
    settle_time1: float = 57e-9        # closed time of integrator 1's transfer switches (P2), s
    settle_time2: float = 57e-9        # the same for integrator 2 (P1); the benches take both from a run
    tau_switch:   float = 0.0          # switch and source pole of the input branches, s
    supply1:      complex = 0.0        # differential charge per transfer and volt of supply, integrator 1, F
    supply2:      complex = 0.0        # the same for integrator 2, F
    supply_out:   complex = 0.0        # direct supply gain to the held differential output

    #--------------------------------------------------------------------------
    # Charge-equation coefficients
    #--------------------------------------------------------------------------
    def coefficients(self):
        c = self.capacitors
        ca, k1, k4 = c.mean("ca") + self.wiring1, c.mean("k1"), c.mean("k4")
        cb, k5, k6, k2 = c.mean("cb") + self.wiring2, c.mean("k5"), c.mean("k6"), c.mean("k2")
        a1, a2 = self.ota1.gain, self.ota2.gain

        # The settled error charge sees the OTA's input at DC, where the pair's
        # Miller part counts; the settling sees it above the dominant pole.
        node1 = ca + self.parasitic1
        node2 = cb + self.parasitic2 + k2
        static1, fast1 = node1 + self.ota1.input, node1 + self.ota1.input_fast
        static2, fast2 = node2 + self.ota2.input, node2 + self.ota2.input_fast

        # integrator 1: hold in P1, transfer in P2 with K1 and K4 on the summing node
        hold1 = ca + static1 / a1
        transfer1 = ca + (static1 + self.plate1 + k1 + k4) / a1

        # integrator 2: K2 always on the summing node, K5 and K6 added in P1, K6 as feedback
        hold2 = cb + static2 / a2
        transfer2 = cb + k6 + (static2 + self.plate2 + k5 + k6) / a2

        # settled fraction of each transfer; the residual that leaves with the switched plates stays
        beta_transfer1 = ca / (fast1 + self.plate1 + k1 + k4)
        beta_hold1 = ca / fast1
        beta_transfer2 = (cb + k6) / (fast2 + self.plate2 + k5 + k6)
        beta_hold2 = cb / fast2
        tau1 = 1 / (2 * math.pi * beta_transfer1 * self.ota1.bandwidth)
        tau2 = 1 / (2 * math.pi * beta_transfer2 * self.ota2.bandwidth)
        settled1 = 1 - settling_error(self.settle_time1, tau1, self.tau_switch) * (1 - beta_transfer1 / beta_hold1)
        settled2 = 1 - settling_error(self.settle_time2, tau2, self.tau_switch) * (1 - beta_transfer2 / beta_hold2)

        return dict(k1=k1, k4=k4, k5=k5, k2=k2, hold1=hold1, transfer1=transfer1, hold2=hold2,
                    transfer2=transfer2, settled1=settled1, settled2=settled2,
                    beta_transfer1=beta_transfer1, beta_hold1=beta_hold1,
                    beta_transfer2=beta_transfer2, beta_hold2=beta_hold2)

    #--------------------------------------------------------------------------
    # Sampled output for given input phasors
    #--------------------------------------------------------------------------
    def transfer(self, frequency, vin=0.0, q1=0.0, q2=0.0, e1=0.0, e2=0.0, supply=0.0):
        """Phasor of the output sampled at the end of P2.

        Inputs are phasors at FREQUENCY: vin (differential input), q1 and q2 (charge into
        each integrator at its transfer), e1 (error on V1 as K5 samples it in P1), e2 (error
        on the held output at the end of P2) and supply (VDD).
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        k = self.coefficients()
        delay = np.exp(-2j * np.pi * frequency / self.clock)       # z^-1
        half = np.exp(-1j * np.pi * frequency / self.clock)        # end of P1 against end of P2

        charge1 = q1 + self.supply1 * supply
        charge2 = q2 + self.supply2 * supply
        s1, s2 = k["settled1"], k["settled2"]
        rows = np.zeros(frequency.shape + (3, 3), dtype=complex)
        right = np.zeros(frequency.shape + (3,), dtype=complex)

        # integrator 1 in P2:  D1t V1 = D1h z^-1 V1 + K1 Vin - K4 (Vout + e2) + q1
        rows[..., 0, 0] = 1 - delay - s1 * delay * (k["hold1"] - k["transfer1"]) / k["transfer1"]
        rows[..., 0, 2] = s1 * k["k4"] / k["transfer1"]
        right[..., 0] = s1 * (k["k1"] * vin - k["k4"] * (e2 + self.supply_out * supply) + charge1) / k["transfer1"]

        # integrator 2 in P1:  D2t A = D2h z^-1 Vout + K5 z^-1 (V1 + e1) + K2 (Vin(P1) - Vin(P2, n-1)) + q2
        rows[..., 1, 0] = -s2 * k["k5"] * delay / k["transfer2"]
        rows[..., 1, 1] = 1
        rows[..., 1, 2] = -delay - s2 * delay * (k["hold2"] - k["transfer2"]) / k["transfer2"]
        right[..., 1] = s2 * (k["k5"] * e1 + k["k2"] * (half - delay) * vin + charge2) / k["transfer2"]

        # integrator 2 through P2:  D2h Vout = D2h A + K2 (Vin(P2) - Vin(P1))
        rows[..., 2, 1] = -1
        rows[..., 2, 2] = 1
        right[..., 2] = k["k2"] * (1 - half) * vin / k["hold2"]

        state = np.linalg.solve(rows, right[..., None])[..., 0]
        return state[..., 2] + e2 + self.supply_out * supply

    #--------------------------------------------------------------------------
    # Figures
    #--------------------------------------------------------------------------
    def response(self, frequencies):
        """Complex gain from the differential input to the sampled output."""
        return self.transfer(frequencies, vin=1.0)

    def gain_db(self, frequency):
        return float(20 * np.log10(np.abs(self.response(frequency))[0]))

    def integrator1_response(self, frequencies):
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        output = self.response(frequencies)
        k = self.coefficients()
        delay = np.exp(-2j * np.pi * frequencies / self.clock)
        s1 = k["settled1"]
        diagonal = 1 - delay - s1 * delay * (k["hold1"] - k["transfer1"]) / k["transfer1"]
        return s1 * (k["k1"] - k["k4"] * output) / k["transfer1"] / diagonal

    def noise_gain(self, source, points=4096):
        """Mean of |H|^2 over 0 to fs/2 for a white sequence at SOURCE (q1, q2, e1, e2)."""
        frequencies = (np.arange(points) + 0.5) * self.clock / 2 / points
        return float(np.mean(np.abs(self.transfer(frequencies, **{source: 1.0})) ** 2))

    def ktc_variance(self, temperature):
        """Output variance, V^2, from kT/C of every switched capacitor in both phases.

        Each side samples kT C twice a period, and the differential charge counts both sides.
        """
        kt = BOLTZMANN * (temperature + 273.15)
        c = self.capacitors
        charge1 = 2 * kt * (sum(c.k1) + sum(c.k4))
        charge2 = 2 * kt * (sum(c.k5) + sum(c.k6))
        return charge1 * self.noise_gain("q1") + charge2 * self.noise_gain("q2")

    def supply_rejection_db(self, frequency):
        gain = np.abs(self.transfer(frequency, supply=1.0))[0]
        if not gain > 0:
            raise ModelError("the model has no supply coupling")
        return float(-20 * np.log10(gain))


#------------------------------------------------------------------------------
# Ideal target
#------------------------------------------------------------------------------
def butterworth(frequencies, corner=200e3, clock=CLOCK):
    """Bilinear second-order Butterworth low-pass, prewarped to CORNER."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    warp = math.tan(math.pi * corner / clock)
    norm = 1 + math.sqrt(2) * warp + warp ** 2
    g = warp ** 2 / norm
    b1 = 2 * (warp ** 2 - 1) / norm
    b2 = (1 - math.sqrt(2) * warp + warp ** 2) / norm
    delay = np.exp(-2j * np.pi * frequencies / clock)
    return g * (1 + delay) ** 2 / (1 + b1 * delay + b2 * delay ** 2)
