import math
import os
import re
import sys

from measure.waves import MeasureError, logged_values, report, run_folder

BOLTZMANN = 1.380649e-23
SAMPLING_CAPACITORS = (0.1e-12, 0.1e-12)  # Cs1, Cs2
ERROR_GAIN_SQUARED = 1.61  # G_e^2 at 50 fF of vx parasitic
RESISTOR_LIMITS = (0.8, 1.25)  # rppd density over 4kTR


def temperature_kelvin(log_text, environ):
    """The run's temperature: $SIGNOFF_TEMP, else the one ngspice printed."""
    if environ.get("SIGNOFF_TEMP"):
        try:
            celsius = float(environ["SIGNOFF_TEMP"])
        except ValueError:
            raise MeasureError(f"SIGNOFF_TEMP = {environ['SIGNOFF_TEMP']} is not a number") from None
    else:
        found = set(re.findall(r"Doing analysis at TEMP = (\S+)", log_text))
        if len(found) != 1:
            raise MeasureError("no single analysis temperature in the log and no SIGNOFF_TEMP")
        celsius = float(found.pop())
    return celsius + 273.15


def estimate(values, kelvin):
    """Input-referred noise figures from the logged .noise results."""
    kt = BOLTZMANN * kelvin
    if values["gain_dc"] <= 0 or values["onoise_total"] <= 0 or values["rppd_ohm"] <= 0:
        raise MeasureError("gain, output noise and resistance must be positive")
    resistor_ratio = values["rppd_density"] / (4 * kt * values["rppd_ohm"])
    low, high = RESISTOR_LIMITS
    if not low <= resistor_ratio <= high:
        raise MeasureError(f"rppd noise is {resistor_ratio:.3g} of 4kTR, so .noise does not see poly resistor noise")
    comparator = values["onoise_total"] / values["gain_dc"]
    sampled = sum(kt / capacitance for capacitance in SAMPLING_CAPACITORS)
    total = math.sqrt(sampled + ERROR_GAIN_SQUARED * comparator**2)
    return {
        "temperature_c": kelvin - 273.15,
        "rppd_noise_ratio": resistor_ratio,
        "gain_third_stage": values["gain_dc"],
        "v_nc_uv": comparator * 1e6,
        "ktc_uv": math.sqrt(sampled) * 1e6,
        "input_uv": total * 1e6,
    }


def main(argv=None):
    folder = run_folder(argv)
    log = folder / "run.log"
    values = logged_values(log, ["gain_dc", "onoise_total", "rppd_ohm", "rppd_density"])
    figures = estimate(values, temperature_kelvin(log.read_text(errors="replace"), os.environ))
    print("note: input_uv is an estimate from .noise of the comparator, referred to the input, plus kT/C of Cs1 and Cs2")
    report(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"noise: {error}")
