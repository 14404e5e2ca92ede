"""Bitline voltages against the charge drawn from one bitline of the extracted column."""
from dataclasses import dataclass

import numpy as np

from sim import ngspice as spice

SWING_CHARGE = 17.5e-15
RELEASE = 0.2e-9
START = 0.6e-9


@dataclass
class BitlineCharge:
    """V_BL and V_BLB after a charge Q has left the reading bitline, the other one floating."""
    charge: np.ndarray
    reading: np.ndarray
    other: np.ndarray
    side: str

    @property
    def grown(self):
        """Split grown by each charge, the map's own starting imbalance taken off."""
        return (self.other - self.reading) - (self.other[0] - self.reading[0])

    def split(self, charge):
        return np.interp(charge, self.charge, self.grown, right=np.nan)

    def reading_voltage(self, charge):
        return np.interp(charge, self.charge, self.reading, right=np.nan)

    def capacitance(self, swing):
        """Charge over split at the given split, in farads."""
        return np.interp(swing, self.grown, self.charge) / swing


def deck(header, netlist_path, side, current):
    reading, other = ("bl", "blb") if side == "BL" else ("blb", "bl")
    duration = SWING_CHARGE / current
    stop = START + duration + 0.1e-9
    lines = [spice.preamble(f"Napwell bitline charge, {side} side", header, netlist_path, stdcells=True)]
    lines += [
        "vvdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 sae 0 sao saob vdd vdd vdd 0 napwell_column",
        "xlatch sao saob sae 0 q vdd 0 napwell_output_latch",
        ".ic v(xlatch.qi)=0 v(xlatch.qb)={vdd}",
        "xq_load q_load q vbench 0 sg13g2_buf_1",
        "",
        "* stored data, alternating down the column",
    ]
    for row in range(16):
        one = row % 2
        lines.append(f".ic v(xcol.xcell{row}_q)={'{vdd}' if one else '0'} v(xcol.xcell{row}_qb)={'0' if one else '{vdd}'}")
    lines += [
        "",
        "* precharge released, SAE held low so the amplifier sits in its reset state",
        f"vpre pre_source 0 pwl(0 0 {RELEASE:.3e} 0 {RELEASE + 1e-10:.3e} {{vdd}})",
        "xpre_buffer pre_n pre_source vbench 0 sg13g2_buf_1",
        "vsae sae_source 0 0",
        "xsae_buffer sae sae_source vbench 0 sg13g2_buf_1",
        "",
        "* known current out of the reading bitline",
        f"idraw {reading} 0 pwl(0 0 {START:.4e} 0 {START + 1e-12:.4e} {current:.4e} "
        f"{START + duration:.4e} {current:.4e} {START + duration + 1e-12:.4e} 0)",
        "",
        ".control",
        "set num_threads=1",
        f"save v(bl) v(blb) @idraw[current]",
        f"tran 1p {stop:.4e} 0 2p",
        "let drawn = integ(@idraw[current])",
        f"meas tran start_reading find v({reading}) at={START:.4e}",
        f"meas tran start_other find v({other}) at={START:.4e}",
        f"wrdata charge.txt drawn v({reading}) v({other})",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(header, netlist_path, folder, side, current):
    values = spice.run(deck(header, netlist_path, side, current), folder, f"bitline_{side.lower()}",
                       ["start_reading", "start_other"])
    table = spice.read_table(folder / "charge.txt", 3)
    after = table[:, 0] >= START
    charge, reading, other = table[after, 1], table[after, 2], table[after, 3]
    if abs(charge[0]) > 1e-18 or abs(reading[0] - values["start_reading"]) > 1e-3:
        raise spice.SimulationError("the bitline moved before the known current started")
    if np.any(np.diff(charge) < -1e-21):
        raise spice.SimulationError("the drawn charge is not monotonic")
    keep = np.concatenate([[True], np.diff(charge) > 1e-21])
    return BitlineCharge(charge[keep], reading[keep], other[keep], side)
