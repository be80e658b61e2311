# Gate length check of every transistor
import ast
import pathlib
import re
import sys

LENGTH = 20e-9

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
DEVICE_HINT = re.compile(r"nmos_|pmos_|nfin\s*=", re.I)


def spice_number(text):
    """Value of a SPICE number with its scale suffix, or None when it is not a plain number."""
    m = NUMBER.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def length_fault(line):
    """Why a transistor line breaks the gate length rule, or None when it keeps it."""
    code = line.split("$")[0].split(";")[0]
    code = re.sub(r"\s*=\s*", "=", code)
    lengths = [w.split("=", 1)[1] for w in code.split()[1:] if w.lower().startswith("l=")]
    if not lengths:
        return "no gate length"
    if len(lengths) > 1:
        return "gate length given twice"
    value = spice_number(lengths[0])
    if value is None:
        return f"gate length {lengths[0]} is not a number"
    if abs(value - LENGTH) > 1e-3 * LENGTH:
        return f"gate length {lengths[0]}"
    return None


def logical_lines(text):
    """SPICE lines with continuations joined, each with the number of its first line."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1][1] += " " + raw[1:]
        else:
            out.append([number, raw])
    return out


def spice_offenders(text):
    """(line, text, reason) of each transistor of a SPICE deck that is not at 20 nm."""
    found = []
    control = False
    for number, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".control":
            control = True
        elif key == ".endc":
            control = False
        elif not control and key[0] in "nm" and len(words) > 1:
            reason = length_fault(line)
            if reason:
                found.append((number, line.strip(), reason))
    return found


def rendered_strings(tree):
    """Each string constant of a Python module, f-strings with {} for their fields, and its line."""
    inside = set()
    out = []
    for node in ast.walk(tree):
        if isinstance(node, ast.JoinedStr):
            parts = []
            for value in node.values:
                inside.add(id(value))
                if isinstance(value, ast.Constant) and isinstance(value.value, str):
                    parts.append(value.value)
                else:
                    parts.append("{}")
            out.append((node.lineno, "".join(parts)))
    for node in ast.walk(tree):
        if isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in inside:
            out.append((node.lineno, node.value))
    return out


def python_offenders(text):
    """(line, text, reason) of each device line held in a string of a Python bench."""
    found = []
    for lineno, value in rendered_strings(ast.parse(text)):
        for offset, line in enumerate(value.splitlines()):
            words = line.split()
            if len(words) < 5 or words[0][0] not in "NnMm" or not DEVICE_HINT.search(line):
                continue
            reason = length_fault(line)
            if reason:
                found.append((lineno + offset, line.strip(), reason))
    return found


def check_tree(root, folders=("spice", "benches")):
    """Every offender under the folders, as (path, line, text, reason); fails when nothing is found to check."""
    root = pathlib.Path(root)
    decks = sorted(p for f in folders for p in (root / f).rglob("*.sp"))
    scripts = sorted(p for f in folders for p in (root / f).rglob("*.py"))
    if not decks:
        raise FileNotFoundError(f"no SPICE files under {root}")
    found = []
    for path in decks:
        for number, line, reason in spice_offenders(path.read_text()):
            found.append((path.relative_to(root), number, line, reason))
    for path in scripts:
        for number, line, reason in python_offenders(path.read_text()):
            found.append((path.relative_to(root), number, line, reason))
    return found, len(decks), len(scripts)


def main(argv):
    root = pathlib.Path(argv[1]) if len(argv) > 1 else pathlib.Path(__file__).resolve().parent.parent
    found, decks, scripts = check_tree(root)
    print(f"checked {decks} SPICE files and {scripts} Python benches under {root}")
    for path, number, line, reason in found:
        print(f"{path}:{number}: {reason}: {line}")
    print(f"{len(found)} transistors not at 20 nm")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
