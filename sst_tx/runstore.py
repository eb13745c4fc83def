"""Results of ngspice runs kept by what the run reads, so that a deck run twice is simulated once.

The model and lane benches make the same block runs at a corner, the deemph, rloss and supply
benches the same replica tables at a point, and several benches the same isolated-bit and
impedance decks. A run's key is built from all that ngspice reads for it:

- the deck's lines, without comments and blank lines;
- each project file it includes, read the same way and recursively, with only the subcircuits
  that the deck's lines reach by name, so that a cell a bench lists but never instantiates
  does not part two equal runs;
- each file of the kit (under $PDK_ROOT) by its path, size and time of change, since the kit
  is installed once and never written;
- any other file that a line names (a Verilog image of d_cosim, a PWL file) by its content;
- the .spiceinit that ngspice loads, with each compiled model it names, and the ngspice binary;
  its sourcepath enters as the files found through it, not as its folders.

A run with a file it names missing or unreadable, or one that writes outside its own folder,
is never kept or looked up: it simply runs, and ngspice reports what is wrong. Only runs that
ended without error are kept. Two processes asking for the same key at once take a lock on it,
so the second waits for the first and then reads its files. SST_TX_RUN_STORE=0 turns the store
off.
"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

VERSION = "runstore 3"
PATH_TOKEN = re.compile(r"[^\s\"'\[\](),=]+")
FILE_LIKE = re.compile(r"/|\.[A-Za-z][A-Za-z0-9_]*$")
# the folders that a .spiceinit adds to ngspice's search for relative file names
SOURCEPATH = re.compile(r"^\s*setcs\s+sourcepath\s*=\s*\(\s*\$sourcepath((?:\s+'[^']*')+)\s*\)\s*$")
# where a control line writes: wrdata, write and fprint name their file first, echo and print
# a redirection at the end
WRITTEN = (re.compile(r"^(?:wrdata|write|fprint)\s+(\S+)", re.IGNORECASE),
           re.compile(r"^(?:echo|print)\b.*>>?\s*(\S+)\s*$", re.IGNORECASE))


class Unkeyed(Exception):
    """A file the run reads could not be read, so the run has no key."""


def enabled():
    value = os.environ.get("SST_TX_RUN_STORE", "")
    if value not in ("", "0", "1"):
        raise ValueError(f"SST_TX_RUN_STORE must be 0 or 1, not {value!r}")
    return value != "0"


def logical_lines(text):
    """Lines as ngspice reads them: continuations joined, comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def file_identity(path, kit_root):
    """A kit file by path, size and time of change; any other file by its content."""
    try:
        path = Path(path).resolve()
        if kit_root is not None and path.is_relative_to(kit_root):
            stat = path.stat()
            return f"kit {path} {stat.st_size} {stat.st_mtime_ns}"
        return "file " + hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as error:
        raise Unkeyed(str(error)) from error


class Reader:
    """Collects the top-level lines, subcircuits and named files of a deck and its includes."""

    def __init__(self, folder, kit_root, sourcepath=()):
        self.folder = Path(folder)
        self.kit_root = Path(kit_root).resolve() if kit_root else None
        self.sourcepath = [Path(path) for path in sourcepath]
        self.top = []
        self.subckts = {}
        self.files = []
        self.parsed = set()

    def resolve(self, token, base):
        path = Path(token)
        return path if path.is_absolute() else Path(base) / path

    def find(self, token, base):
        """A file a line names, where ngspice looks for it: as given, beside the file that names it,
        in the run folder, then in each folder of the sourcepath; None where it is in none."""
        path = Path(token)
        if path.is_absolute():
            return path if path.is_file() else None
        for folder in [Path(base), self.folder, *self.sourcepath]:
            if (folder / path).is_file():
                return folder / path
        return None

    def in_kit(self, path):
        return self.kit_root is not None and Path(path).resolve().is_relative_to(self.kit_root)

    def written_outside(self, line, base):
        # the store keeps only what a run writes in its folder
        for pattern in WRITTEN:
            match = pattern.match(line)
            if match:
                target = self.resolve(match.group(1).strip("\"'"), base).resolve()
                if not target.is_relative_to(self.folder.resolve()):
                    raise Unkeyed(f"the run writes outside its folder: {line}")

    def named_files(self, line, base):
        # a token that looks like a path and names an existing file is part of the key
        for token in PATH_TOKEN.findall(line):
            if FILE_LIKE.search(token):
                path = self.find(token, base)
                if path is not None:
                    self.files.append(file_identity(path, self.kit_root))

    def read(self, text, base):
        block = None
        depth = 0
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include" or keyword == ".inc":
                if len(words) < 2:
                    raise Unkeyed(f"include without a file: {line}")
                path = self.find(words[1].strip("\"'"), base)
                if path is None:
                    raise Unkeyed(f"no file for {line}")
                if self.in_kit(path):
                    self.files.append(file_identity(path, self.kit_root))
                    (block if block is not None else self.top).append(f".include kit:{path.resolve()}")
                else:
                    self.include(path, block)
                continue
            if keyword == ".lib" and len(words) >= 3:
                path = self.find(words[1].strip("\"'"), base)
                if path is None:
                    raise Unkeyed(f"no file for {line}")
                self.files.append(file_identity(path, self.kit_root))
                where = path.resolve() if self.in_kit(path) else "file"
                (block if block is not None else self.top).append(f".lib {where} {words[2]}")
                continue
            self.written_outside(line, self.folder)
            self.named_files(line, base)
            if keyword == ".subckt":
                if block is None:
                    block = [line]
                    name = words[1].lower() if len(words) > 1 else ""
                    depth = 1
                    continue
                depth += 1
            elif keyword == ".ends" and block is not None:
                depth -= 1
                if depth == 0:
                    block.append(line)
                    self.subckts.setdefault(name, []).append("\n".join(block))
                    block = None
                    continue
            (block if block is not None else self.top).append(line)
        if block is not None:
            raise Unkeyed("a .subckt without its .ends")

    def include(self, path, block):
        try:
            text = Path(path).read_text(errors="replace")
        except OSError as error:
            raise Unkeyed(str(error)) from error
        marker = f".include {'sub' if block is not None else 'top'}:{len(self.parsed)}"
        self.parsed.add(str(path))
        (block if block is not None else self.top).append(marker)
        if block is not None:
            # an include inside a subcircuit: its lines are that subcircuit's
            inner = Reader(self.folder, self.kit_root, self.sourcepath)
            inner.read(text, Path(path).parent)
            block.extend(inner.top)
            for name, bodies in inner.subckts.items():
                self.subckts.setdefault(name, []).extend(bodies)
            self.files.extend(inner.files)
        else:
            self.read(text, Path(path).parent)

    def reached(self):
        """The subcircuits whose names appear in the top-level lines, and in theirs, in turn."""
        words = set()
        for line in self.top:
            words.update(word.lower() for word in line.split())
        reached = set()
        todo = [name for name in self.subckts if name in words]
        while todo:
            name = todo.pop()
            if name in reached:
                continue
            reached.add(name)
            inner = set()
            for body in self.subckts[name]:
                for line in body.splitlines()[1:]:
                    inner.update(word.lower() for word in line.split())
            todo.extend(other for other in self.subckts if other in inner and other not in reached)
        return sorted(reached)


def key(deck_text, name, folder, spiceinit_dir, kit_root, ngspice):
    """The run's key as a hex string; Unkeyed where a file it reads cannot be read.

    A sourcepath line of the .spiceinit enters the key as the files found through it, not as
    its folders: signoff names the project's root there, and a fault's copy of the project has
    another root with the same files.
    """
    init = Path(spiceinit_dir) / ".spiceinit"
    try:
        init_text = init.read_text()
    except OSError as error:
        raise Unkeyed(str(error)) from error
    sourcepath, init_lines = [], []
    for line in init_text.splitlines():
        match = SOURCEPATH.match(line)
        if match:
            sourcepath += re.findall(r"'([^']*)'", match.group(1))
            init_lines.append("setcs sourcepath")
        else:
            init_lines.append(line)
    reader = Reader(folder, kit_root, sourcepath)
    reader.read(deck_text, folder)
    parts = [VERSION, f"name {name}", file_identity(ngspice, None)]
    parts.extend(init_lines)
    for line in init_lines:
        words = line.split()
        if len(words) >= 2 and words[0] == "osdi":
            parts.append(file_identity(words[1], kit_root))
    parts.append("top")
    parts.extend(reader.top)
    for name_ in reader.reached():
        parts.append(f"subckt {name_}")
        parts.extend(reader.subckts[name_])
    parts.append("files")
    parts.extend(reader.files)
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def snapshot(folder):
    folder = Path(folder)
    return {path.relative_to(folder): (path.stat().st_mtime_ns, path.stat().st_size)
            for path in folder.rglob("*") if path.is_file()}


class Store:
    """Files of kept runs under one folder, a subfolder for each key."""

    def __init__(self, root):
        self.root = Path(root)

    def lock(self, run_key):
        self.root.mkdir(parents=True, exist_ok=True)
        handle = open(self.root / f"{run_key}.lock", "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
        return handle

    def fetch(self, run_key, folder):
        """Copy a kept run's files into folder; (the folder it was made in, its CPU s), or None."""
        kept = self.root / run_key
        source = kept / ".source"
        if not source.is_file():
            return None
        lines = source.read_text().splitlines()
        try:
            made_in, cpu = lines[0], float(lines[1])
        except (IndexError, ValueError):
            return None  # an entry in another format is made again
        for path in kept.rglob("*"):
            if path.is_file() and path != source:
                target = Path(folder) / path.relative_to(kept)
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(path, target)
        return made_in, cpu

    def keep(self, run_key, folder, before, deck_name, cpu):
        """Keep the files a run wrote in folder (new or changed since before), but its deck."""
        folder = Path(folder)
        after = snapshot(folder)
        written = [path for path, stamp in after.items()
                   if before.get(path) != stamp and path.name != deck_name]
        staging = self.root / f"{run_key}.{os.getpid()}.part"
        if staging.exists():
            shutil.rmtree(staging)
        for relative in written:
            target = staging / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(folder / relative, target)
        staging.mkdir(parents=True, exist_ok=True)
        (staging / ".source").write_text(f"{folder}\n{cpu:.3f}\n")
        final = self.root / run_key
        if final.exists():
            shutil.rmtree(final)
        staging.rename(final)
