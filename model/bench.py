"""Model bench: block simulations, the model's read access, and one short macro run to compare."""

import os
import re
import shutil
import subprocess
import sys

from model import blocks
from model.predict import Corner
from model.tables import SimulationError, echoed, figure, signoff_environment

MACRO_DECK = "benches/model_macro.sp"
MACRO_SCHEDULE = "benches/model_macro_schedule.csv"
MACRO_SEQUENCE = "benches/model_macro_sequence.in"
COSIM_IMAGE = "build/cosim/trim_search.vvp"


# MACRO RUN

def macro_deck(root, header, netlist_path):
    """The generated deck on the sign-off's models and netlist. The top level and
    the sequencer's table are taken from the project, and the search's image is
    copied beside the run, as the sign-off does for its own decks."""
    with open(os.path.join(root, MACRO_DECK)) as handle:
        title, *body = handle.read().splitlines()
    text = "\n".join(body)
    text = text.replace(".include cells/portless_sram.spice", f".include {os.path.join(root, 'cells/portless_sram.spice')}")
    text = text.replace('"$ROOT/build/cosim/trim_search.vvp"', '"./trim_search.vvp"')
    sequence = f'"$ROOT/{MACRO_SEQUENCE}"'
    if "./trim_search.vvp" not in text or sequence not in text:
        raise SimulationError(f"{MACRO_DECK}: search image or sequence table line not found")
    text = text.replace(sequence, f'"{os.path.join(root, MACRO_SEQUENCE)}"')
    if "$ROOT" in text:
        raise SimulationError(f"{MACRO_DECK}: a $ROOT path is left")
    return "\n".join([title, header, f".include {netlist_path}", text]) + "\n"


def macro_access(root, folder, header):
    image = os.path.join(root, COSIM_IMAGE)
    if not os.path.exists(image):
        raise SimulationError(f"{COSIM_IMAGE} is missing; run make cosim")
    shutil.copy(image, os.path.join(folder, "trim_search.vvp"))
    path = os.path.join(folder, "macro.sp")
    with open(path, "w") as handle:
        handle.write(macro_deck(root, header, os.environ["SIGNOFF_NETLIST"]))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "macro.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise SimulationError("ngspice failed on the macro run")
    values = echoed(log)
    if figure(values, "trim_done") != 1:
        raise SimulationError("the search had not finished when the accesses began")
    post = subprocess.run([sys.executable, os.path.join(root, "benches/macro_post.py"),
                           os.path.join(root, MACRO_SCHEDULE), "--access", "bit_errors"],
                          cwd=root, capture_output=True, text=True)
    if post.returncode != 0:
        raise SimulationError(f"macro_post: {post.stderr.strip()}")
    values.update(echoed(post.stdout))
    macro = {name: figure(values, name) for name in
             ("trim_code", "trim_fail", "bit_errors", "read_access_ns", "bits_timed")}
    if macro["bit_errors"] != 0:
        raise SimulationError(f"the macro run read {macro['bit_errors']:.0f} wrong bits")
    return macro


# REPORT

def main():
    root = os.getcwd()
    folder, vdd, header, netlist_text = signoff_environment()
    parameters = blocks.characterise(header, netlist_text, vdd, folder)
    corner = Corner(parameters)
    code, failed = corner.settled_code()
    read_level, write_level = corner.read_levels[code], corner.write_levels[-1]
    model_access = corner.read_access(read_level, write_level)
    if model_access is None:
        raise SimulationError(f"the model's copy fails at its own settled code {code}")
    macro = macro_access(root, folder, header)
    if macro["bits_timed"] <= 0 or macro["read_access_ns"] <= 0:
        raise SimulationError("the macro run timed no read")
    error = abs(model_access * 1e9 - macro["read_access_ns"]) / macro["read_access_ns"] * 100

    signal, current = corner.six_sigma()
    rails = corner.rails
    state = corner.copy_state(read_level, write_level)
    print(f"read_access_error_pct = {error:.2f}")
    print(f"read_access_model_ns = {model_access * 1e9:.3f}")
    print(f"read_access_macro_ns = {macro['read_access_ns']:.3f}")
    print(f"trim_code_model = {code}")
    print(f"trim_fail_model = {int(failed)}")
    print(f"trim_code_macro = {macro['trim_code']:.0f}")
    print(f"bit_errors_macro = {macro['bit_errors']:.0f}")
    print(f"v_read_v = {read_level:.4f}")
    print(f"v_write_v = {write_level:.4f}")
    print(f"read_current_ua = {corner.read_current(read_level) * 1e6:.2f}")
    print(f"static_signal_mv = {state['static'] * 1e3:.1f}")
    print(f"rail_load_p_kohm = {rails['r_p'] / 1e3:.3f}")
    print(f"rail_load_n_kohm = {rails['r_n'] / 1e3:.3f}")
    print(f"rail_tau_p_ps = {rails['tau_p'] * 1e12:.0f}")
    print(f"rail_tau_n_ps = {rails['tau_n'] * 1e12:.0f}")
    print(f"collapsed_gain = {state['gain']:.4f}")
    print(f"preset_split_mv = {state['preset'] * 1e3:.1f}")
    print(f"regeneration_tau_ps = {parameters['destination']['tau_regeneration'] * 1e12:.1f}")
    print(f"offset_mean_mv = {parameters['offset']['offset_mean'] * 1e3:.2f}")
    print(f"offset_sigma_mv = {parameters['offset']['offset_sigma'] * 1e3:.2f}")
    print(f"noise_split_mv = {parameters['noise']['noise_split'] * 1e3:.3f}")
    if corner.noise_used:
        print(f"noise_sigma_mv = {corner.noise_sigma * 1e3:.2f}")
    print(f"noise_used = {int(corner.noise_used)}")
    print(f"six_sigma_signal_mv = {signal * 1e3:.1f}")
    print(f"opposing_current_6sigma_ua = {current * 1e6:.3f}")
    print(f"opposing_signal_mv = {rails['opposing_signal'] * 1e3:.1f}")
    print(f"log10_copy_failure = {corner.log10_failure(read_level, write_level):.2f}")
    periphery = parameters["periphery"]
    for name in ("t_wp_open", "t_wp_close", "t_detect", "t_latch"):
        if periphery[name] is None:
            raise SimulationError(f"periphery figure {name} was not measured")
        print(f"{name[2:]}_ns = {periphery[name] * 1e9:.3f}")
    print(f"line_ns = {corner.line_time(read_level) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(2)
