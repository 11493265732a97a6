#------------------------------------------------------------------------------
# unswitched.py  power-down switches against the cells without them
#------------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from model.runner import SimulationError, printed, run_ngspice, signoff_environment


class CellError(Exception):
    pass


#------------------------------------------------------------------------------
# Power-down devices of each cell
#------------------------------------------------------------------------------
# A power-down device is a MOS whose gate is PD or PDB. Each is known by its
# gate and the two nets of its channel, not by its name, so that a schematic
# and an extraction give the same cell. A series switch opens a node, which
# the cell without it joins to the supply at the switch's other end.
@dataclass(frozen=True)
class Switch:
    gate:    str
    channel: frozenset
    opens:   str = ""


def switch(gate, first, second, opens=""):
    return Switch(gate, frozenset((first, second)), opens)


SWITCHES = {
    "phalf_bias": {"inverter_n":     switch("PD", "PDB", "VSS"),
                   "inverter_p":     switch("PD", "PDB", "VDD"),
                   "mirror_sources": switch("PDB", "NSS", "VSS", opens="NSS"),
                   "pb_pull_up":     switch("PDB", "PB", "VDD"),
                   "divider_top":    switch("PD", "NTOP", "VDD", opens="NTOP")},
    "phalf_cmfb": {"inverter_n":     switch("PD", "PDB", "VSS"),
                   "inverter_p":     switch("PD", "PDB", "VDD"),
                   "cmc_pull_up":    switch("PDB", "CMC", "VDD")},
}
GATES = {"PD", "PDB"}
SUFFIX = "_unswitched"

# Node count of each primitive device (an X line ends in its subckt name)
NODES = {"R": 2, "C": 2, "L": 2, "V": 2, "I": 2, "D": 2}


#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------
def logical_lines(text):
    """Lines of TEXT with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CellError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, cell):
    """Ports and body lines of subckt CELL in TEXT."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
              and line.split()[1].lower() == cell.lower()]
    if len(starts) != 1:
        raise CellError(f"{cell}: {len(starts)} definitions in the netlist, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise CellError(f"{cell}: no .ends")
    ports = lines[start].split()[2:]
    if any("=" in port for port in ports):
        raise CellError(f"{cell}: subckt parameters are not handled")
    return ports, lines[start + 1:ends[0]]


def node_span(tokens):
    """Index range of the node tokens of a device line."""
    kind = tokens[0][0].upper()
    if kind == "X":
        plain = [index for index, token in enumerate(tokens) if "=" not in token]
        return 1, plain[-1]
    if kind in NODES:
        return 1, 1 + NODES[kind]
    raise CellError(f"device {tokens[0]}: kind {kind} is not handled")


def devices(body):
    """Device lines of BODY by upper-case name."""
    found = {}
    for line in body:
        tokens = line.split()
        if tokens[0].startswith("."):
            continue
        name = tokens[0].upper()
        if name in found:
            raise CellError(f"device {tokens[0]} appears twice")
        found[name] = tokens
    return found


def nodes(tokens):
    first, last = node_span(tokens)
    return [token.upper() for token in tokens[first:last]]


def is_mos(tokens):
    return tokens[0][0].upper() == "X" and tokens[node_span(tokens)[1]].lower().endswith("mos")


def role(cell, name, tokens):
    """Name of the power-down switch of CELL that device NAME is, or None for any other device."""
    if not is_mos(tokens):
        return None
    drain, gate, source = nodes(tokens)[:3]
    if gate not in GATES:
        return None
    for role_name, device in SWITCHES[cell].items():
        if gate == device.gate and frozenset((drain, source)) == device.channel:
            return role_name
    raise CellError(f"{cell}: power-down device {name} (gate {gate}, channel {drain} to {source}) is not "
                    f"listed, so it is not known whether it is a series switch")


def roles(text, cell):
    """Ports, body and devices of CELL, and the names of the devices that fill each switch's role."""
    if cell not in SWITCHES:
        raise CellError(f"{cell}: no power-down devices are listed for it")
    ports, body = subckt(text, cell)
    found = devices(body)
    filled = {role_name: [] for role_name in SWITCHES[cell]}
    for name, tokens in found.items():
        role_name = role(cell, name, tokens)
        if role_name:
            filled[role_name].append(name)
    for role_name, names in filled.items():
        if not names:
            device = SWITCHES[cell][role_name]
            raise CellError(f"{cell}: no power-down device {role_name} (gate {device.gate}, channel "
                            f"{' to '.join(sorted(device.channel))})")
    return ports, body, found, filled


#------------------------------------------------------------------------------
# Cell without its switches
#------------------------------------------------------------------------------
def unswitched(text, cell):
    """Subckt CELL of TEXT without its power-down devices, renamed CELL_unswitched."""
    ports, body, found, filled = roles(text, cell)
    upper_ports = [port.upper() for port in ports]
    present = {name for names in filled.values() for name in names}
    kept = {name: tokens for name, tokens in found.items() if name not in present}
    wired = {node for tokens in kept.values() if tokens[0][0].upper() != "C" for node in nodes(tokens)}

    # Series switches and the nodes that they open
    joins = {}
    for role_name, device in SWITCHES[cell].items():
        if device.opens:
            supply, = device.channel - {device.opens}
            if supply not in upper_ports:
                raise CellError(f"{cell}: {supply} is not a port")
            if device.opens not in wired:
                raise CellError(f"{cell}: node {device.opens} reaches no device but {role_name}")
            joins[device.opens] = supply

    # A node that only the power-down devices drive would float, and the
    # wiring capacitors of such a node go with it
    removed = {node for name in present for node in nodes(found[name])} - set(upper_ports) - set(joins)
    if removed & wired:
        raise CellError(f"{cell}: node {min(removed & wired)} of the power-down devices reaches other devices")
    dropped = {name for name, tokens in kept.items() if set(nodes(tokens)) & removed}

    lines = [f".subckt {cell}{SUFFIX} {' '.join(ports)}"]
    for line in body:
        tokens = line.split()
        if not tokens[0].startswith("."):
            if tokens[0].upper() in present | dropped:
                continue
            first, last = node_span(tokens)
            tokens = tokens[:first] + [joins.get(token.upper(), token) for token in tokens[first:last]] + tokens[last:]
        lines.append(" ".join(tokens))
    lines.append(f".ends {cell}{SUFFIX}")
    return "\n".join(lines) + "\n"


#------------------------------------------------------------------------------
# Bench deck
#------------------------------------------------------------------------------
# Every cell runs from one supply, so the divider ratios of both bias cells see
# the same VDD. The CMFB cells take PB and VCMO from a bias cell of their own,
# so that their load stays off the bias cells that are compared.
DECK = """PHALF power-down switches against the cells without them
.include {header}
.include {netlist}
.include {reference}

* Supply, PD low and bench currents
VSUP  vsup  0     {{vdd}}
RSUP  vsup  vdd   0.5
VPD   pds   0     0
RPD   pds   pd    200
IBS   vdd   ibs   10u
RBS   vdd   ibs   1meg
IBU   vdd   ibu   10u
RBU   vdd   ibu   1meg
IBF   vdd   ibf   10u
RBF   vdd   ibf   1meg

* Bias cells
XBS   vdd 0 ibs pbs vcmos vcmis pd phalf_bias
XBU   vdd 0 ibu pbu vcmou vcmiu pd phalf_bias{suffix}

* PB replicas, drains at mid-supply
VMID  mid   0     {{vdd/2}}
XRS   drs   pbs   vdd   vdd   {replica}
VARS  drs   mid   0
XRU   dru   pbu   vdd   vdd   {replica}
VARU  dru   mid   0

* CMFB cells in the refresh phase, CMC near PB
XBF   vdd 0 ibf pbf vcmof vcmif pd phalf_bias
VON   von   0     {{vdd}}
VOFF  voff  0     0
RR    von   r     200
RRB   voff  rb    200
RT    voff  t     200
RTB   von   tb    200
VOUT  vout  0     {{vdd/2}}
ROPS  vout  outps 1k
RONS  vout  outns 1k
ROPU  vout  outpu 1k
RONU  vout  outnu 1k
XCS   vdd 0 outps outns cmcs vcmof pbf r rb t tb pd phalf_cmfb
XCU   vdd 0 outpu outnu cmcu vcmof pbf r rb t tb pd phalf_cmfb{suffix}
RCS   pbf   cmcs  1meg
RCU   pbf   cmcu  1meg

* Capacitance probes, driven one at a time
{probes}

.save i(vars) i(varu) {saved}

.control
set numdgt=12
op
let pb_current = i(vars)
let pb_current_reference = i(varu)
let vcmo_ratio = v(vcmos) / v(vcmou)
let vcmi_ratio = v(vcmis) / v(vcmiu)
let pb_leakage = {pb_leakage}
let cmc_leakage = {cmc_leakage}
print pb_current pb_current_reference vcmo_ratio vcmi_ratio pb_leakage cmc_leakage
{ac_runs}
.endc
.end
"""

# Each probe is a 1 A AC current source with no DC part, so the operating
# point stays the cell's own, and the node's admittance is 1/v. The probes run
# at 10 MHz because lower down the divider's own RC, whose resistance the
# series switch changes, reads as capacitance on VCMI (3 fF at 100 kHz, 1 fF
# at 1 MHz, under 0.01 fF from 10 MHz on at tt).
FREQUENCY = 10e6
PROBES = {"pb": ("pbs", "pbu"), "vcmo": ("vcmos", "vcmou"), "vcmi": ("vcmis", "vcmiu"), "cmc": ("cmcs", "cmcu")}
LEAKAGE = {"pb": ("xbs", "phalf_bias", "pb_pull_up"), "cmc": ("xcs", "phalf_cmfb", "cmc_pull_up")}


def probe_lines():
    return "\n".join(f"I{node.upper():<5} 0     {node:<5} dc 0 ac 0"
                     for pair in PROBES.values() for node in pair)


def ac_runs():
    runs = []
    for pair in PROBES.values():
        for node in pair:
            runs += [f"alter @i{node}[acmag]=1",
                     f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                     f"let c_{node} = imag(1 / v({node})) / (2 * pi * {FREQUENCY:g})",
                     f"print c_{node}",
                     f"alter @i{node}[acmag]=0"]
    return "\n".join(runs)


def drain_current(text, instance, cell, role_name):
    """ngspice vector of the drain current of the one kit MOS that fills ROLE_NAME of CELL, placed as INSTANCE."""
    found, filled = roles(text, cell)[2:]
    if len(filled[role_name]) != 1:
        raise CellError(f"{cell}: {role_name} is {len(filled[role_name])} devices, not one")
    name = filled[role_name][0]
    tokens = found[name]
    return f"@n.{instance}.{name.lower()}.n{tokens[node_span(tokens)[1]].lower()}[ide]"


def replica(text):
    """Model and size of the PB reference, the bias cell's PMOS diode from PB to VDD."""
    # An extraction writes drain and source in either order
    found = devices(subckt(text, "phalf_bias")[1])
    diodes = [tokens for tokens in found.values()
              if is_mos(tokens) and nodes(tokens)[1] == "PB" and {nodes(tokens)[0], nodes(tokens)[2]} == {"PB", "VDD"}]
    if len(diodes) != 1:
        raise CellError(f"phalf_bias: {len(diodes)} PMOS diodes from PB to VDD, not one")
    tokens = diodes[0]
    return " ".join(tokens[node_span(tokens)[1]:])


def bench_deck(header, netlist, reference):
    text = Path(netlist).read_text()
    leakage = {key: drain_current(text, *place) for key, place in LEAKAGE.items()}
    return DECK.format(header=header, netlist=netlist, reference=reference, suffix=SUFFIX,
                       replica=replica(text), probes=probe_lines(), ac_runs=ac_runs(),
                       saved=" ".join(f"v({node})" for pair in PROBES.values() for node in pair),
                       pb_leakage=leakage["pb"], cmc_leakage=leakage["cmc"])


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------
def figures(values):
    """Printed lines from the run's VALUES: informative names, then the judged one."""
    current, reference = values["pb_current"], values["pb_current_reference"]
    if not reference > 1e-6:
        raise SimulationError(f"the PB replica of the cell without its switches carries {reference:.3e} A")
    lines = [("pb_current_ua", current * 1e6), ("pb_current_reference_ua", reference * 1e6),
             ("pb_current_error_pct", 100 * abs(current / reference - 1))]

    for node in ("vcmo", "vcmi"):
        error = 100 * abs(values[f"{node}_ratio"] - 1)
        lines += [(f"{node}_divider_error_pct", error), ("divider_error_pct", error)]

    # The load's change either way counts, as the switches must leave the circuit alone
    for node, (switched, plain) in PROBES.items():
        capacitance, base = values[f"c_{switched}"], values[f"c_{plain}"]
        if not (capacitance > 0 and base > 0):
            raise SimulationError(f"{node} reads {capacitance:.3e} and {base:.3e} F, not a capacitance")
        added = (capacitance - base) * 1e15
        lines += [(f"{node}_load_ff", capacitance * 1e15), (f"{node}_added_load_ff", added),
                  ("added_load_ff", abs(added))]

    lines += [("pb_leakage_pa", abs(values["pb_leakage"]) * 1e12),
              ("cmc_leakage_pa", abs(values["cmc_leakage"]) * 1e12)]
    for name, value in lines:
        if not math.isfinite(value):
            raise SimulationError(f"{name} is {value}")
    return lines


NAMES = ["pb_current", "pb_current_reference", "vcmo_ratio", "vcmi_ratio", "pb_leakage", "cmc_leakage"] + \
    [f"c_{node}" for pair in PROBES.values() for node in pair]


def main():
    try:
        header, netlist, folder = signoff_environment()
        text = Path(netlist).read_text()
        reference = Path(folder) / "unswitched.spice"
        reference.write_text("".join(unswitched(text, cell) for cell in SWITCHES))
        log = run_ngspice(bench_deck(header, netlist, reference), folder, "unswitched")
        lines = figures(printed(log, NAMES))
    except (CellError, SimulationError, OSError) as error:
        print(f"unswitched: error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
