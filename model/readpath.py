"""Bitline split at sense enable and the read margin of one cell, from its block parameters.

The reading bitline loses the cell's charge Q(t), dQ/dt = I_read(V_WL(t) - dVt_access, V_BL(Q), dVt_pulldown),
and the split at SAE is the bitlines' starting imbalance plus the charge map's growth V_other(Q) - V_reading(Q),
less the droop that unselected cells' leakage gives the other bitline. A read fails where the split is smaller
than the amplifier's input-referred offset and noise.
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RectBivariateSpline

STEPS = 400
SURFACE_STEP = 0.01


@dataclass
class Side:
    """One data value: the bitline that discharges, its charge map and the offset's sign against it."""
    name: str
    bitline: object
    offset_sign: float


@dataclass
class ReadPath:
    cell: object
    timing: object
    sides: list
    offset_mean: float
    offset_sigma: float
    noise_sigma: float
    leaking_cells: int = 15
    surfaces: dict = field(default_factory=dict, repr=False)

    @property
    def decision_sigma(self):
        return float(np.hypot(self.offset_sigma, self.noise_sigma))

    def charge(self, access_shift, pulldown_shift, side, sae=None, clipped=False):
        """Charge drawn by the cell from the reading bitline between the wordline's start and SAE.

        With clipped, shifts and bitline levels beyond the cell table and the charge
        map are held at their edges, which only draws far from failure reach.
        """
        sae = self.timing.interval if sae is None else sae
        access_shift = np.atleast_1d(np.asarray(access_shift, dtype=float))
        pulldown_shift = np.atleast_1d(np.asarray(pulldown_shift, dtype=float))
        if clipped:
            access_shift = np.clip(access_shift, -self.cell.pulldown_shift[-1], self.cell.pulldown_shift[-1])
            pulldown_shift = np.clip(pulldown_shift, self.cell.pulldown_shift[0], self.cell.pulldown_shift[-1])
        start = self.timing.time[0]
        if sae <= start + 1e-13:
            raise ValueError("SAE comes before the wordline starts to rise")
        if sae > self.timing.time[-1] + 1e-15:
            raise ValueError("SAE lies beyond the recorded wordline")
        times = np.linspace(start, sae, STEPS + 1)
        step = times[1] - times[0]
        wordline = np.interp(times, self.timing.time, self.timing.wordline)
        drawn = np.zeros(np.broadcast(access_shift, pulldown_shift).shape)
        level = self.timing.start[side.name][0]

        def current(v_wordline, charge):
            if clipped:
                charge = np.minimum(charge, side.bitline.charge[-1])
            v_bitline = level - self.bitline_drop(side, charge)
            if clipped:
                v_bitline = np.maximum(v_bitline, self.cell.bitline[0])
            return self.cell.read(v_wordline, v_bitline, access_shift, pulldown_shift)

        # second-order Runge-Kutta on a fixed grid
        for k in range(STEPS):
            half = drawn + 0.5 * step * current(wordline[k], drawn)
            drawn = drawn + step * current(0.5 * (wordline[k] + wordline[k + 1]), half)
        if clipped:
            drawn = np.minimum(drawn, side.bitline.charge[-1])
        return drawn

    def bitline_drop(self, side, charge):
        drop = side.bitline.reading[0] - side.bitline.reading_voltage(charge)
        if np.any(np.isnan(drop)):
            raise ValueError("the cell drew more charge than the bitline map covers")
        return drop

    def leakage_droop(self, side, sae=None):
        """Droop of the other bitline from unselected cells that all hold the opposite value."""
        sae = self.timing.interval if sae is None else sae
        duration = sae - self.timing.time[0]
        leakage = float(np.ravel(self.cell.leakage(self.timing.start[side.name][1]))[0])
        return float(np.ravel(side.bitline.split(self.leaking_cells * leakage * duration))[0])

    def split(self, access_shift, pulldown_shift, side, sae=None, clipped=False):
        """Split at SAE in volts, positive for a correct read."""
        grown = side.bitline.split(self.charge(access_shift, pulldown_shift, side, sae, clipped))
        if np.any(np.isnan(grown)):
            raise ValueError("the split lies beyond the bitline map")
        reading, other = self.timing.start[side.name]
        return (other - reading) + grown - self.leakage_droop(side, sae)

    def surface(self, side, sae=None):
        """The split over a grid of access and pull-down shifts, as a bicubic spline, computed once."""
        key = (side.name, sae)
        if key not in self.surfaces:
            edge = self.cell.pulldown_shift[-1] - 0.02
            grid = np.arange(-edge, edge + SURFACE_STEP / 2, SURFACE_STEP)
            access, pulldown = np.meshgrid(grid, grid, indexing="ij")
            split = self.split(access.ravel(), pulldown.ravel(), side, sae, clipped=True)
            self.surfaces[key] = (grid, RectBivariateSpline(grid, grid, split.reshape(access.shape)))
        return self.surfaces[key]

    def margin(self, side, sae=None):
        """Margin in mV over standard-normal (access, pull-down, decision) draws; negative fails."""
        grid, split = self.surface(side, sae)

        def margin(x):
            access = np.clip(self.cell.access_sigma * x[:, 0], grid[0], grid[-1])
            pulldown = np.clip(self.cell.pulldown_sigma * x[:, 1], grid[0], grid[-1])
            offset = side.offset_sign * self.offset_mean + self.decision_sigma * x[:, 2]
            return 1e3 * (split(access, pulldown, grid=False) - offset)
        return margin

    def inside_table(self, x):
        """Whether a point in sigma units lies inside the split surface with 20 mV to spare."""
        spare = self.cell.pulldown_shift[-1] - 0.04
        return abs(self.cell.access_sigma * x[0]) < spare and abs(self.cell.pulldown_sigma * x[1]) < spare

    def sae_for_split(self, target, side):
        """The SAE instant at which the nominal cell's split reaches target volts."""
        early, late = self.timing.time[0] + 1e-12, self.timing.time[-1]
        if self.split(0.0, 0.0, side, late)[0] < target:
            raise ValueError(f"the nominal split never reaches {1e3 * target:.0f} mV")
        if self.split(0.0, 0.0, side, early)[0] > target:
            raise ValueError(f"the nominal split exceeds {1e3 * target:.0f} mV as the wordline starts")
        for _ in range(40):
            middle = 0.5 * (early + late)
            if self.split(0.0, 0.0, side, middle)[0] < target:
                early = middle
            else:
                late = middle
        return late
