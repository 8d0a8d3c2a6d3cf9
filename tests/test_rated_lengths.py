"""Tests of the hv gate lengths in every netlist under spice/."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "rated_lengths"

# The kit's process specification (HV-NMOS and HV-PMOS sections) rates the hv gate at 3.3 V
# only from these lengths up, in nanometres.
RATED_NM = {"sg13_hv_nmos": 600.0, "sg13_hv_pmos": 500.0}

# Devices allowed below their rated length, as (file, subckt, instance): reason. Only a device
# whose gate never sees more than a mirror's Vgs may stand here.
EXCEPTIONS = {}

SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


def spice_value(text):
    """A SPICE number with its scale suffix, in SI units."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    mantissa, scale = match.groups()
    return float(mantissa) * SCALES.get(scale, 1.0)


def logical_lines(text):
    """Lines with their '+' continuations joined and comments removed, with their line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def hv_devices(text):
    """Every hv MOS instance as (subckt, instance, model, length in nm); subckt is '' at top level."""
    devices = []
    subckts = []
    for number, line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            subckts.append(words[1])
            continue
        if keyword == ".ends":
            if not subckts:
                raise ValueError(f"line {number}: .ends outside a subckt")
            subckts.pop()
            continue
        if not keyword.startswith("x"):
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model not in RATED_NM:
            continue
        lengths = [word.split("=", 1)[1] for word in words if word.lower().startswith("l=")]
        if len(lengths) != 1:
            raise ValueError(f"line {number}: {words[0]} has {len(lengths)} lengths")
        try:
            length_nm = round(spice_value(lengths[0]) * 1e9, 3)
        except ValueError as error:
            raise ValueError(f"line {number}: {words[0]}: {error}") from None
        devices.append((subckts[-1] if subckts else "", words[0], model, length_nm))
    if subckts:
        raise ValueError(f"subckt {subckts[-1]} has no .ends")
    return devices


def short_devices(name, text, exceptions):
    """Devices below their rated length that no exception names, and the exceptions used."""
    short = []
    used = set()
    for subckt, instance, model, length_nm in hv_devices(text):
        if length_nm >= RATED_NM[model]:
            continue
        key = (name, subckt, instance)
        if key in exceptions:
            used.add(key)
        else:
            short.append((name, subckt, instance, model, length_nm))
    return short, used


# reader on known netlists

def test_known_netlist_is_read():
    print("reading the known netlist: top level, two subckts, continuations, comments")
    devices = hv_devices((CASES / "known.spice").read_text())
    assert devices == [
        ("", "XTOP", "sg13_hv_nmos", 450.0),
        ("above", "XNLONG", "sg13_hv_nmos", 700.0),
        ("above", "XPLONG", "sg13_hv_pmos", 2000.0),
        ("above", "XNRATED", "sg13_hv_nmos", 600.0),
        ("above", "XPRATED", "sg13_hv_pmos", 500.0),
        ("below", "XNSHORT", "sg13_hv_nmos", 450.0),
        ("below", "XPSHORT", "sg13_hv_pmos", 400.0),
        ("below", "XNCONT", "sg13_hv_nmos", 599.0),
        ("below", "XPUPPER", "sg13_hv_pmos", 499.0),
        ("below", "XPNANO", "sg13_hv_pmos", 450.0),
    ]


def test_known_netlist_flags_exactly_the_short_devices():
    print("flagging the devices below their rated length, not those at or above it")
    short, used = short_devices("known.spice", (CASES / "known.spice").read_text(), {})
    assert [entry[1:3] for entry in short] == [
        ("", "XTOP"),
        ("below", "XNSHORT"),
        ("below", "XPSHORT"),
        ("below", "XNCONT"),
        ("below", "XPUPPER"),
        ("below", "XPNANO"),
    ]
    assert used == set()


def test_named_exception_clears_its_device_alone():
    print("an exception clears its own device, and one for another file clears nothing")
    text = (CASES / "known.spice").read_text()
    named = {("known.spice", "below", "XNSHORT"): "test", ("other.spice", "below", "XPSHORT"): "test"}
    short, used = short_devices("known.spice", text, named)
    assert ("below", "XNSHORT") not in [entry[1:3] for entry in short]
    assert ("below", "XPSHORT") in [entry[1:3] for entry in short]
    assert used == {("known.spice", "below", "XNSHORT")}


@pytest.mark.parametrize(
    "text, metres",
    [("0.6u", 0.6e-6), ("6e-7", 6e-7), ("6E-7", 6e-7), ("600n", 600e-9), ("0.6um", 0.6e-6), ("0.0006m", 0.6e-6), (".5u", 0.5e-6)],
)
def test_lengths_in_every_notation(text, metres):
    print(f"reading {text}")
    assert spice_value(text) == pytest.approx(metres, rel=1e-9)


def test_garbled_length_fails():
    print("a garbled length stops the reader")
    with pytest.raises(ValueError, match="XGARBLED"):
        hv_devices((CASES / "garbled.spice").read_text())


@pytest.mark.parametrize(
    "line",
    [
        "XN d g s b sg13_hv_nmos w=1u",
        "XN d g s b sg13_hv_nmos w=1u l=",
        "XN d g s b sg13_hv_nmos w=1u l={lpar}",
        "XN d g s b sg13_hv_nmos w=1u l=0.6u l=0.6u",
        "XN d g s b sg13_hv_nmos w=1u l=u0.6",
    ],
)
def test_missing_or_unreadable_length_fails(line):
    print(f"refusing {line!r}")
    with pytest.raises(ValueError):
        hv_devices(f".subckt cell d g s b\n{line}\n.ends cell\n")


def test_unclosed_subckt_fails():
    with pytest.raises(ValueError, match="no .ends"):
        hv_devices(".subckt cell d g s b\nXN d g s b sg13_hv_nmos w=1u l=0.6u\n")


# the project's netlists

def test_every_hv_device_is_at_its_rated_length():
    files = sorted((ROOT / "spice").glob("*.spice"))
    assert files, "no netlists under spice/"
    short = []
    used = set()
    count = 0
    for path in files:
        text = path.read_text()
        count += len(hv_devices(text))
        found, named = short_devices(path.name, text, EXCEPTIONS)
        print(f"{path.name}: {len(hv_devices(text))} hv devices, {len(found)} below their rated length")
        short += found
        used |= named
    assert count > 0, "no hv devices found under spice/"
    for name, subckt, instance, model, length_nm in short:
        print(f"  {name} {subckt} {instance}: {model} at {length_nm:g} nm, rated {RATED_NM[model]:g} nm")
    stale = sorted(set(EXCEPTIONS) - used)
    assert not stale, f"exceptions that name no short device: {stale}"
    assert not short, f"{len(short)} hv devices below their rated length"
