# ----------------------------------------------------------------------------
# test_bench_nodes.py    every node a bench's .nodeset or save line names exists
# ----------------------------------------------------------------------------
# ngspice 45 drops a .nodeset guess on a missing node with a warning only, so a
# renamed net in a leaf would go unseen until the operating point needs gmin
# stepping. Each node path (xota.tail, xdut.v1p, clk) is followed through the
# instances of the deck, the SPICE cells in spice/ and layout/, and the leaf
# netlists that xschem writes from the sheets of today.

import re

import pytest

from harsigma import fingers
from test_leaf_netlists import LEAVES, ROOT, netlist_of

DECKS = sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("benches/*.spice"), *ROOT.glob("benches/blocks/*.sp")])
CELLS = sorted([*ROOT.glob("spice/*.spice"), *ROOT.glob("layout/*.spice")])
TOP = "(top)"


def logical_lines(text):
    """Statements with '+' continuations joined, comments dropped."""
    kept = [raw.split(";")[0].rstrip() for raw in text.splitlines()
            if raw.strip() and not raw.lstrip().startswith("*")]
    return [line.strip() for line in fingers.logical_lines("\n".join(kept)) if line.strip()]


class Scope:
    def __init__(self):
        self.nets, self.instances = set(), {}


def read_spice(path, scopes, top, seen=None):
    """Add the .subckt blocks of a file (and of what it includes) to scopes."""
    seen = seen if seen is not None else set()
    if path in seen:
        return
    seen.add(path)
    current = top
    for line in logical_lines(path.read_text()):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            current = scopes.setdefault(fields[1].lower(), Scope())
            current.nets.update(field.lower() for field in fields[2:] if "=" not in field)
        elif word == ".ends":
            current = top
        elif word == ".include":
            included = (path.parent / fields[1].strip("'\"")).resolve()
            if included.is_file():
                read_spice(included, scopes, top, seen)
        elif word.startswith(".") or current is None:
            continue
        else:
            plain = [field.lower() for field in fields[1:] if "=" not in field and not field.startswith("{")]
            if word.startswith("x") and plain:
                current.instances[word] = plain[-1]
                current.nets.update(plain[:-1])
            else:
                current.nets.update(plain)


def read_leaf(text, scopes):
    """A top-level xschem netlist: **.subckt line, then device lines."""
    scope = None
    for line in logical_lines(text.replace("**.subckt", ".subckt_leaf")):
        fields = line.split()
        if fields[0] == ".subckt_leaf":
            scope = scopes.setdefault(fields[1].lower(), Scope())
            scope.nets.update(field.lower() for field in fields[2:])
        elif scope is not None and not fields[0].startswith("."):
            plain = [field.lower() for field in fields[1:] if "=" not in field]
            scope.nets.update(plain[:-1])


def named_nodes(path):
    """(scope name, node path) of every .nodeset and save entry in a deck."""
    nodes, scope = [], TOP
    for line in logical_lines(path.read_text()):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            scope = fields[1].lower()
        elif word == ".ends":
            scope = TOP
        elif word == ".nodeset":
            nodes += [(scope, name.lower()) for name in re.findall(r"\bv\(\s*([^),\s]+)\s*\)", line, re.I)]
        elif word in ("save", ".save"):
            for field in fields[1:]:
                if "#" in field or "(" in field or field.lower() in ("all", "allv", "alli"):
                    continue
                nodes.append((scope, field.lower()))
    return nodes


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    folder = tmp_path_factory.mktemp("netlist")
    scopes = {}
    for leaf in LEAVES:
        read_leaf(netlist_of(ROOT / "xschem" / f"{leaf}.sch", folder, home), scopes)
    for path in CELLS:
        read_spice(path, scopes, None)
    return scopes


def resolve(scopes, scope, node):
    """None when the node exists, else why it does not."""
    parts = node.split(".")
    for part in parts[:-1]:
        if part not in scope.instances:
            return f"no instance {part}"
        cell = scope.instances[part]
        if cell not in scopes:
            return f"no cell {cell} of instance {part}"
        scope = scopes[cell]
    return None if parts[-1] in scope.nets else f"no net {parts[-1]}"


def test_decks_name_nodes():
    assert DECKS
    assert sum(len(named_nodes(path)) for path in DECKS) > 50


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_named_nodes_exist(library, deck):
    scopes = dict(library)
    top = Scope()
    read_spice(deck, scopes, top)
    missing = []
    for scope_name, node in named_nodes(deck):
        scope = top if scope_name == TOP else scopes[scope_name]
        why = resolve(scopes, scope, node)
        if why:
            missing.append(f"{scope_name}: {node} ({why})")
    assert missing == []


def test_a_missing_node_is_found(library, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((ROOT / "benches" / "ota_loops.spice").read_text().replace(
        "v(xota.gcp)", "v(xota.gcx)", 1))
    scopes = dict(library)
    top = Scope()
    read_spice(deck, scopes, top)
    found = [node for scope, node in named_nodes(deck)
             if resolve(scopes, top if scope == TOP else scopes[scope], node)]
    assert found == ["xota.gcx"]
