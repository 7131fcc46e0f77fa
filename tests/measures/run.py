#!/usr/bin/env python3
"""Known-answer tests of the benches' own measurements.

Each case in tests/cases/*.spice is a stand-in for the clamp (and, where named, for the
receiver fixture) made of ideal sources with known waveforms. This runs the real bench
deck with its `.include ../cells/norquad.spice` (and any other include the case names)
pointed at the stand-in, under plain ngspice with the kit's typical models, and compares
the figures the deck prints with the answers the case states. A block bench, which
instantiates leaf cells and includes no top netlist, gets the case's stand-ins for those
cells (header `* cells:`) included after its title line.

Case header lines (comments at the top of the case file):
  * bench: NAME                 the deck benches/NAME.sp
  * replace: FILE               also point `.include FILE` at tests/cases/<this value's stand-in>
                                (written as FILE => CASEFILE)
  * expect: FIGURE VALUE [TOL]  the printed figure within TOL (default 1 %, relative)
  * expect: fails               the deck must stop with an ngspice error or lack a figure
  * cells: NAME [NAME ...]      a block bench: the case defines these leaf cells
Cases listed in tests/measures/misses.txt are known misses: run and printed, not failing.
Prints one line a case and, last, 'N passed, N failed'; exits 1 on an unlisted failure or
on a case that could not be read.
"""

import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = "\n".join(f".lib {KIT}/models/corner{lib}.lib {section}" for lib, section in
                   (("MOShv", "mos_tt"), ("MOSlv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("DIO", "dio_tt")))
FIGURE = re.compile(r"^([a-z]\w*) = (\S+)$")
ERROR = re.compile(r"^\s*(Error|error:)|Timestep too small|simulation\(s\) aborted", re.M)


class CaseError(Exception):
    """A case file that can't be read: a failure of the test suite, never a pass."""


def read_case(path):
    head = [line[1:].strip() for line in path.read_text().split("\n") if line.startswith("*")]
    bench, replace, expect, fails, cells = None, {}, {}, False, []
    for line in head:
        key, _, rest = line.partition(":")
        words = rest.split()
        if key == "bench":
            bench = words[0]
        elif key == "cells":
            cells = words
        elif key == "replace":
            if len(words) != 3 or words[1] != "=>":
                raise CaseError(f"{path.name}: replace needs 'FILE => CASEFILE'")
            replace[words[0]] = CASES / words[2]
        elif key == "expect":
            if words == ["fails"]:
                fails = True
            elif len(words) in (2, 3):
                expect[words[0]] = (float(words[1]), float(words[2]) if len(words) == 3 else 0.01)
            else:
                raise CaseError(f"{path.name}: expect needs FIGURE VALUE [TOL] or 'fails'")
    if not bench or not (ROOT / "benches" / f"{bench}.sp").is_file():
        raise CaseError(f"{path.name}: no bench, or no deck benches/{bench}.sp")
    if not expect and not fails:
        raise CaseError(f"{path.name}: states no answer")
    return bench, replace, expect, fails, cells


def figures(text):
    """{name: value} of the 'name = number' lines; a line with that shape but no number is an error."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise CaseError(f"unparsed figure line: {line.strip()}") from None
    return found


def run(path):
    """(passed, message) for one case."""
    bench, replace, expect, fails, cells = read_case(path)
    with tempfile.TemporaryDirectory() as folder:
        work = pathlib.Path(folder)
        for other in (ROOT / "benches").glob("*.spice"):
            shutil.copy(other, work)
        shutil.copy(KIT / ".spiceinit", work)
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        targets = replace if cells else {"../cells/norquad.spice": path, **replace}
        for cell in cells:
            if not re.search(rf"(?mi)^x\S*\s.*\s{cell}\s*$", deck):
                raise CaseError(f"{path.name}: benches/{bench}.sp has no instance of {cell}")
            if not re.search(rf"(?mi)^\.subckt\s+{cell}\s", path.read_text()):
                raise CaseError(f"{path.name}: the case defines no {cell}")
        for name, stand_in in targets.items():
            line = f".include {name}\n"
            if line not in deck:
                raise CaseError(f"{path.name}: benches/{bench}.sp has no '.include {name}'")
            deck = deck.replace(line, f".include {stand_in}\n")
        title, _, body = deck.partition("\n")
        # a case that stands in for an included file is included there, not twice
        stand_ins = f".include {path}\n" if cells and path not in targets.values() else ""
        (work / "deck.sp").write_text(f"{title}\n{MODELS}\n.param vdd=3.6 vdd2=3.6\n{stand_ins}{body}")
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]), SPICE_USERINIT_DIR=str(work))
        try:
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, env=env, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired:
            return False, "ngspice timed out"
        text = done.stdout + done.stderr
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    got = figures(text)
    if fails:
        missing = [name for name in expect if name not in got]
        if errors or done.returncode or missing:
            return True, f"failed as it must ({(errors or missing or ['exit code'])[0][:80]})"
        return False, "ran and printed every figure, where it must fail"
    if errors or done.returncode:
        return False, f"ngspice: {(errors or [f'exit code {done.returncode}'])[0][:100]}"
    wrong = []
    for name, (value, tolerance) in expect.items():
        if name not in got:
            wrong.append(f"{name} not printed")
        elif abs(got[name] - value) > tolerance * abs(value) + 1e-9:
            wrong.append(f"{name} = {got[name]:.6g}, expected {value:.6g}")
    return not wrong, "; ".join(wrong) or ", ".join(f"{name} = {got[name]:.5g}" for name in expect)


def main():
    misses = {}
    listed = ROOT / "tests" / "measures" / "misses.txt"
    for line in listed.read_text().split("\n") if listed.is_file() else []:
        if line.strip() and not line.startswith("#"):
            name, _, why = line.partition(" ")
            misses[name] = why.strip()
    cases = sorted(CASES.glob("*.spice"))
    cases = [case for case in cases if re.search(r"(?m)^\* bench:", case.read_text())]
    if not cases:
        print("no measurement cases found in tests/cases")
        return 1
    passed = failed = broken = 0
    for case in cases:
        try:
            ok, message = run(case)
        except CaseError as error:
            ok, message = False, f"case can't be read: {error}"
        if ok:
            passed += 1
            print(f"PASS {case.stem}: {message}")
        else:
            failed += 1
            listed_miss = case.stem in misses and not message.startswith("case can't")
            print(f"{'MISS' if listed_miss else 'FAIL'} {case.stem}: {message}" + (f" (listed miss: {misses[case.stem]})" if listed_miss else ""))
            broken += not listed_miss
    print(f"{passed} passed, {failed} failed")
    print(f"listed misses: {failed - broken} (tests/measures/misses.txt); unlisted failures and unreadable cases: {broken}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
