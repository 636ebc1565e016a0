"""Initial conditions of the macro testbenches"""

import pathlib
import re

from stacksram import initial_state
from stacksram.netlist import parse

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_committed_file_matches_its_generator():
    assert (ROOT / "benches/initial_state.spice").read_text() == initial_state.deck_text()


def test_every_array_cell_starts_at_zero():
    text = initial_state.deck_text()
    cells = re.findall(r"^Bhold\d+ (xmacro\.xarray\.xbit\d\.xcell\d_\d+)\.q 0 i = v\(start_hold\) \* \(v\(\1\.q\) - \{start_mid\}\)", text, re.M)
    assert len(set(cells)) == 256


def test_named_cells_exist_in_the_macro():
    # Every instance path named in the file must be an instance of the macro's levels
    sources = sorted((ROOT / "levels").glob("*.spice")) + sorted((ROOT / "cells").glob("*.spice"))
    text = "\n".join(line for path in sources for line in path.read_text().splitlines()
                     if not line.lower().startswith(".include"))
    _, subckts = parse(text)
    for path in set(re.findall(r"v\((xmacro(?:\.\w+)*)\.\w+\)", initial_state.deck_text())):
        parts = path.split(".")
        model = "stacksram"
        for part in parts[1:]:
            lines = subckts[model].lines
            match = [tokens for tokens in lines if tokens[0] == part]
            assert match, f"{part} is not an instance of {model}"
            model = [token for token in match[0][1:] if "=" not in token][-1]


def test_every_replica_load_cell_starts_at_zero():
    # The load cells of the replica column are free latches like the array cells
    text = initial_state.deck_text()
    cells = re.findall(r"^Bhold\d+ xmacro\.xarray\.xreplica\.xoff(\d+)\.q 0 i = v\(start_hold\) \* \(v\(\S+\) - \{start_mid\}\)", text, re.M)
    assert sorted(int(row) for row in cells) == list(range(4, 16))


def test_one_node_of_each_pair_is_held():
    # Each hold ties the node that it names, once, and no .ic line is left
    text = initial_state.deck_text()
    assert not re.search(r"^\.ic", text, re.M)
    holds = re.findall(r"^(Bhold\d+) (\S+) 0 i = v\(start_hold\) \* \(v\((\S+)\) - ", text, re.M)
    assert len(holds) == 342
    assert all(node == sensed for _, node, sensed in holds)
    assert len({name for name, _, _ in holds}) == len(holds)
    assert len({node for _, node, _ in holds}) == len(holds)


def test_committed_control_file_matches_its_generator():
    assert (ROOT / "benches/initial_state_control.spice").read_text() == initial_state.deck_text(control=True)


def test_control_file_holds_only_the_control_path():
    # The control-path testbench has no data or down crossings and no bit slices
    text = initial_state.deck_text(control=True)
    held = re.findall(r"^Bhold\d+ (\S+) 0 ", text, re.M)
    assert len(held) == 50
    assert not [node for node in held if re.match(r"xmacro\.(xup_din|xdn|dout_t|xarray\.xbit)", node)]
    for name in ["act", "row0", "row3", "col1", "wr"]:
        assert f"xmacro.xup_{name}.latch_neg" in held
    assert sum(node.startswith("xmacro.xarray.xreplica.") for node in held) == 12
