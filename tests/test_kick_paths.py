import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import kick_paths  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "kick_paths_core.spice")
NODES = {label: label for label in kick_paths.NODES}


def case():
    with open(CASE) as handle:
        text = handle.read()
    return text, kick_paths.subckt_ports(text)


def test_every_terminal_on_the_nodes_gets_a_probe_and_a_path():
    text, cells = case()
    _, probes = kick_paths.rewrite(text, "ramp_core", NODES, cells)
    found = sorted((probe["label"], probe["path"], probe["instance"], probe["terminal"]) for probe in probes)
    assert found == sorted([
        ("X", "charge sources", "XMSX0", "d"),
        ("X", "charge sources", "XMKX", "d"),
        ("X", "array switches", "XMSNT0", "d"),
        ("X", "pair", "XM1", "s"),
        ("X", "pair wells", "XM1", "b"),
        ("A", "pair", "XM1", "d"),
        ("B", "pair", "XM1", "g"),
        ("B", "pair", "XM2", "d"),
        ("A", "pair", "XM2", "g"),
        ("Y", "pair", "XM2", "s"),
        ("Y", "pair wells", "XM2", "b"),
        ("A", "loads", "XRA", "end2"),
        ("Y", "CU0", "XCU0", "bottom"),
        ("B", "enable pulls", "XMCB", "d"),
        ("Y", "BUF", "XBUF", "out"),
    ])


def test_rewritten_core_has_only_probes_on_the_nodes():
    text, cells = case()
    rewritten, probes = kick_paths.rewrite(text, "ramp_core", NODES, cells)
    lines = kick_paths.logical_lines(rewritten)
    on_nodes = []
    for index in kick_paths.scope(lines, "ramp_core"):
        number, line = lines[index]
        parsed = kick_paths.instance(line, number, cells)
        if parsed and any(node.upper() in NODES for _, _, node in parsed[1]):
            on_nodes.append(parsed[0])
    assert sorted(on_nodes) == sorted(probe["source"] for probe in probes)
    assert "XMSX0 X Y X Y" in rewritten
    assert "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' m=1" in rewritten


def test_garbled_line_or_a_node_without_instances_fails():
    text, cells = case()
    garbled = text.replace("XMKX X PG X1 VDD sky130_fd_pr__pfet_01v8", "XMKX X PG X1 sky130_fd_pr__pfet_01v8")
    with pytest.raises(kick_paths.NetlistError, match="takes 4 nodes"):
        kick_paths.rewrite(garbled, "ramp_core", NODES, cells)
    with pytest.raises(kick_paths.NetlistError, match="unclosed"):
        kick_paths.rewrite(text.replace("l=90", "l='90"), "ramp_core", NODES, cells)
    with pytest.raises(kick_paths.NetlistError, match="no instance on Z"):
        kick_paths.rewrite(text, "ramp_core", {**NODES, "Z": "Z"}, cells)
