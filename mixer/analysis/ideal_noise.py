import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bench import spice, tones
from mixer.analysis import ideal, noise, switching

DECK = spice.ROOT / "mixer" / "ideal_noise.sp"
GAIN_SETTLING = 2e-9
RECORD = 16e-6

# 1 mohm stands for no resistor; 50 ohm doubles the added noise of the quad
SERIES_RESISTANCES = (1e-3, 50.0)
TOLERANCE_DB = 0.3


def deck_text(settings):
    """The ideal noise bench with its defaults replaced and its control files named in full."""
    return spice.includes_in_full(ideal.deck_text(settings, DECK), DECK.parent, 2, DECK.name)


def gain(folder):
    """IF at the IF frequency over the source EMF at the RF, fitted with the square drive's products."""
    waves = tones.read_waveform(Path(folder) / "noise_gain.dat")
    emf = tones.fit_tones(waves["time"], waves["vsrc"], [switching.F_RF], start=GAIN_SETTLING)
    return ideal.product(waves, "vif", switching.F_IF, GAIN_SETTLING) / float(emf.amplitudes[0])


def run(name, series_resistance, record, run_root):
    """One noise run of the ideal quad; the figures of the noise bench's own measurement."""
    run_dir = noise.clear_run(Path(run_root) / name)
    deck = run_dir / "ideal_noise.sp"
    deck.write_text(deck_text({"rswitch": series_resistance, "tnoise": record}))
    spice.run(deck, run_dir)
    measured = gain(run_dir)
    return {**noise.measure(run_dir, measured), "gain_emf_db": 20 * math.log10(measured)}


def run_all(run_root, record=RECORD, workers=2):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {resistance: pool.submit(run, f"r{resistance:g}", resistance, record, run_root)
                   for resistance in SERIES_RESISTANCES}
        return {resistance: future.result() for resistance, future in futures.items()}
