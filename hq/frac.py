"""Fractional-N accumulator, dither and DTC gain calibration, bit-exact with hq_ctrl"""

FRACTION_BITS = 16
MODULUS = 1 << FRACTION_BITS
RESIDUE_BITS = 10
GAIN_FRACTION_BITS = 8
CODE_MAX = 255

# dither generator, x^15 + x^14 + 1
DITHER_BITS = 15
DITHER_SEED = 0x2A5B

# DTC gain in codes per VCO period, with GAIN_FRACTION_BITS fractional bits
GAIN_RESET = 112 << GAIN_FRACTION_BITS
GAIN_MAX = (1 << 16) - 1

# sign-LMS steps in gain units: a fast gear and a middle one for the first updates after a new N or F,
# then a fine one
FAST_STEP = 256
MIDDLE_STEP = 64
FINE_STEP = 16
FAST_UPDATES = 128
MIDDLE_UPDATES = 256

# Near an integer N the residue moves too slowly for the sign-LMS, because the loop follows it. The gain
# is then learned with F moved by LEARN_OFFSET towards the middle, for LEARN_UPDATES updates, scaled by
# the ratio of the two N_frac, and held. Lock is shown SETTLE_UPDATES updates after F is taken, once the
# loop has followed the step of 1/(8 N) in frequency.
LEARN_OFFSET = 1 << 13
LEARN_UPDATES = 320
SETTLE_UPDATES = 128
LEARN_SCALE_BITS = 16
LEARN_SCALE = {whole: round((1 << LEARN_SCALE_BITS) * LEARN_OFFSET / (MODULUS * whole)) for whole in range(8, 13)}

# DTC code while the mode is off
IDLE_CODE = 0


def split(n_frac):
    """(N, F) of a fractional ratio, F rounded to the nearest 2^-16."""
    whole = int(n_frac)
    fraction = round((n_frac - whole) * MODULUS)
    if fraction == MODULUS:
        whole, fraction = whole + 1, 0
    return whole, fraction


def ratio(divide, fraction):
    return divide + fraction / MODULUS


def moves_fast(fraction):
    """True where the residue moves at least LEARN_OFFSET a period, so the sign-LMS converges."""
    return LEARN_OFFSET <= fraction < MODULUS - LEARN_OFFSET


def dither_step(state):
    """(bit, next state) of the dither generator."""
    feedback = ((state >> 14) ^ (state >> 13)) & 1
    return state & 1, ((state << 1) | feedback) & ((1 << DITHER_BITS) - 1)


class Accumulator:
    """One update a reference period, at ref's falling edge.

    The update gives the code for the next ref edge from the gain as it stands, then adapts the gain from
    bb and the residue that delayed the last ref edge, and last adds F and the dither to pick the next
    modulus. The logic
    hands that modulus to the divider at the next rising edge, and hq_counter loads it at fb's falling
    edge and runs the fb period after it on it, so a modulus sets the period that ends two edges after
    the next one. The code for the next edge therefore comes from the accumulator as it was one update
    ago: a delay of (2^16 - 1 - acc) / 2^16 VCO periods, because fb arrives acc / 2^16 periods early
    against a divider of N_frac.

    adapt is the logic's permission (locked, reference present); the gain moves only where the
    accumulator's input moves the residue fast. A slow F is learned at F + LEARN_OFFSET (or F -
    LEARN_OFFSET near the next integer) and taken after LEARN_UPDATES updates there; learning ends
    SETTLE_UPDATES updates later.
    """

    def __init__(self, divide, fraction, seed=DITHER_SEED, gain=GAIN_RESET):
        if seed % (1 << DITHER_BITS) == 0:
            raise ValueError("the dither seed must not be zero")
        self.lfsr = seed % (1 << DITHER_BITS)
        self.gain = gain
        self.updates = 0
        self.residue = MODULUS - 1 >> (FRACTION_BITS - RESIDUE_BITS)
        self.code = IDLE_CODE
        self.acc_previous = 0
        self.divide = self.fraction = None
        self.start(divide, fraction)

    @staticmethod
    def check(divide, fraction):
        """Refuse a channel that the logic refuses: N outside 8 to 12, F outside 16 bits, or 12 with F > 0."""
        if divide not in range(8, 13):
            raise ValueError(f"N must be 8 to 12, not {divide!r}")
        if not 0 <= fraction < MODULUS:
            raise ValueError(f"F must be 0 to {MODULUS - 1}, not {fraction!r}")
        if divide == 12 and fraction:
            raise ValueError("N = 12 takes no fraction, since N + 1 would be 13")

    def start(self, divide, fraction):
        """A calibration starts: the accumulator restarts from zero, and the fast gear with a new N or F."""
        self.check(divide, fraction)
        if (divide, fraction) != (self.divide, self.fraction):
            self.updates = 0
        self.divide = divide
        self.fraction = fraction
        self.acc = 0
        self.last_dither = 0
        self.modulus = divide
        self.learned = 0
        self.learning = fraction != 0 and not moves_fast(fraction)
        if not self.learning:
            self.input = fraction
        elif fraction < LEARN_OFFSET:
            self.input = fraction + LEARN_OFFSET
        else:
            self.input = fraction - LEARN_OFFSET

    def restart_gear(self):
        """Back to the fast gear."""
        self.updates = 0

    def _dither(self):
        bit, self.lfsr = dither_step(self.lfsr)
        return bit

    def adapt(self, bb, high=None):
        """Sign-LMS on the applied residue's half (high) and bb (1 when fb rose before delayed ref)."""
        if self.updates < FAST_UPDATES:
            step = FAST_STEP
        elif self.updates < MIDDLE_UPDATES:
            step = MIDDLE_STEP
        else:
            step = FINE_STEP
        if high is None:
            high = self.residue >> (RESIDUE_BITS - 1)
        if high != bb:
            self.gain = min(self.gain + step, GAIN_MAX)
        else:
            self.gain = max(self.gain - step, 0)
        self.updates += 1

    def _take_fraction(self):
        """Leave the learning input for F, with the gain scaled by the ratio of the two N_frac."""
        if self.fraction < LEARN_OFFSET:
            self.gain = min(self.gain + (self.gain * LEARN_SCALE[self.divide] >> LEARN_SCALE_BITS), GAIN_MAX)
        else:
            self.gain = self.gain - (self.gain * LEARN_SCALE[self.divide + 1] >> LEARN_SCALE_BITS)
        self.input = self.fraction

    def update(self, bb=0, adapt=False, idle=False):
        """One reference period; returns (code, modulus). With idle (the pump off) the DTC gets IDLE_CODE."""
        adapted = adapt and moves_fast(self.input)
        high = self.residue >> (RESIDUE_BITS - 1)

        # code for the next ref edge, from the accumulator one update ago and the gain before this update
        self.residue = (MODULUS - 1 - self.acc_previous) >> (FRACTION_BITS - RESIDUE_BITS)
        self.code = min((self.residue * self.gain) >> (RESIDUE_BITS + GAIN_FRACTION_BITS), CODE_MAX)

        # learning counts adapted updates until F is taken, then every update
        take = False
        if self.learning and (adapted or self.learned >= LEARN_UPDATES):
            take = self.learned == LEARN_UPDATES - 1
            if self.learned == LEARN_UPDATES + SETTLE_UPDATES - 1:
                self.learning = False
            self.learned += 1

        # the update that takes F scales the gain in place of a step
        if take:
            self._take_fraction()
            self.updates += 1
        elif adapted:
            self.adapt(bb, high)

        # next modulus; the dither enters as d_k - d_(k-1), so its sum stays bounded, and is off with no input
        dither = self._dither() if self.input else 0
        total = self.acc + self.input + dither - self.last_dither
        self.last_dither = dither
        self.acc_previous = self.acc
        self.acc = total % MODULUS
        self.modulus = self.divide + (total >> FRACTION_BITS)
        return (IDLE_CODE if idle else self.code), self.modulus


class Dtc:
    """DTC as the model sees it: delay of a code, with its step, INL, gain error and white jitter.

    The behavioural form has a bow of bow_steps steps at mid-code, zero at both ends, so it has no linear
    part for the gain calibration to take out. A measured DTC (from_delays) takes its delay of every code
    from the block deck, with step and offset from the line through both ends. The white jitter's variance
    grows linearly with the code, from jitter_zero at code 0 to jitter at full code.
    """

    def __init__(self, step, bow_steps=0.0, gain_error=0.0, jitter=0.0, offset=0.0, delays=None, jitter_zero=0.0):
        if not step > 0:
            raise ValueError(f"the DTC step must be positive, not {step!r}")
        self.step = float(step)
        self.bow_steps = float(bow_steps)
        self.gain_error = float(gain_error)
        self.jitter = float(jitter)
        self.offset = float(offset)
        self.jitter_zero = float(jitter_zero)
        if not 0 <= self.jitter_zero <= self.jitter or self.jitter_zero and not self.jitter:
            raise ValueError(f"the jitter at code 0 must lie from 0 to the jitter at full code, not {jitter_zero!r}")
        self.delays = None
        if delays is not None:
            delays = [float(value) for value in delays]
            if len(delays) != CODE_MAX + 1:
                raise ValueError(f"a measured DTC needs {CODE_MAX + 1} delays, not {len(delays)}")
            if bow_steps or gain_error:
                raise ValueError("a measured DTC takes no bow or gain error of its own")
            self.delays = delays

    @classmethod
    def from_delays(cls, delays, jitter=0.0, jitter_zero=0.0):
        """Measured DTC: delays of codes 0 to CODE_MAX (s), step and offset from the line through both ends."""
        delays = list(delays)
        if len(delays) != CODE_MAX + 1:
            raise ValueError(f"a measured DTC needs {CODE_MAX + 1} delays, not {len(delays)}")
        step = (delays[-1] - delays[0]) / CODE_MAX
        return cls(step, jitter=jitter, offset=delays[0], delays=delays, jitter_zero=jitter_zero)

    def jitter_at(self, code):
        """rms of the white jitter at a code (s)."""
        fraction = code / CODE_MAX
        return (self.jitter_zero ** 2 * (1.0 - fraction) + self.jitter ** 2 * fraction) ** 0.5

    def inl(self, code):
        """Deviation from the straight line through both ends (s)."""
        if self.delays is not None:
            return self.delays[int(code)] - self.offset - code * self.step
        x = code / CODE_MAX
        return self.bow_steps * self.step * 4.0 * x * (1.0 - x)

    def delay(self, code, random=None):
        """Delay of code (s); random, a numpy Generator, adds the white jitter."""
        if not 0 <= code <= CODE_MAX:
            raise ValueError(f"DTC code must be 0 to {CODE_MAX}, not {code!r}")
        if self.delays is not None:
            value = self.delays[int(code)]
        else:
            value = self.offset + code * self.step * (1.0 + self.gain_error) + self.inl(code)
        if random is not None and self.jitter:
            value += self.jitter_at(code) * random.standard_normal()
        return value

    def right_gain(self, vco_period):
        """Gain in codes per VCO period that cancels the residue, in the accumulator's units."""
        return vco_period / (self.step * (1.0 + self.gain_error)) * (1 << GAIN_FRACTION_BITS)


# behavioural DTC that the mode's rows are computed with, and the requirement on its circuit
DTC_STEP = 14.5e-12
DTC_BOW_STEPS = 1.0
DTC_JITTER = 2e-12

# Step of each corner against tt, taken as a gate delay: sixteen kit inverters in the deck
# benches/blocks/dtc_spread.sp take 563.8, 798.2 and 402.7 ps (mean of rise and fall).
DTC_SPREAD = {"tt": 1.0, "ss_hot": 1.4158, "ff_cold": 0.7144}


def dtc_for(corner):
    """Behavioural DTC at a corner (a name, or anything with a name)."""
    name = getattr(corner, "name", corner)
    if name not in DTC_SPREAD:
        raise ValueError(f"no DTC figures for corner {name!r}")
    return Dtc(DTC_STEP, bow_steps=DTC_BOW_STEPS, gain_error=DTC_SPREAD[name] - 1.0, jitter=DTC_JITTER)
