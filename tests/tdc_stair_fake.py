"""A TDC whose flops lean toward their previous bit, in place of ngspice for the staircase tests."""

import numpy as np

import tdc_stair


class LeaningTdc:
    """Flop k reads 1 when dt passes its threshold from below (bit 0 before) or from above (bit 1);
    the port dt is the source offset less a driver delay that moves a little over the range."""

    def __init__(self, below, above, shift=-3e-12, slope=0.002):
        self.below = np.asarray(below, dtype=float)
        self.above = np.asarray(above, dtype=float)
        self.shift = shift
        self.slope = slope
        self.cycles = 0
        self.runs = 0

    def __call__(self, name, offsets):
        bits = np.zeros(tdc_stair.FLOPS, dtype=int)
        samples = []
        for offset in offsets:
            dt = offset * (1 + self.slope) + self.shift
            bits = np.where(bits == 1, dt > self.above, dt > self.below).astype(int)
            ones = int(bits[:tdc_stair.EARLY].sum())
            if list(bits[:tdc_stair.EARLY]) != [1] * ones + [0] * (tdc_stair.EARLY - ones):
                raise AssertionError("the leaning TDC gave a code that is not a thermometer code")
            samples.append((dt, ones, int(bits[tdc_stair.EARLY])))
        self.cycles += len(offsets)
        self.runs += 1
        return samples


def line(lsb=7e-12, split_lsb=0.6, early=-1.3e-12, early_split=6.7e-12, first_bin=1.5):
    """Thresholds of each side of a line of 16 flops and early, the first bin first_bin steps wide."""
    below = np.array([-7 * lsb - (first_bin - 1) * lsb] + [(k - 7) * lsb for k in range(1, 16)] + [early])
    below[:16] += 0.3e-12 * np.sin(np.arange(16))
    split = np.full(17, split_lsb * lsb)
    split[16] = early_split
    split[:16] += 0.2e-12 * np.cos(np.arange(16))
    return below + 0.5 * split, below - 0.5 * split


class HistoryTdc(LeaningTdc):
    """The port dt also moves with the ones of the word before, as the line's load does."""

    def __init__(self, below, above, pull=0.04e-12, **options):
        super().__init__(below, above, **options)
        self.pull = pull

    def __call__(self, name, offsets):
        bits = np.zeros(tdc_stair.FLOPS, dtype=int)
        samples = []
        for offset in offsets:
            dt = offset * (1 + self.slope) + self.shift + self.pull * (bits[:tdc_stair.EARLY].sum() - 8)
            bits = np.where(bits == 1, dt > self.above, dt > self.below).astype(int)
            ones = int(bits[:tdc_stair.EARLY].sum())
            samples.append((dt, ones, int(bits[tdc_stair.EARLY])))
        self.cycles += len(offsets)
        self.runs += 1
        return samples
