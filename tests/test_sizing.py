"""The sizing sweep (sa13/sizing.py): resizing the schematic (the CDL) and choosing by the target."""
import re

import pytest

from sa13 import sizing
from sa13.postlayout import cdl_subckt
from sa13.tools import ToolError

CELL = "sa13_fa_mirror_x1"


def devices(text):
    return [m.groups() for m in map(sizing._DEV.match, text.splitlines()) if m]


def test_resize_touches_core_widths_and_output_fingers_only():
    before, after = devices(cdl_subckt(CELL)), devices(sizing.resized(CELL, (0.42, 0.94), 2))
    assert len(before) == len(after) == 28
    for b, a in zip(before, after):
        assert b[:6] == a[:6]                       # same instance, nets and model
        drives_out = b[1] in ("S", "CO") or b[3] in ("S", "CO")
        w = re.search(r"\bw=(\S+)", a[6]).group(1)
        m = re.search(r"\bm=(\S+)", a[6]).group(1)
        if drives_out:
            assert m == "2" and w == re.search(r"\bw=(\S+)", b[6]).group(1)
        else:
            assert m == "1" and w == ("0.42u" if b[5].endswith("nmos") else "0.94u")


def test_committed_size_is_read_from_the_cdl():
    assert sizing.committed_size(CELL) == (0.74, 1.12)


def _row(wn, pdp, tpd, slow_ok=True, typ_ok=True):
    return {"core_wn": wn, "core_wp": 1.12, "out_m": 1,
            "typ": {"pass": typ_ok, "pdp_fa": pdp, "tpd": tpd},
            "slow": {"pass": slow_ok}}


def test_choose_takes_least_pdp_among_passing_sizes():
    rows = [_row(0.42, 2.0e-15, 300e-12, slow_ok=False),   # lowest PDP but fails slow levels
            _row(0.50, 3.0e-15, 280e-12),
            _row(0.62, 3.5e-15, 250e-12),
            _row(0.74, 3.0e-15, 260e-12)]                   # same PDP, faster: wins the tie
    assert sizing.choose(rows)["core_wn"] == 0.74
    with pytest.raises(ToolError):
        sizing.choose([_row(0.42, 1e-15, 1e-10, typ_ok=False)])


def test_report_of_a_sweep_where_no_size_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "REPORTS", tmp_path)
    rows = [{**_row(wn, 1e-15, 1e-10, slow_ok=False), "core_wp": wp, "out_m": m}
            for wn in sizing.CORE_N for wp in sizing.CORE_P for m in sizing.OUT_M]
    for r in rows:
        r["typ"].update(p_fa=1e-5, p_fa_inputs=1e-6)
        r["slow"].update(tpd=2e-10, n_fail=4)
    assert sizing.write_report(CELL, rows) is None
    text = (tmp_path / f"sizing_{CELL}.md").read_text()
    assert "No size passes" in text and text.count("FAIL (4)") == len(rows)
