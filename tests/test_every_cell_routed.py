"""Issue 31: every released cell placed in a routed block that the kit DRC and LVS sign off
(../shared/cases/c-every-cell-routed).

The released cells are the MACROs of the regenerated LEF (build/lef/sa13rings.lef); the blocks are
those mk/block.mk builds (BLOCKS); a block counts when its merged GDS is clean in the kit DRC and
matches in the kit LVS (its drc/ and lvs/ results). sa13.block.unplaced names the cells in no such
block. Planted copies of the blocks' files (DEF, results) drop one cell, fail a block's DRC, or
garble a file, and the check must fail on each.
"""
import json
import re
import shutil

import pytest

from sa13 import block
from sa13 import template as t
from sa13.tools import ToolError

from conftest import case_file  # noqa: E402

LEF = t.BUILD / "lef" / "sa13rings.lef"
BB = t.BUILD / "blocks"


def blocks():
    m = re.search(r"^BLOCKS\s*\?=\s*(.+)$", (t.ROOT / "mk" / "block.mk").read_text(), re.M)
    assert m, "mk/block.mk names no BLOCKS"
    return m.group(1).split()


def test_case_every_released_cell_is_routed():
    """c-every-cell-routed: every MACRO of the regenerated LEF is placed in a signed-off block."""
    case = json.loads(case_file("c-every-cell-routed", "expected.json").read_text())
    assert "every MACRO" in case["rule"]
    macros = block.lef_macros(LEF)
    assert set(case["missing_at_f67528f"]) <= set(macros)
    missing = block.unplaced(macros, blocks())
    assert missing == [], f"released cells in no signed-off routed block: {missing}"


@pytest.fixture
def copy(tmp_path):
    """The blocks' DEF and DRC/LVS results copied to tmp_path/<block>/."""
    for b in blocks():
        d = tmp_path / b
        for sub in ("drc", "lvs"):
            (d / sub).mkdir(parents=True)
            shutil.copy(BB / b / sub / "result.json", d / sub / "result.json")
        shutil.copy(BB / b / f"{b}.def", d / f"{b}.def")
    return tmp_path


def drop(def_file, cell):
    """A DEF without the components of cell (the count mended), as if the flow had not placed it."""
    text = def_file.read_text()
    m = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", text, re.M | re.S)
    body = re.sub(rf"^\s*-\s+\S+\s+{re.escape(cell)}\b.*?;\s*\n", "", m.group(2), flags=re.M | re.S)
    n = len(re.findall(r"^\s*-\s", body, re.M))
    def_file.write_text(text[:m.start()] + f"COMPONENTS {n} ;" + body + text[m.end(2):])


def test_planted_all_present_passes(copy):
    assert block.unplaced(block.lef_macros(LEF), blocks(), copy) == []


@pytest.mark.parametrize("cell", ["sa13_fill_x4", "sa13_fa_hybrid", "sa13_dffr_x1", "sa13_tap"])
def test_planted_one_cell_dropped_fails(copy, cell):
    """One released cell taken out of every block (the rest left): the check names it alone."""
    for b in blocks():
        drop(copy / b / f"{b}.def", cell)
    assert block.unplaced(block.lef_macros(LEF), blocks(), copy) == [cell]


def test_planted_cell_only_in_a_block_that_fails_drc(copy):
    """A cell placed only in a block whose DRC has a marker is not routed and signed off."""
    bs = blocks()
    only = [c for c in block.def_components(copy / bs[1] / f"{bs[1]}.def")
            if c not in block.def_components(copy / bs[0] / f"{bs[0]}.def")]
    assert only, f"no cell placed only in {bs[1]}"
    f = copy / bs[1] / "drc" / "result.json"
    r = json.loads(f.read_text())
    r["violations"] = {"M1.b": 1}
    f.write_text(json.dumps(r))
    assert sorted(block.unplaced(block.lef_macros(LEF), bs, copy)) == sorted(c for c in only if c in block.lef_macros(LEF))


def test_planted_lvs_mismatch_counts_nothing(copy):
    bs = blocks()
    for b in bs:
        f = copy / b / "lvs" / "result.json"
        f.write_text(json.dumps({**json.loads(f.read_text()), "match": False}))
    assert block.unplaced(block.lef_macros(LEF), bs, copy) == block.lef_macros(LEF)


def test_garbled_inputs_stop(copy, tmp_path):
    b = blocks()[0]
    d = copy / b / f"{b}.def"
    text = d.read_text()
    d.write_text(re.sub(r"^COMPONENTS (\d+) ;", lambda m: f"COMPONENTS {int(m.group(1)) + 1} ;", text, flags=re.M))
    with pytest.raises(ToolError, match="read"):
        block.unplaced(block.lef_macros(LEF), blocks(), copy)
    d.write_text(text.replace("COMPONENTS", "COMPS"))
    with pytest.raises(ToolError, match="no COMPONENTS"):
        block.unplaced(block.lef_macros(LEF), blocks(), copy)
    d.unlink()
    with pytest.raises(ToolError, match="missing"):
        block.unplaced(block.lef_macros(LEF), blocks(), copy)
    with pytest.raises(ToolError, match="missing"):
        block.lef_macros(tmp_path / "none.lef")
    (tmp_path / "empty.lef").write_text("VERSION 5.8 ;\nEND LIBRARY\n")
    with pytest.raises(ToolError, match="no MACRO"):
        block.lef_macros(tmp_path / "empty.lef")
    (copy / b / "drc" / "result.json").unlink()
    shutil.copy(BB / b / f"{b}.def", d)
    with pytest.raises(ToolError, match="missing"):
        block.unplaced(block.lef_macros(LEF), blocks(), copy)
    with pytest.raises(ToolError, match="no block"):
        block.unplaced(block.lef_macros(LEF), [], copy)
