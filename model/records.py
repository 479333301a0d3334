#!/usr/bin/env python3
"""Records of the channel model too long for CI, from the model bench's block runs.

usage: records.py RUNS OUT RST COMMAND
RUNS holds signoff's run folders of the model bench (spec/model/CORNER...), each with its
model_parameters.txt; OUT receives the records' data; RST is the table written for doc/.
The supply's coupling into vdim is simulated here on each corner's nominal run netlists
(benches/model_supply.inc), because only the power-up record needs it.
"""
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CAL = ROOT / "build/model/warlume_model_cal_tb.vvp"
RECORDS = ROOT / "build/model/warlume_model_records_tb.vvp"
SWEEP_POINTS = 1601
FREQUENCIES_HZ = (20e3, 50e3, 100e3)
DUTIES = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)
CORNERS = ("tt", "ss_cold", "ff_hot")
SUPPLY_DECK = ROOT / "benches/model_supply.inc"
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"),
                     "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SUPPLY_FIGURES = ("supply_coupling", "supply_v", "vdim_ramp_step_v", "vdim_enable_step_v")
SPICE_JOBS = 2
POWER_UP_HZ = 20e3
POWER_UP_DUTIES = (0.05, 0.5, 1.0)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{match.group(1)} reads {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"not printed: {', '.join(missing)}")
    return found


def run(vvp, parameters, *arguments, names):
    if not vvp.is_file():
        raise RecordError(f"{vvp} is missing (make model)")
    done = subprocess.run(["vvp", "-n", str(vvp), f"+params={parameters}", *arguments],
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text:
        raise RecordError(f"{vvp.name} {' '.join(arguments)} failed: {text.strip()[-300:]}")
    return figures(text, names)


def run_label(folder):
    """tt, ss_cold_sample_3 and the like, from signoff's run folder."""
    return folder.name


def parameter_sets(runs):
    found = sorted(runs.glob("spec/model/*/model_parameters.txt"))
    if not found:
        raise RecordError(f"no model_parameters.txt under {runs}/spec/model")
    return {run_label(path.parent): path for path in found}


def first_run(sets, corner):
    """The corner's run without mismatch, else its first sample."""
    for label in (corner, f"{corner}_sample_1"):
        if label in sets:
            return sets[label]
    raise RecordError(f"no run at {corner}")


def parameter_values(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and not line.startswith("#"):
            values[words[0]] = float(words[1])
    return values


def supply_deck(run_folder, c_filter):
    body = SUPPLY_DECK.read_text().replace("$ROOT", str(ROOT))
    return (f"* supply coupling into vdim\n.include {run_folder / 'header.spice'}\n"
            f".include {run_folder / 'cells.spice'}\n.include {CELLS}\n"
            f".param c_filter = {c_filter:.6e}\n{body}.end\n")


def supply_coupling(corner, parameters, spiceinit, out):
    """k_supply from a transistor run on the corner's netlists, and the parameter file that adds it."""
    folder = out / f"supply_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    c_filter = parameter_values(parameters)["filter_c2_f"]
    (folder / "supply.sp").write_text(supply_deck(parameters.parent, c_filter))
    done = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "supply.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise RecordError(f"ngspice failed on {folder / 'supply.sp'}, see supply.log")
    values = figures(log, SUPPLY_FIGURES)
    if not 0.0 < values["supply_coupling"] < 1.0:
        raise RecordError(f"{corner}: supply coupling {values['supply_coupling']:.4g} is no capacitive divider")
    extended = out / f"parameters_{corner}.txt"
    extended.write_text(pathlib.Path(parameters).read_text() + f"supply_coupling {values['supply_coupling']:.9e}\n"
                        f"vdd_v {values['supply_v']:.9e}\n")
    return corner, extended, values


def power_up(corner, parameters, duty, out):
    csv = out / f"power_up_{corner}_{duty:g}.csv"
    values = run(RECORDS, parameters, "+mode=supply", f"+frequency_hz={POWER_UP_HZ:.0f}", f"+duty={duty}",
                 f"+csv={csv}", names=("vdim_ramped_mv", "settle_1mv_ms", "settle_500uv_ms", "final_mean_error_uv"))
    return corner, duty, values


def sweep(label, parameters):
    values = run(CAL, parameters, "+mode=sweep", f"+points={SWEEP_POINTS}",
                 names=("residual_mv", "worst_raw_offset_mv", "sweep_low_mv", "sweep_high_mv"))
    return label, values


def ripple(corner, parameters, frequency, duty):
    values = run(RECORDS, parameters, "+mode=ripple", f"+frequency_hz={frequency:.0f}", f"+duty={duty}",
                 names=("vdim_ripple_uv", "vdim_mean_error_uv"))
    return corner, frequency, duty, values


def settling(corner, parameters, mode, duty, out):
    csv = out / f"settling_{mode}_{corner}_{duty:g}.csv"
    values = run(RECORDS, parameters, f"+mode={mode}", f"+duty={duty}", f"+csv={csv}",
                 names=("settle_1mv_ms", "settle_100uv_ms"))
    return corner, mode, duty, values


def table(rows, header):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(runs, out, rst, command):
    runs, out, rst = pathlib.Path(runs), pathlib.Path(out), pathlib.Path(rst)
    out.mkdir(parents=True, exist_ok=True)
    sets = parameter_sets(runs)
    nominal = {corner: first_run(sets, corner) for corner in CORNERS}

    workers = int(os.environ.get("RECORD_JOBS", os.cpu_count() or 1))
    spiceinit = runs / "spice/.spiceinit"
    if not spiceinit.is_file():
        raise RecordError(f"{spiceinit} is missing")
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(workers, SPICE_JOBS)) as pool:
        supplies = [pool.submit(supply_coupling, corner, path, spiceinit, out) for corner, path in nominal.items()]
        supplies = [future.result() for future in supplies]

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        powers = [pool.submit(power_up, corner, path, duty, out) for corner, path, _ in supplies
                  for duty in POWER_UP_DUTIES]
        sweeps = [pool.submit(sweep, label, path) for label, path in sets.items()]
        ripples = [pool.submit(ripple, corner, path, frequency, duty) for corner, path in nominal.items()
                   for frequency in FREQUENCIES_HZ for duty in DUTIES]
        settles = [pool.submit(settling, corner, path, mode, duty, out) for corner, path in nominal.items()
                   for mode, duty in (("power", 0.5), ("power", 1.0), ("step", 1.0))]
        sweeps = [future.result() for future in sweeps]
        ripples = [future.result() for future in ripples]
        settles = [future.result() for future in settles]
        powers = [future.result() for future in powers]

    with open(out / "ripple.csv", "w") as handle:
        handle.write("corner,frequency_hz,duty,vdim_ripple_uv,vdim_mean_error_uv\n")
        for corner, frequency, duty, values in ripples:
            handle.write(f"{corner},{frequency:.0f},{duty},{values['vdim_ripple_uv']:.4f},"
                         f"{values['vdim_mean_error_uv']:.4f}\n")

    sweep_rows = [(label, f"{values['residual_mv']:.3f}", f"{values['worst_raw_offset_mv']:.2f}",
                   f"{values['sweep_low_mv']:.2f} to {values['sweep_high_mv']:.2f}")
                  for label, values in sorted(sweeps)]
    worst = max(sweeps, key=lambda item: item[1]["residual_mv"])
    ripple_rows = [(corner, f"{frequency / 1e3:.0f}", f"{duty:g}", f"{values['vdim_ripple_uv']:.1f}",
                    f"{values['vdim_mean_error_uv']:.2f}")
                   for corner, frequency, duty, values in ripples if duty in (0.1, 0.5, 0.9)]
    settle_rows = [(corner, {"power": "from power-up", "step": "duty 5 to 100 %"}[mode], f"{duty * 200:g} mV",
                    f"{values['settle_1mv_ms']:.2f}", f"{values['settle_100uv_ms']:.2f}")
                   for corner, mode, duty, values in settles]
    supply_rows = [(corner, f"{values['supply_v']:.2f}", f"{values['supply_coupling'] * 1e3:.3f}",
                    f"{values['vdim_ramp_step_v'] * 1e3:.3f}", f"{values['vdim_enable_step_v'] * 1e3:.3f}")
                   for corner, _, values in supplies]
    power_rows = [(corner, f"{duty * 200:g} mV", f"{values['vdim_ramped_mv']:.3f}", f"{values['settle_1mv_ms']:.2f}",
                   f"{values['settle_500uv_ms']:.2f}", f"{values['final_mean_error_uv']:.0f}")
                  for corner, duty, values in powers]

    rst.write_text(f"""Model records
=============

These tables are written by ``{command}``. The model takes its parameters from the model bench's
block runs (warlume_ea extracted from its layout, the other blocks as schematics) at each corner and
mismatch sample, and every figure below comes from the model, except the table of the supply's
coupling, which comes from transistor runs.

Residual offset over the trim range
-----------------------------------

The raw offset is swept over {SWEEP_POINTS} points across the whole trim range of each run, and each point
is calibrated by the sequencer's RTL against the model. The worst residual is {worst[1]['residual_mv']:.3f} mV
({worst[0]}), against the specification's 0.75 mV.

{table(sweep_rows, ("run", "worst residual (mV)", "at raw offset (mV)", "range swept (mV)"))}

Filter ripple
-------------

Peak-to-peak ripple of vdim in the periodic state after calibration, and the error of its mean
against D x 200 mV (leakage), with the 200 mV reference. The parameters are those of each
corner's run without mismatch. Every duty and frequency run is in ripple.csv beside the run's
data.

{table(ripple_rows, ("corner", "pwm (kHz)", "duty", "ripple (uV p-p)", "mean error (uV)"))}

Settling of the sense voltage
-----------------------------

Time until the sense voltage stays within 1 mV and within 0.1 mV of its final value, from enable
with the filter at zero (power-up), and after a duty step from 5 to 100 % (10 to 200 mV) with the
filter settled, with the parameters of each corner's run without mismatch.

{table(settle_rows, ("corner", "start", "final vdim", "to 1 mV (ms)", "to 0.1 mV (ms)"))}

Power-up from a supply ramp
---------------------------

The input pair's n-well sits on vdd, so a supply ramp couples charge into vdim through the pair's
gate-to-well capacitance. A supply step dV moves vdim by k_supply x dV, with k_supply =
C_coupling / (C_coupling + C_filter), and the filter then sheds the charge with its own time
constants. k_supply comes from a transistor run at each corner on the netlists of that corner's
run without mismatch (benches/model_supply.inc, warlume_ea extracted, the other blocks as
schematics), whose deck and log are kept in supply_CORNER/ beside the records' data. The
regulation loop has vdim on the filter's vdim-side capacitance (filter_c2_f), and vdd is ramped
from zero in 20 us with the amplifier off and its bias enabled at the end of the ramp. k_supply is
the rise of vdim over the ramp divided by that of the supply. The step that the enable adds
afterwards is listed for comparison and is not part of the model.

{table(supply_rows, ("corner", "vdd (V)", "k_supply (x 1e-3)", "vdim over ramp (mV)", "step at enable (mV)"))}

In the model the supply ramps from zero to the corner's supply in 20 us, in 200 steps that each
move vdim by k_supply x dV, with the filter at zero and pwm at {POWER_UP_HZ / 1e3:.0f} kHz from the start of
the ramp. The channel is enabled at the end of the ramp and calibrates. The sense voltage (kh - kl)
is averaged over each pwm period, and the settling time, counted from the start of the ramp, is
the end of the last period whose mean lies outside the band about D x 200 mV. The last column is
the mean's error in the last period, which is the calibration's residual offset and the filter's
leakage.

{table(power_rows, ("corner", "D x 200 mV", "vdim after ramp (mV)", "to 1 mV (ms)", "to 0.5 mV (ms)",
                    "final error (uV)"))}
""")
    print(f"worst sweep residual = {worst[1]['residual_mv']:.3f} mV at {worst[0]}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 5:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
