"""Real-number model of the modulator, fed from block simulations at this corner."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import model_fit
import settle
import swing_gain
import waveform as wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSR = 128
FULL_SCALE = 0.5
RECORD = 2 ** 16
TONE_BIN = 37
LEAD = 64
SINE_AMPLITUDE = 0.25
LOW_LEVEL_DBFS = -60
CONDITIONS = [(1.08, 0), (1.08, 85), (1.32, 0), (1.32, 85)]
# first cycle of the comparison with the transistors, after power-up and the CMFB lead-in
COMPARE_FROM = 43
COMPARE_CYCLES = 200
MODEL_SOURCES = ["model/sdm2_model.sv", "model/sdm2_run.sv"]
# The gain tables have a point every 50 mV of output, for which a sweep step of
# 16 uV is fine enough; the swing benches of the sign-off keep their 4 uV.
SWEEP = [".param sweepstep=16u"]
# ota1 with less gain than this at the transistors' peak v1 was saturated
SATURATED_DB = 20


class BenchError(Exception):
    """A simulation or model run that failed."""


def log(text):
    print(text, flush=True)


def subcircuits(path):
    """Names of the subcircuits a netlist defines, with the lines of each."""
    bodies = {}
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name = words[1].lower()
                bodies[name] = []
            elif words and words[0].lower() == ".ends":
                name = None
            elif name:
                bodies[name].append(line)
    return bodies


def expand(path, provided, seen=()):
    """Deck lines with its includes inlined, less the cells the netlist provides."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        text = handle.read().splitlines()
    for line in text:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        target = match.group(1).strip("'\"")
        if target.startswith("cells/"):
            defined = set(subcircuits(os.path.join(ROOT, target)))
            if defined and defined <= provided:
                continue
        lines.extend(expand(target, provided, seen + (path,)))
    return lines


def flatten_probes(lines, bodies):
    """Name inner nodes of an extracted cell as its flat netlist does.

    A schematic probe such as v(xint1.xota.vbn) becomes v(xint1.xota_vbn) where the
    cell of xint1 has the node xota_vbn.
    """
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    cells = {}
    for card in cards:
        words = card.split()
        if words and words[0][0] in "xX" and len(words) > 2:
            cell = [word for word in words if "=" not in word][-1].lower()
            cells[words[0].lower()] = cell

    def rename(match):
        instance, inner = match.group(1).lower(), match.group(2)
        flat = inner.replace(".", "_")
        body = bodies.get(cells.get(instance, ""), [])
        if "." in inner and any(re.search(rf"\b{re.escape(flat)}\b", text, re.IGNORECASE) for text in body):
            return f"v({instance}.{flat})"
        return match.group(0)

    return [re.sub(r"v\((x\w+)\.([\w.]+)\)", rename, line, flags=re.IGNORECASE) for line in lines]


def write_deck(name, folder, vdd, temp, header, netlist, extra=()):
    """The bench deck for this corner's process at the given supply and temperature."""
    bodies = subcircuits(netlist)
    lines = expand(f"benches/{name}.sp", set(bodies))
    title, body = lines[0], lines[1:]
    body = flatten_probes(body, bodies)
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    condition = [f".param vdd={vdd}", f".temp {temp}", *extra]
    deck = [title, f".include {header}", *condition, f".include {netlist}", *body[:end], *condition, ".end"]
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def simulate(name, folder, vdd, temp, header, netlist, extra=()):
    """Run one deck in its own folder; the log must end without an error."""
    deck = write_deck(name, folder, vdd, temp, header, netlist, extra)
    log(f"  {name} at {vdd} V, {temp} C")
    with open(os.path.join(folder, "run.log"), "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"{name} failed at {vdd} V, {temp} C (see {folder}/run.log)")
    return text


def printed(text, name):
    """A figure that a deck printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times, expected once")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def weights(folder, vdd, temp, header, netlist):
    """Input and DAC weights of both integrators, and the settling of int2."""
    simulate("model_weights", folder, vdd, temp, header, netlist)
    names = ["v(clk)", "v(p2)", "v(y)", "v(inp)", "v(inn)", "v(v1p)", "v(v1n)", "v(v2p)", "v(v2n)"]
    time, data = wave.read_wrdata(os.path.join(folder, "model_weights.txt"), names)
    v1 = data["v(v1p)"] - data["v(v1n)"]
    v2 = data["v(v2p)"] - data["v(v2n)"]
    signals = {"u": data["v(inp)"] - data["v(inn)"], "v1": v1, "v2": v2}
    falls, values, bits = model_fit.cycle_samples(time, data["v(clk)"], signals, data["v(y)"])

    # the held phase 2 after the last cycle gives the last outputs
    period = float(np.median(np.diff(falls)))
    end = wave.sample(time, v1, [falls[-1] + period - model_fit.SAMPLE_LEAD])[0]
    end2 = wave.sample(time, v2, [falls[-1] + period - model_fit.SAMPLE_LEAD])[0]
    v1s = np.append(values["v1"], end)
    v2s = np.append(values["v2"], end2)

    # skip the first cycle, which starts from the operating point
    a1, b1, c1, r1 = model_fit.fit_weights(values["u"][1:], bits[1:], v1s[2:], v1s[1:-1])
    a2, b2, c2, r2 = model_fit.fit_weights(values["v1"][1:], bits[1:], v2s[2:], v2s[1:-1])
    log(f"  int1: v1 step = {a1:.4f} u - {b1:.4f} V Y {c1 * 1e3:+.2f} mV ({r1 * 1e3:.3f} mV rms misfit)")
    log(f"  int2: v2 step = {a2:.4f} v1 - {b2:.4f} V Y {c2 * 1e3:+.2f} mV ({r2 * 1e3:.3f} mV rms misfit)")

    # time int2 to 1% of its largest step, and take the length of phase 2
    rises = wave.crossings(time, data["v(p2)"], 0.5 * data["v(p2)"].max(), True)
    drops = wave.crossings(time, data["v(p2)"], 0.5 * data["v(p2)"].max(), False)
    steps = np.abs(np.diff(v2s))[1:]
    largest = 1 + int(np.argmax(steps))
    start = rises[rises > falls[largest]][0]
    stop = drops[drops > start][0]
    final = wave.sample(time, v2, [stop - settle.FEEDTHROUGH])[0]
    settle2 = settle.last_exit(time, v2, start, stop - settle.FEEDTHROUGH, final, 0.01 * steps[largest - 1])
    phase2 = float(np.median([drops[drops > rise][0] - rise for rise in rises if np.any(drops > rise)]))
    if settle2 is None:
        raise BenchError("int2 never left its 1% band, so its step was not seen")
    log(f"  int2 settles to 1% in {settle2 * 1e9:.1f} ns; phase 2 lasts {phase2 * 1e9:.1f} ns")
    return {"input_weight1": a1, "dac_weight1": b1, "offset1": c1, "input_weight2": a2, "dac_weight2": b2,
            "offset2": c2, "residue2": model_fit.settle_residue(settle2, phase2, 0.01)}, phase2


def swing_and_settling(folder, vdd, temp, header, netlist, phase2):
    """Gain against swing of both OTAs, and the settling of int1."""
    parameters = {}
    for stage in (1, 2):
        name = f"ota{stage}_swing"
        where = os.path.join(folder, name)
        simulate(name, where, vdd, temp, header, netlist, SWEEP)
        vin, vout = swing_gain.read_halves(os.path.join(where, f"{name}_pos.txt"), os.path.join(where, f"{name}_neg.txt"))
        parameters[f"gain{stage}"] = model_fit.gain_table(vin, vout)

    where = os.path.join(folder, "int1_settle")
    simulate("int1_settle", where, vdd, temp, header, netlist)
    time, data = wave.read_wrdata(os.path.join(where, "int1_settle.txt"), settle.COLUMNS)
    settle1, step = settle.settle_time(time, data["v(p2)"], data["v(outp)"] - data["v(outn)"])
    parameters["residue1"] = model_fit.settle_residue(settle1, phase2, settle.BAND)

    gains1 = [db for _, db in parameters["gain1"]]
    gains2 = [db for _, db in parameters["gain2"]]
    log(f"  ota1 gain {min(gains1):.1f} to {max(gains1):.1f} dB over {parameters['gain1'][0][0]:+.2f} to "
        f"{parameters['gain1'][-1][0]:+.2f} V; ota2 {min(gains2):.1f} to {max(gains2):.1f} dB")
    log(f"  int1 settles in {settle1 * 1e9:.1f} ns (step {step * 1e3:.1f} mV)")
    return parameters


def noise(folder, vdd, temp, header, netlist):
    """Input-referred noise of int1, as white noise per sample."""
    where = os.path.join(folder, "int1_noise")
    simulate("int1_noise", where, vdd, temp, header, netlist)
    inband = run_post(["noise_fold.py", "--temp", str(temp)], where, "inband_uvrms")
    log(f"  int1 noise {inband:.1f} uVrms in band")
    return {"noise_rms": inband * 1e-6 * math.sqrt(OSR)}


def run_post(command, folder, name):
    """Run a bench script on a run folder and read its figure."""
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    script = command[0]
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", script), *command[1:]], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{script} failed on {folder}")
    return printed(result.stdout, name)


def write_parameters(path, parameters, seed):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            if name.startswith("gain"):
                for volts, db in value:
                    handle.write(f"{name} {volts:.4f} {db:.4f}\n")
            else:
                handle.write(f"{name} {value:.9g}\n")
        handle.write(f"seed {seed}\n")


def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "sdm2_run.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"the model does not compile:\n{result.stdout}{result.stderr}")
    return binary


def run_model(binary, folder, arguments):
    result = subprocess.run(["vvp", "-n", binary, *arguments], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "model.log"), "a") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout or "cycles" not in result.stdout:
        raise BenchError(f"the model run failed in {folder}:\n{result.stdout[-2000:]}")


def spectrum_figure(bits, amplitude, name, extra=()):
    """Run the SNDR script on a bitstream and read one figure."""
    command = [sys.executable, os.path.join(ROOT, "scripts", "sndr.py"), bits, "--bin", str(TONE_BIN),
               "--amplitude", str(amplitude), "--fullscale", str(FULL_SCALE), "--cycles", str(RECORD), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    with open(bits + ".sndr.log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the SNDR script failed on {bits}:\n{result.stdout[-1000:]}{result.stderr[-1000:]}")
    return printed(result.stdout, name)


def sine_run(binary, folder, parameters, amplitude, seed, v1=False):
    os.makedirs(folder, exist_ok=True)
    write_parameters(os.path.join(folder, "params.txt"), parameters, seed)
    arguments = ["+model_params=params.txt", "+mode=sine", f"+amplitude={amplitude}", f"+bin={TONE_BIN}",
                 f"+cycles={RECORD}", f"+lead={LEAD}", "+bits=bits.txt"]
    if v1:
        arguments.append("+v1=v1.txt")
    run_model(binary, folder, arguments)
    return os.path.join(folder, "bits.txt")


def lockstep(binary, folder, parameters, seed, record):
    """Model v1 driven by the transistor run's input and Y, against its v1."""
    names = ["v(clk)", "v(y)", "v(inp)", "v(inn)", "v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)"]
    time, data = wave.read_wrdata(record, names)
    signals = {"u": data["v(inp)"] - data["v(inn)"],
               "v1": data["v(xdut.v1p)"] - data["v(xdut.v1n)"],
               "v2": data["v(xdut.v2p)"] - data["v(xdut.v2n)"]}
    falls, values, bits = model_fit.cycle_samples(time, data["v(clk)"], signals, data["v(y)"])

    # cycle k has phase 1 from k to k + 1/2 clock periods
    period = float(np.median(np.diff(falls)))
    cycles = np.rint(falls / period - 0.5).astype(int)
    chosen = np.nonzero(cycles >= COMPARE_FROM)[0][:COMPARE_CYCLES]
    if chosen.size != COMPARE_CYCLES or cycles[chosen[0]] != COMPARE_FROM:
        raise BenchError(f"the transistor run has {chosen.size} of the {COMPARE_CYCLES} cycles compared")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "stimulus.txt"), "w") as handle:
        handle.write(f"start {values['v1'][chosen[0]]:.9f} {values['v2'][chosen[0]]:.9f}\n")
        for index in chosen:
            handle.write(f"{values['u'][index]:.9f} {bits[index]}\n")
    parameters = dict(parameters, noise_rms=0.0)
    write_parameters(os.path.join(folder, "params.txt"), parameters, seed)
    run_model(binary, folder, ["+model_params=params.txt", "+mode=lockstep", "+stimulus=stimulus.txt", "+v1=v1.txt"])
    model = np.loadtxt(os.path.join(folder, "v1.txt"))[:COMPARE_CYCLES]
    transistor = values["v1"][chosen]
    np.savetxt(os.path.join(folder, "v1_transistor.txt"), transistor, fmt="%.9f")
    return model_fit.peak_error(transistor, model), transistor, model


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not folder or not header or not netlist:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool {tool}")
    log(f"model bench at {corner}, {vdd} V, {temp} C")

    # weights and the blocks at this corner first, so that a broken block stops
    # the bench before its transistor run
    log("weights of both integrators")
    shared, phase2 = weights(os.path.join(folder, "weights"), vdd, temp, header, netlist)
    own = (vdd, temp)
    log(f"blocks at {vdd} V, {temp:g} C")
    here = os.path.join(folder, f"vdd_{vdd}_temp_{temp:g}")
    blocks = {own: dict(shared, **swing_and_settling(here, vdd, temp, header, netlist, phase2))}

    # transistor run, then the model in lockstep with it
    log("transistor run of a -6 dBFS sine")
    where = os.path.join(folder, "transistor")
    simulate("model_sine", where, vdd, temp, header, netlist)
    binary = compile_model(os.path.join(folder, "model"))
    error, transistor, model = lockstep(binary, os.path.join(folder, "lockstep"), blocks[own], seed,
                                        os.path.join(where, "model_sine.txt"))
    log(f"  v1 peaks: transistors {transistor.max() * 1e3:+.1f} / {transistor.min() * 1e3:+.1f} mV, "
        f"model {model.max() * 1e3:+.1f} / {model.min() * 1e3:+.1f} mV")
    wave.report("swing_error_pct", error)

    # The SNDR of the model stands for the transistors only where they worked as a
    # modulator. With ota1 saturated it would describe another circuit, so the bench
    # stops here and prints no SNDR or dynamic range.
    peak = np.abs(transistor).max()
    gain = dict(blocks[own]["gain1"])
    edge = min((volts for volts in gain if abs(volts) >= peak), key=abs, default=None)
    if edge is None or gain[edge] < SATURATED_DB:
        log(f"ota1 was saturated in the transistor run (v1 peak {peak * 1e3:.0f} mV), so no SNDR is given")
        return

    # noise and comparator here, then every block at the four conditions
    blocks[own].update(noise(here, vdd, temp, header, netlist))
    where = os.path.join(folder, "comparator")
    offset = printed(simulate("comparator", where, vdd, temp, header, netlist), "offset_mv")
    shared["comparator_offset"] = offset * 1e-3
    blocks[own]["comparator_offset"] = offset * 1e-3
    log(f"  comparator offset {offset:+.3f} mV")
    for condition in CONDITIONS:
        if condition == own:
            continue
        log(f"blocks at {condition[0]} V, {condition[1]:g} C")
        where = os.path.join(folder, f"vdd_{condition[0]}_temp_{condition[1]:g}")
        blocks[condition] = dict(shared, **swing_and_settling(where, *condition, header, netlist, phase2),
                                 **noise(where, *condition, header, netlist))

    # model SNDR at the four conditions, dynamic range at this corner's own
    results = []
    for condition in CONDITIONS:
        where = os.path.join(folder, "model", f"sine_vdd_{condition[0]}_temp_{condition[1]:g}")
        bits = sine_run(binary, where, blocks[condition], SINE_AMPLITUDE, seed)
        sndr = spectrum_figure(bits, SINE_AMPLITUDE, "sndr_db")
        log(f"  model SNDR at {condition[0]} V, {condition[1]:g} C: {sndr:.2f} dB")
        results.append(sndr)
    low_amplitude = FULL_SCALE * 10 ** (LOW_LEVEL_DBFS / 20)
    bits = sine_run(binary, os.path.join(folder, "model", "low_level"), blocks[own], low_amplitude, seed)
    dynamic_range = spectrum_figure(bits, low_amplitude, "dr_db", ["--low-level-dbfs", str(LOW_LEVEL_DBFS)])
    sine_run(binary, os.path.join(folder, "model", "swing"), blocks[own], SINE_AMPLITUDE, seed, v1=True)

    wave.report("sndr_db", min(results))
    wave.report("dr_db", dynamic_range)

if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, wave.MeasureError, OSError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", flush=True)
        sys.exit(1)
