# Device counts of a SPICE hierarchy
import re


class NetlistError(ValueError):
    pass


def parse_subckts(text):
    """Map each subcircuit name to its body lines, with continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subckts, current, body = {}, None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current}")
            current, body = words[1].lower(), []
        elif key == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current] = body
            current = None
        elif current is not None:
            body.append(words)
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return subckts


def count_devices(subckts, top):
    """Transistors (instances starting with N) under one subcircuit, counted through the hierarchy."""
    memo = {}

    def count(name, stack):
        if name in memo:
            return memo[name]
        if name not in subckts:
            raise NetlistError(f"unknown subcircuit {name}")
        if name in stack:
            raise NetlistError(f"recursive subcircuit {name}")
        total = 0
        for words in subckts[name]:
            first = words[0][0].lower()
            if first == "n":
                total += 1
            elif first == "x":
                target = next((w for w in reversed(words[1:]) if "=" not in w), None)
                if target is None:
                    raise NetlistError(f"instance {words[0]} names no subcircuit")
                total += count(target.lower(), stack | {name})
        memo[name] = total
        return total

    return count(top.lower(), frozenset())


def count_in_deck(text, instance_lines):
    """Transistors of the top-level instance lines given, against the subcircuits in text."""
    subckts = parse_subckts(text)
    subckts["__top__"] = [line.split() for line in instance_lines if line.strip()]
    return count_devices(subckts, "__top__")
