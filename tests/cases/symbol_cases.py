"""FIGDUO symbol placement cases"""

import os
import re
import subprocess

# System xschemrc of a source build and of the Debian package
SYSTEM_RCFILES = ("/usr/local/share/xschem/xschemrc", "/usr/share/xschem/xschemrc")
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)")


def symbol_pins(symbol):
    """Pin names and centres of a symbol, in file order."""
    pins = []
    with open(symbol) as stream:
        for line in stream:
            found = PIN_BOX.match(line)
            if found:
                left, top, right, bottom = (float(value) for value in found.groups()[:4])
                pins.append((found.group(5), (left + right) / 2, (top + bottom) / 2))
    if not pins:
        raise ValueError(f"{symbol} has no pins")
    return pins


def write_placement(folder, symbol):
    """A schematic that places the symbol as x1 with a label net_PIN on every pin, and its rcfile."""
    name = os.path.basename(symbol)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}", f"C {{{name}}} 0 0 0 0 {{name=x1}}"]
    for index, (pin, x, y) in enumerate(symbol_pins(symbol)):
        lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 0 {{name=p{index} lab=net_{pin}}}")
    schematic = os.path.join(folder, "place.sch")
    with open(schematic, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    system = [path for path in SYSTEM_RCFILES if os.path.isfile(path)]
    if not system:
        raise RuntimeError(f"no system xschemrc among {', '.join(SYSTEM_RCFILES)}")
    rcfile = os.path.join(folder, "xschemrc")
    with open(rcfile, "w") as stream:
        stream.write(f"source {system[0]}\n")
        stream.write(f"append XSCHEM_LIBRARY_PATH :{os.path.dirname(os.path.abspath(symbol))}\n")
    print(f"wrote {schematic} with {len(lines) - 7} labels")
    return schematic, rcfile


def netlist(folder, symbol):
    """Netlist the placement with xschem; the lines of the netlist it writes."""
    schematic, rcfile = write_placement(folder, symbol)
    output = os.path.join(folder, "place.spice")
    if os.path.exists(output):
        os.remove(output)
    environment = dict(os.environ, HOME=folder)
    # xschem 3.4.7 exits 10 after writing a netlist in batch mode, also for a schematic of one
    # label, so the netlist itself is read instead of the exit code.
    result = subprocess.run(
        ["xschem", "--rcfile", rcfile, "-x", "-q", "-n", "-s", "-o", folder, schematic],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
    )
    if not os.path.isfile(output):
        raise RuntimeError(f"xschem wrote no netlist (exit {result.returncode}): {result.stderr.strip()[:300]}")
    with open(output) as stream:
        return stream.read().splitlines()
