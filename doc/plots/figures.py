"""One function per datasheet figure. Each reads its named run folders under a signoff spec folder, writes
its PNG and returns the worst figure shown, in words."""
import io

import matplotlib
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benchdata import (BenchDataError, farthest, figure, least, margin_phase, read_figures,  # noqa: E402
                       read_table, require, run_folder, signed_codes)

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (8, 5)
DPI = 100

DIM_LEVELS_MV = (10, 50, 100, 150, 200)
SENSE_LIMIT_MV = 1.0
RESIDUAL_LIMIT_MV = 0.75
CAL_SAMPLES = 8
TRIM_SAMPLES = 8
LOOP_CORNERS = ("tt", "ff_hot")
LOOP_CURRENTS_MA = (1, 20)

# the records' testbench (model/tb/warlume_model_records_tb.sv) steps the duty 2 ms after enable
STEP_AT_MS = 2.0


def _save(fig, png):
    # a 64-colour palette keeps a line plot at tens of kB, against about 100 kB as RGBA
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "doc/plots/generate.py")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(png, optimize=True, pnginfo=info)


def _limit_lines(axes, limit, label):
    axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=label)
    axes.axhline(-limit, color="black", linestyle="--", linewidth=1)


def sense_error(spec, png):
    fig, axes = plt.subplots(figsize=SIZE)
    points = []
    for corner in CORNERS:
        errors = []
        for level in DIM_LEVELS_MV:
            log = run_folder(spec, "dim", corner, vdim_mv=level) / "run.log"
            errors.append(figure(read_figures(log), "sense_error_signed_mv", log))
            points.append((errors[-1], corner, level))
        axes.plot(DIM_LEVELS_MV, errors, marker="o", color=COLOURS[corner], label=corner)

    _limit_lines(axes, SENSE_LIMIT_MV, f"limit ±{SENSE_LIMIT_MV:g} mV")
    axes.set_xlabel("vdim, D × 200 mV (mV)")
    axes.set_ylabel("sense error, kh − D × reference (mV)")
    axes.set_title("Sense error against the dimming level, 20 kHz PWM, no mismatch")
    axes.grid(True, alpha=0.3)
    axes.legend()
    _save(fig, png)
    error, corner, level = farthest(points)
    return f"largest sense error {error:+.3f} mV at {corner}, vdim {level} mV (limit 1 mV)"


def residual_offset(spec, png):
    fig, axes = plt.subplots(figsize=SIZE)
    points = []
    samples = range(1, CAL_SAMPLES + 1)
    for shift, corner in zip((-0.15, 0.0, 0.15), CORNERS):
        residuals = []
        for sample in samples:
            log = run_folder(spec, "cal", corner, sample=sample) / "run.log"
            residuals.append(figure(read_figures(log), "residual_signed_mv", log))
            points.append((residuals[-1], corner, sample))
        axes.plot([sample + shift for sample in samples], residuals, linestyle="none", marker="o",
                  color=COLOURS[corner], label=corner)

    _limit_lines(axes, RESIDUAL_LIMIT_MV, f"limit ±{RESIDUAL_LIMIT_MV:g} mV")
    axes.set_xticks(list(samples))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("residual offset, kh − vdim (mV)")
    axes.set_title("Residual offset after calibration at 200 mV")
    axes.grid(True, alpha=0.3)
    axes.legend()
    _save(fig, png)
    residual, corner, sample = farthest(points)
    return f"largest residual {residual:+.3f} mV at {corner}, sample {sample} of {CAL_SAMPLES} (limit 0.75 mV)"


def trim_transfer(spec, png):
    curves, steps, half_cells = [], [], []
    for sample in range(1, TRIM_SAMPLES + 1):
        folder = run_folder(spec, "trim", "tt", sample=sample)
        table = read_table(folder / "trim_residual.txt")
        half = read_table(folder / "trim_half.txt")
        figures = read_figures(folder / "run.log")
        if table.get("trim_code") != [float(code) for code in range(-31, 32)] or "residual" not in table:
            raise BenchDataError(f"{folder}: trim_residual.txt does not hold codes -31 to 31")
        require(half, ("half_up_mv", "half_down_mv"), folder / "trim_half.txt")
        curves.append((table["residual"], half["half_up_mv"][0], half["half_down_mv"][0]))
        steps.append(figure(figures, "lsb_mv", folder))
        half_cells += [figure(figures, "half_up_lsb", folder), figure(figures, "half_down_lsb", folder)]

    fig, (whole, centre) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    codes = list(range(-31, 32))
    for index, (residual, half_up, half_down) in enumerate(curves):
        whole.plot(codes, residual, color="tab:blue", linewidth=0.8, label="codes" if index == 0 else None)
        centre.plot(codes, residual, color="tab:blue", linewidth=0.8, marker=".", markersize=4)
        for axes in (whole, centre):
            axes.plot([0.5, -0.5], [half_up, half_down], linestyle="none", marker="D", markersize=5,
                      color="tab:orange", label="half cell" if index == 0 else None)

    # codes -3 to 3 sit at indices 28 to 34
    middle = [value for residual, up, down in curves for value in residual[28:35] + [up, down]]
    whole.set_xlabel("trim code")
    whole.set_ylabel("residual, kh − vdim (mV)")
    whole.set_title(f"Trim DAC at vdim 100 mV, tt, {TRIM_SAMPLES} samples")
    whole.legend()
    centre.set_xlim(-3.5, 3.5)
    centre.set_ylim(min(middle) - 0.5, max(middle) + 0.5)
    centre.set_xlabel("trim code (half cell at ±0.5)")
    centre.set_ylabel("residual, kh − vdim (mV)")
    centre.set_title("Codes −3 to 3")
    for axes in (whole, centre):
        axes.grid(True, alpha=0.3)
    _save(fig, png)
    return (f"DAC step {min(steps):.3f} to {max(steps):.3f} mV, half cells {min(half_cells):.3f} to "
            f"{max(half_cells):.3f} LSB, over {TRIM_SAMPLES} samples at tt")


def loop_gain(spec, png):
    fig, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    styles = {1: ":", 20: "-"}
    points = []
    for corner in LOOP_CORNERS:
        for current in LOOP_CURRENTS_MA:
            folder = run_folder(spec, "loop", corner, iled_ma=current)
            table = read_table(folder / "loop_gain.txt")
            require(table, ("frequency", "gain_db", "gain_phase"), folder / "loop_gain.txt")
            margin = figure(read_figures(folder / "run.log"), "phase_margin_deg", folder)
            points.append((margin, corner, current))
            label = f"{corner}, {current} mA, margin {margin:.1f} deg"
            gain_axes.semilogx(table["frequency"], table["gain_db"], color=COLOURS[corner],
                               linestyle=styles[current], label=label)
            phase_axes.semilogx(table["frequency"], margin_phase(table["gain_phase"]), color=COLOURS[corner],
                                linestyle=styles[current])

    gain_axes.axhline(0, color="black", linewidth=0.8)
    phase_axes.axhline(-180, color="black", linewidth=0.8)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("loop phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title("Regulation loop broken at the sink gate, trim code 0")
    gain_axes.legend(fontsize="small")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    _save(fig, png)
    margin, corner, current = least(points)
    return f"smallest phase margin {margin:.1f} deg at {corner}, {current} mA (limit 50 deg)"


def calibration_sample(spec):
    """The tt sample whose calibration counts furthest, which shows the search best."""
    points = []
    for sample in range(1, CAL_SAMPLES + 1):
        log = run_folder(spec, "cal", "tt", sample=sample) / "run.log"
        points.append((figure(read_figures(log), "code", log), sample))
    return farthest(points)[1]


def calibration_waveform(spec, png):
    sample = calibration_sample(spec)
    folder = run_folder(spec, "cal", "tt", sample=sample)
    wave = read_table(folder / "cal_wave.txt")
    require(wave, ("time", "kh", "vdim", "led_ma", "hold", "done"), folder / "cal_wave.txt")
    figures = read_figures(folder / "run.log")
    time_us = [value * 1e6 for value in wave["time"]]

    fig, panels = plt.subplots(4, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2, 2, 2]})
    panels[0].plot(time_us, [value * 1e3 for value in wave["kh"]], label="kh")
    panels[0].plot(time_us, [value * 1e3 for value in wave["vdim"]], label="vdim")
    panels[0].set_ylabel("(mV)")
    panels[0].legend(fontsize="small", loc="lower right")
    panels[1].plot(time_us, wave["led_ma"], color="tab:red")
    panels[1].set_ylabel("LED (mA)")
    panels[2].step(time_us, signed_codes(wave), where="post", color="tab:purple")
    panels[2].set_ylabel("code")
    panels[3].plot(time_us, wave["hold"], label="hold")
    panels[3].plot(time_us, wave["done"], label="done")
    panels[3].set_ylabel("(V)")
    panels[3].legend(fontsize="small", loc="center right")
    panels[3].set_xlabel("time (us)")
    panels[0].set_title(f"Calibration at enable, 200 mV, pwm high, tt, sample {sample}")
    for axes in panels:
        axes.grid(True, alpha=0.3)
    _save(fig, png)
    return (f"sample {sample} of {CAL_SAMPLES} at tt: code {figure(figures, 'code', folder):+.0f}, residual "
            f"{figure(figures, 'residual_signed_mv', folder):+.3f} mV, done after "
            f"{figure(figures, 'cal_time_us', folder):.2f} us")


def _csv(path, columns):
    """Rows of a records csv as dictionaries of floats, the text columns kept as they are."""
    if not path.is_file():
        raise BenchDataError(f"{path} is missing (make model-records)")
    lines = path.read_text().splitlines()
    header = lines[0].split(",") if lines else []
    if any(column not in header for column in columns):
        raise BenchDataError(f"{path}: columns {header}, expected {columns}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split(",")
        if len(cells) != len(header):
            raise BenchDataError(f"{path}:{number}: {line!r}")
        row = {}
        for name, cell in zip(header, cells):
            try:
                row[name] = float(cell)
            except ValueError:
                row[name] = cell
        rows.append(row)
    if not rows:
        raise BenchDataError(f"{path}: no rows")
    return rows


def model_ripple(records, png):
    rows = _csv(records / "ripple.csv", ("corner", "frequency_hz", "duty", "vdim_ripple_uv"))
    fig, axes = plt.subplots(figsize=SIZE)
    styles = {20e3: "-", 50e3: "--", 100e3: ":"}
    worst = max(rows, key=lambda row: row["vdim_ripple_uv"])
    for corner in CORNERS:
        for frequency, style in styles.items():
            points = sorted((row["duty"], row["vdim_ripple_uv"]) for row in rows
                            if row["corner"] == corner and row["frequency_hz"] == frequency)
            if not points:
                raise BenchDataError(f"ripple.csv: no {corner} run at {frequency:.0f} Hz")
            axes.plot([duty * 100 for duty, _ in points], [ripple for _, ripple in points], style,
                      color=COLOURS[corner], label=f"{corner}, {frequency / 1e3:.0f} kHz")
    axes.set_yscale("log")
    axes.set_xlabel("duty (%)")
    axes.set_ylabel("vdim ripple (uV peak to peak)")
    axes.set_title("Filter ripple against duty, model")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    _save(fig, png)
    return (f"largest ripple {worst['vdim_ripple_uv']:.1f} uV p-p at {worst['corner']}, "
            f"{worst['frequency_hz'] / 1e3:.0f} kHz, duty {worst['duty'] * 100:.0f} %")


def model_settling(records, png):
    fig, axes = plt.subplots(figsize=SIZE)
    styles = {("power", "0.5"): "-", ("power", "1"): "--", ("step", "1"): ":"}
    labels = {("power", "0.5"): "power-up, 50 %", ("power", "1"): "power-up, 100 %", ("step", "1"): "5 to 100 %"}
    final_ms = {}
    for corner in CORNERS:
        for (mode, duty), style in styles.items():
            rows = _csv(records / f"settling_{mode}_{corner}_{duty}.csv", ("time_ms", "sense_v"))
            axes.plot([row["time_ms"] for row in rows], [row["sense_v"] * 1e3 for row in rows], style,
                      color=COLOURS[corner], label=f"{corner}, {labels[(mode, duty)]}")
            final = rows[-1]["sense_v"]
            outside = [row["time_ms"] for row in rows if abs(row["sense_v"] - final) > 1e-3]
            start = STEP_AT_MS if mode == "step" else 0.0
            final_ms[(corner, mode, duty)] = (outside[-1] if outside else start) - start
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("sense voltage kh - kl (mV)")
    axes.set_title("Settling of the sense voltage, model")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, ncol=3)
    _save(fig, png)
    (corner, mode, duty), slowest = max(final_ms.items(), key=lambda item: item[1])
    return (f"slowest to within 1 mV: {slowest:.1f} ms at {corner}, {labels[(mode, duty)]} "
            f"(sampled every 10 us)")
