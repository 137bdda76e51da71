"""Filling deck templates from benches/ and running ngspice in batch mode."""

import os
import re
import subprocess

from .waveform import MeasurementError

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
PLACEHOLDER = re.compile(r"\{\{\s*([A-Za-z_][A-Za-z0-9_]*)\s*\}\}")

# ngspice can print a failure and still exit with 0
FAILURE = re.compile(r"^\s*(error|fatal)|simulation interrupted|aborted|timestep too small",
                     re.IGNORECASE)


def fill(template, values, source="deck"):
    """The template with every {{name}} replaced by its value.

    A placeholder without a value, or a value without its placeholder, is an error, so that a
    deck and the script that fills it cannot drift apart unseen.
    """
    wanted = set(PLACEHOLDER.findall(template))
    unfilled = sorted(wanted - set(values))
    if unfilled:
        raise MeasurementError(f"{source}: no value for {', '.join(unfilled)}")
    unused = sorted(set(values) - wanted)
    if unused:
        raise MeasurementError(f"{source}: no placeholder for {', '.join(unused)}")
    text = PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)
    if "{{" in text or "}}" in text:
        raise MeasurementError(f"{source}: a placeholder is left unfilled")
    return text


def deck(name, values):
    """benches/NAME filled in."""
    path = os.path.join(BENCHES, name)
    try:
        with open(path) as handle:
            template = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from error
    return fill(template, values, os.path.join("benches", name))


def run_file(name, folder, environment=None):
    """Run NAME.sp in folder, with its log in NAME.log; return the output."""
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                            text=True, env=environment, check=False)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(output)
    failures = [line.strip() for line in output.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        reason = "; ".join(failures[:3]) or f"exit status {result.returncode}"
        raise MeasurementError(f"{os.path.join(folder, name)}.sp: ngspice failed "
                               f"(see {name}.log): {reason}")
    return result.stdout


def run(text, name, folder, environment=None):
    """Write the deck as NAME.sp in folder and run it."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(text)
    return run_file(name, folder, environment)
