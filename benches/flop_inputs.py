#!/usr/bin/env python3
"""The real-number model on the pin waveforms of the flop_inputs bench, against the macro's reads."""
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from gen_benches import PINS, flop_inputs_sequence  # noqa: E402
from model import ROOT, icarus, period  # noqa: E402

WAVES = "flop_inputs_pins.txt"
# the columns that the deck writes, in order
NAMES = ["CLK"] + PINS + [f"DOUT{bit}" for bit in range(8)]
# each read is sampled this long before the rising edge after its own, as the deck's bit checks do
SAMPLE_LEAD = 200e-12


def load(path):
    """Time and one column per pin from a wrdata file, which repeats the time before each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * len(NAMES) or data.shape[0] < 10:
        raise ValueError(f"{path} holds {data.shape[1]} columns, not a time and a value for each of {len(NAMES)} pins")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]) or np.any(np.diff(time) <= 0):
        raise ValueError(f"{path} does not share one rising time axis across its vectors")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(NAMES)}


def crossings(time, wave, threshold):
    """Times and new levels (0 or 1) where a wave crosses the threshold, linearly interpolated."""
    high = wave > threshold
    events = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
        events.append((time[index] + fraction * (time[index + 1] - time[index]), int(high[index + 1])))
    return events


def logic_level(value, vdd):
    """1 above 80% of the supply, 0 below 20%, None between, as the deck's bit checks count."""
    if value > 0.8 * vdd:
        return 1
    if value < 0.2 * vdd:
        return 0
    return None


def sample_times(cycles, period):
    """Each read's sampling time: just before the rising edge after its own, at (index + 2) periods."""
    return [(index, (index + 2) * period - SAMPLE_LEAD) for index, cycle in enumerate(cycles) if cycle.op == "read"]


def events_text(time, waves, vdd, samples):
    """The model's stimulus: every pin's level at time zero, its crossings of half the supply and
    the sampling times, in time order (ns)."""
    events = []
    for name in ["CLK"] + PINS:
        events.append((0.0, 0, name, int(waves[name][0] > vdd / 2)))
        events += [(when * 1e9, 0, name, level) for when, level in crossings(time, waves[name], vdd / 2)]
    events += [(when * 1e9, 1, "SAMPLE", 0) for _, when in samples]
    events.sort()
    return "".join(f"{when:.6f} {name} {level}\n" for when, _, name, level in events)


def first_move_ns(time, waves, vdd):
    """Earliest input crossing after a rising CLK crossing, as the flip-flops' clock to Q at the pins."""
    rises = [when for when, level in crossings(time, waves["CLK"], vdd / 2) if level == 1]
    moves = sorted(when for name in PINS for when, _ in crossings(time, waves[name], vdd / 2))
    delays = []
    for rise in rises:
        later = [move for move in moves if move >= rise]
        if later:
            delays.append(later[0] - rise)
    if not delays:
        raise ValueError("no input moved after a rising clock edge")
    return min(delays) * 1e9


def model_bytes(output, count):
    """The replay's DOUT samples as strings of eight characters, bit 7 first."""
    samples = [line.split()[2] for line in output.splitlines() if line.startswith("dout ")]
    if len(samples) != count or any(len(sample) != 8 or set(sample) - set("01xz") for sample in samples):
        raise ValueError(f"the model printed {len(samples)} DOUT samples, not {count} bytes of 0, 1, x or z")
    return samples


def compare(macro, model, expected):
    """Read bits, each as (macro level or None, model character, expected level). A miss is a bit
    that the model gives as 0 or 1 while the macro reads another level or none."""
    misses = sum(1 for ours, theirs, _ in zip(macro, model, expected) if theirs in "01" and ours != int(theirs))
    unknown = sum(1 for theirs in model if theirs not in "01")
    model_right = sum(1 for _, theirs, want in zip(macro, model, expected) if theirs in "01" and int(theirs) == want)
    return misses, unknown, model_right


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        lvmode = int(float(os.environ["SIGNOFF_LVMODE"]))
        corner = os.environ["SIGNOFF_CORNER"]
        time, waves = load(folder / WAVES)
    except (KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    cycles = flop_inputs_sequence()
    samples = sample_times(cycles, period(lvmode))
    if samples[-1][1] > time[-1]:
        print(f"error: the run ends at {time[-1] * 1e9:.3f} ns, before the last sample")
        return 1
    (folder / "flop_inputs_events.txt").write_text(events_text(time, waves, vdd, samples))
    passed, output = icarus(folder, "tb_replay", [ROOT / "model" / "sram32x8.sv", ROOT / "model" / "tb_replay.sv"],
                            {"CORNER": f'"{corner}"', "EVENTS": '"flop_inputs_events.txt"', "VDD_V": vdd, "LV": lvmode})
    if not passed:
        return 1
    try:
        model = model_bytes(output, len(samples))
        delay = first_move_ns(time, waves, vdd)
    except ValueError as error:
        print(f"error: {error}")
        return 1
    macro, modelled, expected = [], [], []
    for (index, when), byte in zip(samples, model):
        for bit in range(8):
            macro.append(logic_level(np.interp(when, time, waves[f"DOUT{bit}"]), vdd))
            modelled.append(byte[7 - bit])
            expected.append((cycles[index].data >> bit) & 1)
    misses, unknown, model_right = compare(macro, modelled, expected)
    print(f"first_move_ns = {delay:.4f}")
    print(f"model_bits_ok = {model_right}")
    print(f"model_x_bits = {unknown}")
    print(f"model_known_misses = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
