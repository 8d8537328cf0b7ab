import os
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_figures
import model_fit
from model_figures import SETTINGS, setting_label
from model_fit import FitError
from tuning_figures import band_step_mhz, overlap_mhz
from waveform import WaveformError, read_table

DECKS = "benches/model"
FREQUENCY = 2.45e9
BUFFER_SWINGS = ["0.5", "1.0"]
TANK_TUNES = ["0.0", "0.1", "0.2", "0.3", "0.4", "0.5", "0.6", "0.7", "0.8", "0.9", "1.0", "1.1"]
CHANNEL_TUNES = ["0.0", "0.2", "0.4", "0.6", "0.8", "1.0", "1.2"]
CHANNEL_VOLTAGES = ["0.2", "0.25", "0.3", "0.35", "0.4", "0.45", "0.5", "0.55", "0.6", "0.65", "0.7", "0.75", "0.8",
                    "0.85", "0.9", "0.95", "1.0", "1.05", "1.1", "1.15", "1.2", "1.25", "1.3", "1.35", "1.4", "1.45",
                    "1.5", "1.55", "1.6"]
ENABLE_TIME = 20e-9
POWERDOWN_WINDOW = (5e-9, 19e-9)
REFERENCE_NAMES = {0.1: "0p1", 0.55: "0p55", 1.0: "1p0"}
PROCESSES = 2
# --x-initial-edge, because the counter's reset fires only on an edge of tm, which is low from the start
VERILATOR_FLAGS = ["--binary", "--timing", "--x-initial-edge", "-O0", "-CFLAGS", "-O0", "-Wno-fatal", "-Wno-lint",
                   "-Wno-style"]


class BenchError(Exception):
    pass


def environment():
    found = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        found[name] = value
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(found[name]):
            raise BenchError(f"{name} names {found[name]}, which is not a file")
    try:
        found["vdd"] = float(found["SIGNOFF_VDD"])
        found["temp"] = float(found["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    found["root"] = os.getcwd()
    return found


def prepare(setup):
    folder = setup["SIGNOFF_DIR"]
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(kit):
        raise BenchError(f"no kit .spiceinit at {kit}")
    shutil.copy(kit, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "model_cells.spice"), "w") as stream:
        stream.write(f".include {setup['SIGNOFF_HEADER']}\n.include {setup['SIGNOFF_NETLIST']}\n"
                     f".include {os.path.join(setup['root'], 'spice', 'huitone.sp')}\n")
    for name in os.listdir(os.path.join(setup["root"], DECKS)):
        shutil.copy(os.path.join(setup["root"], DECKS, name), folder)


class Runner:
    """ngspice runs, at most PROCESSES at once, each one only after those that it needs."""

    def __init__(self, folder):
        self.folder = folder
        self.environment = dict(os.environ, PDK="ihp-sg13g2")
        self.running = {}
        self.finished = set()

    def start(self, deck):
        log = open(os.path.join(self.folder, deck.replace(".sp", ".log")), "w")
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=self.folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=self.environment)
        self.running[deck] = (process, log)

    def wait_one(self):
        while True:
            for deck, (process, log) in list(self.running.items()):
                if process.poll() is not None:
                    log.close()
                    del self.running[deck]
                    self.check(deck, process.returncode)
                    self.finished.add(deck)
                    return deck
            time.sleep(0.2)

    def check(self, deck, status):
        path = os.path.join(self.folder, deck.replace(".sp", ".log"))
        with open(path, errors="replace") as stream:
            text = stream.read()
        fatal = [line for line in text.splitlines()
                 if line.lower().startswith("error") or "simulation interrupted" in line.lower()
                 or "timestep too small" in line.lower()]
        if status != 0 or fatal:
            self.stop()
            raise BenchError(f"{deck} failed (exit {status}): {fatal[0] if fatal else 'see its log'}")

    def stop(self):
        for process, log in self.running.values():
            process.kill()
            log.close()
        self.running.clear()

    def run(self, jobs):
        """jobs: [(deck, [decks it needs], action after it needs are done or None)]"""
        waiting = list(jobs)
        while waiting or self.running:
            ready = [job for job in waiting if all(need in self.finished for need in job[1])]
            if ready and len(self.running) < PROCESSES:
                deck, _, before = ready[0]
                waiting.remove(ready[0])
                if before:
                    before()
                self.start(deck)
                continue
            if not self.running:
                raise BenchError(f"{waiting[0][0]} waits on a deck that never ran")
            self.wait_one()


def path_in(folder, name):
    return os.path.join(folder, name)


def fit_bias(folder):
    with open(path_in(folder, "bias.log"), errors="replace") as stream:
        printed = model_fit.read_printed(stream.read(), [
            "bias_vvar", "bias_vplate", "bias_filt", "bias_tdiode", "bias_cs", "bias_ibuf", "bias_icm",
            "bias_output", "bias_tail", "bias_supply"])
    if printed["bias_tail"] <= 0:
        raise FitError(f"the tail carries {printed['bias_tail']:.4g} A")
    table = read_table(path_in(folder, "model_bias_enable.txt"), ["tail_current", "supply_current"])
    delay, rise = model_fit.tail_rise(table["time"], table["tail_current"], ENABLE_TIME)
    powerdown = model_fit.window_mean(table["time"], table["supply_current"], *POWERDOWN_WINDOW)
    with open(path_in(folder, "model_bias.spice"), "w") as stream:
        stream.write(f".param bias_vvar={printed['bias_vvar']:.10g} bias_vplate={printed['bias_vplate']:.10g}\n"
                     f".param bias_filt={printed['bias_filt']:.10g} bias_tdiode={printed['bias_tdiode']:.10g}\n"
                     f".param bias_ibuf={printed['bias_ibuf']:.10g} bias_icm={printed['bias_icm']:.10g}\n")
    return printed, delay, rise, powerdown


def fit_blocks(folder, bias, setup):
    printed, delay, rise, powerdown = bias

    coil = model_fit.read_point(path_in(folder, "model_coil.txt"), ["resistance", "reactance"])
    inductance, resistance = model_fit.coil(coil["resistance"], coil["reactance"], FREQUENCY)

    tunes, channels, readings, couplings = [], [], [], []
    for tune in CHANNEL_TUNES:
        for channel in CHANNEL_VOLTAGES:
            point = model_fit.read_point(path_in(folder, f"model_varactor_{tune}_{channel}.txt"),
                                         ["channel_susceptance", "coupling_susceptance"])
            coupling = model_fit.capacitance(point["coupling_susceptance"], FREQUENCY)
            tunes.append(float(tune))
            channels.append(float(channel))
            readings.append(model_fit.capacitance(point["channel_susceptance"], FREQUENCY) - coupling)
            couplings.append(coupling)
    coupling = float(np.mean(couplings))
    channel_parameters, channel_error = model_fit.fit_channel(tunes, channels, readings)
    bias_vvar = printed["bias_vvar"]

    def branch(tune):
        return model_fit.branch_capacitance(channel_parameters, coupling, tune, bias_vvar, 0.0) / 2

    enabled, disabled = [], []
    for tail, rows in (("1", enabled), ("0", disabled)):
        for code in range(4):
            rows.append([model_fit.read_point(path_in(folder, f"model_tank_tail{tail}_{code}_{tune}.txt"),
                                              ["conductance", "susceptance", "gain"]) for tune in TANK_TUNES])
    codes, spread = model_fit.band_capacitances(
        [float(tune) for tune in TANK_TUNES],
        [[model_fit.capacitance(point["susceptance"], FREQUENCY) for point in row] for row in enabled], branch)
    losses = [float(np.mean([point["conductance"] for point in row])) for row in disabled]
    if min(losses) <= 0:
        raise FitError("a band code's load has no loss with the tail off")
    pair = model_fit.pair_conductance([point["conductance"] for row in enabled for point in row],
                                      [point["conductance"] for row in disabled for point in row])
    gain = float(np.mean([point["gain"] for row in enabled for point in row]))

    outputs = []
    for swing in BUFFER_SWINGS:
        table = read_table(path_in(folder, f"model_buffer_{swing}.txt"), ["output"])
        keep = table["time"] >= 0.5 * table["time"][-1]
        outputs.append(0.5 * (table["output"][keep].max() - table["output"][keep].min()))
    limit, sharpness = model_fit.buffer_limit(gain, [float(swing) for swing in BUFFER_SWINGS], outputs)

    low, junction, step, width, tail, tail_offset, tail_width, midpoint, midpoint_slope = channel_parameters
    parameters = {
        "L_TANK_H": inductance,
        "R_COIL_OHM": resistance,
        "C_CODE0_F": codes[0], "C_CODE1_F": codes[1], "C_CODE2_F": codes[2], "C_CODE3_F": codes[3],
        "G_CODE0_S": losses[0], "G_CODE1_S": losses[1], "G_CODE2_S": losses[2], "G_CODE3_S": losses[3],
        "C_COUPLE_F": coupling,
        "V_CHANNEL_V": bias_vvar,
        "C_CHANNEL_LOW_F": low,
        "C_CHANNEL_JUNCTION_F_PER_V": junction,
        "C_CHANNEL_STEP_F": step,
        "V_CHANNEL_STEP_WIDTH_V": width,
        "C_CHANNEL_TAIL_F": tail,
        "V_CHANNEL_TAIL_OFFSET_V": tail_offset,
        "V_CHANNEL_TAIL_WIDTH_V": tail_width,
        "V_CHANNEL_MIDPOINT_V": midpoint,
        "CHANNEL_MIDPOINT_SLOPE": midpoint_slope,
        "I_TAIL_A": printed["bias_tail"],
        "G_PAIR_S": pair,
        "V_TAIL_HEADROOM_V": printed["bias_cs"],
        "T_BIAS_DELAY_S": delay,
        "T_BIAS_RISE_S": rise,
        "V_NOISE_V": model_fit.noise_amplitude(codes[0] + branch(1.0), setup["temp"]),
        "I_ENABLED_A": printed["bias_supply"],
        "I_POWERDOWN_A": powerdown,
        "BUFFER_GAIN": gain,
        "V_BUFFER_LIMIT_V": limit,
        "BUFFER_SHARPNESS": sharpness,
        "V_BUFFER_COMMON_V": printed["bias_output"],
    }
    quality = {"channel_fit_error_ff": channel_error * 1e15, "band_fit_spread_ff": spread * 1e15}
    return parameters, quality


def write_parameters(folder, parameters, vdd):
    overrides = ", ".join(f".{name}({value:.10e})" for name, value in parameters.items())
    with open(path_in(folder, "model_parameters.svh"), "w") as stream:
        stream.write(f"`define MODEL_PARAMETERS {overrides}\n`define MODEL_VDD {vdd:.6f}\n"
                     "`define MODEL_NOISE_SEED 1\n`define MODEL_TCLK_PHASE_PS 7300.0\n")


def sources(root):
    return [os.path.join(root, DECKS, "model_tb.sv"), os.path.join(root, "model", "huitone.sv"),
            os.path.join(root, "rtl", "huitone_count.sv")]


def run_tool(command, folder, log_name):
    with open(path_in(folder, log_name), "w") as log:
        try:
            result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=log, text=True)
        except FileNotFoundError:
            raise BenchError(f"{command[0]} is not installed") from None
    log_path = path_in(folder, log_name)
    with open(log_path, "a") as log:
        log.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed (exit {result.returncode}), see {log_name}")
    return result.stdout


def run_model(folder, root, mode="bench"):
    """The testbench's output from Icarus and from Verilator."""
    outputs = {}
    run_tool(["iverilog", "-g2012", "-I", folder, "-s", "model_tb", "-o", "model_tb.vvp"] + sources(root),
             folder, "icarus_build.log")
    outputs["icarus"] = run_tool(["vvp", "-n", "model_tb.vvp", f"+mode={mode}"], folder, "icarus.log")
    run_tool(["verilator"] + VERILATOR_FLAGS + ["-I" + folder, "--top-module", "model_tb", "-Mdir", "verilated"]
             + sources(root), folder, "verilator_build.log")
    outputs["verilator"] = run_tool([os.path.join(folder, "verilated", "Vmodel_tb"), f"+mode={mode}"],
                                    folder, "verilator.log")
    return outputs


def figures(folder, outputs, quality):
    transistor = {}
    for code, tune in SETTINGS:
        transistor[(code, tune)] = model_figures.measure_reference(
            path_in(folder, f"model_reference_band{code}_vt{REFERENCE_NAMES[tune]}.txt"))
    transistor_powerdown = max(model_figures.powerdown_current(path_in(folder, f"model_reference_powerdown_band{code}.txt"))
                               for code in (0, 3))
    models = {name: model_figures.read_model_output(text, name) for name, text in outputs.items()}

    found = {}
    frequency = {key: value["frequency_hz"] for key, value in transistor.items()}
    errors = [model_figures.worst_error_pct({key: value["frequency_hz"] for key, value in model["settings"].items()},
                                            frequency) for model in models.values()]
    found["freq_error_pct"] = max(errors)
    ends = [model_figures.band_ends_ghz({key: value["frequency_hz"] for key, value in model["settings"].items()})
            for model in models.values()]
    found["overlap_mhz"] = min(overlap_mhz(end) for end in ends)
    found["transistor_overlap_mhz"] = overlap_mhz(model_figures.band_ends_ghz(frequency))
    found["band_step_mhz"] = min(band_step_mhz(end) for end in ends)
    found["transistor_band_step_mhz"] = band_step_mhz(model_figures.band_ends_ghz(frequency))
    icarus, verilator = (models[name]["settings"] for name in ("icarus", "verilator"))
    found["model_simulator_spread_pct"] = model_figures.worst_error_pct(
        {key: value["frequency_hz"] for key, value in icarus.items()},
        {key: value["frequency_hz"] for key, value in verilator.items()})

    model = models["verilator"]
    found["model_amplitude_mv"] = min(value["amplitude_v"] for value in model["settings"].values()) * 1e3
    found["transistor_amplitude_mv"] = min(value["amplitude_v"] for value in transistor.values()) * 1e3
    found["model_amplitude_error_pct"] = model_figures.worst_error_pct(
        {key: value["amplitude_v"] for key, value in model["settings"].items()},
        {key: value["amplitude_v"] for key, value in transistor.items()})
    found["model_output_mv"] = min(value["output_v"] for value in model["settings"].values()) * 1e3
    found["transistor_output_mv"] = min(value["output_v"] for value in transistor.values()) * 1e3
    found["model_rise_ns"] = max(value["rise_s"] for value in model["settings"].values()) * 1e9
    found["transistor_rise_ns"] = max(value["rise_s"] for value in transistor.values()) * 1e9
    found["model_startup_ns"] = max(model["startup_s"] for model in models.values()) * 1e9
    found["model_powerdown_ua"] = max(model["powerdown_a"] for model in models.values()) * 1e6
    found["transistor_powerdown_ua"] = transistor_powerdown * 1e6
    found.update(quality)

    for key in SETTINGS:
        found[f"model_f_{setting_label(*key)}_ghz"] = model["settings"][key]["frequency_hz"] / 1e9
        found[f"transistor_f_{setting_label(*key)}_ghz"] = transistor[key]["frequency_hz"] / 1e9
    return found


def main():
    try:
        setup = environment()
        folder = setup["SIGNOFF_DIR"]
        prepare(setup)
        runner = Runner(folder)
        bias = []

        def biased():
            if not bias:
                bias.append(fit_bias(folder))

        runner.run([
            ("bias.sp", [], None),
            ("reference_a.sp", [], None),
            ("coil.sp", [], None),
            ("varactor.sp", ["bias.sp"], biased),
            ("tank.sp", ["bias.sp"], biased),
            ("buffer.sp", ["bias.sp"], biased),
            ("reference_b.sp", [], None),
        ])
        parameters, quality = fit_blocks(folder, bias[0], setup)
        write_parameters(folder, parameters, setup["vdd"])
        outputs = run_model(folder, setup["root"])
        found = figures(folder, outputs, quality)
    except (BenchError, FitError, WaveformError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
