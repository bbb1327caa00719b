"""In-band spectrum and SNDR of a bitstream file, as far as its length allows.

Usage: python3 -m ragsum.simreport BITSTREAM [SIGNAL_HZ]
"""

import math
import sys

import numpy as np

from ragsum import bits as bitfile
from ragsum import spectrum

SAMPLE_RATE = 5e6
BAND = 39e3


def shortest_record(sample_rate=SAMPLE_RATE, band=BAND):
    """Fewest samples whose band holds the DC span and a signal span on either side of a tone."""
    bins = spectrum.DC_SPAN + 2 * spectrum.SIGNAL_SPAN + 1
    return math.ceil(bins * sample_rate / band)


def signal_bin(samples, sample_rate=SAMPLE_RATE, band=BAND):
    """The tone's bin: the lowest one clear of the DC span once the record is long
    enough for SNDR, three periods otherwise."""
    return spectrum.DC_SPAN + spectrum.SIGNAL_SPAN + 1 if samples >= shortest_record(sample_rate, band) else 3


def report(decisions, signal_hz, sample_rate=SAMPLE_RATE, band=BAND):
    """Lines that give the in-band spectrum, then the SNDR or why there is none."""
    decisions = np.asarray(decisions, dtype=float)
    power = spectrum.power_spectrum(decisions)
    bin_hz = sample_rate / decisions.size
    top = int(np.floor(band / bin_hz))
    lines = [f"record: {decisions.size} decisions, {bin_hz:.1f} Hz a bin, {top} bins in {band / 1e3:g} kHz",
             "in-band spectrum (frequency_hz, dBFS):"]
    for k in range(top + 1):
        lines.append(f"  {k * bin_hz:9.1f} {10 * np.log10(max(power[k], 1e-30) / 0.5):8.2f}")
    needed = shortest_record(sample_rate, band)
    if decisions.size < needed:
        lines.append(f"sndr: not measured, the record is too short; the band needs at least {needed} decisions "
                     f"to hold the DC span and the tone's window, and this record has {decisions.size}")
    else:
        lines.append(f"sndr_db = {spectrum.sndr(decisions, sample_rate, band, signal_hz):.2f}")
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__.strip())
    decisions = bitfile.read_bits(argv[1])
    signal_hz = float(argv[2]) if len(argv) == 3 else signal_bin(decisions.size) * SAMPLE_RATE / decisions.size
    print("\n".join(report(decisions, signal_hz)))


if __name__ == "__main__":
    main(sys.argv)
