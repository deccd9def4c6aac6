"""The controller compiled for ngspice's d_cosim (tb/ctrl_cosim.sv, benches/ctrl_cosim.inc)."""
import subprocess

from .ctrl_tb import BenchError, cell_models, compiler_errors
from .spice import ROOT

SOURCES = ["tb/ctrl_cosim.sv", "rtl/haber_lume_ctrl.sv"]
TOP = "ctrl_cosim"
INCLUDE = "benches/ctrl_cosim.inc"
# the controller's output pins in the include, bit 0 first
TRIM_PINS = [f"trim{bit}" for bit in range(7)]
EYE_PINS = [f"eye{bit}" for bit in range(8)]


def compile_logic(folder, bit_time, tx_delay, rx_phases):
    """Compile the wrapper, the controller and the kit's clock-gate model into folder/ctrl_cosim.

    The bit time, the transmitter's first clock edge and the receiver's edge after each
    transmitter edge for each code (eight values), in seconds, become the wrapper's parameters.

    The kit's model file holds every cell, so the wrapper is named as the only root: without
    -s, d_cosim takes another root module's ports and the logic never sees its pins.
    """
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / TOP
    if len(rx_phases) != 8:
        raise BenchError(f"{len(rx_phases)} receiver phases, not one a code")
    clocks = {"BIT_NS": bit_time, "TX_DELAY_NS": tx_delay,
              **{f"RX_PHASE{code}_NS": phase for code, phase in enumerate(rx_phases)}}
    for name, value in clocks.items():
        if not 0 <= value < 1e-6:
            raise BenchError(f"{name} of {value} s is no clock time")
        if name.startswith("RX_PHASE") and value >= bit_time:
            raise BenchError(f"{name} of {value} s is not within one bit")
    parameters = [f"-P{TOP}.{name}={value * 1e9:.6f}" for name, value in clocks.items()]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, *parameters, "-o", str(image),
                            *[str(ROOT / name) for name in SOURCES], *cell_models()],
                           capture_output=True, text=True)
    errors = compiler_errors(build.stderr)
    if build.returncode or errors or not image.is_file():
        raise BenchError(f"iverilog: {chr(10).join(errors) or 'exit ' + str(build.returncode)}")
    return image


def word(levels, threshold):
    """Unsigned integer from pin levels given bit 0 first."""
    return sum(1 << bit for bit, level in enumerate(levels) if level > threshold)


def signed_trim(sign_level, magnitude_levels, threshold):
    magnitude = word(magnitude_levels, threshold)
    return -magnitude if sign_level > threshold else magnitude
