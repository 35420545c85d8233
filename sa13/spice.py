"""ngspice plumbing: corners, netlists bound by pin name, decks, runs, parsed results.

Every deck prints its results as lines "@@ key value" from its .control block,
so one ngspice process can sweep many points and report them all.
"""
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import spec
from .tools import KIT_STDCELL, KIT_TECH, PDK_ROOT, ToolError, need, run

SPICEINIT = KIT_TECH / "ngspice" / ".spiceinit"
KIT_SPICE = KIT_STDCELL / "spice" / "sg13g2_stdcell.spice"
POWER = ("VDD", "VSS")


@dataclass(frozen=True)
class Corner:
    name: str       # typ | slow | fast
    mos: str        # section of cornerMOSlv.lib
    vdd: float
    temp: float

    @property
    def lib_name(self):
        t = f"m{-int(self.temp)}" if self.temp < 0 else f"{int(self.temp)}"
        return f"{self.name}_{self.vdd:.2f}".replace(".", "p") + f"V_{t}C"


# the corners of docs/spec.json
CORNERS = {k: Corner(k, c["mos"], c["vdd"], c["temp"]) for k, c in spec.CORNERS.items()}


# ---------------------------------------------------------------- netlists

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s*(.*)$", re.I | re.M)


def subckt_ports(text, name):
    """Port names of subcircuit name as written in text (continuation lines joined)."""
    joined = re.sub(r"\n\+", " ", text)
    for m in _SUBCKT.finditer(joined):
        if m.group(1).lower() == name.lower():
            return [p for p in m.group(2).split() if "=" not in p]
    raise ToolError(f"subcircuit {name} not found")


_RC = re.compile(r"^([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)


# Magic's parasitic values jitter in their last printed digit between runs of the same layout
# (seen: 1.09098f / 1.09099f on one coupling capacitor of sa13_fa_srcpl, same GDS geometry), so
# they are kept to this many significant digits: 0.5 % at most, far below the extraction's own error.
PARASITIC_DIGITS = 3
_SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _value(v):
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", v)
    if not m or m.group(2).lower() not in _SCALE:
        raise ToolError(f"parasitic value {v!r} not understood")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def _quantised(x):
    return float(f"{x:.{PARASITIC_DIGITS}g}")


def canonical(text):
    """The same netlist with its resistors and capacitors in one order (sorted by terminals,
    renumbered, terminals sorted), parallel capacitors merged and every value kept to
    PARASITIC_DIGITS significant digits: Magic writes coupling capacitors in a different order,
    and their values a last digit apart, on a rerun of the same layout, and the Liberty is
    regenerated in CI and compared byte for byte."""
    out, tail = [], []
    res, cap = [], {}
    for line in text.splitlines():
        m = _RC.match(line)
        if m:
            a, b = sorted((m.group(2), m.group(3)))
            if m.group(1).upper() == "R":
                res.append((a, b, _value(m.group(4))))
            else:
                cap[(a, b)] = cap.get((a, b), 0.0) + _value(m.group(4))
        elif res or cap:
            tail.append(line)
        else:
            out.append(line)
    rs = sorted((a, b, _quantised(v)) for a, b, v in res)
    cs = sorted((a, b, _quantised(v)) for (a, b), v in cap.items())
    out += [f"R{k} {a} {b} {v:.{PARASITIC_DIGITS}g}" for k, (a, b, v) in enumerate(rs)]
    out += [f"C{k} {a} {b} {v:.{PARASITIC_DIGITS}g}" for k, (a, b, v) in enumerate(cs)]
    return "\n".join(out + tail).rstrip("\n") + "\n"


def short_small_resistors(text, limit=1.0):
    """Merge the two nodes of every resistor below limit ohms (Magic's extresist writes many of
    a fraction of an ohm: they only add matrix rows). A subcircuit port keeps its name."""
    ports = set()
    for m in _SUBCKT.finditer(re.sub(r"\n\+", " ", text)):
        ports |= {p for p in m.group(2).split() if "=" not in p}
    parent = {}

    def find(n):
        while parent.get(n, n) != n:
            n = parent[n]
        return n
    keep = []
    for line in text.splitlines():
        m = _RC.match(line)
        if m and m.group(1).upper() == "R" and _value(m.group(4)) < limit:
            a, b = find(m.group(2)), find(m.group(3))
            if a != b:
                if a in ports and b in ports:
                    keep.append(line)     # two ports stay two nets
                    continue
                if a in ports:
                    a, b = b, a
                parent[a] = b
            continue
        keep.append(line)
    if not parent:
        return text
    out = []
    for line in keep:
        f = line.split()
        if f and f[0][:1].upper() in "XRC" and not line.lstrip().startswith("."):
            # terminals: every field up to the model/value for X; two for R and C
            n = 2 if f[0][:1].upper() in "RC" else len([x for x in f[1:] if "=" not in x]) - 1
            f = [f[0]] + [find(x) for x in f[1:1 + n]] + f[1 + n:]
            line = " ".join(f)
        out.append(line)
    return "\n".join(out) + "\n"


QSCALE = 1e-13     # F: the charge meters' capacitance


def charge_meter(node, source, r="1e12"):
    """A charge meter: v(node) x QSCALE = the integral of i(source) - i(Iq<node>), integrated by the
    simulator under its own truncation-error control. 0.1 pF makes a femtocoulomb 10 mV; the
    source's DC current is taken out by Iq<node> (`alter` it to the operating point's current) so
    the node starts near 0; r (ohm) only fixes its DC level (1 TOhm: 0.1 s time constant)."""
    return f"F{node} 0 {node} {source} 1\nI{node} {node} 0 0\nC{node} {node} 0 {QSCALE}\nR{node} {node} 0 {r}\n"


def kit_subckt(name):
    """The kit's own schematic subcircuit (X-prefixed devices) from its spice netlist."""
    text = KIT_SPICE.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise ToolError(f"{name} not in {KIT_SPICE}")
    return m.group(0) + "\n"


def instance(iname, subckt, ports, binding):
    """X line with nets bound to ports by name; every port must be bound."""
    missing = [p for p in ports if p not in binding]
    extra = [p for p in binding if p not in ports]
    if missing or extra:
        raise ToolError(f"{subckt}: ports {ports}; unbound {missing}, unknown {extra}")
    return f"X{iname} " + " ".join(binding[p] for p in ports) + f" {subckt}\n"


def header(corner, title="sa13"):
    return (f"* {title}\n.lib cornerMOSlv.lib {corner.mos}\n"
            f".temp {corner.temp:g}\n.option reltol=1e-4 abstol=1e-14 vntol=1e-7\n")


# ---------------------------------------------------------------- running

def ngspice_env():
    env = dict(os.environ)
    env["PDK_ROOT"] = str(PDK_ROOT)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"   # parallelism is across cells, not inside one ngspice
    return env


def run_deck(workdir, name, text, aborted_ok=False):
    """Write workdir/name.sp beside a copy of the kit .spiceinit, run ngspice -b, parse '@@' lines.

    Returns {key: float or None}; a failed measurement gives None. aborted_ok: a deck of many
    transients that ran to its end although one of them aborted ("timestep too small": ngspice
    then exits 1) returns its measurements; the caller re-runs the points left without values."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit, plus one line: ngspice otherwise runs two OpenMP threads whose
    # futex ping-pong stalls (50x slower seen) when several decks share two cores
    (workdir / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    r = run([need("ngspice"), "-b", deck.name], log=workdir / f"{name}.log", cwd=workdir,
            env=ngspice_env())
    out = {}
    for line in r.stdout.splitlines():
        if line.startswith("@@ "):
            parts = line.split()
            if len(parts) < 3:
                continue
            try:
                out[parts[1]] = float(parts[2])
            except ValueError:
                out[parts[1]] = None
    aborted = aborted_ok and "@@ END" in r.stdout and "simulation(s) aborted" in (r.stdout + r.stderr)
    if (r.returncode != 0 and not aborted) or "@@ END" not in r.stdout:
        raise ToolError(f"ngspice failed on {deck} (rc {r.returncode}); see {workdir / (name + '.log')}")
    return out


def echo(key, vec):
    """Print vector vec as '@@ key value' (vec missing after a failed meas -> 'none')."""
    return (f"if length({vec}) > 0\n  echo \"@@ {key} $&{vec}\"\nelse\n  echo \"@@ {key} none\"\nend\n")


END = "echo \"@@ END 1\"\n"
