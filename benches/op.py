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
  2. writes map.txt (each finger and its instance) and op.sp, which prints
     for every finger, at each setting of SETTINGS, an 'opdev' line with its
     schematic instance (dev=), its own name (fin=), id, vds, vdsat (and gm
     for S1's and S2's diodes), an 'opset' line with iref and itr (the trim
     reference current, read at the trim DAC's diode), and 'opdevs n='
     with the number of fingers; then, at the thd bench's point (x = +0.7,
     code 32, input CM 1.0 V), an 'opthd' line with gm and id of S2's p-side
     diode and |o2| / |out| at 20 MHz;
  3. runs op.sp (its output is op.log) and prints benches/opcheck.py's
     figures from op.log.
Exits non-zero when ngspice fails or reports an error, when a device maps to
nothing, or when opcheck.py can't read the log.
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
# the trim DAC's reference diode, which carries all of itr (badge_trim stays a schematic)
TRIM_DIODE = PREFIX + "xtrim.xmrd.msky130_fd_pr__pfet_01v8_lvt"
TOLERANCE = 0.01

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


def deck(title, header, cells, own_cells, control):
    return "\n".join([f"* op bench: {title}", f".include {header}"]
                     + ([f".include {cells}"] if cells else [])
                     + [inline(BENCH, own_cells), ".control", control, ".endc", ".end", ""])


def control(mapping):
    """The .control block of the operating-point deck: opset, opdev, opdevs, opthd lines."""
    fingers = sorted(mapping, key=lambda name: (mapping[name], name))
    body = []
    for fin in fingers:
        dev, probe = mapping[fin], PREFIX + fin
        keys = ("id", "vds", "vdsat") + (("gm",) if dev.startswith(DIODES) else ())
        body += [f"    let {key} = @{probe}[{key}]" for key in keys]
        values = " ".join(f"{key}=$&{key}" for key in keys)
        body.append(f'    echo "opdev x=$xv code=$c dev={dev} fin={fin} {values}"')
    s2 = fingers_of(mapping, S2_DIODE)
    if not s2:
        raise BadInput(f"no finger of {S2_DIODE[:-1]}")
    loops = []
    for code in (32, 0, 63):
        xs = " ".join(f"{x:.1f}" for c, x in SETTINGS if c == code)
        loops += [f"alterparam code = {code}", f"foreach xv {xs}", "  alterparam xc = $xv",
                  "  reset", "  op", f"  set c = {code}", "  let iref = i(vrsense)*1e6",
                  f"  let itr = @{TRIM_DIODE}[id]*1e6",
                  '  echo "opset x=$xv code=$c iref_ua=$&iref itr_ua=$&itr"', *[line[2:] for line in body], "end"]
    return "\n".join(
        ["set noaskquit", f'echo "opdevs n={len(fingers)}"', *loops,
         "* the thd bench's point: x = +0.7, code 32, input CM 1.0 V",
         "alterparam code = 32", "alterparam xc = 0.7", "alterparam vcm = 1.0", "reset", "op",
         "let gm2 = " + " + ".join(f"abs(@{p}[gm])" for p in s2),
         "let id2 = " + " + ".join(f"abs(@{p}[id])" for p in s2),
         'set s2v = "gm_s2=$&gm2 id_s2=$&id2"',
         "ac lin 1 20e6 20e6",
         "let ratio = mag(v(xdut.xip.o2p) - v(xdut.xip.o2m)) / mag(v(outp) - v(outm))",
         'echo "opthd x=0.7 code=32 vcm=1.0 $s2v o2_over_out=$&ratio"'])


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
        text = ngspice(work / "op.sp")
        result, device = opcheck.figures(text)
    except (OSError, BadInput, ValueError) as error:
        print(f"op.py: error: {error}", file=sys.stderr)
        return 1
    print(f"worst device: {device}")
    print(f"mapped: {len(mapping)} fingers onto {len(set(mapping.values()))} instances")
    return emit_finite("op.py", result)


if __name__ == "__main__":
    sys.exit(main())
