#!/usr/bin/env python3
"""Laurel-Balance model bench"""

import glob
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import figures  # noqa: E402
import parameters  # noqa: E402
from figures import BenchError  # noqa: E402

# blocks first, then the loop on transistors, whose run.log the reader wants
DECKS = [("model_ota", "model_ota.log"), ("model_buffer", "model_buffer.log"),
         ("clock_timer_act", "clock_timer_act.log"), ("loop", "run.log")]
LOOP_X = 0.4
WIDE_XS = [round(-0.8 + 0.1 * step, 1) for step in range(17)]
STATIC_SAMPLES = 40
TRANSFER_COLUMNS = ("x", "vout_v", "error_mv", "inl_pct")
TRACE_COLUMNS = ("time_us", "x", "acceleration_m_s2")
FIGURES = ["vm_error_mv", "vm_model_mv", "vm_transistor_mv", "inl_wide_pct", "gain_error_wide_pct",
           "balanced_stuck", "balanced_peak_x", "difference_stuck", "difference_peak_x",
           "freeze_stuck", "freeze_untimed_stuck"]


def progress(message):
    print(f"model: {message}", file=sys.stderr)


def write_deck(bench, folder):
    """The project's deck with the corner's header and cells in place of its title line."""
    with open(os.path.join(ROOT, "benches", f"{bench}.spice")) as handle:
        title, *body = handle.readlines()
    path = os.path.join(folder, f"{bench}.spice")
    with open(path, "w") as handle:
        handle.write(title)
        handle.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        handle.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        handle.writelines(body)
    return path


def run_spice(bench, log, folder):
    progress(f"ngspice {bench}")
    deck = write_deck(bench, folder)
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice {bench} exited with {result.returncode}")
    if re.search(r"simulation\(s\) aborted|^Error", text, re.MULTILINE):
        raise BenchError(f"ngspice {bench} reported an error, see {log}")


def transistor_error(folder):
    """Vout - (1 + x) vs/2 of the loop run, from the reader of the loop bench."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "figures.py"), "loop"],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=folder))
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError("the reader of the loop run failed")
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for name in ("vm_error_mv", "cpu_s_per_us"):
        if name not in found:
            raise BenchError(f"the reader of the loop run printed no {name}")
    progress(f"transistor loop at {float(found['cpu_s_per_us']):.2f} s of CPU per us")
    return float(found["vm_error_mv"])


def compile_model(folder):
    sources = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv")))
    target = os.path.join(folder, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", target] + sources, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_model(program, folder, parameter_file, **options):
    arguments = [f"+parameters={parameter_file}"] + [f"+{key}={value}" for key, value in options.items()]
    result = subprocess.run(["vvp", "-n", program] + arguments, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise BenchError(f"the model run {options} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return result.stdout


def static_output(output):
    samples = [float(value) for value in re.findall(r"^sample \d+ (\S+)$", output, re.MULTILINE)]
    if len(samples) != STATIC_SAMPLES:
        raise BenchError(f"the model printed {len(samples)} samples, not {STATIC_SAMPLES}")
    return figures.geometric_limit(samples)


def stuck(output, case):
    found = dict(re.findall(r"^(stuck|peak|final|held) (\S+)$", output, re.MULTILINE))
    for name in ("stuck", "peak", "final", "held"):
        if name not in found:
            raise BenchError(f"the model's {case} run printed no {name}")
    progress(f"{case}: x held at {float(found['held']):.4f}, peak {float(found['peak']):.4f}, "
             f"final {float(found['final']):.4f}")
    if found["stuck"] not in ("0", "1"):
        raise BenchError(f"the model's {case} run printed stuck {found['stuck']}")
    return int(found["stuck"]), float(found["peak"])


def write_transfer(path, vouts, supply):
    """Vout of each static point, its error against (1 + x) vs/2 and its distance from the best line."""
    xs = sorted(vouts)
    residues, _ = figures.line_residues(xs, [vouts[x] for x in xs], supply / 2)
    rows = [[f"{x:.1f}", f"{vouts[x]:.7f}", f"{(vouts[x] - (1 + x) * supply / 2) * 1e3:.4f}", f"{residue:.6f}"]
            for x, residue in zip(xs, residues)]
    figures.write_table(path, TRANSFER_COLUMNS, rows)


def check_trace(path):
    trace = figures.read_table(path, TRACE_COLUMNS)
    progress(f"{os.path.basename(path)}: {len(trace['time_us'])} samples to {trace['time_us'][-1]:.0f} us")


def model_figures(folder, supply, transistor_mv):
    values, tables = parameters.model_parameters(folder, ROOT, supply)
    parameter_file = os.path.join(folder, "model_parameters.txt")
    parameters.write_parameters(parameter_file, values, tables)
    program = compile_model(folder)

    # static points over the wide range
    vouts = {}
    for x in WIDE_XS:
        vouts[x] = static_output(run_model(program, folder, parameter_file, test="static", x=x,
                                           samples=STATIC_SAMPLES))
    progress(f"{len(vouts)} static points from x = {WIDE_XS[0]} to {WIDE_XS[-1]}")
    model_mv = (vouts[LOOP_X] - (1 + LOOP_X) * supply / 2) * 1e3
    inl, gain = figures.linearity(WIDE_XS, [vouts[x] for x in WIDE_XS], supply / 2)
    write_transfer(os.path.join(folder, "model_transfer.csv"), vouts, supply)
    found = {"vm_error_mv": model_mv - transistor_mv, "vm_model_mv": model_mv, "vm_transistor_mv": transistor_mv,
             "inl_wide_pct": inl, "gain_error_wide_pct": gain}

    # the mass taken to x = 0.8 and let go, balanced and with the charge-difference readout
    for readout in ("balanced", "difference"):
        progress(f"stiction run, {readout} readout")
        trace = os.path.join(folder, f"stiction_{readout}.csv")
        output = run_model(program, folder, parameter_file, test="stiction", readout=readout, trace=trace)
        found[f"{readout}_stuck"], found[f"{readout}_peak_x"] = stuck(output, readout)
        check_trace(trace)

    # clock stopped in c and in i at x = 0.4, then the mass taken to x = 0.8
    freezes = []
    for phase in ("c", "i"):
        progress(f"freeze run, clock stopped in {phase}")
        output = run_model(program, folder, parameter_file, test="freeze", stop_in=phase)
        freezes.append(stuck(output, f"freeze in {phase}")[0])
    found["freeze_stuck"] = max(freezes)

    # the same with the timer never acting, to show that the case can stick
    untimed = os.path.join(folder, "model_parameters_untimed.txt")
    parameters.write_parameters(untimed, dict(values, timer_delay_s=1.0), tables)
    progress("freeze run, clock stopped in i, no clock-loss timer")
    output = run_model(program, folder, untimed, test="freeze", stop_in="i")
    found["freeze_untimed_stuck"] = stuck(output, "freeze without the timer")[0]
    return found


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.exists(os.environ[name]):
                raise BenchError(f"{name} names no file")
    except (KeyError, ValueError, BenchError) as error:
        progress(f"the signoff environment is incomplete: {error}")
        return 1
    try:
        for bench, log in DECKS:
            run_spice(bench, log, folder)
        transistor_mv = transistor_error(folder)
        found = figures.checked(model_figures(folder, supply, transistor_mv))
    except (BenchError, OSError, ValueError) as error:
        progress(str(error))
        return 1

    # every figure or none
    missing = [name for name in FIGURES if name not in found]
    if missing:
        progress(f"no {', '.join(missing)}")
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    if found["freeze_stuck"] != 0:
        progress("the mass stuck with the clock stopped")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
