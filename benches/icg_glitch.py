import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from iglatchslice import glitch, waveform  # noqa: E402

WAVEFORM = "icg_glitch.dat"
SETUP = 0.8e-9           # s, GATE and SCE to the CLK rise, 50% to 50%
HOLD = 0.2e-9
LAG = 1e-9               # longest CLK to GCLK delay taken as one pulse of a phase
TOLERANCE = 40e-12       # from the median CLK to GCLK delays, 2% of the CLK-high phase
GATED = {"icg_1": "v(gclk_1)", "icg_2": "v(gclk_2)"}
INPUTS = {"GATE": "v(gate)", "SCE": "v(sce)"}


def figures(path):
    vectors = waveform.read(path)
    wanted = ["v(clk)", "v(vpwr)", *INPUTS.values(), *GATED.values()]
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise waveform.WaveformError("%s has no %s" % (path, ", ".join(missing)))

    supply = vectors["v(vpwr)"]
    vdd = float(supply[0])
    if not vdd > 0 or max(abs(supply - vdd)) > 1e-3:
        raise waveform.WaveformError("%s: v(vpwr) is not one positive supply" % path)

    time = vectors["time"]
    clock = vectors["v(clk)"]
    inputs = {pin: vectors[name] for pin, name in INPUTS.items()}
    edges = glitch.input_edges(time, clock, inputs, vdd, SETUP, HOLD)
    idle = [" ".join(key) for key, number in sorted(edges.items()) if not number]
    if idle:
        raise waveform.WaveformError("the stimulus has no edge of %s" % ", ".join(idle))

    found = {}
    for cell, name in GATED.items():
        found[cell] = glitch.count(time, clock, list(inputs.values()), vectors[name], vdd, LAG, TOLERANCE)
    return found


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise waveform.WaveformError("no run folder: give one or set SIGNOFF_DIR")
        found = figures(Path(folder) / WAVEFORM)
    except waveform.WaveformError as error:
        print("icg_glitch: %s" % error, file=sys.stderr)
        return 1
    for cell, result in found.items():
        print("%s_pulses = %d" % (cell, result.pulses))
        print("%s_expected_pulses = %d" % (cell, result.expected))
    for cell, result in found.items():
        print("%s_glitches = %d" % (cell, result.glitches))
    return 0


if __name__ == "__main__":
    sys.exit(main())
