# Extracted netlist corrections

import math
import os
import re
from collections import defaultdict

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# refused, because their plates would take another overlap coefficient
OTHER_MIM_MODELS = ("sky130_fd_pr__cap_mim_m3_2",)

# F/um2, from "defaultoverlap allm4 metal4 allm3 metal3 84.03" (aF/um2) in
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, extract style ngspice.
# Magic adds it across every MIM plate, while the kit's MIM model already
# holds the whole plate capacitance.
M4_OVER_M3_F_PER_UM2 = 84.03e-18

# capm.1, so a smaller side means the netlist is not in microns
MIM_SIDE_MIN_UM = 1.0

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
MAGIC_CELL = re.compile(r"(?m)^\* (\S+), extracted by Magic\s*$")
SETTING = "area_only"


class ExtractionError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE number with an optional scale suffix (20f, 1.61073e-12); anything else raises."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"{text!r} is not a number")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ExtractionError(f"{text!r} is not a finite number")
    return value


def _statements(lines):
    """Logical lines as (first index, continuation indices, words), with + continuations joined."""
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and statements:
            statements[-1][1].append(index)
            statements[-1][2].extend(stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            statements.append((index, [], stripped.split()))
    return statements


def _cells(statements):
    """Subcircuit name -> its statements; a statement outside every subcircuit goes under None."""
    cells = defaultdict(list)
    name = None
    for statement in statements:
        words = statement[2]
        directive = words[0].lower()
        if directive == ".subckt":
            if name is not None:
                raise ExtractionError(f"a .subckt opens inside .subckt {name}")
            if len(words) < 2:
                raise ExtractionError(".subckt without a name")
            name = words[1]
            if name in cells:
                raise ExtractionError(f".subckt {name} is defined twice")
            cells[name] = []
        elif directive == ".ends":
            if name is None:
                raise ExtractionError(".ends without a .subckt")
            name = None
        else:
            cells[name].append(statement)
    if name is not None:
        raise ExtractionError(f".subckt {name} has no .ends")
    return cells


def _pair(first, second):
    return tuple(sorted((first.lower(), second.lower())))


def _mim_term(cell, words):
    """(pair of nets, farads) of one MIM's through-plate term; None for a dummy on one net."""
    text = " ".join(words)
    models = [position for position, word in enumerate(words) if word.lower() == MIM_MODEL]
    if models != [3]:
        raise ExtractionError(f"{cell}: cannot read the MIM line '{text}'")
    if words[1].lower() == words[2].lower():
        return None
    sizes = {}
    for word in words[4:]:
        key, equals, value = word.partition("=")
        if not equals or key.lower() not in ("w", "l") or key.lower() in sizes:
            raise ExtractionError(f"{cell}: cannot read '{word}' in the MIM line '{text}'")
        try:
            sizes[key.lower()] = float(value)
        except ValueError:
            raise ExtractionError(f"{cell}: {key} = {value!r} is not a number in '{text}'") from None
    if set(sizes) != {"w", "l"}:
        raise ExtractionError(f"{cell}: the MIM line '{text}' needs both w and l")
    if not all(math.isfinite(side) and side >= MIM_SIDE_MIN_UM for side in sizes.values()):
        raise ExtractionError(f"{cell}: the MIM line '{text}' has a side under {MIM_SIDE_MIN_UM:g} um")
    return _pair(words[1], words[2]), sizes["w"] * sizes["l"] * M4_OVER_M3_F_PER_UM2


def remove_mim_overlap(text, cells=None):
    """The netlist without Magic's metal4-over-metal3 term across each MIM's plate.

    In every subcircuit (or only those named in cells), the term of every
    sky130_fd_pr__cap_mim_m3_1 of w x l um is taken off the one parasitic
    capacitor between its two nets. Where that cannot be done honestly, it raises.
    """
    lines = text.split("\n")
    found = _cells(_statements(lines))
    chosen = [name for name in found if name is not None] if cells is None else list(cells)
    missing = [name for name in chosen if name not in found]
    if missing:
        raise ExtractionError(f"the netlist has no .subckt {', '.join(missing)}")
    for words in (statement[2] for statement in found.get(None, [])):
        if any(word.lower() == MIM_MODEL for word in words):
            raise ExtractionError(f"a MIM stands outside every .subckt: '{' '.join(words)}'")

    for cell in chosen:
        terms = defaultdict(float)
        capacitors = defaultdict(list)

        # sum the terms of each pair of nets
        for statement in found[cell]:
            words = statement[2]
            lowered = [word.lower() for word in words]
            if any(model in lowered for model in OTHER_MIM_MODELS):
                raise ExtractionError(f"{cell}: no through-plate coefficient is known for '{' '.join(words)}'")
            if lowered[0].startswith("x") and MIM_MODEL in lowered:
                term = _mim_term(cell, words)
                if term:
                    terms[term[0]] += term[1]
            elif lowered[0].startswith("c"):
                if len(words) < 4:
                    raise ExtractionError(f"{cell}: cannot read the capacitor line '{' '.join(words)}'")
                capacitors[_pair(words[1], words[2])].append(statement)

        # take each sum off its parasitic
        for pair, term in terms.items():
            between = capacitors.get(pair, [])
            if len(between) != 1:
                raise ExtractionError(f"{cell}: {len(between)} parasitic capacitors between {pair[0]} and {pair[1]}, "
                                      f"where the MIMs' term of {term:.6g} F must come off exactly one")
            first, continued, words = between[0]
            if len(words) != 4:
                raise ExtractionError(f"{cell}: cannot read the capacitor line '{' '.join(words)}'")
            try:
                farads = spice_number(words[3])
            except ExtractionError as error:
                raise ExtractionError(f"{cell}: {error} in '{' '.join(words)}'") from None
            if farads < term:
                raise ExtractionError(f"{cell}: {words[0]} between {words[1]} and {words[2]} holds {farads:.6g} F, "
                                      f"less than the MIMs' term of {term:.6g} F")
            lines[first] = f"{words[0]} {words[1]} {words[2]} {farads - term:.6g}"
            for index in continued:
                lines[index] = None
    return "\n".join(line for line in lines if line is not None)


def magic_cells(text):
    """Names of the subcircuits that signoff's netlist marks as extracted by Magic."""
    return MAGIC_CELL.findall(text)


def mim_setting(environment=None):
    """The run's MIM setting (signoff sim --at mim=area_only), or None for the netlist as handed over."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_MIM")
    if text is not None and text != SETTING:
        raise ExtractionError(f"SIGNOFF_MIM = {text!r} is not {SETTING}")
    return text
