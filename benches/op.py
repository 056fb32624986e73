#!/usr/bin/env python3
"""op bench, a command bench: operating points of the core and OUT by device.

The core's extracted netlist renumbers its devices (one per finger, m copies
apart, dummies added), so the bench finds them itself. In $SIGNOFF_DIR it
  1. writes list.sp ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, benches/op.sp with
     netlist/badge.spice's own subcircuits) and list_sch.sp (the same with
     every cell's schematic) and runs `listing e` in both; each expanded MOS
     device of the core and OUT is matched to its schematic instance by its
     model, gate, bulk and unordered drain and source, with the core's inner
     nets named alike ('.' to '_' under xdut.xip.xcore), and by its length.
     Dummies (drain, gate and source on one net) are dropped. A device that
     maps to nothing fails the bench, and so does an instance whose drawn width
     differs from the schematic's w * m by more than 1 % (LVS's tolerance),
     so that no finger is lost from a sum. Instances that LVS would merge
     (same model and nodes: S2's XMsp and XMgp) share their fingers out by
     width, as each finger carries the same current;
  2. writes map.txt (each finger and its instance) and op.sp, which sweeps
     the source Vsw over 0, 1, ... in one DC sweep, each step one setting of
     SETTINGS (x on ctlp - ctln and the code on t0..t5 follow Vsw through
     B-sources, drive()), saving for every finger id, vds, vdsat (and gm for
     S1's and S2's diodes) and iref's current, written to sweep.raw (ASCII);
     then, at the thd bench's point (x = +0.7, code 32, inputs at 1.0 V), an
     operating point and a 20 MHz ac that print an 'opthd' line with gm and
     id of S2's p-side diode and |o2| / |out|. Each step of the sweep is an
     operating point of its own (ngspice falls back to gmin stepping at each,
     as the separate operating points did); one sweep spares the twelve
     re-parsings of the netlist and the let and echo a finger and setting
     that read the devices one by one (35.6 s of CPU against 21.4 s for
     `signoff sim ... op --corner tt --samples 0 -j 1`, one lone run each);
  3. runs op.sp (its output is op.log), turns sweep.raw and the 'opthd' line
     into opcheck.py's lines (an 'opdev' line a finger and setting with its
     schematic instance (dev=), its own name (fin=) and values, an 'opset'
     line a setting with iref and itr (the trim reference, at the trim DAC's
     diode), 'opdevs n=' with the number of fingers), writes
     them to op_points.log and prints benches/opcheck.py's figures from them.
Exits non-zero when ngspice fails or reports an error, when a device maps to
nothing, when the raw file is missing, garbled or lacks a quantity, or when
opcheck.py can't read the lines.
"""
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import opcheck  # noqa: E402
from postlib import BadInput, emit_finite, ngspice  # noqa: E402

BENCH = ROOT / "benches" / "op.sp"
TOP = ROOT / "netlist" / "badge.spice"
PREFIX = "m.xdut.xip."                  # every device of the IP
BLOCKS = ("xcore.", "xout.")            # the blocks judged, under PREFIX
CORE = "xdut.xip.xcore."                # the core's inner nets
# (code, x): code 32 at every x, the end codes at the margins' and floors' x
SETTINGS = ([(32, x) for x in (-1.0, -0.7, 0.0, 0.7, 0.8, 1.0)]
            + [(c, x) for c in (0, 63) for x in (-0.7, 0.7, 0.8)])
DIODES = ("xcore.xs1.xmdp.", "xcore.xs1.xmdm.", "xcore.xs2.xmdp.", "xcore.xs2.xmdm.")
S2_DIODE = "xcore.xs2.xmdp."            # the p side, as the thd bench reads it
# the trim DAC's reference diode, which carries all of itr (review G8: the one
# figure of the trim reference; badge_trim is a schematic, so the name holds)
TRIM_DIODE = PREFIX + "xtrim.xmrd.msky130_fd_pr__pfet_01v8_lvt"
TOLERANCE = 0.01
THD_SETTING = (32, 0.7)                 # the thd bench's x and code (inputs at 1.0 V)
SWEEP = "sweep.raw"                     # the DC sweep over SETTINGS, ASCII

Device = namedtuple("Device", "name model d g s b w l")

LISTED = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s(.*)$")


def parse_listing(text):
    """The MOS devices of the core and OUT in ngspice's 'listing e' output.
    name drops 'm.xdut.xip.'; w is the total width (w * m), l the length."""
    found = []
    for line in text.splitlines():
        match = LISTED.match(line)
        if not match or not match[1].startswith(tuple(PREFIX + block for block in BLOCKS)):
            continue
        values = dict(re.findall(r"(\w+)=\s*(\S+)", match[6]))
        try:
            w, l = float(values["w"]), float(values["l"])
            mult = float(values.get("m", 1))
        except (KeyError, ValueError):
            raise BadInput(f"no w, l or m in the listing of {match[1]}") from None
        name = match[1][len(PREFIX):]
        found.append(Device(name, name.rsplit(".", 1)[-1], *match.group(2, 3, 4, 5), w * mult, l))
    if not found:
        raise BadInput("no device of the core or OUT in the listing")
    return found


def net(node):
    """A node as both netlists name it: the core's inner nets with '_' for '.'."""
    return node[len(CORE):].replace(".", "_") if node.startswith(CORE) else node


def signature(dev):
    return dev.model, net(dev.g), net(dev.b), frozenset((net(dev.d), net(dev.s)))


def dummy(dev):
    return net(dev.d) == net(dev.g) == net(dev.s)


def close(a, b):
    return abs(a - b) <= TOLERANCE * max(abs(a), abs(b))


def match(actual, schematic):
    """{actual device name: schematic instance name}; raises BadInput."""
    groups, width = {}, {}
    for dev in schematic:
        groups.setdefault(signature(dev), []).append(dev)
        width[dev.name] = dev.w
    left, mapping = dict(width), {}
    for dev in actual:
        if dummy(dev):
            continue
        candidates = [s for s in groups.get(signature(dev), []) if close(s.l, dev.l)]
        if not candidates:
            raise BadInput(f"{dev.name} ({dev.model} d={net(dev.d)} g={net(dev.g)} s={net(dev.s)} "
                           f"b={net(dev.b)} l={dev.l:g}) maps to no device of the schematic")
        same = [s for s in candidates if s.name == dev.name]
        roomy = [s for s in candidates if left[s.name] >= dev.w * (1 - TOLERANCE)]
        pick = (same or roomy or sorted(candidates, key=lambda s: -left[s.name]))[0]
        mapping[dev.name] = pick.name
        left[pick.name] -= dev.w
    for members in groups.values():
        total = sum(width[s.name] for s in members)
        drawn = total - sum(left[s.name] for s in members)
        if not close(drawn, total):
            names = ", ".join(s.name for s in members)
            raise BadInput(f"{names}: {drawn:g} um of width found for {total:g} um in the schematic")
    return mapping


def inline(path, own_cells):
    """A deck file with its .include lines replaced by the files. own_cells:
    netlist/badge.spice keeps its cells' includes (the schematic listing);
    otherwise they go, as signoff supplies the cells."""
    lines = []
    for line in Path(path).read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            target = (Path(path).parent / found[1].strip("'\"")).resolve()
            if Path(path).resolve() == TOP and not own_cells:
                continue
            lines.append(inline(target, own_cells))
        elif not re.match(r"\s*\.end\s*$", line, re.I):
            lines.append(line)
    return "\n".join(lines)


def pwl(values):
    """A B-source expression that gives values[k] at v(sw) = k."""
    return "pwl(v(sw), " + ", ".join(f"{k},{v:g}" for k, v in enumerate(values)) + ")"


def drive():
    """The sources that op.sp leaves to op.py: Vsw, swept 0, 1, ... (one step a
    setting of SETTINGS), and the gain control (CM 0.9 V, x = ctlp - ctln in
    volts, as include/ctl.sp) and trim bits (bit k of the code at vdd) that
    follow it. Between steps the sources are ramps; only the steps are read."""
    xs = pwl([x for code, x in SETTINGS])
    lines = ["* the settings of x and code, one a step of Vsw (op.py)", "Vsw sw 0 0",
             f"Bcp fx_cp 0 v = 0.9 + {xs} / 2", f"Bcn fx_cn 0 v = 0.9 - {xs} / 2"]
    lines += [f"Bt{k} fx_t{k} 0 v = {{vdd}} * " + pwl([(code >> k) & 1 for code, x in SETTINGS])
              for k in range(6)]
    return "\n".join(lines)


def deck(title, header, cells, own_cells, control):
    return "\n".join([f"* op bench: {title}", f".include {header}"]
                      + ([f".include {cells}"] if cells else [])
                      + [inline(BENCH, own_cells), drive(), ".control", control, ".endc", ".end", ""])


def probes(mapping):
    """[(finger, instance, [keys])], every finger with the quantities read of it."""
    return [(fin, mapping[fin], ["id", "vds", "vdsat"] + (["gm"] if mapping[fin].startswith(DIODES) else []))
            for fin in sorted(mapping, key=lambda name: (mapping[name], name))]


def control(mapping):
    """The .control block of the operating-point deck: one DC sweep of Vsw over
    SETTINGS that saves each finger's id, vds, vdsat (and gm of the diodes)
    and iref's current, written to sweep.raw; then the thd bench's point (an op
    and a 20 MHz ac at x = +0.7, code 32, inputs at 1.0 V), its 'opthd' line."""
    saved = [f"@{PREFIX}{fin}[{key}]" for fin, dev, keys in probes(mapping) for key in keys]
    s2 = fingers_of(mapping, S2_DIODE)
    if not s2:
        raise BadInput(f"no finger of {S2_DIODE[:-1]}")
    return "\n".join(
        ["set noaskquit", "set filetype=ascii", f"save vrsense#branch @{TRIM_DIODE}[id]",
         *["save " + " ".join(saved[k:k + 40]) for k in range(0, len(saved), 40)],
         f"dc vsw 0 {len(SETTINGS) - 1} 1", f"write {SWEEP}", "delete all", "destroy all",
         "* the thd bench's point: x = +0.7, code 32, input CM 1.0 V",
         f"alter vsw dc = {SETTINGS.index(THD_SETTING)}", "alter vip dc = 1.0", "alter vim dc = 1.0", "op",
         "let gm2 = " + " + ".join(f"abs(@{p}[gm])" for p in s2),
         "let id2 = " + " + ".join(f"abs(@{p}[id])" for p in s2),
         'set s2v = "gm_s2=$&gm2 id_s2=$&id2"',
         "ac lin 1 20e6 20e6",
         "let ratio = mag(v(xdut.xip.o2p) - v(xdut.xip.o2m)) / mag(v(outp) - v(outm))",
         'echo "opthd x=0.7 code=32 vcm=1.0 $s2v o2_over_out=$&ratio"'])


def read_raw(text):
    """{name: [value a point]} from ngspice's ASCII raw file of one real plot;
    raises BadInput on a missing header, a garbled line or a short table."""
    lines = text.splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start, values = lines.index("Variables:") + 1, lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BadInput("no raw file header (variables, points, values)") from None
    names = [line.split()[1] for line in lines[start:start + count] if len(line.split()) >= 3]
    if len(names) != count or start + count != values - 1:
        raise BadInput(f"{len(names)} variables listed, not {count}")
    numbers = []
    for line in lines[values:]:
        words = line.split()
        if len(words) == 2:             # a point's index, then its first value
            if words[0] != str(len(numbers) // count) or len(numbers) % count:
                raise BadInput(f"point {words[0]} out of order in the raw file")
            words = words[1:]
        elif len(words) > 2:
            raise BadInput(f"garbled raw file line: {line.strip()}")
        numbers += words
    if len(numbers) != count * points:
        raise BadInput(f"{len(numbers)} values for {count} variables at {points} points")
    try:
        table = [float(word) for word in numbers]
    except ValueError:
        raise BadInput("a value that is not a number in the raw file") from None
    return {name: table[k::count] for k, name in enumerate(names)}


def points(mapping, table):
    """The sweep as opcheck.py's 'opdevs', 'opset' and 'opdev' lines, one
    setting a step; raises BadInput on a quantity missing from the table."""
    def column(name):
        # ngspice names a saved device quantity i(@...[id]), v(@...[vds]) or @...[gm]
        found = next((table[key] for key in (name, f"i({name})", f"v({name})") if key in table), None)
        if found is None or len(found) != len(SETTINGS):
            raise BadInput(f"{name} not in the sweep at {len(SETTINGS)} points")
        return found
    read = probes(mapping)
    iref = column("vrsense")
    itr = column(f"@{TRIM_DIODE}[id]")
    values = {(fin, key): column(f"@{PREFIX}{fin}[{key}]") for fin, dev, keys in read for key in keys}
    lines = [f"opdevs n={len(read)}"]
    for step, (code, x) in enumerate(SETTINGS):
        lines.append(f"opset x={x:.1f} code={code} iref_ua={iref[step] * 1e6:.10g} "
                     f"itr_ua={abs(itr[step]) * 1e6:.10g}")
        lines += [f"opdev x={x:.1f} code={code} dev={dev} fin={fin} "
                  + " ".join(f"{key}={values[(fin, key)][step]:.10g}" for key in keys) for fin, dev, keys in read]
    return "\n".join(lines)


def mapping_for(work, header, cells):
    """Step 1: both listings written and run in work, matched. Other benches
    that need a device of the core by its schematic name can use it with
    fingers_of (the thd bench for gm/ID of S2's diode)."""
    (work / "list.sp").write_text(deck("listing", header, cells, False, "listing e\nquit 0"))
    (work / "list_sch.sp").write_text(deck("schematic listing", header, None, True, "listing e\nquit 0"))
    return match(parse_listing(ngspice(work / "list.sp")), parse_listing(ngspice(work / "list_sch.sp")))


def fingers_of(mapping, prefix):
    """ngspice's full names of the devices simulated for the schematic
    instances whose names start with prefix (e.g. 'xcore.xs2.xmdp.')."""
    return [PREFIX + fin for fin, dev in sorted(mapping.items()) if dev.startswith(prefix)]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        mapping = mapping_for(work, header, cells)
        (work / "map.txt").write_text("".join(f"{fin} {dev}\n" for fin, dev in sorted(mapping.items())))
        (work / "op.sp").write_text(deck("operating points", header, cells, False, control(mapping)))
        thd = [line for line in ngspice(work / "op.sp").splitlines() if line.startswith("opthd")]
        text = points(mapping, read_raw((work / SWEEP).read_text())) + "\n" + "\n".join(thd) + "\n"
        (work / "op_points.log").write_text(text)
        result, device = opcheck.figures(text)
    except (OSError, BadInput, ValueError) as error:
        print(f"op.py: error: {error}", file=sys.stderr)
        return 1
    print(f"worst device: {device}")
    print(f"mapped: {len(mapping)} fingers onto {len(set(mapping.values()))} instances")
    return emit_finite("op.py", result)


if __name__ == "__main__":
    sys.exit(main())
