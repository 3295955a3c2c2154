"""Writes a gate-level Verilog netlist as a SPICE subcircuit of the kit's transistor-level cells.

usage: netlist.py NETLIST.v CELLS.spice OUTPUT.spice TOP PORT...

A bus port is given as name[msb:lsb] and becomes one node a bit, name<bit>, most
significant first. The subcircuit's pins are the ports in the order given, then VDD VSS.
"""

import re
import subprocess
import sys
import tempfile
from pathlib import Path


def fail(message):
    print(f"netlist: {message}", file=sys.stderr)
    sys.exit(1)


def kit_cells(path):
    cells = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            if fields[-2:] != ["VDD", "VSS"]:
                fail(f"{fields[1]} in {path} does not end in VDD VSS")
            cells[fields[1]] = fields[2:-2]
    if not cells:
        fail(f"no subcircuit in {path}")
    return cells


def requested_pins(ports):
    pins = []
    for port in ports:
        match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", port)
        if match:
            name, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if msb >= lsb else 1
            pins += [(name, bit) for bit in range(msb, lsb + step, step)]
        elif re.fullmatch(r"\w+", port):
            pins.append((port, None))
        else:
            fail(f"cannot read port '{port}'")
    return pins


def bus_bases(netlist, top):
    # write_spice numbers a bus from 0 whatever its declared range
    text = Path(netlist).read_text()
    module = re.search(rf"\bmodule\s+{top}\b(.*?)\bendmodule", text, re.S)
    if not module:
        fail(f"no module {top} in {netlist}")
    bases = {}
    for msb, lsb, name in re.findall(r"\b(?:input|output|inout)\s*\[(\d+):(\d+)\]\s*(\w+)\s*;", module.group(1)):
        bases[name] = min(int(msb), int(lsb))
    return bases


def main():
    if len(sys.argv) < 6:
        fail(__doc__.strip().splitlines()[2])
    netlist, cells_path, output, top = sys.argv[1:5]
    pins = requested_pins(sys.argv[5:])
    cells = kit_cells(cells_path)
    bases = bus_bases(netlist, top)

    with tempfile.TemporaryDirectory() as work:
        # blackboxes in the kit's SPICE pin order, so write_spice follows it
        stubs = Path(work) / "cells.v"
        with open(stubs, "w") as file:
            for name, ports in cells.items():
                file.write(f"module {name} ({', '.join(ports)});\n")
                for port in ports:
                    file.write(f"  inout {port};\n")
                file.write("endmodule\n")
        raw = Path(work) / "raw.spice"
        script = (f"read_verilog -lib {stubs}; read_verilog {netlist}; hierarchy -check -top {top}; "
                  f"setattr -mod -unset top; write_spice -neg VSS -pos VDD {raw}")
        run = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
        if run.returncode != 0:
            fail(f"yosys failed:\n{run.stdout}{run.stderr}")
        lines = raw.read_text().splitlines()

    def node(net):
        match = re.fullmatch(r"(\w+)\.(\d+)", net)
        if match and match.group(1) in bases:
            return f"{match.group(1)}{int(match.group(2)) + bases[match.group(1)]}"
        return net

    body = []
    ports = None
    count = 0
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if fields[1] != top:
                fail(f"unexpected subcircuit {fields[1]}")
            ports = [node(net) for net in fields[2:]]
        elif keyword == ".ends":
            continue
        elif keyword.startswith("x"):
            cell = fields[-1]
            if cell not in cells:
                fail(f"{fields[0]} is a {cell}, which the kit's SPICE lacks")
            nets = [node(net) for net in fields[1:-1]]
            if len(nets) != len(cells[cell]):
                fail(f"{fields[0]} has {len(nets)} pins where {cell} has {len(cells[cell])}")
            body.append(" ".join([fields[0]] + nets + ["VDD", "VSS", cell]))
            count += 1
        else:
            # a jumper or any other element would be an ideal part in the logic
            fail(f"unexpected line in the netlist: {line}")

    wanted = [name if bit is None else f"{name}{bit}" for name, bit in pins]
    if ports is None:
        fail("yosys wrote no subcircuit")
    if sorted(ports) != sorted(wanted):
        fail(f"ports {' '.join(sorted(ports))} differ from the requested {' '.join(sorted(wanted))}")
    if "VDD" in wanted or "VSS" in wanted:
        fail("VDD and VSS are added here and cannot be ports")

    with open(output, "w") as file:
        file.write(f"* {top} on the kit's transistor-level cells, written by flow/netlist.py from {Path(netlist).name}\n")
        file.write(f".subckt {top} {' '.join(wanted)} VDD VSS\n")
        file.write("\n".join(body) + "\n")
        file.write(f".ends {top}\n")
    print(f"netlist: {count} cells of {len(cells)} kit cells into {output}")


if __name__ == "__main__":
    main()
