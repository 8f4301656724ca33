"""Digest of the sources the logic bench's typical parameter set comes from."""

import ast
import hashlib
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# cells, levels, ring, channel, model
PATTERNS = (
    "xschem/*.sch",
    "xschem/*.sym",
    "spice/*.sp",
    "layout/ring.tcl",
    "layout/extract.tcl",
    "rxlane/netcap.py",
    "channel/channel.sp",
    "channel/rlgc.csv",
    "channel/gen_channel.py",
    "rxlane/model/*.py",
)

# The model bench script is left out: it only writes what rxlane.model.corner measures,
# and its figures are not in the set. Imports inside functions are left out too: in the
# model they reach the training, which the set does not hold.
IMPORT_ROOTS = ("rxlane/model/*.py",)
PACKAGE = "rxlane"

DIGEST = re.compile(r"[0-9a-f]{64}")


class StaleSources(RuntimeError):
    pass


def _load_time_imports(tree):
    """Module names a module imports when it loads."""
    pending = list(tree.body)
    while pending:
        node = pending.pop()
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            continue
        if isinstance(node, ast.Import):
            yield from (alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            yield node.module
            yield from (f"{node.module}.{alias.name}" for alias in node.names)
        pending.extend(ast.iter_child_nodes(node))


def _module_files(root, name):
    """Files of a project module and of its packages, relative to root."""
    parts = name.split(".")
    if parts[0] != PACKAGE:
        return []
    found = []
    for count in range(1, len(parts) + 1):
        base = Path(*parts[:count])
        for candidate in (base / "__init__.py", base.with_suffix(".py")):
            if (root / candidate).is_file():
                found.append(candidate.as_posix())
                break
    return found


def imported_files(root=ROOT):
    """Project modules the model loads, followed through their own imports."""
    root = Path(root)
    pending = sorted({path.relative_to(root).as_posix() for pattern in IMPORT_ROOTS
                      for path in root.glob(pattern) if path.is_file()})
    seen = set()
    while pending:
        name = pending.pop()
        if name in seen:
            continue
        seen.add(name)
        tree = ast.parse((root / name).read_bytes(), filename=name)
        for module in _load_time_imports(tree):
            pending.extend(_module_files(root, module))
    return seen


def files(root=ROOT):
    """Sorted paths, relative to root, of every source the digest covers."""
    root = Path(root)
    names = {path.relative_to(root).as_posix() for pattern in PATTERNS
             for path in root.glob(pattern) if path.is_file()}
    return sorted(names | imported_files(root))


def file_digests(root=ROOT):
    """sha256 of each source's content, by path."""
    root = Path(root)
    return {name: hashlib.sha256((root / name).read_bytes()).hexdigest()
            for name in files(root)}


def digest_of(hashes):
    """One digest over paths and contents, from file_digests."""
    manifest = "".join(f"{value}  {name}\n" for name, value in sorted(hashes.items()))
    return hashlib.sha256(manifest.encode()).hexdigest()


def digest(root=ROOT):
    return digest_of(file_digests(root))


def record(root=ROOT):
    """What a parameter set holds of its sources."""
    hashes = file_digests(root)
    return {"digest": digest_of(hashes), "files": hashes}


def check(params, root=ROOT, name="the parameter set"):
    """Raise StaleSources unless `params` was made from the sources now under root."""
    remake = "remake it with make typical-params"
    recorded = params.get("sources") if isinstance(params, dict) else None
    if not isinstance(recorded, dict) or "digest" not in recorded:
        raise StaleSources(f"{name} records no source digest; {remake}")
    value = recorded["digest"]
    if not isinstance(value, str) or not DIGEST.fullmatch(value):
        raise StaleSources(f"{name} holds a garbled source digest {value!r}; {remake}")
    hashes = file_digests(root)
    if value == digest_of(hashes):
        return
    then = recorded.get("files")
    then = then if isinstance(then, dict) else {}
    changed = sorted(path for path in set(then) | set(hashes) if then.get(path) != hashes.get(path))
    detail = f" ({', '.join(changed)} differ)" if changed else ""
    raise StaleSources(f"{name} was made from other sources than the tree's{detail}; {remake}")


def main():
    print(digest())


if __name__ == "__main__":
    main()
