#!/usr/bin/env python3
"""Runs the benches behind the datasheet's figures with signoff sim, draws the figures into doc/ and lists them
in doc/plots.rst."""
import argparse
import dataclasses
import pathlib
import subprocess
import sys
import time
from typing import Callable

import benchdata
import figures

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = "signoff/warlume.toml"

# the model's records are made by make model-records into build/model/records
RECORDS = "records"
RECORDS_FOLDER = ROOT / "build" / "model" / "records"
RECORDS_NETLIST = ("the channel's real-number model, with its parameters from the model bench's block runs "
                   "(warlume_ea extracted from layout, the other blocks from schematics)")

# signoff sim arguments of each run, bench first
RUNS = {
    "dim": ["dim", "--corner", "tt,ss_cold,ff_hot", "--at", "vdim_mv=10,50,100,150,200", "--samples", "0"],
    "cal": ["cal", "--corner", "tt,ss_cold,ff_hot", "--samples", "8"],
    "trim": ["trim", "--corner", "tt", "--samples", "8"],
    "loop": ["loop", "--corner", "tt,ff_hot", "--at", "iled_ma=1,20"],
}


@dataclasses.dataclass
class Figure:
    png: str
    title: str
    run: str
    draw: Callable
    shows: str


FIGURES = [
    Figure("sense_error.png", "Sense error against the dimming level", "dim", figures.sense_error,
           "The dim bench's sense error (kh against D times the reference, averaged over the last PWM period) "
           "at five dimming levels and the three corners, without mismatch."),
    Figure("residual_offset.png", "Residual offset after calibration", "cal", figures.residual_offset,
           "The cal bench's residual offset (kh − vdim averaged from 52 to 57 us) for each of the 8 mismatch "
           "seeds at each corner."),
    Figure("trim_transfer.png", "Trim DAC transfer", "trim", figures.trim_transfer,
           "The trim bench's residual (kh − vdim) at every code from −31 to 31 at vdim 100 mV, and the half "
           "cell of both signs at code 0, for each of the 8 mismatch seeds at tt."),
    Figure("loop_gain.png", "Regulation loop gain and phase", "loop", figures.loop_gain,
           "The loop bench's loop gain, broken between amplifier and sink gate by Tian's two injections, at "
           "1 and 20 mA at tt and ff_hot, trim code 0. The phase margin is the phase's distance above −180 "
           "degrees where the gain crosses 0 dB."),
    Figure("calibration_waveform.png", "Calibration waveform", "cal", figures.calibration_waveform,
           "The cal bench at tt for the sample whose search counts furthest: kh and vdim, the LED current, "
           "the code at the pins, hold and done. Code 0 is forced from 58 us."),
    Figure("model_ripple.png", "Filter ripple from the model", RECORDS, figures.model_ripple,
           "Peak-to-peak ripple of vdim in the periodic state against duty at 20, 50 and 100 kHz, at the "
           "three corners, from the channel's model."),
    Figure("model_settling.png", "Settling of the sense voltage from the model", RECORDS, figures.model_settling,
           "The sense voltage from enable with the filter at zero (50 and 100 % duty), and after a duty step "
           "from 5 to 100 %, at the three corners, from the channel's model."),
]


def command(run, jobs):
    if run == RECORDS:
        return ["make", "model-records"]
    return ["signoff", "sim", CONFIG, *RUNS[run], "--out", f"build/plots/{run}", "-j", str(jobs)]


def simulate(run, jobs):
    words = command(run, jobs)
    print(" ".join(words), flush=True)
    start = time.monotonic()
    done = subprocess.run(words, cwd=ROOT)
    print(f"{run}: {time.monotonic() - start:.0f} s", flush=True)
    if done.returncode != 0:
        raise SystemExit(f"{run}: signoff sim exited with {done.returncode}")


def netlist_of(spec, bench):
    folders = sorted(path for path in (spec / bench).iterdir() if path.is_dir()) if (spec / bench).is_dir() else []
    if not folders:
        raise benchdata.BenchDataError(f"{spec / bench}: no run folder")
    return benchdata.netlist_text(*benchdata.netlists(folders[0] / "cells.spice"))


def write_index(entries, jobs, path):
    lines = [
        "Datasheet figures",
        "=================",
        "",
        "These figures are drawn by doc/plots/generate.py (``make plots``) from the run folders that "
        "``signoff sim`` leaves under build/plots/. Every value comes from a simulation of the netlists named "
        "with it. The worst value shown is the one farthest toward its limit.",
        "",
    ]
    for entry, worst, netlist in entries:
        lines += [
            entry.title,
            "-" * len(entry.title),
            "",
            f".. image:: {entry.png}",
            "",
            entry.shows,
            "",
            f"Run: ``{' '.join(command(entry.run, jobs))}``",
            "",
            f"Netlists: {netlist}.",
            "",
            f"Worst value shown: {worst}.",
            "",
        ]
    path.write_text("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, passed to signoff sim as -j")
    parser.add_argument("--skip-runs", action="store_true", help="draw from the run folders already in build/plots")
    parser.add_argument("--only", nargs="*", help="PNG names to draw, the others are left as they are")
    arguments = parser.parse_args(argv)

    chosen = [entry for entry in FIGURES if not arguments.only or entry.png in arguments.only]
    if arguments.only and len(chosen) != len(arguments.only):
        raise SystemExit(f"unknown figure among {arguments.only}")
    if not arguments.skip_runs:
        for run in dict.fromkeys(entry.run for entry in chosen if entry.run != RECORDS):
            simulate(run, arguments.jobs)

    entries = []
    for entry in chosen:
        if entry.run == RECORDS:
            worst = entry.draw(RECORDS_FOLDER, ROOT / "doc" / entry.png)
            netlist = RECORDS_NETLIST
        else:
            spec = ROOT / "build" / "plots" / entry.run / "spec"
            worst = entry.draw(spec, ROOT / "doc" / entry.png)
            netlist = netlist_of(spec, RUNS[entry.run][0])
        size = (ROOT / "doc" / entry.png).stat().st_size
        print(f"doc/{entry.png}: {size // 1024} kB, {worst}")
        entries.append((entry, worst, netlist))
    if not arguments.only:
        write_index(entries, arguments.jobs, ROOT / "doc" / "plots.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
