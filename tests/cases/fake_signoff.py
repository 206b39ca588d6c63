#!/usr/bin/env python3
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# pass, fail, fail-first, fail-last, empty, garbled, silent, hang-extract or hang-run
mode = os.environ.get("FAKE_SIGNOFF", "pass")
command = sys.argv[1]

# CALLS
log = Path("build/fake_signoff")
log.mkdir(parents=True, exist_ok=True)
with open(log / "calls", "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\n")

# HANG
# The sleep is a child of its own, as signoff's tools are, so that a time-out must stop the whole group.
if mode == f"hang-{command}":
    sleeper = subprocess.Popen(["sleep", "300"])
    (log / "sleeper").write_text(str(sleeper.pid))
    sleeper.wait()
    sys.exit(0)

# VIEWS
# Each item names the layout, schematic and LEF that the configuration pairs for its cell, with a digest of each.
library = tomllib.loads(Path(sys.argv[2]).read_text())["library"]


def view(key, cell):
    pattern = library[key] if isinstance(library[key], str) else library[key][0]
    return Path(pattern.replace("{cell}", cell))


def shown(path):
    return f"{path} {hashlib.sha256(path.read_bytes()).hexdigest()[:12]}" if path.is_file() else f"{path} missing"


# EXTRACT
# The schematic stands in for the extracted netlist, written as ngspice reads the kit's devices.
if command == "extract":
    cell = sys.argv[3]
    lines = []
    for line in view("schematic", cell).read_text().splitlines():
        if re.match(r"M\w+ ", line):
            line = "X" + line.replace(" W=", " w=").replace(" L=", " l=")
        lines.append(line.replace(".SUBCKT", ".subckt").replace(".ENDS", ".ends"))
    Path("build/extracted").mkdir(parents=True, exist_ok=True)
    Path(f"build/extracted/{cell}.spice").write_text("\n".join(lines) + "\n")
    print(f"wrote build/extracted/{cell}.spice")
    sys.exit(0)

# RUN
# A silent run leaves whatever report.json is there, as a crash before the real tool empties its folder would.
report = Path("build/signoff/blade/report.json")
if mode == "silent":
    print("SIGNOFF ERROR")
    sys.exit(2)
report.parent.mkdir(parents=True, exist_ok=True)
report.unlink(missing_ok=True)
if mode == "garbled":
    report.write_text('{"checks": {"lvs": {"items": [')
    sys.exit(1)
cells = [] if mode == "empty" else [cell for cell in library["cells"] if view("layout", cell).is_file()]
texts = {cell: "fake on " + ", ".join(shown(view(key, cell)) for key in ("layout", "schematic", "lef")) for cell in cells}
names = sys.argv[4].split(",")
failing = {"fail": names, "fail-first": names[:1], "fail-last": names[-1:]}.get(mode, [])
checks = {check: {"items": [{"name": cell, "status": "fail" if check in failing else "pass", "text": texts[cell]} for cell in cells]}
          for check in names}
report.write_text(json.dumps({"verdict": "FAIL" if failing else "PASS", "checks": checks}))
print("SIGNOFF FAIL" if failing else "SIGNOFF PASS")
