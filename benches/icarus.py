import os
import subprocess

from measure.waves import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_FILES = os.path.join(ROOT, "model", "files.f")


def model_sources():
    with open(MODEL_FILES) as handle:
        return [os.path.join(ROOT, line.strip()) for line in handle if line.strip()]


def compile_bench(output, sources, top, model=True):
    """Build a vvp image of top from the given sources, after the model's unless model is False."""
    command = ["iverilog", "-g2012", "-s", top, "-o", output] + (model_sources() if model else []) + [
        os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(output):
        raise MeasureError(f"iverilog failed for {top}: {result.stderr.strip()[:400]}")
    return output


def simulate(image, *plusargs, log=None):
    """Run a vvp image; its output, which must end without an error."""
    result = subprocess.run(["vvp", "-n", image] + [f"+{argument}" for argument in plusargs],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log:
        with open(log, "w") as handle:
            handle.write(text)
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise MeasureError(f"vvp {os.path.basename(image)} failed: {text.strip()[-400:]}")
    return result.stdout
