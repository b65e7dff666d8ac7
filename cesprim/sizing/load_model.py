"""The load resistor from the kit's model card"""

from functools import lru_cache

from cesprim.sizing.kit import Parameters, assignments, combined, section_parameters

DEVICE = "sky130_fd_pr__res_xhigh_po"
NOMINAL = 25
SECTIONS = {"typical": "tt", "low": "ll", "high": "hh"}

# load resistor, Gilbert-cell mixer, Sizes
WIDTH = 2.85
# length at 2.85 um of the resistance of one um at the former 1.41 um, body and heads, from the kit's card
SCALE = 2.0636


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


@lru_cache(maxsize=None)
def at_corner(length, corner):
    """One load of the mixer's width and a length at a resistor corner"""
    return Load(WIDTH, length, corner)


def scaled_length(length, temp, corner="typical"):
    """The drawn length whose body at the nominal temperature equals the body at temp

    ngspice leaves the body's coefficients out, so a simulation applies them
    by scaling the body's effective length.
    """
    load = Load(WIDTH, length, corner)
    factor = temperature_factor(temp, load.tc1, load.tc2, load.tnom)
    return length - load.leff + load.leff * factor
