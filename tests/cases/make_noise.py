#!/usr/bin/env python3
import shutil
from pathlib import Path

HERE = Path(__file__).parent
MARK = "written by tests/cases/make_noise.py"
BOLTZMANN = 1.380649e-23
KELVIN = 85 + 273.15
RESISTOR = 25e3
GOOD = dict(gain_dc=25.0, onoise_total=1e-2, rppd_ohm=RESISTOR, rppd_density=4 * BOLTZMANN * KELVIN * RESISTOR)


def log_text(values, temperature="85.000000", extra=()):
    lines = [f"* {MARK}", f"Doing analysis at TEMP = {temperature} and TNOM = 27.000000"]
    lines += [f"{name} = {value}" if isinstance(value, str) else f"{name} = {value:.10e}" for name, value in values.items()]
    lines += list(extra)
    return "\n".join(lines) + "\n"


def write(name, text):
    folder = HERE / f"noise_{name}"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(text)


def main():
    for folder in HERE.glob("noise_*"):
        shutil.rmtree(folder)
    write("good", log_text(GOOD))
    write("double_gain", log_text(GOOD | dict(gain_dc=50.0)))
    write("silent_rppd", log_text(GOOD | dict(rppd_density=0.0)))
    write("missing_noise", log_text({name: value for name, value in GOOD.items() if name != "onoise_total"}))
    write("garbled", log_text(GOOD | dict(onoise_total="1.0e-2x")))
    write("twice", log_text(GOOD, extra=[f"onoise_total = {GOOD['onoise_total']:.10e}"]))
    write("two_temperatures", log_text(GOOD, extra=["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]))


if __name__ == "__main__":
    main()
