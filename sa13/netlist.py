"""A flat structural Verilog netlist (OpenROAD's write_verilog, Yosys' write_verilog): its module,
ports and cell instances, for the LVS netlist and the gate-level simulation."""
import re

from .tools import ToolError


def parse_verilog(text):
    """(module name, ports in order, [(master, inst, {pin: net})]) of a flat netlist."""
    text = re.sub(r"//.*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    mods = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if len(mods) != 1:
        raise ToolError(f"expected one module, found {len(mods)}")
    mname, ports, body = mods[0]
    ports = [p.strip().lstrip("\\") for p in ports.split(",") if p.strip()]
    insts = []
    for m in re.finditer(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S | re.M):
        master, iname, conns = m.groups()
        if master in ("input", "output", "inout", "wire", "assign", "supply0", "supply1"):
            continue
        pins = dict((p, n.strip().lstrip("\\").strip()) for p, n in
                    re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns))
        insts.append((master, iname.lstrip("\\"), pins))
    assigns = re.findall(r"\bassign\s+(\S+)\s*=\s*(\S+)\s*;", body)
    if assigns:
        raise ToolError(f"netlist has assigns (LVS would need shorts): {assigns[:3]}")
    return mname, ports, insts
