"""Fourth-order passive loop filter (rppd and cap_cmim) and its impedance to vtune."""

from dataclasses import dataclass, replace

import numpy as np

# values, tt
R1 = 7.94e3
C1 = 141.5e-12
C2 = 3.45e-12
R3 = 10e3
C3 = 1.44e-12
R4 = 14.4e3
C4 = 0.5e-12  # total at vtune, the VCO's input capacitance included
CVCO = 0.3e-12
C4_CMIM = C4 - CVCO

CMIM_DENSITY = 1.5e-3  # F/m^2, 1.5 fF/um^2 at typical
CMIM_AREA_LIMIT = 0.12e-6  # m^2
C4_MARGIN = 0.2e-12


@dataclass(frozen=True)
class LoopFilter:
    """Pump node with C2 and R1-C1 to ground, then R3 to C3, then R4 to C4 at vtune."""

    r1: float = R1
    c1: float = C1
    c2: float = C2
    r3: float = R3
    c3: float = C3
    r4: float = R4
    c4: float = C4
    cvco: float = CVCO

    def __post_init__(self):
        for name in ("r1", "c1", "c2", "r3", "c3", "r4", "c4", "cvco"):
            value = getattr(self, name)
            if not isinstance(value, (int, float, np.floating)) or not np.isfinite(value):
                raise ValueError(f"loop filter: {name} = {value!r} is not a number")
        for name in ("r1", "c1", "c2", "r3", "c3", "r4", "c4"):
            if getattr(self, name) <= 0:
                raise ValueError(f"loop filter: {name} = {getattr(self, name)!r} must be positive")
        if not 0 <= self.cvco < self.c4:
            raise ValueError(f"loop filter: cvco {self.cvco!r} must lie in [0, c4 = {self.c4!r})")

    @property
    def c4_cmim(self):
        return self.c4 - self.cvco

    def spread(self, resistance=1.0, capacitance=1.0):
        """The same filter with every rppd scaled by `resistance` and every cap_cmim by
        `capacitance`. The VCO's share of C4 does not move with the kit's capacitor corner."""
        return replace(
            self,
            r1=self.r1 * resistance,
            r3=self.r3 * resistance,
            r4=self.r4 * resistance,
            c1=self.c1 * capacitance,
            c2=self.c2 * capacitance,
            c3=self.c3 * capacitance,
            c4=self.c4_cmim * capacitance + self.cvco,
        )

    def cmim_area(self, density=CMIM_DENSITY):
        """Drawn cap_cmim area in m^2."""
        return (self.c1 + self.c2 + self.c3 + self.c4_cmim) / density

    def state_space(self):
        """(a, b, c) of dx/dt = a x + b i_pump, vtune = c x.

        x = (v2, v1, v3, v4): pump node on C2, C1's own voltage, C3 node, vtune on C4.
        """
        g1, g3, g4 = 1 / self.r1, 1 / self.r3, 1 / self.r4
        a = np.array([
            [-(g1 + g3) / self.c2, g1 / self.c2, g3 / self.c2, 0.0],
            [g1 / self.c1, -g1 / self.c1, 0.0, 0.0],
            [g3 / self.c3, 0.0, -(g3 + g4) / self.c3, g4 / self.c3],
            [0.0, 0.0, g4 / self.c4, -g4 / self.c4],
        ])
        b = np.array([1 / self.c2, 0.0, 0.0, 0.0])
        c = np.array([0.0, 0.0, 0.0, 1.0])
        return a, b, c

    def impedance(self, f):
        """vtune over pump current (ohm) at frequency f (Hz), f > 0."""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z_c4_branch = self.r4 + 1 / (s * self.c4)
        z_c3_node = 1 / (s * self.c3 + 1 / z_c4_branch)
        z_r3_branch = self.r3 + z_c3_node
        z_pump = 1 / (s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1)) + 1 / z_r3_branch)
        return z_pump * (z_c3_node / z_r3_branch) * (1 / (s * self.c4) / z_c4_branch)

    def corners(self):
        """Zero and pole frequencies (Hz) of the placement: R1C1 zero, C2 pole, R3C3, R4C4."""
        c_series = self.c1 * self.c2 / (self.c1 + self.c2)
        return {
            "zero": 1 / (2 * np.pi * self.r1 * self.c1),
            "pole_c2": 1 / (2 * np.pi * self.r1 * c_series),
            "pole_r3c3": 1 / (2 * np.pi * self.r3 * self.c3),
            "pole_r4c4": 1 / (2 * np.pi * self.r4 * self.c4),
        }

    def check_realistic(self):
        """Raise if the filter can't be drawn within its area or leaves too little of C4."""
        if self.cmim_area() > CMIM_AREA_LIMIT:
            raise ValueError(f"loop filter: {self.cmim_area() * 1e12:.0f} um^2 of cap_cmim "
                             f"exceeds {CMIM_AREA_LIMIT * 1e12:.0f} um^2")
        if self.c4_cmim < C4_MARGIN * (1 - 1e-9):
            raise ValueError(f"loop filter: C4 holds {self.c4_cmim * 1e12:.3f} pF of cap_cmim "
                             f"beyond the VCO, below {C4_MARGIN * 1e12:.1f} pF")


def nominal(cvco=CVCO):
    """The design values, with C4's drawn part kept when the VCO's capacitance differs."""
    return LoopFilter(c4=C4 - CVCO + cvco, cvco=cvco)
