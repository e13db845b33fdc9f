"""Routed gate netlist to a transistor subcircuit of kit cells"""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "COUT", "SUM", "GCLK", "HI", "LO"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vdd"}


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    widths: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    aliases: dict = field(default_factory=dict)


@dataclass
class KitCell:
    name: str
    pins: list
    lines: list
    devices: int


def strip_name(text: str) -> str:
    text = text.strip()
    return text[1:].strip() if text.startswith("\\") else text


def parse_verilog(text: str) -> Module:
    """Read one flat structural module as OpenROAD writes it."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.DOTALL)
    modules = re.findall(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    module = Module(strip_name(name))
    module.ports = [strip_name(port) for port in header.split(",") if port.strip()]

    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.match(r"^(input|output|inout|wire)\s*(\[(\d+):(\d+)\])?\s*(.+)$", statement)
        if declaration:
            if declaration.group(1) != "wire":
                high, low = declaration.group(3), declaration.group(4)
                for port in declaration.group(5).split(","):
                    module.widths[strip_name(port)] = (int(high), int(low)) if high else None
            continue
        alias = re.match(r"^assign\s+(\S+)\s*=\s*(\S+)$", statement)
        if alias:
            module.aliases[strip_name(alias.group(1))] = strip_name(alias.group(2))
            continue
        instance = re.match(r"^([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", statement)
        if not instance:
            raise NetlistError(f"cannot read the statement '{statement[:60]}'")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", instance.group(3)):
            pins[pin] = strip_name(net) if net else None
        module.instances.append(Instance(instance.group(1), strip_name(instance.group(2)), pins))

    missing = [port for port in module.ports if port not in module.widths]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return module


def parse_kit(text: str) -> dict:
    """Subcircuits of the kit's cell SPICE, with their device counts."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = KitCell(words[1], words[2:], [line], 0)
        elif current is not None:
            current.lines.append(line)
            if words and words[0].lower() == ".ends":
                cells[current.name] = current
                current = None
            elif words and words[0][0].upper() in "XMRCD":
                current.devices += 1
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return cells


MOSFET_LINE = re.compile(r"^(X\S*\s+(?:\S+\s+){4}sky130_fd_pr__[np]fet_\w+\s.*?\bw=)(\S+?)(u?)(\s.*)?$", re.IGNORECASE)
DIFFUSION_UM = 0.29


def with_junctions(line: str) -> str:
    """A kit MOSFET line with estimated junction areas, where it gives none.

    The kit's cell netlists leave out ad, as, pd and ps, which ngspice then takes as
    zero, so each drain and source gets the 0.29 um diffusion of a single finger.
    Widths in the kit carry a u suffix in scaled units (w=420000u is 0.42 um)."""
    match = MOSFET_LINE.match(line)
    if not match or re.search(r"\b(ad|as|pd|ps)=", line, re.IGNORECASE):
        return line
    value, suffix = match.group(2), match.group(3)
    try:
        width_um = float(value) * (1e-6 if suffix else 1.0)
    except ValueError:
        raise NetlistError(f"unreadable width in {line.strip()}") from None
    if not width_um > 0:
        raise NetlistError(f"width is not positive in {line.strip()}")
    area = DIFFUSION_UM * width_um
    perimeter = 2 * width_um + 2 * DIFFUSION_UM
    return (f"{line.rstrip()} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def parse_spef(text: str) -> dict:
    """Total wire capacitance of each net in farads, from an SPEF file."""
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\w+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in units:
        raise NetlistError("SPEF has no readable *C_UNIT")
    scale = float(unit.group(1)) * units[unit.group(2).upper()]

    # The name map runs from its keyword to the next section
    names = {}
    mapped = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b",
                       text, re.MULTILINE | re.DOTALL)
    if mapped:
        for index, name in re.findall(r"^(\*\d+)\s+(\S+)\s*$", mapped.group(1), re.MULTILINE):
            names[index] = name

    capacitances = {}
    for name, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        if name.startswith("*"):
            if name not in names:
                raise NetlistError(f"SPEF net {name} is not in its name map")
            name = names[name]
        try:
            capacitances[name.replace("\\", "")] = float(total) * scale
        except ValueError:
            raise NetlistError(f"SPEF net {name} has the capacitance {total}") from None
    if not capacitances:
        raise NetlistError("SPEF has no *D_NET")
    return capacitances


def port_bits(module: Module, order: list = None) -> list:
    """Port bits in the given order of port names, buses from their MSB."""
    names = order if order is not None else module.ports
    if order is not None and sorted(order) != sorted(module.ports):
        extra = sorted(set(order) - set(module.ports))
        absent = sorted(set(module.ports) - set(order))
        raise NetlistError(f"port list differs from the netlist: extra {extra}, missing {absent}")
    bits = []
    for name in names:
        width = module.widths[name]
        if width is None:
            bits.append(name)
        else:
            high, low = width
            step = -1 if high >= low else 1
            bits.extend(f"{name}[{index}]" for index in range(high, low + step, step))
    return bits


class NetNames:
    """SPICE-safe node names, unique for every Verilog net."""

    def __init__(self, reserved):
        self.names = {}
        self.taken = set(reserved)

    def __call__(self, net: str) -> str:
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net.replace("]", "")) or "net"
            name, suffix = base, 1
            while name.lower() in self.taken:
                suffix += 1
                name = f"{base}_{suffix}"
            self.taken.add(name.lower())
            self.names[net] = name
        return self.names[net]


def to_spice(module: Module, kit: dict, order: list = None, subckt: str = None,
             wires: dict = None) -> str:
    bits = port_bits(module, order)
    nets = NetNames({"vdd", "vss", "0"})
    instance_names = NetNames(set())
    ports = [nets(bit) for bit in bits]

    # Join assigned names into one node, named after the port where there is one
    joined = {}
    for target, source in module.aliases.items():
        if target in bits:
            if source in bits or source in joined:
                raise NetlistError(f"port {target} is assigned from {source}, which needs a device")
            joined[source] = target
        else:
            joined[target] = source

    def net_of(net):
        seen = set()
        while net in joined and net not in seen:
            seen.add(net)
            net = joined[net]
        return net

    body = []
    used = {}
    dropped = 0
    floating = 0
    for instance in module.instances:
        cell = kit.get(instance.cell)
        if cell is None:
            raise NetlistError(f"{instance.name}: no kit subcircuit for {instance.cell}")
        if cell.devices == 0:
            dropped += 1
            continue
        nodes = []
        for pin in cell.pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif instance.pins.get(pin):
                nodes.append(nets(net_of(instance.pins[pin])))
            elif pin in OUTPUT_PINS:
                # an unused output, such as a half adder's carry
                floating += 1
                nodes.append(nets(f"{instance.name}.{pin}.open"))
            else:
                raise NetlistError(f"{instance.name}: input {pin} of {instance.cell} is open")
        unknown = set(instance.pins) - set(cell.pins)
        if unknown:
            raise NetlistError(f"{instance.name}: {instance.cell} has no pin {sorted(unknown)[0]}")
        body.append(f"x{instance_names(instance.name)} {' '.join(nodes)} {cell.name}")
        used[cell.name] = cell

    # Lump each routed net's wire capacitance to vss
    instances = len(body)
    lumped = 0
    for net, capacitance in sorted((wires or {}).items()):
        node = net_of(net)
        if node not in nets.names:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        body.append(f"cw_{nets(node)} {nets(node)} vss {capacitance:.4g}")
        lumped += 1

    name = subckt or module.name
    lines = [f"* {name} as kit-cell transistors, from the routed netlist",
             f"* {instances} instances, {dropped} cells without devices dropped,"
             f" {floating} unused outputs left open, {lumped} wire capacitances",
             "",
             f".subckt {name} {' '.join(ports)} vdd vss",
             *body,
             f".ends {name}",
             ""]
    for cell in sorted(used):
        lines.extend(with_junctions(line) for line in used[cell].lines)
        lines.append("")
    return "\n".join(lines)


def kit_cells(kit: dict, names: list) -> str:
    """The named kit cells alone, with estimated junction areas."""
    missing = [name for name in names if name not in kit]
    if missing:
        raise NetlistError(f"no kit subcircuit for {missing[0]}")
    lines = ["* Kit cells with estimated junction areas, written by flomant.cell_netlist", ""]
    for name in names:
        lines.extend(with_junctions(line) for line in kit[name].lines)
        lines.append("")
    return "\n".join(lines)


def main(arguments=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("paths", type=Path, nargs="+",
                        help="routed Verilog netlist and the SPICE file to write, or with --cells the file alone")
    parser.add_argument("--kit", type=Path, help="kit cell SPICE (default: sky130_fd_sc_hd from $PDK_ROOT)")
    parser.add_argument("--ports", help="port names in subcircuit order, separated by spaces")
    parser.add_argument("--spef", type=Path, help="parasitics whose net capacitances are added")
    parser.add_argument("--cells", help="write these kit cells alone, separated by spaces")
    options = parser.parse_args(arguments)
    if len(options.paths) != (1 if options.cells else 2):
        parser.error("give a netlist and an output file, or --cells and an output file")
    output = options.paths[-1]

    kit_path = options.kit
    if kit_path is None:
        kit_path = (Path(os.environ.get("PDK_ROOT", "/nonexistent"))
                    / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    try:
        kit = parse_kit(kit_path.read_text())
        if options.cells:
            text = kit_cells(kit, options.cells.split())
            source = f"{len(options.cells.split())} kit cells"
        else:
            module = parse_verilog(options.paths[0].read_text())
            order = options.ports.split() if options.ports else None
            wires = parse_spef(options.spef.read_text()) if options.spef else None
            text = to_spice(module, kit, order, wires=wires)
            source = f"{len(module.instances)} instances"
    except (OSError, NetlistError) as error:
        print(f"cell_netlist: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"wrote {output} from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
