"""The load resistor from the kit's model card"""

import math
import os
import re
from pathlib import Path

DEVICE = "sky130_fd_pr__res_xhigh_po"
NOMINAL = 25
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
SECTIONS = {"typical": "tt", "low": "ll", "high": "hh"}
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\{[^}]*\}[^=]*?|'[^']*'|[^\s{}']+)(?=\s+[A-Za-z_][A-Za-z_0-9]*\s*=|\s*$)")


def combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    folder = Path(root, "sky130A", "libs.tech", "combined")
    if not (folder / "sky130.lib.spice").is_file():
        raise ValueError(f"the kit's combined library is not under {folder}")
    return folder


def assignments(text):
    """Every name = value of one SPICE parameter line, comments dropped"""
    text = text.split(";")[0]
    return [(name.lower(), value.strip()) for name, value in ASSIGNMENT.findall(text)]


def spice_expression(value):
    """A SPICE parameter value as Python source"""
    value = value.strip().strip("'")
    return value.replace("{", "(").replace("}", ")")


def spread(*_):
    """A random draw at its mean, as the kit's corner sections switch every draw off"""
    return 0.0


FUNCTIONS = {"max": max, "min": min, "sqrt": math.sqrt, "log": math.log, "abs": abs, "exp": math.exp,
             "agauss": spread, "gauss": spread}


class Parameters:
    """Parameters read as SPICE text and evaluated on demand"""

    def __init__(self, texts, where, fixed=None, outer=None):
        self.texts = texts
        self.where = where
        self.values = dict(fixed or {})
        self.outer = outer

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.texts:
            if self.outer:
                return self.outer.value(name)
            raise ValueError(f"{name} is not set in {self.where}")
        self.values[name] = self.evaluate(self.texts[name])
        return self.values[name]

    def evaluate(self, text):
        source = spice_expression(text).lower()
        scope = {}
        for name in set(NAME.findall(source)):
            scope[name] = FUNCTIONS[name] if name in FUNCTIONS else self.value(name)
        return float(eval(source, {"__builtins__": {}}, scope))


def section_parameters(section):
    """The parameters that a section of the combined library sets, with the files it includes"""
    folder = combined()
    library = folder / "sky130.lib.spice"
    texts, inside, included = {}, False, []
    for line in library.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".lib" and len(words) > 1 and words[1] == section:
            inside = True
            continue
        if inside and words[0].lower() == ".endl":
            break
        if inside and words[0].lower() == ".param":
            texts.update(assignments(line[len(".param"):]))
        if inside and words[0].lower() == ".include":
            included.append(folder / words[1].strip('"'))
    if not inside:
        raise ValueError(f"section {section} is not in {library}")
    for path in included:
        if path.name.startswith("parameters_"):
            for line in path.read_text().splitlines():
                if line.lower().startswith(".param"):
                    texts.update(assignments(line[len(".param"):]))
    return Parameters(texts, f"section {section} of {library}")


def model_card():
    """The device's subcircuit: its parameters, the models of its body and heads"""
    path = combined() / "continuous" / "models_resistors.spice"
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1] == DEVICE:
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                break
    if not lines:
        raise ValueError(f"no {DEVICE} subcircuit in {path}")

    # join continuation lines onto the statement they continue
    statements = []
    for line in lines:
        line = line.split(";")[0]
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            statements.append(line)
    card = {"path": path, "parameters": {}, "models": {}, "elements": {}}
    for statement in statements:
        words = statement.split()
        if words[0].lower() == ".param":
            card["parameters"].update(assignments(statement[len(".param"):]))
        elif words[0].lower() == ".model":
            card["models"][words[1].lower()] = dict(assignments(" ".join(words[3:])))
        elif words[0][0].lower() == "r":
            card["elements"][words[0].lower()] = {"model": words[3].lower(),
                                                  "r": dict(assignments(" ".join(words[4:])))["r"]}
    return card


def body_model(card):
    """The model of the body element, the one whose resistance uses rbody"""
    for name, element in card["elements"].items():
        if "rbody" in element["r"]:
            return element["model"]
    raise ValueError(f"no element of {DEVICE} in {card['path']} takes rbody")


def coefficients(corner="typical"):
    """tc1 (1/K), tc2 (1/K2) and the nominal temperature of the body at a resistor corner"""
    card = model_card()
    model = card["models"][body_model(card)]
    kit = section_parameters(SECTIONS[corner])
    tc1 = kit.evaluate(model["tc1"])
    tc2 = kit.evaluate(model["tc2"])
    tnom = kit.evaluate(model.get("tnom", str(NOMINAL)))
    return tc1, tc2, tnom


def temperature_factor(temp, tc1, tc2, tnom=NOMINAL):
    """R(T) / R(tnom) = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2"""
    step = temp - tnom
    return 1 + tc1 * step + tc2 * step * step


class Load:
    """One load of a length at a resistor corner: body and heads at the nominal temperature"""

    def __init__(self, width, length, corner="typical"):
        card = model_card()
        kit = section_parameters(SECTIONS[corner])
        local = Parameters(card["parameters"], f"{DEVICE} in {card['path']}", {"w": width, "l": length}, kit)
        self.width, self.length, self.corner = width, length, corner
        self.body = local.value("rbody0")
        self.heads = 2 * local.value("rhead0") * kit.value("sw_poly_head_res")
        self.leff = local.value("leff")
        self.tc1, self.tc2, self.tnom = coefficients(corner)
        self.sheet = kit.value("sw_sky130_fd_pr__res_xhigh_po_rs")

    def nominal(self):
        return self.body + self.heads

    def at(self, temp):
        """The load at a temperature, the body's coefficients applied to the body"""
        return self.body * temperature_factor(temp, self.tc1, self.tc2, self.tnom) + self.heads


def scaled_length(length, temp, corner="typical"):
    """The drawn length whose body at the nominal temperature equals the body at temp

    ngspice leaves the body's coefficients out, so a simulation applies them
    by scaling the body's effective length.
    """
    # import here, as mixer imports this module
    from cesprim.sizing import mixer
    load = Load(mixer.LOAD_WIDTH, length, corner)
    factor = temperature_factor(temp, load.tc1, load.tc2, load.tnom)
    return length - load.leff + load.leff * factor
