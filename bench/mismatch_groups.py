# Mismatch by group of devices
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "groups"
RUNS = ROOT / "build" / "groups-run"

# Each cell of bench/balance.sp, from the file that defines it
CELLS = {
    "refrx": "spice/refrx.spice",
    "pfd": ("spice/pfd.spice", "spice/fl_dff.spice"),
    "cpump": "spice/cpump.spice",
    "dline": "spice/dline.spice",
}

# A group holds the instances under these paths, cell first
GROUPS = {
    "detector_inbuf": ["pfd/xinr", "pfd/xinf"],
    "detector_logic": [
        *(f"pfd/x{side}d{stage}" for side in "rf" for stage in range(1, 6)),
        "pfd/xarmf", "pfd/xlatchf", "pfd/xlatchfb", "pfd/xgater", "pfd/xgatef", "pfd/xrefg",
        "pfd/xfbg", "pfd/xseen", "pfd/xseenb", "pfd/xarmr", "pfd/xlatchr", "pfd/xlatchrb",
        "pfd/xdseen", "pfd/xdseenb",
    ],
    "detector_flops": [
        "pfd/xflopup", "pfd/xflopdn", "pfd/xboth", "pfd/xdn1", "pfd/xdp1", "pfd/xdn2", "pfd/xdp2",
        "pfd/xrst",
    ],
    "detector_outpair": ["pfd/xoutup", "pfd/xoutdn"],
    "detector_window": [
        "pfd/xwdelay1", "pfd/xwdelay2", "pfd/xwearly", "pfd/xwlate", "pfd/xwdummyf", "pfd/xwdummyn",
        "pfd/xwdummyp",
    ],
    "pump_switches": [
        "cpump/xgupn", "cpump/xgupp", "cpump/xgupdn", "cpump/xgupdp", "cpump/xbdnn", "cpump/xbdnp",
        "cpump/xbdnbn", "cpump/xbdnbp", "cpump/xgdnn", "cpump/xgdnp", "cpump/xgdndn",
        "cpump/xgdndp", "cpump/xsup", "cpump/xsupd", "cpump/xsdn", "cpump/xsdnd",
    ],
    "pump_sources": ["cpump/xpmain", "cpump/xnmain"],
    "pump_servo": [
        "cpump/xprep", "cpump/xsprep", "cpump/xsnrep", "cpump/xnrep", "cpump/xrzero",
        "cpump/xcrep", "cpump/xpin1", "cpump/xpin2", "cpump/xnd1", "cpump/xnd2", "cpump/xnmir",
        "cpump/xnfix", "cpump/xpbias", "cpump/xptail", "cpump/xntb", "cpump/xptb",
    ],
    "pump_dump": [
        "cpump/xbtail", "cpump/xbin1", "cpump/xbin2", "cpump/xbd1", "cpump/xbd2", "cpump/xcdump",
        "cpump/xntbd", "cpump/xptbd",
    ],
    # the reference, the loop capacitor and the preset ladder, decode and switches
    "pump_reference": ["cpump/"],
    "receivers": ["refrx/"],
    "lines": ["dline/"],
}

# Parts of the two largest groups, each run on its own and left out of the partition
PARTS = {
    "pump_switches": {
        "switch_up_pair": ["cpump/xsup", "cpump/xsupd"],
        "switch_down_pair": ["cpump/xsdn", "cpump/xsdnd"],
        "switch_drivers": [
            "cpump/xgupn", "cpump/xgupp", "cpump/xgupdn", "cpump/xgupdp", "cpump/xbdnn", "cpump/xbdnp",
            "cpump/xbdnbn", "cpump/xbdnbp", "cpump/xgdnn", "cpump/xgdnp", "cpump/xgdndn",
            "cpump/xgdndp",
        ],
    },
    "pump_servo": {
        "servo_replica_switches": ["cpump/xsprep", "cpump/xsnrep"],
        "servo_replica_sources": ["cpump/xprep", "cpump/xnrep"],
        "servo_pair": ["cpump/xpin1", "cpump/xpin2", "cpump/xnd1", "cpump/xnd2", "cpump/xnmir"],
        "servo_bias": [
            "cpump/xnfix", "cpump/xpbias", "cpump/xptail", "cpump/xntb", "cpump/xptb", "cpump/xrzero",
            "cpump/xcrep",
        ],
    },
}
SUBGROUPS = {name: devices for parts in PARTS.values() for name, devices in parts.items()}

# Checks of the method: every device on, and none
CHECKS = {"all": ["refrx/", "pfd/", "cpump/", "dline/"], "none": []}

# Every mismatch term of the kit's FETs, resistors and MIM capacitors divides by sqrt(mult), which
# their models use nowhere else, so this scale leaves a device's mean behaviour as it was.
QUIET = 1e12


def source(path, cells):
    # Take a cell's file from the trial folder where it holds one
    if cells is not None and (Path(cells) / Path(path).name).exists():
        return Path(cells) / Path(path).name
    return ROOT / path


class Subcircuit:
    def __init__(self, name, header):
        self.name = name
        self.header = header
        self.lines = []


def read_subcircuits(paths, cells=None):
    found = {}
    current = None
    paths = (paths,) if isinstance(paths, str) else paths
    text = "\n".join(source(path, cells).read_text() for path in paths)
    for line in text.splitlines():
        line = re.sub(r"\s+\$.*", "", line).rstrip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = Subcircuit(words[1], line)
            found[current.name] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.lines.append(line)
    return found


def split_element(line):
    """The instance name, its model or subcircuit, and the index of that word."""
    words = line.split()
    first_key = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[0], words[first_key - 1], first_key - 1


def quiet(line):
    if re.search(r"(?i)\bmult=", line):
        return re.sub(r"(?i)\bmult=(\{[^}]*\}|\S+)", lambda match: f"mult={{{match[1].strip('{}')}*{QUIET:g}}}", line)
    return f"{line} mult={QUIET:g}"


class Writer:
    """Writes one copy of a cell, splitting each subcircuit whose devices are not all in or out."""

    def __init__(self, subcircuits, prefixes):
        self.subcircuits = subcircuits
        self.prefixes = prefixes
        self.variants = {}
        self.text = []

    def inside(self, path):
        return any(path == prefix or path.startswith(prefix if prefix.endswith("/") else prefix + "/")
                   for prefix in self.prefixes)

    def leaves(self, name, path):
        for line in self.subcircuits[name].lines:
            instance, model, _ = split_element(line)
            if model in self.subcircuits:
                yield from self.leaves(model, f"{path}/{instance}")
            elif instance[0].lower() == "x":
                yield f"{path}/{instance}"

    def emit(self, name, path, top=False):
        state = tuple(self.inside(leaf) for leaf in self.leaves(name, path))
        if top:
            variant = name
        elif all(state):
            variant = f"{name}_on"
        elif not any(state):
            variant = f"{name}_off"
        else:
            variant = f"{name}_part{len(self.variants)}"
        if (name, state) in self.variants:
            return self.variants[(name, state)]
        self.variants[(name, state)] = variant

        body = []
        for line in self.subcircuits[name].lines:
            instance, model, at = split_element(line)
            if model in self.subcircuits:
                words = line.split()
                words[at] = self.emit(model, f"{path}/{instance}")
                body.append(" ".join(words))
            elif instance[0].lower() == "x":
                body.append(line if self.inside(f"{path}/{instance}") else quiet(line))
            else:
                body.append(line)
        header = self.subcircuits[name].header.split()
        header[1] = variant
        self.text += [" ".join(header), *body, f".ends {variant}", ""]
        return variant


def write(groups, out=OUT, cells=None):
    layout = {}
    for group, prefixes in groups.items():
        folder = out / group
        folder.mkdir(parents=True, exist_ok=True)
        on = 0
        for cell, path in CELLS.items():
            writer = Writer(read_subcircuits(path, cells), prefixes)
            writer.emit(cell, cell, top=True)
            (folder / f"{cell}.spice").write_text(f"* {cell}, mismatch on {group} only\n" + "\n".join(writer.text))
            for device in writer.leaves(cell, cell):
                if writer.inside(device):
                    layout.setdefault(device, []).append(group)
                    on += 1
        print(f"wrote {folder}: {on} devices with mismatch")
    return layout


def check_partition(layout, devices):
    # Check that every device lies in exactly one group
    bad = {device: layout.get(device, []) for device in devices if len(layout.get(device, [])) != 1}
    for device, groups in bad.items():
        print(f"error: {device} lies in {len(groups)} groups: {', '.join(groups) or 'none'}")
    return not bad


def check_parts():
    # Check that the parts of a group hold exactly its devices
    good = True
    for group, parts in PARTS.items():
        devices = [device for names in parts.values() for device in names]
        if sorted(devices) != sorted(GROUPS[group]):
            print(f"error: the parts of {group} do not hold exactly its devices")
            good = False
    return good


def resolve_groups(cells=None):
    # Resolve the catch-all groups, which take what the named instances leave over
    every = []
    for cell, path in CELLS.items():
        writer = Writer(read_subcircuits(path, cells), [])
        every += list(writer.leaves(cell, cell))
    resolved = {}
    for group, prefixes in GROUPS.items():
        if any(prefix.endswith("/") for prefix in prefixes):
            claimed = [prefix for other, names in GROUPS.items() if other != group for prefix in names if not prefix.endswith("/")]
            resolved[group] = [device for device in every
                               if any(device.startswith(prefix) for prefix in prefixes)
                               and not any(device == name or device.startswith(name + "/") for name in claimed)]
        else:
            resolved[group] = prefixes
    return resolved, every


def balance(folder):
    values = {}
    for log in sorted(folder.glob("spec/balance/*/run.log")):
        match = re.search(r"(?m)^balance_ps = (\S+)", log.read_text(errors="replace"))
        sample = re.search(r"sample_(\d+)", log.parent.name)
        if match and sample:
            values[int(sample[1])] = float(match[1])
    return values


def summarize(names, runs=RUNS):
    rows = []
    for group in names:
        values = balance(runs / group)
        if len(values) < 2:
            print(f"{group}: {len(values)} samples parsed, left out")
            continue
        rows.append((group, len(values), statistics.mean(values.values()), statistics.stdev(values.values())))
    print(f"{'group':22} {'samples':>7} {'mean ps':>8} {'sigma ps':>9}")
    for group, count, mean, sigma in rows:
        print(f"{group:22} {count:7d} {mean:+8.2f} {sigma:9.2f}")
    return {group: sigma for group, _, _, sigma in rows}


def table(reference, runs=RUNS):
    sigmas = [sigma for group, sigma in summarize([*GROUPS, *CHECKS], runs).items() if group in GROUPS]
    print(f"root sum of squares of {len(sigmas)} groups: {math.sqrt(sum(s * s for s in sigmas)):.2f} ps")

    # Compare each split group with the root sum of squares of its parts
    parts = summarize(SUBGROUPS, runs)
    for group, names in PARTS.items():
        found = [parts[name] for name in names if name in parts]
        if len(found) == len(names):
            print(f"{group}: root sum of squares of {len(found)} parts {math.sqrt(sum(s * s for s in found)):.2f} ps")

    # Add the groups' shifts from the run without mismatch, sample by sample
    nominal, every = balance(runs / "none"), balance(runs / "all")
    shifts = [balance(runs / group) for group in GROUPS]
    if nominal and every and all(shifts):
        center = statistics.mean(nominal.values())
        print(f"without mismatch: {center:+.3f} ps")
        for sample in sorted(every):
            total = center + sum(values[sample] - center for values in shifts if sample in values)
            print(f"sample {sample:2d}: all {every[sample]:+8.2f} ps, sum of group shifts {total:+8.2f} ps")

    # Compare the all-on group with the reference run sample by sample
    if reference:
        ours, theirs = balance(runs / "all"), balance(Path(reference))
        shared = sorted(set(ours) & set(theirs))
        for sample in shared:
            print(f"sample {sample:2d}: all {ours[sample]:+9.4f} ps, reference {theirs[sample]:+9.4f} ps")
        if shared:
            worst = max(abs(ours[sample] - theirs[sample]) for sample in shared)
            print(f"{len(shared)} samples compared, largest difference {worst:.4f} ps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("action", nargs="?", choices=["write", "table"], default="write")
    parser.add_argument("reference", nargs="?", help="a crossings run to compare the group all with")
    parser.add_argument("--cells", type=Path, help="a folder whose cell files replace those of spice/")
    parser.add_argument("--out", type=Path, default=OUT, help="where the copies go")
    parser.add_argument("--runs", type=Path, default=RUNS, help="where the groups' runs are")
    args = parser.parse_args()
    if args.action == "table":
        table(args.reference, args.runs.resolve())
        return 0
    groups, every = resolve_groups(args.cells)
    layout = write({**groups, **SUBGROUPS, **CHECKS}, args.out.resolve(), args.cells)
    named = {device: [group for group in found if group in GROUPS] for device, found in layout.items()}
    if not check_partition(named, every) or not check_parts():
        return 1
    print(f"{len(every)} devices in {len(GROUPS)} groups")
    return 0


if __name__ == "__main__":
    sys.exit(main())
