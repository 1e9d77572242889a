# ==============================================================================
# mim_corrected.py  Rerun a bench without the doubled MIM overlap
# ==============================================================================
"""Magic counts the m4-over-m3 overlap above every MIM unit as wiring
capacitance between its plates, beside the device model that already holds
it. This takes one run folder of `signoff sim`, removes that overlap from the
extracted core (OVERLAP per 18.9 um unit, measured on one unit drawn alone),
runs the deck again and its post script, and prints the figures.
"""

import argparse
import collections
import os
import pathlib
import re
import shutil
import subprocess
import sys

OVERLAP = 32.2e-15
UNIT = "l=18.9 w=18.9"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"


def corrected(netlist):
    """The netlist with OVERLAP taken off the wiring capacitance of each unit's plates."""
    core = re.search(r"^\.subckt ibas_core .*?^\.ends", netlist, flags=re.S | re.M)
    if not core:
        sys.exit("mim_corrected: no extracted ibas_core in the netlist")
    body = core.group(0)
    units = collections.Counter()
    for line in body.splitlines():
        words = line.split()
        # dummies have both plates on one net, where the overlap does nothing
        if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1" and UNIT in line and words[1] != words[2]:
            units[frozenset(words[1:3])] += 1
    if not units:
        sys.exit("mim_corrected: the core holds no 18.9 um MIM unit (is it the schematic?)")

    lines = body.splitlines()
    for pair, count in units.items():
        wiring = [k for k, line in enumerate(lines)
                  if line.startswith("C") and frozenset(line.split()[1:3]) == pair]
        if not wiring:
            sys.exit(f"mim_corrected: no wiring capacitance between {' and '.join(sorted(pair))}")
        largest = max(wiring, key=lambda k: float(lines[k].split()[3]))
        words = lines[largest].split()
        value = float(words[3]) - count * OVERLAP
        if value < 0:
            sys.exit(f"mim_corrected: {words[3]} F between {' and '.join(sorted(pair))} is less than "
                     f"{count} overlaps")
        lines[largest] = " ".join(words[:3] + [f"{value:.6g}"] + words[4:])
    return netlist.replace(body, "\n".join(lines))


def main():
    options = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    options.add_argument("run", help="run folder of signoff sim (run.sp, cells.spice, post.log.cmd)")
    options.add_argument("out", help="new folder for the corrected run")
    arguments = options.parse_args()
    source, folder = pathlib.Path(arguments.run), pathlib.Path(arguments.out)

    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(corrected((source / "cells.spice").read_text()))
    (folder / ".spiceinit").write_text(SPICEINIT)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"mim_corrected: ngspice exited with {done.returncode}, see {folder / 'run.log'}")
    figures = [line for line in done.stdout.splitlines() if re.match(r"^\w+ = \S+$", line.strip())]

    post = (source / "post.log.cmd")
    if post.is_file():
        command = re.search(r"-c '(.*)'", post.read_text()).group(1)
        done = subprocess.run(command, shell=True, capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": str(folder.resolve())})
        if done.returncode != 0:
            sys.exit(f"mim_corrected: post failed: {done.stderr.strip()}")
        figures += done.stdout.splitlines()
    print("\n".join(figures))


if __name__ == "__main__":
    main()
