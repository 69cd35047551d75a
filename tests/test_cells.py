"""Circuit conventions of the leaf cells and parents"""

import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["termination", "ctle_stage", "limiting_amp", "path_dac", "trim_dac", "strongarm",
          "sr_latch", "latch", "divider", "clock_buffer", "phase_interp"]
PARENTS = ["ctle", "slicer", "demux", "lane"]
MODELS = {f"{kind}mos_{flavour}" for kind in "np" for flavour in ("rvt", "lvt", "slvt")}
AREA_PER_FIN = 9.18e-16
PERIMETER_PER_FIN = 68e-9


def cards(path):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    lines = []
    for raw in path.read_text().splitlines()[1:]:
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def number(text):
    """A SPICE number with an optional scale suffix."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"not a plain number: {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def files(folder, names):
    found = [ROOT / folder / f"{name}.sp" for name in names]
    return [path for path in found if path.exists()]


@pytest.mark.parametrize("name", LEAVES)
def test_leaf_exists_and_names_itself(name):
    path = ROOT / "cells" / f"{name}.sp"
    print(f"reading {path.name}")
    assert path.exists(), f"{path} is missing"
    heads = [line.split()[1].lower() for line in cards(path) if line.lower().startswith(".subckt")]
    assert name in heads, f"{path.name} does not define .subckt {name}"


@pytest.mark.parametrize("path", files("cells", LEAVES) + files("blocks", PARENTS), ids=lambda path: path.name)
def test_only_transistors_resistors_capacitors(path):
    allowed = {"n", "r", "c", "x"}
    for line in cards(path):
        if line.startswith("."):
            assert line.lower().split()[0] in {".subckt", ".ends", ".param", ".nodeset"}, f"{path.name}: {line}"
            continue
        assert line[0].lower() in allowed, f"{path.name}: element not allowed in the IP: {line}"


@pytest.mark.parametrize("path", files("cells", LEAVES), ids=lambda path: path.name)
def test_devices_follow_junction_rule(path):
    for line in cards(path):
        if not line.lower().startswith("n"):
            continue
        words = line.split()
        model = words[5].lower()
        assert model in MODELS, f"{path.name}: unknown model in {line}"
        values = parameters(words[6:])
        fins = number(values["nfin"])
        for key, per_fin in (("asej", AREA_PER_FIN), ("adej", AREA_PER_FIN),
                             ("psej", PERIMETER_PER_FIN), ("pdej", PERIMETER_PER_FIN)):
            assert key in values, f"{path.name}: {words[0]} has no {key}"
            assert math.isclose(number(values[key]), fins * per_fin, rel_tol=1e-3), f"{path.name}: {words[0]} {key}"
        body = words[4].lower()
        assert body == ("vss" if model.startswith("n") else "vdd"), f"{path.name}: {words[0]} body on {body}"


@pytest.mark.parametrize("path", files("cells", LEAVES) + files("blocks", PARENTS), ids=lambda path: path.name)
def test_passives_scale_with_corner(path):
    for line in cards(path):
        kind = line[0].lower()
        if kind not in "rc":
            continue
        value = line.split()[3].lower()
        needed = "res_scale" if kind == "r" else ("wire_scale" if line.lower().startswith("cw_") else "cap_scale")
        assert needed in value, f"{path.name}: {line} does not scale with {needed}"


def nodes_of(words):
    """The nets that one element line touches."""
    head = words[0].lower()
    if head.startswith("n"):
        return words[1:5]
    if head[0] in "rc":
        return words[1:3]
    positional = [word for word in words[1:] if "=" not in word]
    return positional[:-1]


@pytest.mark.parametrize("path", files("cells", LEAVES) + files("blocks", PARENTS), ids=lambda path: path.name)
def test_every_inner_net_has_one_wire_load(path):
    ports, inner, loaded = None, set(), {}
    for line in cards(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = {word.lower() for word in words[2:] if "=" not in word}
            inner, loaded = set(), {}
        elif head == ".ends":
            assert ports is not None, f"{path.name}: .ends with no .subckt"
            inner -= ports | {"vdd", "vss", "0"}
            missing = sorted(inner - set(loaded))
            doubled = sorted(net for net, count in loaded.items() if count > 1)
            assert not missing, f"{path.name}: inner nets with no wire load: {missing}"
            assert not doubled, f"{path.name}: nets loaded twice: {doubled}"
            ports = None
        elif not head.startswith("."):
            if head.startswith("cw_"):
                net = words[1].lower()
                loaded[net] = loaded.get(net, 0) + 1
            inner.update(node.lower() for node in nodes_of(words))
    assert ports is None, f"{path.name}: .subckt with no .ends"


@pytest.mark.parametrize("path", files("cells", LEAVES) + files("blocks", PARENTS), ids=lambda path: path.name)
def test_nodesets_name_nets_of_their_cell(path):
    print(f"operating point guesses of {path.name}")
    nets, guesses = set(), []
    for line in cards(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif head == ".nodeset":
            guesses += words[1:]
        elif not head.startswith("."):
            nets.update(node.lower() for node in nodes_of(words))
    for guess in guesses:
        match = re.fullmatch(r"v\((\w+)\)=(\{[^}]+\}|[-+]?[\d.]+(?:e[-+]?\d+)?)", guess.lower())
        assert match, f"{path.name}: malformed nodeset {guess}"
        assert match[1] in nets, f"{path.name}: nodeset on {match[1]}, which is no net of the cell"


def subcircuits():
    """Every .subckt of the cells and parents, as its ports and element lines."""
    found = {}
    for path in files("cells", LEAVES) + files("blocks", PARENTS):
        name = None
        for line in cards(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head == ".ends":
                name = None
            elif name is not None and not head.startswith("."):
                found[name][1].append(words)
    return found


def flat_wire_loads(top, definitions):
    """Wire loads on every net of a flattened hierarchy, with every net that an element touches."""
    loads, nets = {}, set()

    def walk(name, binding, prefix):
        ports, elements = definitions[name]
        for words in elements:
            head = words[0].lower()
            touched = nodes_of(words)
            local = [binding.get(node.lower(), f"{prefix}{node.lower()}") for node in touched]
            nets.update(local)
            if head.startswith("cw_"):
                loads[local[0]] = loads.get(local[0], 0) + 1
            if head.startswith("x"):
                child = [word for word in words[1:] if "=" not in word][-1].lower()
                assert child in definitions, f"{name}: {words[0]} instantiates unknown {child}"
                child_ports = definitions[child][0]
                assert len(child_ports) == len(local), f"{name}: {words[0]} has {len(local)} nets for {child}"
                walk(child, dict(zip(child_ports, local)), f"{prefix}{head}.")

    ports = definitions[top][0]
    walk(top, {port: port for port in ports}, "")
    return loads, nets - set(ports) - {"vdd", "vss", "0"}


def test_no_cell_loads_its_own_ports():
    print("wire loads on ports, every cell and parent below the lane")
    for name, (ports, elements) in subcircuits().items():
        # The lane is the top of the IP and loads its own pins, because its benches are outside it.
        if name == "lane":
            continue
        on_ports = sorted(words[1].lower() for words in elements
                          if words[0].lower().startswith("cw_") and words[1].lower() in ports)
        assert not on_ports, f"{name}: ports carry a wire load inside the cell, so the parent's doubles it: {on_ports}"


def test_every_lane_net_has_one_wire_load_across_the_hierarchy():
    definitions = subcircuits()
    loads, nets = flat_wire_loads("lane", definitions)
    print(f"lane flattened: {len(nets)} inner nets, {sum(loads.values())} wire loads")
    missing = sorted(nets - set(loads))
    doubled = sorted(net for net, count in loads.items() if count != 1)
    assert not missing, f"nets of the flattened lane with no wire load: {missing[:20]}"
    assert not doubled, f"nets of the flattened lane loaded more than once: {doubled[:20]}"


def test_flattening_counts_a_doubled_port_load():
    definitions = {
        "child": (["a", "vss"], [["Cw_a", "a", "vss", "{0.15f*wire_scale}"], ["Rx", "a", "b", "1k"],
                                 ["Cw_b", "b", "vss", "{0.15f*wire_scale}"]]),
        "top": (["pin", "vss"], [["X1", "inner", "vss", "child"], ["Cw_inner", "inner", "vss", "{0.15f*wire_scale}"],
                                 ["Rin", "pin", "inner", "1k"]]),
    }
    loads, nets = flat_wire_loads("top", definitions)
    assert loads["inner"] == 2, "a port loaded inside the child and in the parent must count twice"
    assert loads["x1.b"] == 1
    assert nets == {"inner", "x1.b"}
