import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_]\w*) = ({NUMBER})\s*$", re.M)
# The same lines that void a run in signoff.
ERROR = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|^Warning from checkvalid|Timestep too small|simulation\(s\) aborted|no such command",
                   re.M)


class Run:
    def __init__(self, log):
        self.log = log
        self.lines = log.split("\n")
        self.figures = {name: float(value) for name, value in FIGURE.findall(log)}
        self.errors = [line for line in self.lines if ERROR.search(line)]

    def passed(self, *names):
        assert not self.errors, self.log
        missing = [name for name in names if name not in self.figures]
        assert not missing, f"no figure {missing}:\n{self.log}"
        return [self.figures[name] for name in names]

    def failed(self, *names):
        assert self.errors, f"no error line:\n{self.log}"
        printed = [name for name in names if name in self.figures]
        assert not printed, f"{printed} printed although the run failed:\n{self.log}"

    def rows(self, first):
        """The echoed lines that start with a word, as dictionaries of their name-value pairs
        (a lone first word is only the line's label)."""
        found = []
        for line in self.lines:
            words = line.split()
            if words and words[0] == first:
                words = words[len(words) % 2:]
                found.append(dict(zip(words[::2], words[1::2])))
        return found


def edit(text, edits, where):
    for old, new in edits:
        assert old in text, f"{old!r} is not in {where}"
        text = text.replace(old, new)
    return text


def run_deck(folder, name, deck, root=ROOT, kit=False, timeout=300):
    """One batch run of ngspice on a deck, with a start-up file of its own, so that
    nothing in HOME is read. kit loads the kit's PSP model."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    init = "set num_threads=1\nset norefvalue\nset numdgt=10\n"
    if kit:
        if not (PDK / "osdi" / "psp103.osdi").exists():
            pytest.fail(f"the kit's PSP model is missing under {PDK}")
        init += f"set ng_nomodcheck\nosdi {PDK}/osdi/psp103.osdi\n"
    init += f"setcs sourcepath = ( $sourcepath '{root}' )\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / name).write_text(deck)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    return Run(done.stdout + done.stderr)


def bench_deck(bench, standins, edits=(), params=None, header=".param vdd=1.8 vddd=1.2\n", drop=(".include cells/",)):
    """A bench's own deck with stand-ins in place of the cells. Lines that start with one of
    drop are left out."""
    text = edit((BENCHES / bench).read_text(), edits, bench)
    title, body = text.split("\n", 1)
    body = "\n".join(line for line in body.split("\n") if not line.lower().startswith(drop)).rstrip()
    assert body.endswith(".end"), f"{bench} does not end with .end"
    changes = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    return f"{title}\n{header}{body[:-4]}\n{standins}{changes}.end\n"
