"""Parallel finger merge of an extracted netlist."""

# Merge parallel devices through m, not ng. The kit's MOS subcircuits (sg13g2_moshv_mod.lib,
# sg13g2_moslv_mod.lib) pass w, l, ng (as nf), m (as mult), as, ad, ps and pd straight to PSP 103
# whenever as is above 1e-50. With swgeo=1 PSP simulates one finger of width w/ng, with as/ng of
# junction bottom area, ps/ng - w/ng of side wall and w/ng of gate edge (swjuncap=3), and
# multiplies it by ng*m. Its gate resistance holds ng*rgo, a per-device term (rgo is 15 Ohm in the
# hv PMOS card and 35 Ohm in the hv NMOS card), so adding fingers to ng would raise the gate
# resistance of the merged device, while m copies of one finger device keep it. Junction charge
# and current are linear in the areas and lengths, so m copies with the mean as, ad, ps and pd are
# exactly the devices that Magic wrote. Magic gives a finger whose diffusion is counted on its
# neighbour as=0, and the kit's subcircuit replaces both areas of such a finger with its own
# estimate. The merged device carries Magic's summed areas instead, which is what the layout holds,
# unless every finger of it has as=0.

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
AREAS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
ELEMENTS = set("CDLQRX")

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)
NAME = re.compile(r"[A-Za-z0-9_.\[\]<>:#$/!-]+$")


class NetlistError(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def spice_number(number):
    for suffix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(number) >= scale * (1 - 1e-12):
            return f"{number / scale:.7g}{suffix}"
    return f"{number:.7g}"


def statements(text):
    """Logical lines with their first line number, continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined or joined[-1][1].startswith("*") or not joined[-1][1].strip():
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            joined[-1][1] += " " + line[1:].strip()
            joined[-1][2].append(line)
        else:
            joined.append([number, line.strip(), [line]])
    return joined


def parse_mos(words, number):
    """Name, nets, model and parameters of a kit MOS instance."""
    where = f"line {number} ({words[0]})"
    nets = words[1:5]
    model = words[5]
    if any("=" in net or not NAME.match(net) for net in nets):
        raise NetlistError(f"{where}: a MOS device needs four nets before its model")
    parameters = {}
    for word in words[6:]:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise NetlistError(f"{where}: {word!r} is not a parameter")
        key = key.lower()
        if key in parameters:
            raise NetlistError(f"{where}: {key} given twice")
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{where}: no {key}")
    sizes = {key: value(parameters[key], where) for key in ("w", "l", "ng", "m") + AREAS if key in parameters}
    sizes.setdefault("ng", 1.0)
    sizes.setdefault("m", 1.0)
    for key in AREAS:
        sizes.setdefault(key, 0.0)
    if sizes["w"] <= 0 or sizes["l"] <= 0:
        raise NetlistError(f"{where}: w and l must be positive")
    for key in ("ng", "m"):
        if sizes[key] < 1 or sizes[key] != round(sizes[key]):
            raise NetlistError(f"{where}: {key} must be a whole number of at least 1")
    if any(sizes[key] < 0 for key in AREAS):
        raise NetlistError(f"{where}: negative diffusion area or perimeter")
    return {"name": words[0], "nets": nets, "model": model, "parameters": parameters, "sizes": sizes}


def check_other(words, number):
    where = f"line {number} ({words[0]})"
    if len(words) < 3:
        raise NetlistError(f"{where}: too few fields for an element")
    for word in words[1:]:
        if word.count("=") > 1 or word.startswith("=") or word.endswith("="):
            raise NetlistError(f"{where}: {word!r} is not a node or a parameter")


def group_key(subckt, device):
    drain, gate, source, bulk = device["nets"]
    sizes = device["sizes"]
    others = tuple(sorted((key, text) for key, text in device["parameters"].items()
                          if key not in AREAS + ("w", "l", "ng", "m")))
    return (subckt, device["model"], tuple(sorted((drain, source))), gate, bulk,
            round(sizes["w"] * 1e12), round(sizes["l"] * 1e12), round(sizes["ng"]), others)


def oriented(device):
    """Areas with drain and source in name order, so swapped fingers add up."""
    drain, _, source, _ = device["nets"]
    sizes = {key: device["sizes"][key] for key in AREAS}
    if drain > source:
        sizes = {SWAPPED[key]: number for key, number in sizes.items()}
    return sizes


def merged_line(devices):
    first = devices[0]
    drain, gate, source, bulk = first["nets"]
    if drain > source:
        drain, source = source, drain
    copies = sum(device["sizes"]["m"] for device in devices)
    total = {key: 0.0 for key in AREAS}
    for device in devices:
        for key, number in oriented(device).items():
            total[key] += number * device["sizes"]["m"]
    parameters = dict(first["parameters"])
    for key in AREAS:
        parameters[key] = spice_number(total[key] / copies)
    parameters["m"] = str(int(round(copies)))
    words = [first["name"], drain, gate, source, bulk, first["model"]]
    words += [f"{key}={text}" for key, text in parameters.items()]
    return " ".join(words)


def merge(text, source="the extracted netlist"):
    """Merged netlist text and the MOS device counts before and after."""
    parsed = []
    groups = {}
    subckt = None

    # group the MOS devices, keep every other line
    for number, line, raw in statements(text):
        words = line.split()
        if not words or line.startswith("*"):
            parsed.append(("text", raw))
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if subckt is not None or len(words) < 2:
                raise NetlistError(f"line {number}: .subckt inside {subckt} or without a name")
            subckt = words[1]
            parsed.append(("text", raw))
        elif keyword == ".ends":
            if subckt is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            subckt = None
            parsed.append(("text", raw))
        elif keyword in (".end", ".include", ".lib", ".param", ".global"):
            parsed.append(("text", raw))
        elif words[0][0].upper() in ELEMENTS and len(words[0]) > 1:
            if words[0][0].upper() == "X" and len(words) > 5 and words[5] in MOS_MODELS:
                device = parse_mos(words, number)
                key = group_key(subckt, device)
                if key not in groups:
                    groups[key] = []
                    parsed.append(("group", key))
                groups[key].append((device, raw))
            else:
                if words[0][0].upper() == "X" and any(word in MOS_MODELS for word in words):
                    raise NetlistError(f"line {number} ({words[0]}): a MOS device needs four nets")
                check_other(words, number)
                parsed.append(("text", raw))
        else:
            raise NetlistError(f"line {number}: cannot parse {line[:60]!r}")
    if subckt is not None:
        raise NetlistError(f"the netlist ends inside .subckt {subckt}")
    if not groups:
        raise NetlistError("the netlist has no MOS device")

    # write each group as one device where its first finger stood
    lines = [f"* Generated by hopbridge.merge_fingers from {source}, parallel fingers merged. Do not edit."]
    before = after = 0
    for kind, item in parsed:
        if kind == "text":
            lines += item
            continue
        members = groups[item]
        before += len(members)
        after += 1
        if len(members) == 1:
            lines += members[0][1]
        else:
            lines.append(merged_line([device for device, _ in members]))
    return "\n".join(lines) + "\n", before, after


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m hopbridge.merge_fingers IN.spice OUT.spice", file=sys.stderr)
        return 2
    source, out = Path(argv[1]), Path(argv[2])

    # merge, then write only a whole netlist
    try:
        text, before, after = merge(source.read_text(), source=source.name)
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"merge_fingers: {before} MOS devices merged into {after}, written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
