"""The CDL (cdl/sa13rings.cdl, written from the circuits) against the cell table, the Verilog models
and the template's device widths: what LVS cannot see (a cell without devices has no port order LVS
checks) and what the docs say of the CDL (docs/template.md, "Device rows and the gap").
"""
import re

from sa13 import template as t

from conftest import subckt  # noqa: E402

CDL = t.ROOT / "cdl" / "sa13rings.cdl"


def line_ports(text, name):
    return subckt(text, name).group(0).split("\n", 1)[0].split()[2:]


def test_subckt_lines_follow_the_table():
    """Every cell's .SUBCKT line lists its ports in the table's order (inputs, outputs, supplies by
    role): the one check of a cell without devices, whose line LVS cannot see."""
    cdl = CDL.read_text()
    for n in t.CELLS:
        head = line_ports(cdl, n)
        assert head == t.port_order(n), f"{n}: .SUBCKT line {head}, table {t.port_order(n)}"


def test_subckt_line_check_catches_a_swap():
    cdl = CDL.read_text().replace(".SUBCKT sa13_fill_x2 VDD VSS", ".SUBCKT sa13_fill_x2 VSS VDD")
    assert line_ports(cdl, "sa13_fill_x2") != t.port_order("sa13_fill_x2")


def test_verilog_ports_follow_the_table():
    """The Verilog models list their ports in the table's order too (a netlister that follows them
    instantiates in the order the LVS binds)."""
    text = (t.ROOT / "verilog" / "sa13rings.v").read_text()
    for n in t.CELLS:
        m = re.search(rf"^module\s+{re.escape(n)}\s*\(([^)]*)\)", text, re.M)
        assert m, f"{n}: no module"
        ports = [p.split()[-1] for p in m.group(1).split(",") if p.strip()]
        assert ports == t.port_order(n)[:len(ports)] and len(ports) == len(t.port_order(n)) - len(t.supply_pins(n)), \
            f"{n}: Verilog ports {ports}, table {t.port_order(n)}"


# docs/template.md: the cells with devices of Wn 0.50 / Wp 0.74 a finger; every other device of
# every cell is Wn 0.74 / Wp 1.12
NARROW = {"sa13_buf_x2", "sa13_buf_x4", "sa13_tiehi", "sa13_tielo", "sa13_dff_x1", "sa13_dffr_x1"}


def per_finger(body):
    """[(type n|p, width um per finger)] of a subcircuit's devices."""
    out = []
    for d in re.finditer(r"^M\S+ .*?sg13_lv_([np])mos\b.*$", body, re.M):
        line = d.group(0)
        w = re.search(r"\bw=([\d.]+)(u|n)\b", line)
        ng = re.search(r"\bng=(\d+)", line)
        assert w and ng, f"device without w or ng: {line}"
        out.append((d.group(1), round(float(w.group(1)) * (1 if w.group(2) == "u" else 1e-3) / int(ng.group(1)), 4)))
    return out


def test_widths_per_finger_as_the_template_says():
    cdl = CDL.read_text()
    tp = t.TEMPLATE
    full = {"n": tp["max_wn_two_tracks"], "p": tp["max_wp_two_tracks"]}
    narrow = {"n": 0.50, "p": 0.74}
    for n in t.CELLS:
        devs = per_finger(subckt(cdl, n).group(0))
        assert not t.has_devices(n) or devs, f"{n}: no device read"
        for kind, w in devs:
            assert w <= full[kind] + 1e-9, f"{n}: {kind}MOS {w} um a finger, above the limit {full[kind]}"
            assert w in (full[kind], narrow[kind]), f"{n}: {kind}MOS {w} um a finger, not in the list"
        has_narrow = any(w == narrow[k] for k, w in devs)
        assert has_narrow == (n in NARROW), f"{n}: narrow devices {has_narrow}, docs/template.md says {n in NARROW}"
