#!/usr/bin/python3
# Kit standard cells for design runs
import argparse
import os
import pathlib
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_NETLIST = f"{PDK_ROOT}/asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_SUFFIX = "_ASAP7_75t_R"


class KitError(RuntimeError):
    pass


def logical_lines(text, source):
    """Join SPICE continuation lines; drop comments and blank lines."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def parse_subcircuits(text, source):
    """Map each subcircuit name (upper case) to (name, header tokens, body lines)."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text, source):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise KitError(f"{source}:{number}: .subckt inside {current[0]}")
            tokens = line.split()
            if len(tokens) < 2:
                raise KitError(f"{source}:{number}: .subckt with no name")
            current = (tokens[1], tokens, [])
        elif word == ".ends":
            if current is None:
                raise KitError(f"{source}:{number}: .ends with no .subckt")
            subcircuits[current[0].upper()] = current
            current = None
        elif current is not None:
            current[2].append((number, line))
    if current is not None:
        raise KitError(f"{source}: subcircuit {current[0]} has no .ends")
    if not subcircuits:
        raise KitError(f"{source}: no subcircuits found")
    return subcircuits


def instance_target(tokens):
    """Subcircuit name of an X line: the last token that is not a parameter."""
    names = [t for t in tokens[1:] if "=" not in t]
    if len(names) < 2:
        raise KitError(f"instance {tokens[0]} names no subcircuit")
    return names[-1]


def convert_line(line, source, number):
    """Rename M devices to NM, drop W= and the layout coordinates."""
    tokens = [t for t in line.split() if not t.startswith("$")]
    first = tokens[0]
    if first[0] in "mM":
        if len(tokens) < 6 or not any(t.lower().startswith("nfin=") for t in tokens):
            raise KitError(f"{source}:{number}: device line without nodes, model or nfin")
        tokens[0] = "N" + first
        tokens = [t for t in tokens if not t.lower().startswith("w=")]
    elif first[0] in "rRcC":
        if len(tokens) < 4:
            raise KitError(f"{source}:{number}: element without two nodes and a value")
    return " ".join(tokens)


def kit_cells_netlist(cells, out_path, kit_path=KIT_NETLIST):
    """Write the kit subcircuits of `cells`, with every subcircuit they use, to out_path."""
    try:
        text = pathlib.Path(kit_path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise KitError(f"kit netlist {kit_path} is unreadable: {exc}") from exc
    subcircuits = parse_subcircuits(text, kit_path)

    # Resolve every requested cell and what it instantiates
    order = []
    seen = set()

    def visit(name, parent):
        key = name.upper()
        if key in seen:
            return
        if key not in subcircuits:
            where = f" (used by {parent})" if parent else ""
            raise KitError(f"{name}{where} is not a cell of {kit_path}")
        seen.add(key)
        for number, line in subcircuits[key][2]:
            tokens = line.split()
            if tokens[0][0] in "xX":
                visit(instance_target(tokens), subcircuits[key][0])
        order.append(key)

    # Write a title-only file when no block uses a kit cell, so that every include still resolves
    cells = list(dict.fromkeys(cells))
    for cell in cells:
        visit(cell, None)
    for cell in cells:
        body = subcircuits[cell.upper()][2]
        if not any(line[0] in "mM" for _, line in body):
            raise KitError(f"{cell} holds no transistor in {kit_path}")

    # Write the subcircuits, dependencies first
    out = [f"* ASAP7 kit cells: {' '.join(cells) or 'none'}", ""]
    for key in order:
        name, header, body = subcircuits[key]
        out.append(" ".join(header))
        out.extend(convert_line(line, kit_path, number) for number, line in body)
        out.append(".ends")
        out.append("")
    path = pathlib.Path(out_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out))
    return path


def cells_in_spice(files, kit_path=KIT_NETLIST):
    """Kit cells instantiated in the given SPICE files, in order of first use."""
    found = []
    for file in files:
        try:
            text = pathlib.Path(file).read_text()
        except OSError as exc:
            raise KitError(f"{file} is unreadable: {exc}") from exc
        for number, line in logical_lines(text, file):
            tokens = line.split()
            if tokens[0][0] in "xX":
                target = instance_target(tokens)
                if target.upper().endswith(KIT_SUFFIX.upper()):
                    found.append(target)
    return list(dict.fromkeys(found))


def include_lines(files, folder, name, extra_cells=()):
    """Include lines for our blocks and the kit cells they use (signoff's netlist inside signoff)."""
    root = pathlib.Path(__file__).resolve().parent.parent
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = os.environ["SIGNOFF_NETLIST"]
        if not os.path.isfile(netlist):
            raise KitError(f"SIGNOFF_NETLIST {netlist} is missing")
        return [f".include {netlist}"]
    paths = [root / f for f in files]
    cells = list(extra_cells) + cells_in_spice(paths)
    kit = kit_cells_netlist(cells, pathlib.Path(folder) / f"{name}_kit_cells.sp")
    return [f".include {kit}"] + [f".include {p}" for p in paths]


def device_names(netlist_text, cell):
    """Transistor instance names of one subcircuit in a written netlist."""
    subcircuits = parse_subcircuits(netlist_text, "netlist")
    if cell.upper() not in subcircuits:
        raise KitError(f"{cell} is not in the netlist")
    return [line.split()[0] for _, line in subcircuits[cell.upper()][2]
            if line[0] in "nN"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy ASAP7 kit cells into one include file.")
    parser.add_argument("out", help="include file to write")
    parser.add_argument("cells", nargs="*", help="kit cell names")
    parser.add_argument("--from-spice", nargs="+", default=[], metavar="FILE",
                        help="add every kit cell that these SPICE files instantiate")
    parser.add_argument("--kit", default=KIT_NETLIST, help="kit cell netlist")
    args = parser.parse_args(argv)
    try:
        cells = list(args.cells) + cells_in_spice(args.from_spice, args.kit)
        path = kit_cells_netlist(cells, args.out, args.kit)
    except KitError as exc:
        print(f"kit_cells: {exc}", file=sys.stderr)
        return 1
    print(f"kit_cells: wrote {len(dict.fromkeys(cells))} cells to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
