"""Bit-true mirror of rtl/clamod_mash.sv, one method for each clock edge."""

FRAC_BITS = 16
GAIN_FRAC_BITS = 8
CODE_FRAC_BITS = FRAC_BITS + GAIN_FRAC_BITS
CODE_MAX = 255
NINT_MIN = 18
NINT_MAX = 22

_FRAC_MASK = (1 << FRAC_BITS) - 1
_CODE_FRAC_MASK = (1 << CODE_FRAC_BITS) - 1


def _word(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an int, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low}..{high}")
    return value


def nf_words(nf):
    """Split N.F into (nint, frac) with frac rounded to 16 bits."""
    if isinstance(nf, bool) or not isinstance(nf, (int, float)):
        raise TypeError(f"N.F must be a number, got {nf!r}")
    nint = int(nf)
    frac = round((nf - nint) * (1 << FRAC_BITS))
    if frac == 1 << FRAC_BITS:
        nint, frac = nint + 1, 0
    _word("nint", nint, NINT_MIN, NINT_MAX)
    if nint == NINT_MAX and frac:
        raise ValueError(f"N.F = {nf} is above {NINT_MAX}")
    return nint, frac


class Mash:
    """Register state of clamod_mash after reset.

    Call div_rise, div_fall and dtc_fall in the order the clock edges come.
    nint, frac and gain may be changed between edges, as the logic does.
    """

    def __init__(self, nint, frac, gain):
        self.nint = nint
        self.frac = frac
        self.gain = gain
        self.reset()

    @property
    def nint(self):
        return self._nint

    @nint.setter
    def nint(self, value):
        self._nint = _word("nint", value, NINT_MIN, NINT_MAX)

    @property
    def frac(self):
        return self._frac

    @frac.setter
    def frac(self, value):
        self._frac = _word("frac", value, 0, _FRAC_MASK)

    @property
    def gain(self):
        return self._gain

    @gain.setter
    def gain(self, value):
        self._gain = _word("gain", value, 0, 0xFFFF)

    def reset(self):
        self.acc1 = 0
        self.acc2 = 0
        self.carry2 = 0
        self.step_offset = 1
        self.residue = 1 << FRAC_BITS
        self.offset_delayed = 1
        self.product = 0
        self.code_next = 0
        self.error = 0
        self.offset = 1
        self.code = 0

    @property
    def p(self):
        return (self.nint - 17 + self.offset) & 0xF

    @property
    def modulus(self):
        return 16 + self.p

    @staticmethod
    def residue_plus_one(carry2, acc1):
        """Residue E2[k] - E2[k-1] plus one, in units of 2**-16."""
        return ((1 - carry2) << FRAC_BITS) | acc1

    @staticmethod
    def quantize(product, error):
        """Return (code, error) after first-order error feedback and clamping."""
        total = product + error
        return min(total >> CODE_FRAC_BITS, CODE_MAX), total & _CODE_FRAC_MASK

    def div_rise(self):
        sum1 = self.acc1 + self.frac
        carry1, acc1 = sum1 >> FRAC_BITS, sum1 & _FRAC_MASK
        sum2 = self.acc2 + acc1
        carry2, acc2 = sum2 >> FRAC_BITS, sum2 & _FRAC_MASK

        code_next, error = self.quantize(self.product, self.error)
        product = self.gain * self.residue
        offset_delayed = self.step_offset

        self.acc1, self.acc2 = acc1, acc2
        self.step_offset = carry1 + carry2 + (1 - self.carry2)
        self.carry2 = carry2
        self.residue = self.residue_plus_one(carry2, acc1)
        self.offset_delayed = offset_delayed
        self.product = product
        self.code_next, self.error = code_next, error

    def div_fall(self):
        self.offset = self.offset_delayed

    def dtc_fall(self):
        self.code = self.code_next

    def cycle(self):
        """One div_clk period in the only order the hardware allows."""
        self.div_rise()
        self.div_fall()
        self.dtc_fall()
        return self.p, self.code
