#!/usr/bin/env python3
"""The datasheet's plots: TLP I-V, vf-TLP waveform and ramp current.

Run from the project's root by `make plots` after `make` and `make sweep`; it reruns the
vf-TLP and ramp benches through signoff into build/plots and reads runs/sweep.txt.
"""

import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
BUILD = ROOT / "build" / "plots"
SIZE = (6.4, 3.6)
DPI = 100


def sim(bench, corner):
    """Run one bench at one corner through signoff; return its run folder."""
    out = BUILD / bench
    done = subprocess.run(["signoff", "sim", "signoff/norquad.toml", bench, "--corner", corner, "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout.strip().splitlines()[0] if done.stdout.strip() else done.stderr.strip())
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if done.returncode or not folders:
        sys.exit(f"{bench} at {corner} did not run:\n{done.stdout}{done.stderr}")
    return folders[0]


def columns(path, count):
    """wrdata's file: each vector as a (time, value) pair of columns."""
    if not path.is_file():
        sys.exit(f"no waveform file {path}")
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * count for row in rows):
        sys.exit(f"{path}: expected {count} vectors in every line")
    time = [row[0] for row in rows]
    return time, [[row[2 * k + 1] for row in rows] for k in range(count)]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# ---- TLP I-V: model lines and transistor points from runs/sweep.txt

def sweep_points(text, corner="tt"):
    """Points of the stress sweep at one corner: {(path, view): [(current, voltage)]}, with the
    current each run carried."""
    points, block, paths = {}, None, []
    for line in text.splitlines():
        if line.startswith("## "):
            block = None
            if line.startswith(f"## {corner}, model: stress sweep"):
                block = "model"
            elif line.startswith(f"## {corner}, transistors:") and " paths " in line:
                block = "xtor"
            continue
        words = line.split()
        if not block or not words:
            continue
        if words[0] == "current_a":
            paths = [word for word in words[1:] if re.fullmatch(r"p\w\w", word)]
            continue
        if "failed" in words:
            continue
        if block == "model":
            pairs = re.findall(r"(\S+) / (\S+)", line)
            if len(pairs) != len(paths):
                sys.exit(f"runs/sweep.txt: unreadable model line: {line}")
            for path, (volts, amps) in zip(paths, pairs):
                points.setdefault((path, "model"), []).append((float(amps), float(volts)))
        else:
            points.setdefault((words[1], "xtor"), []).append((float(words[5]), float(words[2])))
    return points


def tlp_iv():
    record = ROOT / "runs" / "sweep.txt"
    if not record.is_file():
        sys.exit("no runs/sweep.txt: run make sweep first")
    points = sweep_points(record.read_text())
    if not points:
        sys.exit("runs/sweep.txt holds no stress points at tt")
    figure, axes = plt.subplots(figsize=SIZE)
    names = {"p12": "VDD1-VSS2", "p11": "VDD1-VSS1", "pgg": "VSS1-VSS2"}
    for path, colour in (("p12", "C0"), ("p11", "C1"), ("pgg", "C2")):
        model = sorted(points.get((path, "model"), []))
        xtor = sorted(points.get((path, "xtor"), []))
        if not model or not xtor:
            sys.exit(f"runs/sweep.txt: no model or transistor points for {path} at tt")
        axes.plot([v for _, v in model], [i for i, _ in model], "-", color=colour, label=f"{names[path]}, model")
        axes.plot([v for _, v in xtor], [i for i, _ in xtor], "o", color=colour, label=f"{names[path]}, transistors")
    axes.set_xlabel("clamp voltage, 20-100 ns (V)")
    axes.set_ylabel("TLP current (A)")
    axes.set_title("100 ns TLP at tt (model; transistors, every leaf extracted)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "tlp_iv.png")


# ---- vf-TLP waveform, tt and the worst corner

def vftlp():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner, colour in (("tt", "C0"), ("ss_hot", "C3")):
        folder = sim("vftlp_cross", corner)
        time, (volts, amps, gate) = columns(folder / "vftlp_wave.txt", 3)
        ns = [t * 1e9 for t in time]
        top.plot(ns, volts, color=colour, label=f"VDD1-VSS2, {corner}")
        top.plot(ns, gate, "--", color=colour, label=f"G2-S12, {corner}")
        bottom.plot(ns, amps, color=colour, label=corner)
    top.axhline(6.0, color="k", lw=0.8, ls=":")
    top.set_ylabel("V")
    top.set_title("1 A vf-TLP, 200 ps rise (transistors, every leaf extracted)")
    top.legend(fontsize=7)
    bottom.set_ylabel("current (A)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    save(figure, "vftlp.png")


# ---- Ramp current, one sample at tt

def ramp():
    folder = sim("ramp", "tt")
    time, (first, second) = columns(folder / "ramp_wave.txt", 2)
    us = [t * 1e6 for t in time]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(us, [1e3 * i for i in first], label="VDD1 ramped")
    axes.plot(us, [1e3 * i for i in second], "--", label="VDD2 ramped")
    axes.set_xlim(0, 30)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("supply current (mA)")
    axes.set_title("10 us ramp to 3.6 V, other domain at 0 V (tt, every leaf extracted)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, "ramp.png")


if __name__ == "__main__":
    BUILD.mkdir(parents=True, exist_ok=True)
    wanted = sys.argv[1:] or ["vftlp", "ramp", "tlp_iv"]
    for name in wanted:
        {"vftlp": vftlp, "ramp": ramp, "tlp_iv": tlp_iv}[name]()
