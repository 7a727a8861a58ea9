#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py  model bench: block parameters, model and transistors
# ---------------------------------------------------------------------------
"""Model bench of kologfilter, one corner per run of signoff.

The transistors search on the calibration blocks in a deck of their own,
and the whole filter's cutoff at the code they find is the reference for
the model's cutoff.
"""

import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import kfmodel  # noqa: E402
from kfmodel import ModelError  # noqa: E402

TEMPERATURES = (0, 27, 70)
DAC_CODES = (0, 16, 32, 48, 63)
CORE_CODES = (16, 48)
TEST_CODE = 31
LOGIC_CELLS = ("buf_1", "buf_2", "mux2_1")
NGSPICE_SECONDS = 600
ICARUS_SECONDS = 300
MODEL_SOURCES = ("model/kf_model_bench.sv", "model/kf_model.sv", "rtl/kf_cal.sv")


# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_IPTAT")
    values = {name: os.environ.get(name) for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise ModelError(f"needs {', '.join(missing)} from signoff")
    return values


def logic_cells(pdk_root):
    """The kit's logic cells that kf_cal_cosim uses, as subcircuits."""
    path = os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
    if not os.path.isfile(path):
        raise ModelError(f"no sky130_fd_sc_hd netlist under $PDK_ROOT")
    text = open(path).read()
    cells = []
    for cell in LOGIC_CELLS:
        match = re.search(rf"^\.subckt sky130_fd_sc_hd__{cell} .*?^\.ends\b.*?$", text, re.M | re.S)
        if not match:
            raise ModelError(f"sky130_fd_sc_hd__{cell} is not in the kit's netlist")
        cells.append(match.group(0))
    return "\n\n".join(cells) + "\n"


def prepare(paths, root):
    folder = paths["SIGNOFF_DIR"]
    with open(os.path.join(folder, "model_corner.spice"), "w") as handle:
        handle.write(f".include {paths['SIGNOFF_HEADER']}\n")
        handle.write(f".include {paths['SIGNOFF_NETLIST']}\n")
        handle.write(f".include {os.path.join(root, 'design', 'kologfilter.spice')}\n")
        handle.write(f".param tcorner = {float(paths['SIGNOFF_TEMP']):g}\n")
        handle.write(f".param tcode = {TEST_CODE}\n")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ModelError("needs PDK_ROOT for the kit's logic cells")
    cosim = open(os.path.join(root, "benches", "kf_cal_cosim.spice")).read().replace("$ROOT", root)
    if not os.path.isfile(os.path.join(root, "build", "kf_cal_cosim.so")):
        raise ModelError("no build/kf_cal_cosim.so; run make logic-build")
    with open(os.path.join(folder, "model_logic.spice"), "w") as handle:
        handle.write(logic_cells(pdk_root) + cosim)
    for deck in ("model_blocks.sp", "model_calibration.sp", "model_response.sp"):
        shutil.copy(os.path.join(root, "benches", deck), os.path.join(folder, deck))


def write_codes(folder, name, temperatures, codes):
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(".control\n")
        handle.write(f"set temps = ( {' '.join(str(value) for value in temperatures)} )\n")
        handle.write(f"set codes = ( {' '.join(str(value) for value in codes)} )\n")
        handle.write(".endc\n")


# ---------------------------------------------------------------------------
# Simulators
# ---------------------------------------------------------------------------
def start_ngspice(folder, deck, log_name):
    handle = open(os.path.join(folder, log_name), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return process, handle


def finish_ngspice(folder, job, log_name):
    process, handle = job
    try:
        status = process.wait(timeout=NGSPICE_SECONDS)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise ModelError(f"{log_name}: ngspice ran past {NGSPICE_SECONDS} s")
    finally:
        handle.close()
    log = open(os.path.join(folder, log_name)).read()
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        raise ModelError(f"{log_name}: ngspice failed (exit {status}): {errors[:1]}")
    return log


def run_ngspice(folder, deck, log_name):
    return finish_ngspice(folder, start_ngspice(folder, deck, log_name), log_name)


def run_model(root, folder, name, parameters, code=None):
    """Builds and runs the model bench with one parameter set."""
    work = os.path.join(folder, name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "kf_model_params.svh"), "w") as handle:
        handle.write(kfmodel.overrides(parameters))
    binary = os.path.join(work, "kf_model_bench.vvp")
    build = ["iverilog", "-g2012", "-Wno-timescale", "-DKF_MODEL_PARAMS", "-I", work, "-o", binary,
             "-s", "kf_model_bench"] + [os.path.join(root, source) for source in MODEL_SOURCES]
    done = subprocess.run(build, capture_output=True, text=True, timeout=ICARUS_SECONDS)
    if done.returncode != 0:
        raise ModelError(f"{name}: iverilog failed: {(done.stderr or done.stdout).strip()[:200]}")
    command = ["vvp", "-N", binary] + ([f"+code={code}"] if code is not None else [])
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=ICARUS_SECONDS)
    log = done.stdout + done.stderr
    with open(os.path.join(work, "model.log"), "w") as handle:
        handle.write(log)
    if done.returncode != 0 or re.search(r"\berror\b", log, re.I):
        raise ModelError(f"{name}: the model run failed (exit {done.returncode})")
    return kfmodel.read_figures(log, ("model_code", "model_f3db_khz", "model_gain_1k_db"))


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
def block_names(corner_temp):
    names = []
    for temp in TEMPERATURES:
        names.append(f"iptat_t{temp}")
        for code in DAC_CODES:
            names += [f"unit_t{temp}_c{code}", f"pair_t{temp}_c{code}"]
    for temp in replica_temperatures(corner_temp):
        names += [f"residue_t{temp}", f"delay_t{temp}", f"crossing_t{temp}"]
    return names


def replica_temperatures(corner_temp):
    return sorted({corner_temp, 27})


def core_names(temperatures, codes):
    return [f"{kind}_t{temp}_c{code}" for temp in temperatures for code in codes for kind in ("gain", "f3db")]


def dac_and_threshold(temp, blocks):
    iptat = blocks[f"iptat_t{temp}"]
    units = [blocks[f"unit_t{temp}_c{code}"] for code in DAC_CODES]
    gain, fixed = kfmodel.fit_dac(DAC_CODES, units, iptat)
    slopes = [blocks[f"pair_t{temp}_c{code}"] / kfmodel.threshold_slope(temp) for code in DAC_CODES]
    n_threshold, n_threshold_slope = kfmodel.fit_log(units, slopes)
    return iptat, gain, fixed, n_threshold, n_threshold_slope


def parameters_at(temp, blocks, core, replica_temp):
    """kf_model parameters at one temperature.

    The replica's figures come from its transient at replica_temp, which is
    temp itself for a model that calibrates.
    """
    iptat, gain, fixed, n_threshold, n_threshold_slope = dac_and_threshold(temp, blocks)

    core_units = [kfmodel.unit_current(gain, fixed, code, iptat) for code in CORE_CODES]
    core_slopes = [kfmodel.core_n(unit, core[f"f3db_t{temp}_c{code}"], temp)
                   for unit, code in zip(core_units, CORE_CODES)]
    n_core, n_core_slope = kfmodel.fit_log(core_units, core_slopes)
    output_gain = 10 ** (sum(core[f"gain_t{temp}_c{code}"] for code in CORE_CODES) / len(CORE_CODES) / 20)

    # The ramp capacitance is set so that the model crosses where the
    # transistors did at the test code, with the threshold of the fit.
    replica_iptat, replica_gain, replica_fixed, replica_n, replica_n_slope = dac_and_threshold(replica_temp, blocks)
    test_unit = kfmodel.unit_current(replica_gain, replica_fixed, TEST_CODE, replica_iptat)
    threshold = kfmodel.log_slope(replica_n, replica_n_slope, test_unit) * kfmodel.threshold_slope(replica_temp)
    residue = blocks[f"residue_t{replica_temp}"]
    delay = blocks[f"delay_t{replica_temp}"]
    c_ramp = kfmodel.ramp_capacitance(test_unit, blocks[f"crossing_t{replica_temp}"], delay, threshold, residue)

    return {
        "TEMP_C": float(temp),
        "IPTAT": iptat,
        "DAC_GAIN": gain,
        "DAC_FIXED": fixed,
        "C_STATE_L": kfmodel.C_STATE,
        "C_STATE_R": kfmodel.C_STATE,
        "N_CORE_L": n_core,
        "N_CORE_R": n_core,
        "N_CORE_SLOPE": n_core_slope,
        "UNIT_REFERENCE": kfmodel.UNIT_REFERENCE,
        "OUTPUT_GAIN": output_gain,
        "K_RAMP": kfmodel.K_RAMP,
        "C_RAMP": c_ramp,
        "N_THRESHOLD": n_threshold,
        "N_THRESHOLD_SLOPE": n_threshold_slope,
        "RESET_LEVEL_V": residue,
        "CMP_DELAY_NS": delay * 1e9,
    }


def print_parameters(label, parameters):
    print(f"model_dac_gain_{label} = {parameters['DAC_GAIN']:.5f}")
    print(f"model_dac_fixed_{label} = {parameters['DAC_FIXED']:.4f}")
    print(f"model_n_core_{label} = {parameters['N_CORE_L']:.5f}")
    print(f"model_n_core_slope_{label} = {parameters['N_CORE_SLOPE']:.5f}")
    print(f"model_n_threshold_{label} = {parameters['N_THRESHOLD']:.5f}")
    print(f"model_n_threshold_slope_{label} = {parameters['N_THRESHOLD_SLOPE']:.5f}")
    print(f"model_c_ramp_pf_{label} = {parameters['C_RAMP'] * 1e12:.4f}")
    print(f"model_reset_level_uv_{label} = {parameters['RESET_LEVEL_V'] * 1e6:.2f}")
    print(f"model_cmp_delay_ns_{label} = {parameters['CMP_DELAY_NS']:.2f}")
    print(f"model_output_gain_{label} = {parameters['OUTPUT_GAIN']:.5f}")


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------
def main():
    paths = environment()
    root = os.getcwd()
    folder = paths["SIGNOFF_DIR"]
    corner_temp = int(round(float(paths["SIGNOFF_TEMP"])))
    if corner_temp not in TEMPERATURES:
        raise ModelError(f"the corner's {corner_temp} C is not one of the block temperatures {TEMPERATURES}")
    prepare(paths, root)

    # The transistors' search runs beside the block decks, two ngspice
    # processes of one thread each.
    calibration = start_ngspice(folder, "model_calibration.sp", "model_calibration.log")
    try:
        blocks_log = run_ngspice(folder, "model_blocks.sp", "model_blocks.log")
        write_codes(folder, "model_codes.spice", TEMPERATURES, CORE_CODES)
        core_log = run_ngspice(folder, "model_response.sp", "model_core.log")
    finally:
        calibration_log = finish_ngspice(folder, calibration, "model_calibration.log")

    blocks = kfmodel.read_figures(blocks_log, block_names(corner_temp))
    core = kfmodel.read_figures(core_log, core_names(TEMPERATURES, CORE_CODES))
    searched = kfmodel.read_figures(calibration_log, ("transistor_code", "transistor_done"))
    if searched["transistor_done"] != 1:
        raise ModelError("the transistors' calibration did not finish within 150 us")
    transistor_code = int(searched["transistor_code"])

    write_codes(folder, "model_codes.spice", (corner_temp,), (transistor_code,))
    reference = kfmodel.read_figures(run_ngspice(folder, "model_response.sp", "model_transistors.log"),
                                     core_names((corner_temp,), (transistor_code,)))
    transistor_khz = reference[f"f3db_t{corner_temp}_c{transistor_code}"] / 1e3

    # model at the corner
    corner = parameters_at(corner_temp, blocks, core, corner_temp)
    print_parameters("corner", corner)
    result = run_model(root, folder, "model_corner", corner)
    print(f"transistor_code = {transistor_code}")
    print(f"transistor_cutoff_khz = {transistor_khz:.4f}")
    print(f"model_code = {int(result['model_code'])}")
    print(f"model_cutoff_khz = {result['model_f3db_khz']:.4f}")
    print(f"model_gain_1k_db = {result['model_gain_1k_db']:.4f}")
    print(f"cutoff_error_pct = {kfmodel.error_pct(result['model_f3db_khz'], transistor_khz):.3f}")

    # one calibration at 27 C, then the code held over 0 to 70 C
    if corner_temp == 27:
        room = result
    else:
        room = run_model(root, folder, "model_27c", parameters_at(27, blocks, core, 27))
    held = int(room["model_code"])
    cutoffs = {27: room["model_f3db_khz"]}
    for temp in TEMPERATURES:
        if temp == 27:
            continue
        run = run_model(root, folder, f"model_{temp}c_held", parameters_at(temp, blocks, core, 27), held)
        if int(run["model_code"]) != held:
            raise ModelError(f"the held code did not reach the model at {temp} C")
        cutoffs[temp] = run["model_f3db_khz"]
    print(f"model_code_27c = {held}")
    for temp in TEMPERATURES:
        print(f"model_cutoff_{temp}c_khz = {cutoffs[temp]:.4f}")
    drifts = [kfmodel.error_pct(cutoffs[temp], cutoffs[27]) for temp in TEMPERATURES if temp != 27]
    print(f"drift_pct = {kfmodel.worst_signed(drifts):.3f}")


# ---------------------------------------------------------------------------
# Calibration across temperature and iptat, on the model only
# ---------------------------------------------------------------------------
def sweep(run_folder, scales):
    """Calibrates the model with the parameters of a typical bench run.

    The run's parameter sets at 0, 27 and 70 C are taken as they are, and
    iptat is scaled by each factor, as a resistor corner of the PTAT source
    would scale it.
    """
    root = os.getcwd()
    sets = {0: "model_0c_held", 27: "model_corner", 70: "model_70c_held"}
    work = os.path.join(root, "build", "model", "sweep")
    os.makedirs(work, exist_ok=True)
    for temp, name in sets.items():
        path = os.path.join(run_folder, name, "kf_model_params.svh")
        if not os.path.isfile(path):
            raise ModelError(f"no parameters at {path}; run make model-run first")
        base = kfmodel.parse_overrides(open(path).read())
        for scale in scales:
            parameters = dict(base, IPTAT=base["IPTAT"] * scale)
            label = f"t{temp}_iptat{int(round(scale * 100))}"
            result = run_model(root, work, label, parameters)
            print(f"model_code_{label} = {int(result['model_code'])}")
            print(f"model_cutoff_khz_{label} = {result['model_f3db_khz']:.4f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "sweep":
            sweep(sys.argv[2], [float(word) for word in sys.argv[3:]] or [0.9, 1.0, 1.1])
        else:
            main()
    except (ModelError, OSError, subprocess.SubprocessError, IndexError, ValueError) as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        sys.exit(2)
