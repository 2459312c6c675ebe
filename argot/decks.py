import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# logs of block decks, kept for the rest of the build: the model and converter benches run the same
# block decks at the same corner and sample
KEPT = ROOT / "build" / "deck_logs"
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|no such command|too (few|many) parameters for subcircuit|"
                    r"is not a valid .* line|failed!|warning from checkvalid|ic on non-existent node", re.I | re.M)


class DeckError(Exception):
    pass


def subcircuits(text):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def subcircuit_body(text, name):
    found = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}\s.*?^\s*\.ends", text)
    return found[0] if found else ""


def project_text(path, cells):
    """A project file with $ROOT filled in and its project includes read in, less the given cells' sources."""
    text = Path(path).read_text().replace("$ROOT", str(ROOT))
    lines = []
    for line in text.split("\n"):
        include = re.match(r"""(?i)\s*\.include\s+['"]?([^'"\s]+)""", line)
        if include and Path(include[1]).resolve().is_relative_to(ROOT):
            other = project_text(include[1], cells)
            # the netlist holds the cells themselves, extracted where they are drawn
            if not subcircuits(other) & cells:
                lines.append(other)
        else:
            lines.append(line)
    return "\n".join(lines)


def flat_probes(deck, netlist):
    """xcore.xcomparator.xp of a schematic is xcore.xcomparator_xp where the netlist's core is extracted and flat."""
    instances = {name.lower(): cell.lower() for name, cell in re.findall(r"(?im)^(x\S*)\s.*\s(\S+)\s*$", deck)}

    def probe(match):
        cell = instances.get(match[1].lower())
        first = match[2].split(".")[0]
        body = subcircuit_body(netlist, cell) if cell else ""
        if body and not re.search(rf"(?im)^{re.escape(first)}\s", body):
            return match[1] + "." + match[2].replace(".", "_")
        return match[0]

    return re.sub(r"(?i)(?<![\w.])(x\w+)\.((?:x[\w\[\]]*\.)+)", probe, deck)


def assemble(path, header, netlist):
    """One deck of a bench file, on the models and cells of the run: header first, then the cells, then the bench."""
    cells_text = Path(netlist).read_text()
    title, _, body = project_text(path, subcircuits(cells_text)).partition("\n")
    body = flat_probes(body, cells_text)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def raw_files(folder):
    return {path: path.stat().st_mtime_ns for path in Path(folder).glob("*.raw")}


def deck_key(text, header, netlist):
    """A digest of what a deck simulates: its lines, the header's and the cells', comments left out."""
    digest = hashlib.sha256()
    includes = {f".include {header}", f".include {netlist}"}
    for part in ([line for line in text.split("\n") if line not in includes],
                 Path(header).read_text().split("\n"), Path(netlist).read_text().split("\n")):
        digest.update("\n".join(line for line in part if not line.lstrip().startswith("*")).encode())
        digest.update(b"\0")
    return digest.hexdigest()


def run(path, folder, name, reuse=False):
    """Run a bench deck in folder on $SIGNOFF_HEADER and $SIGNOFF_NETLIST; returns its log, raises on any error.
    With reuse, the log of an identical deck that passed earlier in this build stands for the run."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise DeckError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's models and cells")
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    text = assemble(ROOT / path, header, netlist)
    deck.write_text(text)
    log = folder / f"{name}.log"
    kept = KEPT / (deck_key(text, header, netlist) + ".log") if reuse else None
    if kept and kept.is_file():
        print("%s: the log of an identical deck run earlier in this build, %s" % (name, kept))
        text = kept.read_text()
        log.write_text(text)
        return text
    before = raw_files(folder)
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    finally:
        # callers read the log and tables; a raw file such as the oc deck's 81 MB stress.raw is for its own post script
        for raw, stamp in raw_files(folder).items():
            if before.get(raw) != stamp:
                raw.unlink()
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or errors:
        raise DeckError("%s: ngspice %s; see %s" % (path, errors[0] if errors else "exit code %d" % done.returncode, log))
    if kept:
        KEPT.mkdir(parents=True, exist_ok=True)
        partial = kept.with_suffix(".%d" % os.getpid())
        partial.write_text(text)
        partial.replace(kept)
    return text


def figures(text, names, source):
    """The last value printed as 'name = number' for each name; a missing or garbled one raises."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise DeckError("%s printed no %s" % (source, name))
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise DeckError("%s printed %s = %s, not a number" % (source, name, values[-1])) from None
        if found[name] != found[name]:
            raise DeckError("%s printed %s = nan" % (source, name))
    return found


def read_table(path, columns):
    """Columns of a wrdata table with a header line, by name; time and the given columns must be there."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError("%s: empty record" % path)
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError("%s:%d: %d fields, header has %d" % (path, number, len(fields), len(header)))
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError("%s: no data rows" % path)
    missing = [name for name in ["time"] + list(columns) if name not in header]
    if missing:
        raise ValueError("%s: missing columns %s" % (path, " ".join(missing)))
    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in header}


def command(name, bench):
    """Runs a command bench in SIGNOFF_DIR; a deck, table or file error ends it with status 1."""
    try:
        return bench(os.environ.get("SIGNOFF_DIR", "."))
    except (OSError, ValueError, KeyError, DeckError) as error:
        print("%s: %s" % (name, error), file=sys.stderr)
        return 1
