"""ngspice runs for the benches"""

import os
import re
import resource
import subprocess
from pathlib import Path

from model.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# messages after which a run's waveform cannot be trusted, in lower case
LOG_FAILURES = ("timestep too small", "aborted", "ic on non-existent node")


def check_log(log):
    """Refuse a run whose log reports a failed step, an abort or an ignored initial condition."""
    for line in log.splitlines():
        for phrase in LOG_FAILURES:
            if phrase in line.lower():
                raise MeasureError(f"run log: {line.strip()}")


def signoff_run():
    """A deck bench's post step: its run folder (SIGNOFF_DIR) and ngspice log, checked by check_log."""
    if not os.environ.get("SIGNOFF_DIR"):
        raise MeasureError("SIGNOFF_DIR is not set (run under signoff)")
    run = Path(os.environ["SIGNOFF_DIR"])
    log = (run / "run.log").read_text()
    check_log(log)
    return run, log


def check_end(t, tend):
    """Refuse a waveform that stops short of the run's stop time."""
    if len(t) == 0 or t[-1] < tend * (1 - 1e-9):
        last = t[-1] if len(t) else float("nan")
        raise MeasureError(f"run ended at {last:.6g} s before its stop time {tend:.6g} s")


def band_bits(top=ROOT / "spice" / "moltap.spice"):
    """Number of band bits: the B<digit> ports of the moltap subcircuit."""
    text = re.sub(r"\n\+", " ", Path(top).read_text())
    m = re.search(r"^\.subckt\s+moltap\s+(.*)$", text, re.M | re.I)
    if not m:
        raise MeasureError(f"no '.subckt moltap' line in {top}")
    ports = [p for p in m.group(1).split() if re.fullmatch(r"B\d+", p)]
    nb = len(ports)
    if nb < 2 or ports != [f"B{k}" for k in range(nb)]:
        raise MeasureError(f"band ports of moltap must run B0 .. B<n> in order, found {ports}")
    return nb


def defines_subckt(text, name):
    """Whether a netlist's text defines .subckt NAME (either case)."""
    return re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}(?=\s|$)", text, re.I | re.M) is not None


def subckt_text(text, name):
    """The lines of .subckt NAME through its .ends in a netlist's text (either case), or None."""
    m = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}(?=\s).*?^[ \t]*\.ends\b[^\n]*$", text,
                  re.I | re.M | re.S)
    return m.group(0) if m else None


def band_ports(nb):
    return " ".join(f"B{k}" for k in range(nb))


def write_band_files(folder, nb):
    """The band files that the decks include: band_bits.inc drives each of the NB bits from .param
    bcode through 1 kohm, and band_ports.inc continues an instance line with B0 .. B(NB-1)."""
    lines = [f"* band code bcode on {nb} bits, each through 1 kohm (written by the bench command)"]
    for k in range(nb):
        bit = f"floor(bcode/{2 ** k})-2*floor(bcode/{2 ** (k + 1)})"
        lines += [f"VB{k} B{k}S 0 {{vdd*({bit})}}", f"RB{k} B{k}S B{k} 1k"]
    Path(folder, "band_bits.inc").write_text("\n".join(lines) + "\n")
    Path(folder, "band_ports.inc").write_text(f"+ {band_ports(nb)}\n")


def pwl_lines(points):
    """PWL points 'time value time value ...' as continuation lines, one pair a line."""
    words = points.split()
    if not words or len(words) % 2:
        raise MeasureError(f"PWL points must come in pairs, found {len(words)} numbers")
    for word in words:
        try:
            float(word)
        except ValueError:
            raise MeasureError(f"PWL point {word!r} is not a number") from None
    return "".join(f"+ {a} {b}\n" for a, b in zip(words[::2], words[1::2]))


class Corner:
    """The corner that signoff sets in the environment, and the run folder."""

    def __init__(self):
        env = os.environ
        try:
            self.header = Path(env["SIGNOFF_HEADER"])
            self.netlist = Path(env["SIGNOFF_NETLIST"])
            self.dir = Path(env["SIGNOFF_DIR"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.temp = float(env["SIGNOFF_TEMP"])
            self.fref = float(env["SIGNOFF_FREF_MHZ"]) * 1e6
        except KeyError as err:
            raise MeasureError(f"environment variable {err} is not set (run under signoff)") from None
        pdk = env.get("PDK_ROOT")
        if not pdk:
            raise MeasureError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
        self.name = env.get("SIGNOFF_CORNER", "?")
        self.tp = 1.0 / self.fref
        for f in (self.header, self.netlist):
            if not f.is_file():
                raise MeasureError(f"missing file {f}")
        self.dir.mkdir(parents=True, exist_ok=True)
        osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
        (self.dir / ".spiceinit").write_text(
            f"set num_threads=1\nosdi '{osdi}/psp103.osdi'\nosdi '{osdi}/r3_cmc.osdi'\n")
        self.stdcells = f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    def need(self, name):
        """Refuse a netlist that does not define .subckt NAME, which the decks take from it."""
        if not defines_subckt(self.netlist.read_text(), name):
            raise MeasureError(f"{self.netlist} does not define {name}: list it as a cell of the configuration")

    def preamble(self):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if ".subckt sg13g2_inv_1 " not in self.netlist.read_text():
            lines.append(f".include {self.stdcells}")
        return "\n".join(lines)


def deck_text(path, params=None):
    """A deck from benches/ with $ROOT filled in and, after its title line, .param lines."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise MeasureError(f"{path}: a deck begins with a title line")
    extra = [f".param {k}={v}" for k, v in (params or {}).items()]
    return "\n".join(lines[:1] + extra + lines[1:]) + "\n"


def set_params(text, **values):
    """Give each named .param of a deck a new value; a name the deck does not define fails."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(\b{name}\s*=\s*)(\{{[^}}]*\}}|\S+)")
        hits = [i for i, ln in enumerate(lines) if ln.lower().startswith(".param") and pattern.search(ln)]
        if len(hits) != 1:
            raise MeasureError(f"the deck defines .param {name} {len(hits)} times, need once")
        lines[hits[0]] = pattern.sub(lambda m: m.group(1) + str(value), lines[hits[0]], count=1)
    return "\n".join(lines) + "\n"


def split_supply(text, subckt, supply="VDD", include_dir=None):
    """A copy of a netlist in which every instance of subckt takes its supply through a zero-volt
    source of its own (VP_<instance>, + on the supply), so that a deck can read each block's supply
    current as i(v.<path>.vp_<instance>). The supply pin is the second-to-last node of each instance
    (the project's pin order ends in VDD VSS); an instance without it there fails. Relative includes
    are made absolute against include_dir. Returns the text and the instance names in their order."""
    lines = text.splitlines()
    head = [i for i, ln in enumerate(lines) if ln.lower().split()[:2] == [".subckt", subckt.lower()]]
    if len(head) != 1:
        raise MeasureError(f"split_supply: the netlist defines .subckt {subckt} {len(head)} times, need once")
    out, names = lines[:head[0] + 1], []
    for k in range(head[0] + 1, len(lines)):
        line = lines[k]
        tokens = line.split()
        if tokens and tokens[0].lower() == ".ends":
            out += lines[k:]
            break
        if tokens and tokens[0][:1].upper() == "X":
            if len(tokens) < 4 or "=" in line or tokens[-3] != supply:
                raise MeasureError(f"split_supply: {tokens[0]} has no {supply} as its second-to-last node: {line!r}")
            name = tokens[0]
            tokens[-3] = f"{supply}_{name}"
            out += [f"VP_{name} {supply} {supply}_{name} 0", " ".join(tokens)]
            names.append(name)
            continue
        if tokens and tokens[0].lower() == ".include" and include_dir is not None and len(tokens) == 2:
            target = tokens[1].strip("'\"")
            if not os.path.isabs(target):
                line = f".include {os.path.join(str(include_dir), target)}"
        out.append(line)
    else:
        raise MeasureError(f"split_supply: .subckt {subckt} has no .ends")
    if not names:
        raise MeasureError(f"split_supply: .subckt {subckt} has no instances")
    return "\n".join(out) + "\n", names


def rename_files(text, names):
    """Point the files that a deck writes or includes at the names of one run (comment lines are
    left as they are)."""
    lines = text.splitlines()
    for old, new in names.items():
        pattern = re.compile(rf"(?<![\w.]){re.escape(old)}(?![\w.])")
        hits = [i for i, ln in enumerate(lines) if not ln.startswith("*") and pattern.search(ln)]
        if len(hits) != 1:
            raise MeasureError(f"the deck names {old} on {len(hits)} lines, need one")
        lines[hits[0]] = pattern.sub(new, lines[hits[0]])
    return "\n".join(lines) + "\n"


def child_cpu():
    """User plus system CPU seconds of this process's finished children."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def run_deck(c, name, text, may_fail=()):
    """Write TEXT (a deck without models and cells) into the run folder behind the corner's
    header, run ngspice on it and return its output; fail on any error or fatal message.
    may_fail lists patterns of error lines (failed measures) that the caller checks itself."""
    body = text.splitlines()
    # KLU solves the extracted line's matrices in about four fifths of the time with the same
    # waveforms to the last printed digit; it breaks .noise, so noise decks keep the default solver
    solver = [] if re.search(r"^\s*\.?noise\b", text, re.I | re.M) else [".option klu"]
    deck = c.dir / f"{name}.sp"
    deck.write_text("\n".join(body[:1] + [c.preamble()] + solver + body[1:]) + "\n")
    before = child_cpu()
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=c.dir, capture_output=True, text=True)
    print(f"note: ngspice {deck.name}: {child_cpu() - before:.1f} s of CPU", flush=True)
    out = proc.stdout + proc.stderr
    (c.dir / f"{name}.log").write_text(out)
    bad = [ln for ln in out.splitlines()
           if re.search(r"\berror\b", ln, re.I) and "no error" not in ln.lower()
           and not any(re.search(pattern, ln, re.I) for pattern in may_fail)]
    if proc.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {proc.returncode}): " + "; ".join(bad[:3]))
    check_log(out)
    return out


def grab(out, key, count=None):
    """Values printed as 'KEY number' lines, in order."""
    vals = []
    for m in re.finditer(rf"^{re.escape(key)} (\S+)\s*$", out, re.M):
        try:
            vals.append(float(m.group(1)))
        except ValueError:
            raise MeasureError(f"'{key}' line with a garbled value {m.group(1)!r}") from None
    if not vals or (count is not None and len(vals) != count):
        raise MeasureError(f"expected {count or 'some'} '{key}' lines, found {len(vals)}")
    return vals
