import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from oltrig.gds import GdsError, read_layout
from oltrig.layers import LayerError, kit_layers
from oltrig.lef import LefError, read_ports

SCRIPT = Path(__file__).with_name("extract.tcl")


class ExtractError(Exception):
    pass


# LAYOUT
# Magic reads a salicide-blocked drain as hvndiffres, and its hv_nmos device
# takes no terminal from that type, so the drain beside the gate is lost. The
# block changes no connection, so the copy that Magic reads goes without it.

def write_copy(gds, cell, path):
    try:
        layout, top = read_layout(gds, cell)
        index = layout.find_layer(*kit_layers().number("SalBlock"))
    except (GdsError, LayerError) as error:
        raise ExtractError(str(error)) from None
    if index is not None:
        layout.clear_layer(index)
    drop_inner_labels(layout, top)
    top.flatten(True)
    options = kdb.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(path), options)


# A flattened subcell's labels would name its nets in the parent, and an
# array's fingers carry labels that the array wires to other nets.
def drop_inner_labels(layout, top):
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            shapes = layout.cell(index).shapes(layer)
            texts = [shape for shape in shapes.each(kdb.Shapes.STexts)]
            for shape in texts:
                shapes.erase(shape)


# MAGIC

def run_magic(copy, cell, netlist, log):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise ExtractError(f"Magic's start-up file {rcfile} does not exist")
    environment = dict(os.environ, EXTRACT_GDS=str(copy), EXTRACT_CELL=cell, EXTRACT_NETLIST=str(netlist))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=netlist.parent, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "EXTRACT FINISHED" not in result.stdout:
        raise ExtractError(f"Magic's extraction of {cell} failed, see {log}")


# PORT ORDER
# Magic lists the ports in label order. The benches and signoff use the
# schematic's order.

def order_ports(text, cell, ports):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ExtractError(f"the extracted netlist has {len(found)} .subckt lines for {cell}, expected one")
    extracted = found[0].split()
    if sorted(extracted) != sorted(ports):
        raise ExtractError(f"the layout's ports {' '.join(extracted)} differ from the schematic's {' '.join(ports)}")
    return pattern.sub(f".subckt {cell} {' '.join(ports)}", text)


def extract(gds, cell, schematic, out):
    out = Path(out).resolve()
    try:
        ports = read_ports(schematic, cell)
    except LefError as error:
        raise ExtractError(str(error)) from None
    folder = out.parent / f"{cell}.run"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / f"{cell}.gds"
    netlist = folder / f"{cell}.spice"
    netlist.unlink(missing_ok=True)
    write_copy(gds, cell, copy)
    run_magic(copy, cell, netlist, folder / "magic.log")
    if not netlist.is_file():
        raise ExtractError(f"Magic wrote no netlist for {cell}")
    text = order_ports(netlist.read_text(), cell, ports)
    out.write_text(f"* {cell}, extracted by oltrig/extract.py from {gds} with SalBlock set aside\n{text}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Extract a cell with Magic from its GDS, SalBlock set aside.")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        extract(options.gds, options.cell, options.schematic, options.out)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
