"""Noise bench: benches/noise.sp with det_core's device names taken from the netlist that is simulated.

A drawn core is extracted with devices renumbered, so the deck's lists of detector, replica and TIA input
devices are rewritten from the det_core subcircuit before the run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

from spice_files import BenchError, subcircuit

DETECTOR_LIST = re.compile(r"(?m)^foreach dev xmdet\b.*$")
INPUT_LIST = re.compile(r"(?m)^foreach dev xmins xminr\s*$")
VALUE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.I)


def core_devices(text):
    """Instance names of the detector and replica devices, and of the TIA input devices, in det_core."""
    devices = [words for words in subcircuit(text, "det_core") if words[0][0] in "xX" and len(words) > 5]
    paths = [words[0].lower() for words in devices if words[2].upper() in ("GS", "GR")]
    inputs = [words[0].lower() for words in devices if words[2].upper() in ("XS", "XR")]
    if not any(words[2].upper() == "GS" for words in devices) or not any(words[2].upper() == "GR" for words in devices):
        raise BenchError("det_core has no device gated by GS and GR")
    if not any(words[2].upper() == "XS" for words in devices) or not any(words[2].upper() == "XR" for words in devices):
        raise BenchError("det_core has no TIA input device gated by XS and XR")
    return paths, inputs


def deck(template, header, netlist, root, paths, inputs):
    """The noise deck on the given header and netlist, with det_core's devices listed by their names."""
    text, count = DETECTOR_LIST.subn("foreach dev " + " ".join(paths), template)
    if count != 1:
        raise BenchError("the noise deck has no single list of detector devices")
    text, count = INPUT_LIST.subn("foreach dev " + " ".join(inputs), text)
    if count != 1:
        raise BenchError("the noise deck has no single list of TIA input devices")
    text = re.sub(r"(?m)^\.param vdd=.*\n", "", text)
    text = text.replace(".include ../spice/wake_rx.spice", f'.include "{header}"\n.include "{netlist}"\n'
                        f'.include "{root}/spice/wake_rx.spice"')
    text = text.replace(".include board.spice", f'.include "{root}/benches/board.spice"')
    if str(root) + "/spice/wake_rx.spice" not in text or "/benches/board.spice" not in text:
        raise BenchError("the noise deck does not include wake_rx and the board")
    return text


def figures(log):
    """'name = number' lines of the ngspice log, in order."""
    return [(match[1], match[2]) for match in map(VALUE.match, log.splitlines()) if match]


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    paths, inputs = core_devices(Path(netlist).read_text())
    text = deck((root / "benches" / "noise.sp").read_text(), os.environ["SIGNOFF_HEADER"], netlist, root, paths, inputs)
    (folder / "noise.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "noise.log").write_text(log)
    if done.returncode or re.search(r"(?mi)^\s*error\b|simulation\(s\) aborted|invalid", log):
        raise BenchError(f"ngspice failed (exit {done.returncode}); see {folder / 'noise.log'}")
    values = figures(log)
    if not any(name == "noise_na" for name, _ in values):
        raise BenchError("the noise deck printed no noise_na")
    for name, value in values:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
