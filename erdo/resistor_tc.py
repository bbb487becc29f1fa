"""res_xhigh_po's temperature coefficient from the kit's files, against the resistances that the res_tc and res_bgr decks measure."""

import os
import re
import sys

from erdo.heldref import read_values

MODEL = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"
SHEET = "sky130A/libs.tech/combined/continuous/parameters_res_{}.spice"
SHEET_FILES = {"typ": "nom", "nom": "nom", "high": "high", "low": "low"}
TEMPS = [0, 27, 70]
T_REFERENCE = 27
CORNER_FACTOR = 1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESISTORS = {"res_tc": ["r_bias"], "res_bgr": ["r3", "r2a", "r2b", "r1"]}


class KitError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise KitError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def number_after(name, line, where):
    """The plain number given as name = number in line."""
    found = re.findall(rf"(?<![\w.]){name}\s*=\s*({NUMBER})(?![\w.*/+-])", line)
    if len(found) != 1:
        raise KitError(f"{where}: no single plain value of {name}")
    return float(found[0])


def without_braces(line):
    return re.sub(r"\{[^{}]*\}", "{}", line)


def parse_model(text):
    """Coefficients of sky130_fd_pr__res_xhigh_po from its model file."""
    lines = logical_lines(text)
    subckt = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+sky130_fd_pr__res_xhigh_po\s", line, re.I)]
    if len(subckt) != 1:
        raise KitError("no single .subckt sky130_fd_pr__res_xhigh_po")
    body = lines[subckt[0]:]
    end = [i for i, line in enumerate(body) if line.lower().startswith(".ends")]
    if not end:
        raise KitError("the subcircuit has no .ends")
    body = body[:end[0]]

    params = [line for line in body if line.lower().startswith(".param")]
    rsheet = number_after("rsheet", without_braces(" ".join(params)), ".param")

    instance = [line for line in body if re.match(r"rbody\s", line, re.I)]
    if len(instance) != 1:
        raise KitError("no single body instance rbody")
    flat = without_braces(instance[0])
    body_tc1 = number_after("tc1", flat, "rbody")
    body_tc2 = number_after("tc2", flat, "rbody")

    cards = {}
    for line in body:
        match = re.match(r"\.model\s+(\w+)\s+r\s+(.*)", line, re.I)
        if match:
            cards[match.group(1).lower()] = match.group(2)
    if "resbody" not in cards or "reshead" not in cards:
        raise KitError("the model cards resbody and reshead are not both there")
    term = re.fullmatch(
        rf".*tc1\s*=\s*\{{\s*({NUMBER})\s*-\s*({NUMBER})\s*\*\s*sky130_fd_pr__res_xhigh_po__var_mult\s*\*\s*rsheet\s*\}}.*",
        cards["resbody"], re.I)
    if not term:
        raise KitError("resbody's tc1 is not the form {a - b*sky130_fd_pr__res_xhigh_po__var_mult*rsheet}")
    card_tc1, sheet_slope = float(term.group(1)), -float(term.group(2))
    if card_tc1 != body_tc1:
        raise KitError(f"resbody's tc1 starts from {card_tc1}, the body instance has {body_tc1}")
    resbody = without_braces(cards["resbody"])
    reshead = cards["reshead"]
    return {
        "rsheet": rsheet,
        "body_tc1": body_tc1,
        "body_tc2": body_tc2,
        "sheet_slope": sheet_slope,
        "body_tnom": number_after("tnom", resbody, "resbody"),
        "head_tc1": number_after("tc1", reshead, "reshead"),
        "head_tc2": number_after("tc2", reshead, "reshead"),
        "head_tnom": number_after("tnom", reshead, "reshead"),
    }


def parse_sheet(text, corner_factor=CORNER_FACTOR):
    """sw_sky130_fd_pr__res_xhigh_po_rs from a combined parameters_res file."""
    found = re.findall(
        rf"^\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
        text, re.M | re.I)
    if len(found) != 1:
        raise KitError("no single sw_sky130_fd_pr__res_xhigh_po_rs of the form {a+corner_factor*b}")
    nominal, step = (float(value) for value in found[0])
    return nominal + corner_factor * step


def read_kit(pdk_root, res):
    """The kit's coefficients and the corner's sheet resistance."""
    if res not in SHEET_FILES:
        raise KitError(f"unknown resistor corner {res!r}")
    paths = [os.path.join(pdk_root, MODEL), os.path.join(pdk_root, SHEET.format(SHEET_FILES[res]))]
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                texts.append(handle.read())
        except OSError as error:
            raise KitError(f"{path}: {error.strerror}") from None
    try:
        kit = parse_model(texts[0])
    except KitError as error:
        raise KitError(f"{paths[0]}: {error}") from None
    try:
        kit["rs"] = parse_sheet(texts[1])
    except KitError as error:
        raise KitError(f"{paths[1]}: {error}") from None
    return kit


def body_tc1(kit, rs):
    """tc1 of the body at sheet resistance rs.

    The body instance's tc1 is moved by the resbody card's term, with var_mult taken as the
    corner's sheet resistance over rsheet, less one (+0.15 at the high corner).
    """
    var_mult = rs / kit["rsheet"] - 1
    return kit["body_tc1"] + kit["sheet_slope"] * var_mult * kit["rsheet"]


def polynomial(tc1, tc2, tnom, temp):
    return 1 + tc1 * (temp - tnom) + tc2 * (temp - tnom) ** 2


# The body instance's own tnom is commented out in the kit's file, so the card's 25 C is used.
# It matters: 27 C would move the ratio at 70 C by 0.03%.
def body_ratio(kit, rs, temp, reference=T_REFERENCE):
    tc1 = body_tc1(kit, rs)
    return polynomial(tc1, kit["body_tc2"], kit["body_tnom"], temp) / polynomial(tc1, kit["body_tc2"], kit["body_tnom"], reference)


def head_ratio(kit, temp, reference=T_REFERENCE):
    head = (kit["head_tc1"], kit["head_tc2"], kit["head_tnom"])
    return polynomial(*head, temp) / polynomial(*head, reference)


def head_resistance(kit, raw):
    """Both heads of a strip at the reference temperature, from the strip as drawn at 70 C.

    ngspice leaves the body of a strip as drawn flat, so its change is its heads' alone.
    """
    change = raw[70] - raw[T_REFERENCE]
    heads = change / (head_ratio(kit, 70) - 1)
    if not 0 < heads < 0.01 * raw[T_REFERENCE]:
        raise KitError(f"the strip as drawn moved by {change:.6g} Ohm from 27 to 70 C, not as its heads alone")
    return heads


def expected_ratio(kit, rs, resistance, heads, temp):
    """R(temp)/R(27) of a resistor whose heads are the given resistance, the rest body."""
    body = resistance - heads
    return (body * body_ratio(kit, rs, temp) + heads * head_ratio(kit, temp)) / resistance


def read_results(path, resistors):
    names = ["rs_sheet"] + [f"{kind}_{t}" for kind in ["temp", "r_raw"] + resistors for t in TEMPS]
    values = read_values(path, names)
    for t in TEMPS:
        if abs(values[f"temp_{t}"] - t) > 1e-6:
            raise KitError(f"{path}: the point for {t} C ran at {values[f'temp_{t}']} C")
    low = [name for name, value in values.items() if name.startswith("r") and value <= 0]
    if low:
        raise KitError(f"{path}: {', '.join(low)} not positive (a sentinel left in place)")
    return values


def figures(kit, values, resistors):
    rs = values["rs_sheet"]
    if abs(rs / kit["rs"] - 1) > 1e-6:
        raise KitError(f"the deck ran at a sheet resistance of {rs:.6g}, the kit's file gives {kit['rs']:.6g}")
    raw = {t: values[f"r_raw_{t}"] for t in TEMPS}
    heads = head_resistance(kit, raw)
    out = {
        "kit_tc1_ppm": body_tc1(kit, rs) * 1e6,
        "heads_ohm": heads,
        "raw_0_pct": 100 * (raw[0] / raw[T_REFERENCE] - 1),
        "raw_70_pct": 100 * (raw[70] / raw[T_REFERENCE] - 1),
        "kit_0_pct": 100 * (body_ratio(kit, rs, 0) - 1),
        "kit_70_pct": 100 * (body_ratio(kit, rs, 70) - 1),
    }
    errors = []
    for name in resistors:
        resistance = {t: values[f"{name}_{t}"] for t in TEMPS}
        for t in (0, 70):
            measured = resistance[t] / resistance[T_REFERENCE]
            expected = expected_ratio(kit, rs, resistance[T_REFERENCE], heads, t)
            out[f"{name}_{t}_pct"] = 100 * (measured - 1)
            errors.append(100 * abs(measured / expected - 1))
    out["restore_err_pct"] = max(errors)
    return out


def main(argv):
    if len(argv) != 2 or argv[1] not in RESISTORS:
        raise SystemExit(f"usage: python3 -m erdo.resistor_tc {'|'.join(RESISTORS)}")
    bench = argv[1]
    folder, pdk_root, res = (os.environ.get(name) for name in ("SIGNOFF_DIR", "PDK_ROOT", "SIGNOFF_RES"))
    if not folder or not pdk_root or not res:
        raise SystemExit("SIGNOFF_DIR, SIGNOFF_RES and PDK_ROOT must be set")
    try:
        kit = read_kit(pdk_root, res)
        values = read_results(os.path.join(folder, f"{bench}.txt"), RESISTORS[bench])
        out = figures(kit, values, RESISTORS[bench])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in out.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv)
