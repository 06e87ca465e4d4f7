import math

from clinc.noise import Account, Pulse


class Surface:
    """Glitch figures in closed form, in place of ngspice: an output height that grows as exp(h / scale),
    linearly in width (plus bend times the square of the width in ns) and as 1 / (1 + load / 0.1 pF),
    under an immunity far above the heights."""

    def __init__(self, scale, immunity=10.0, vdd=1.0, bend=0.0):
        self.vdd, self.scale, self.level, self.bend = vdd, scale, immunity, bend
        self.threshold = 0.5 * vdd
        self.runs = 0
        self.fixed = {}
        self.account = Account()

    def run(self, width, height, load):
        self.runs += 1
        if (width, height, load) in self.fixed:
            return self.fixed[(width, height, load)]
        value = 0.02 * math.exp(height / self.scale) * (1 + 1e9 * width + self.bend * (1e9 * width) ** 2) / (1 + 1e13 * load)
        return Pulse(value, 1e-10, 0.5, height >= self.level)

    def immunity(self, width, load, heights):
        return self.level

    def immunity_near(self, width, load, estimate):
        return self.level
