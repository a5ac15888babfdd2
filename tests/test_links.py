from pathlib import Path
from types import SimpleNamespace

import pytest

from design import links

CASES = Path(__file__).parent / "cases"
LAYOUT = SimpleNamespace(RESISTORS={"r0": (1.41, 19.165, 2, 1, "s0", "e0"),
                                    "r1": (1.41, 0.51, 3, 3, "s1", "e1")})
COLUMN = {"mcon": [24, 24], "via1": [], "met1": 2.0, "met2": 0.0}
TRACK = {"mcon": [24, 24], "via1": [3, 1], "met1": 40.0, "met2": 10.0}
TABLE = {"r0": [("r0n1", TRACK)], "r1": [("r1n1", COLUMN), ("r1n2", TRACK)]}


def chain_text():
    return (CASES / "links_chain.spice").read_text()


def test_cut_count_matches_head_array():
    # 1.25 by 1.98 um of head holds 4 by 6 cuts of 0.17 um at 0.19 um spacing
    assert links.cut_count(1.25, 1.98) == 24
    assert links.cut_count(0.17, 0.17) == 1
    assert links.cut_count(0.53, 0.17) == 2


def test_typical_link_values():
    assert links.typical(COLUMN) == pytest.approx(2 * 9.3 / 24 + 0.25)
    assert links.typical(TRACK) == pytest.approx(2 * 9.3 / 24 + 1.5 + 4.5 + 5.0 + 1.25)


def test_chain_walks_from_first_net():
    lines = chain_text().splitlines()
    nodes, order = links.chain_nodes(lines, 0.51, "e1", 3)
    assert nodes == ["s1", "net_b", "net_c", "e1"]
    assert [lines[index].split()[0] for index in order] == ["X4", "X3", "X5"]


def test_chain_with_wrong_count_fails():
    with pytest.raises(links.LinkError, match="2 segments, 3 expected"):
        links.chain_nodes(chain_text().splitlines(), 19.165, "e0", 3)


def test_branching_chain_fails():
    text = chain_text().replace("X6 vss net_d", "X6 net_b net_d")
    with pytest.raises(links.LinkError, match="meets 2 segments"):
        links.chain_nodes(text.splitlines(), 0.51, "e1", 3)


def test_links_go_behind_each_inner_node():
    text = links.add_links(chain_text(), TABLE, LAYOUT)
    lines = text.splitlines()
    assert "X3 net_c net_b_r1link vss sky130_fd_pr__res_high_po_1p41 l=0.51" in lines
    assert "X5 net_c_r1link e1 vss sky130_fd_pr__res_high_po_1p41 l=0.51" in lines
    assert "X2 e0 net_a_r0link vss sky130_fd_pr__res_high_po_1p41 l=19.165" in lines
    added = [line for line in lines if line.startswith("rlink_")]
    assert [line.split()[:3] for line in added] == [["rlink_r0n1", "net_a", "net_a_r0link"],
                                                   ["rlink_r1n1", "net_b", "net_b_r1link"],
                                                   ["rlink_r1n2", "net_c", "net_c_r1link"]]
    assert "Cw0 net_b vss 1e-15" in lines
    assert lines.index(added[-1]) < lines.index(".ends")


def test_link_count_must_match_segments():
    table = {"r0": TABLE["r0"], "r1": TABLE["r1"][:1]}
    with pytest.raises(links.LinkError, match="1 links for 3 segments"):
        links.add_links(chain_text(), table, LAYOUT)


def test_netlist_without_ends_fails():
    with pytest.raises(links.LinkError, match="no .ends"):
        links.add_links(chain_text().replace(".ends", ""), TABLE, LAYOUT)


def test_expression_uses_corner_parameters():
    assert links.expression(TRACK) == "{rcl1/24 + rcl1/24 + rcvia/3 + rcvia/1 + rm1*40.0000 + rm2*10.0000}"
