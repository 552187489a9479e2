"""Sources behind a parameter set"""

import hashlib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The cell netlists, the script that draws the line and the characterisation's decks
SOURCES = ("spice/*.spice", "layout/dline.py", "model/characterise.py")


class ProvenanceError(ValueError):
    pass


def circuit_text(path):
    """A netlist without its comments, so that a reworded reason does not count as a change."""
    lines = []
    for line in Path(path).read_text(errors="replace").splitlines():
        line = re.sub(r"\s\$.*$", "", line).strip()
        if line and not line.startswith("*"):
            lines.append(" ".join(line.split()))
    return "\n".join(lines)


def file_digest(path):
    path = Path(path)
    data = circuit_text(path).encode() if path.suffix == ".spice" else path.read_bytes()
    return hashlib.sha256(data).hexdigest()[:16]


def record(root=ROOT):
    """Digest of every source file, and of all of them together."""
    root = Path(root)
    files = {}
    for pattern in SOURCES:
        matches = sorted(root.glob(pattern))
        if not matches:
            raise ProvenanceError(f"no file matches {pattern} under {root}")
        for path in matches:
            files[path.relative_to(root).as_posix()] = file_digest(path)
    whole = hashlib.sha256("".join(f"{name} {digest}\n" for name, digest in sorted(files.items())).encode())
    return {"digest": whole.hexdigest()[:16], "files": files}


def differences(recorded, root=ROOT):
    """Files whose digest differs from the record, or that are in only one of the two."""
    if not isinstance(recorded, dict) or not isinstance(recorded.get("files"), dict):
        raise ProvenanceError("the set records no source digests")
    now = record(root)["files"]
    then = recorded["files"]
    return sorted(name for name in set(now) | set(then) if now.get(name) != then.get(name))
