"""Sense-amplifier input offset over mismatch samples, and an estimate of its input-referred noise."""
import re
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sim import ngspice as spice

ROOT = Path(__file__).resolve().parents[1]
OFFSET_BENCH = ROOT / "benches" / "sa_offset.sp"

MOS_LIBRARY = re.compile(r"^(\s*\.lib\s+\S*cornerMOS(?:lv|hv)\.lib\s+)(mos_[a-z]{2})(_mismatch)?(\s*)$", re.IGNORECASE)
SEED = re.compile(r"\bseed\s*=\s*\S+", re.IGNORECASE)
OPTION = re.compile(r"^\s*\.options?\b", re.IGNORECASE)
PARAMETER = r"^\s*\.param\s+{}\s*=\s*({})\s*$"
TEMPERATURE = re.compile(rf"^\s*\.temp\s+({spice.NUMBER})\s*$", re.IGNORECASE | re.MULTILINE)
BOLTZMANN = 1.380649e-23

# offset search, in volts of split
# SEARCH_RANGE bounds the requested split, as the bench's bisection does, and
# the output difference counts as linear up to LINEAR_SHARE of the supply.
SEARCH_RANGE = 0.06
FIRST_STEP = 0.01
RESOLUTION = 1e-4
LINEAR_SHARE = 0.2
MOST_RUNS = 12
GAIN_WINDOW = 0.2e-9

# the split is read where benches/sa_offset.sp reads it
SPLIT_TIME = "0.8n"
STOP_TIME = "6.5n"
DECISION_SHARE = 0.8


class OffsetError(RuntimeError):
    pass


def mismatch_header(text, seed):
    """The corner header with its MOS libraries on their mismatch sections and the given seed."""
    lines = []
    switched = 0
    for line in text.splitlines():
        match = MOS_LIBRARY.match(line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch{match.group(4)}"
            switched += 1
        lines.append(line)
    if not switched:
        raise ValueError("the header has no .lib line of cornerMOSlv.lib or cornerMOShv.lib")

    seeded = False
    for index, line in enumerate(lines):
        if OPTION.match(line) and SEED.search(line):
            lines[index] = SEED.sub(f"seed={int(seed)}", line)
            seeded = True
    if not seeded:
        lines.append(f".option seed={int(seed)}")
    return "\n".join(lines) + "\n"


def header_value(text, name):
    """A number that the header sets with .param name=value."""
    matches = re.findall(PARAMETER.format(re.escape(name), spice.NUMBER), text, re.IGNORECASE | re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"the header sets {name} {len(matches)} times, not once")
    return float(matches[0])


def header_temperature(text):
    matches = TEMPERATURE.findall(text)
    if len(matches) != 1:
        raise ValueError(f"the header has {len(matches)} .temp lines, not one")
    return float(matches[0])


# Offset search
@dataclass
class Run:
    """One transient of the offset search, stopped once the latch has decided."""
    request: float
    split: float
    decision: int
    time: np.ndarray
    difference: np.ndarray


def linear_end(run, limit):
    """The last time at which the run's output difference is still within limit."""
    beyond = np.nonzero(np.abs(run.difference) >= limit)[0]
    if not beyond.size:
        return run.time[-1]
    return run.time[max(beyond[0] - 1, 0)]


def linear_root(near, other, limit, rising=True):
    """The split at which the output difference of the near run would be zero.

    While both runs are within limit the amplifier is close to linear, and their
    difference gives its gain. The gain grows exponentially while the latch
    regenerates, so it is continued from there to the near run's own last
    linear time, where the near run is read. None if the runs differ too little
    or the wrong way round.
    """
    common = min(linear_end(near, limit), linear_end(other, limit))
    times = np.linspace(common - GAIN_WINDOW, common, 21)
    gains = (np.interp(times, other.time, other.difference) - np.interp(times, near.time, near.difference))
    gains /= other.split - near.split
    if not rising:
        gains = -gains
    if np.any(gains <= 0) or gains[-1] * abs(other.split - near.split) < 0.05 * limit:
        return None
    slope, intercept = np.polyfit(times, np.log(gains), 1)
    end = linear_end(near, limit)
    gain = np.exp(intercept + slope * end) * (1 if rising else -1)
    return near.split - np.interp(end, near.time, near.difference) / gain


class FlipSearch:
    """Bracket and secant search for the split at which a decision flips.

    Every run is a decision, so the runs on either side of the flip bound it,
    and the output differences of the two runs nearest the flip give a secant
    estimate. A new run goes to the estimate itself while no run lies near it,
    and after that just past it, to the side whose bound is still far. The
    search ends when the bound is at most resolution wide. Without a usable
    estimate it steps outward from a one-sided bound, or bisects a two-sided one.
    """

    def __init__(self, limit, rising=True, resolution=RESOLUTION, step=FIRST_STEP, most=MOST_RUNS):
        self.limit = limit
        self.rising = rising
        self.resolution = resolution
        self.step = step
        self.most = most
        self.runs = []
        self.estimate = None

    def add(self, run):
        if run.decision not in (-1, 1):
            raise OffsetError(f"no decision at a split of {run.split:.6g} V")
        self.runs.append(run)
        self.check()
        self.estimate = self.secant()

    def below(self, run):
        return (run.decision < 0) == self.rising

    def bounds(self):
        below = [run.split for run in self.runs if self.below(run)]
        above = [run.split for run in self.runs if not self.below(run)]
        return (max(below) if below else None), (min(above) if above else None)

    def check(self):
        ordered = sorted(self.runs, key=lambda run: run.request)
        splits = [run.split for run in ordered]
        if any(later <= earlier for earlier, later in zip(splits, splits[1:])):
            raise OffsetError("the measured split does not follow the requested one")
        low, high = self.bounds()
        if low is not None and high is not None and low >= high:
            raise OffsetError(f"the decision flips more than once between {high:.6g} and {low:.6g} V")

    def secant(self):
        """The estimate from the run nearest the last estimate, or the last run, and the next nearest."""
        if len(self.runs) < 2:
            return None
        centre = self.runs[-1].split if self.estimate is None else self.estimate
        nearest = sorted(self.runs, key=lambda run: abs(run.split - centre))
        for other in nearest[1:]:
            if abs(other.split - nearest[0].split) >= self.resolution / 4:
                return linear_root(nearest[0], other, self.limit, self.rising)
        return None

    def done(self):
        low, high = self.bounds()
        return low is not None and high is not None and high - low <= self.resolution

    def result(self):
        """The middle of the final bound."""
        if not self.done():
            raise OffsetError("the search has not ended")
        low, high = self.bounds()
        return (low + high) / 2

    def next_split(self):
        """The split to run next, or None once the bound is narrow enough."""
        if self.done():
            return None
        if len(self.runs) >= self.most:
            raise OffsetError(f"no bound of {self.resolution:.3g} V within {self.most} runs")
        low, high = self.bounds()
        half = 0.45 * self.resolution
        guess = self.estimate

        # An estimate with no run near it is tried as it is, since the next
        # estimate, from a run that close, is far better.
        inside = guess is not None and (low is None or guess > low) and (high is None or guess < high)
        if inside and all(abs(run.split - guess) > self.resolution for run in self.runs):
            return guess

        # one side only
        if low is None or high is None:
            edge, outward = (high, -1) if low is None else (low, 1)
            if guess is None:
                steps = sum(1 for run in self.runs if (run.split - edge) * outward <= 0)
                return edge + outward * self.step * 2 ** (steps - 1)
            if (guess - edge) * outward > 0:
                return guess + outward * half
            return edge + outward * 2 * half

        # both sides, past the estimate towards the farther bound
        if guess is None:
            guess = (low + high) / 2
        guess = min(max(guess, low + half), high - half)
        if high - guess >= guess - low:
            return guess + half
        return guess - half


# Offset runs on the bench circuit
def bench_circuit(bench=OFFSET_BENCH):
    """The elements of the offset bench, without its title, includes and control block.

    The requested split starts at 1 V, so the pull currents that ngspice
    reads at the start are those of 1 V. Every run sets both currents itself.
    """
    text = Path(bench).read_text()
    if ".control" not in text:
        raise OffsetError(f"{bench} has no .control block")
    lines = text.split(".control")[0].splitlines()[1:]
    circuit = [line for line in lines if not line.lower().startswith(".include")]
    for name in ("ipull_bl ", "ipull_blb ", "xcol "):
        if not any(line.lower().startswith(name) for line in circuit):
            raise OffsetError(f"{bench} has no {name.strip()}")
    requests = [k for k, line in enumerate(circuit) if re.match(r"\s*\.param\s+dv\s*=", line, re.IGNORECASE)]
    if len(requests) != 1:
        raise OffsetError(f"{bench} sets dv {len(requests)} times, not once")
    circuit[requests[0]] = ".param dv=1"
    return "\n".join(circuit) + "\n"


def offset_deck(header, netlist):
    decision = "* output difference, for the stop condition\nbdecision decision 0 v = v(sao) - v(saob)\n.save v(decision)\n"
    return spice.preamble("* Sense-amplifier offset search", header, netlist, stdcells=True) + bench_circuit() + decision + ".end\n"


class OffsetSession:
    """One mismatch sample: the deck parsed once, then a transient for each requested split."""

    def __init__(self, session, vdd):
        self.session = session
        self.count = 0
        self.tail = None

        # pulses of the pull currents at a requested split of 1 V
        # BL's current, set by max(-dv, 0), is taken to have the same current per volt.
        self.pulses = {}
        for source in ("ipull_bl", "ipull_blb"):
            names = [f"{source}_{k}" for k in range(7)]
            lets = "\n".join(f"let {name} = pulse[{k}]" for k, name in enumerate(names))
            values = session.values(f"let pulse = @{source}[pulse]\n{lets}\nprint {' '.join(names)}", names)
            self.pulses[source] = [values[name] for name in names]
        self.per_volt = self.pulses["ipull_blb"][1]
        if self.per_volt <= 0 or self.pulses["ipull_bl"][1] != 0:
            raise OffsetError("the pull currents do not follow the requested split as the bench defines them")
        threshold = DECISION_SHARE * vdd
        session.command(f"stop when v(decision) > {threshold:.6g}\nstop when v(decision) < {-threshold:.6g}")

    def pulse_text(self, source, current):
        values = list(self.pulses[source])
        values[1] = current
        return "[ " + " ".join(f"{value:.9e}" for value in values) + " ]"

    def run(self, request):
        self.count += 1
        data = f"run{self.count}.txt"
        names = ["split", "tail", "end_time", "end_difference", "end_vdd"]
        values = self.session.values(f"""alter @ipull_bl[pulse] = {self.pulse_text("ipull_bl", max(-request, 0) * self.per_volt)}
alter @ipull_blb[pulse] = {self.pulse_text("ipull_blb", max(request, 0) * self.per_volt)}
tran 10p {STOP_TIME}
meas tran bl_split find v(bl) at={SPLIT_TIME}
meas tran blb_split find v(blb) at={SPLIT_TIME}
let split = bl_split - blb_split
let last = length(time) - 1
let tail = v(xcol.xsa_ntail)[0]
let end_time = time[last]
let end_difference = v(decision)[last]
let end_vdd = v(vdd)[last]
wrdata {data} v(decision)
print {" ".join(names)}""", names)

        # The tail node floats before SAE at a level set by the input pair, so
        # it shows whether every run sees the same sample.
        if self.tail is None:
            self.tail = values["tail"]
        elif values["tail"] != self.tail:
            raise OffsetError(f"the sample changed during the search, tail at {values['tail']} V, first {self.tail} V")
        decision = 0
        if abs(values["end_difference"]) >= DECISION_SHARE * values["end_vdd"]:
            decision = 1 if values["end_difference"] > 0 else -1
        wave = spice.read_table(self.session.folder / data, 1)
        return Run(request, values["split"], decision, wave[:, 0], wave[:, 1])


def request_for(runs, split):
    """The requested split that should give the measured one, from a straight-line fit of the runs."""
    if len(runs) == 1:
        return runs[0].request + split - runs[0].split
    slope, intercept = np.polyfit([run.split for run in runs], [run.request for run in runs], 1)
    if slope <= 0:
        raise OffsetError("the measured split does not follow the requested one")
    return slope * split + intercept


def search_offset(simulate, limit, rising=True, step=FIRST_STEP, resolution=RESOLUTION, span=SEARCH_RANGE):
    """The flip point in volts of measured split, and the runs that found it.

    simulate(request) runs one transient at a requested split and returns its
    Run. Requests stay within +/-span, as in the offset bench.
    """
    search = FlipSearch(limit, rising, resolution, step)
    request = 0.0
    while True:
        search.add(simulate(request))
        target = search.next_split()
        if target is None:
            return search.result(), search.runs
        request = request_for(search.runs, target)
        if abs(request) > span:
            request = float(np.sign(request)) * span
            if any(run.request == request for run in search.runs):
                raise OffsetError(f"offset outside +/-{1000 * span:.0f} mV of requested split")


def sample_offset(header, netlist, folder, seed, minutes=10):
    """The offset of one mismatch sample in volts of measured split, and its runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header).read_text()
    vdd = header_value(text, "vdd")
    sample_header = folder / "header.spice"
    sample_header.write_text(mismatch_header(text, seed))

    with spice.Session(offset_deck(sample_header, Path(netlist).resolve()), folder, "offset", minutes) as session:
        sample = OffsetSession(session, vdd)
        return search_offset(sample.run, LINEAR_SHARE * vdd)


@dataclass
class OffsetSamples:
    """Input-referred offset of the amplifier in mV, one figure for each mismatch seed."""
    offsets_mv: np.ndarray
    mean_mv: float
    sigma_mv: float
    seeds: list
    transients: list
    cpu_seconds: float


def offset_samples(header, netlist, folder, seeds=range(1, 31)):
    """Offset in mV for each seed, the flip point of benches/sa_offset.sp found to about 0.1 mV."""
    seeds = list(seeds)
    offsets = []
    transients = []
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for seed in seeds:
        offset, runs = sample_offset(header, netlist, Path(folder) / f"seed_{seed}", seed)
        offsets.append(1000 * offset)
        transients.append(len(runs))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    offsets = np.array(offsets)
    sigma = float(np.std(offsets, ddof=1)) if len(offsets) > 1 else float("nan")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return OffsetSamples(offsets, float(np.mean(offsets)), sigma, seeds, transients, cpu)


# Noise estimate
NOISE_START = 1e3
NOISE_STOP = 1e11
TEST_SPLIT = 1e-4
BALANCE_TOLERANCE = 1e-3
SETTLED_SHARE = 0.1
GROWTH_WINDOW = (0.01, 0.1)

# The schematic amplifier with the offset bench's load. With SAE high its
# operating point is exactly balanced, which the extracted column's small
# asymmetries would not give. vin is BLB less BL.
NOISE_CIRCUIT = """vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vbl bl 0 {vdd}
vin blb bl dc SPLIT ac 1
xsa bl blb sae sao saob vdd vdd 0 napwell_sense_amp
xwire_sae sae 0 cparasitic c=1f
xlatch sao saob sae 0 q vdd 0 napwell_output_latch
xq_load q_load q vbench 0 sg13g2_buf_1
xwire_sao sao 0 cparasitic c=1f
xwire_saob saob 0 cparasitic c=1f
"""
SAE_HIGH = "vsae sae 0 {vdd}\n"
SAE_EDGE = """vsae sae_source 0 pulse(0 {vdd} 0.8n 100p 100p 20n 40n)
xsae_buffer sae sae_source vbench 0 sg13g2_buf_1
.ic v(xlatch.qi)=0 v(xlatch.qb)={vdd}
"""


class NoiseError(RuntimeError):
    pass


@dataclass
class NoiseEstimate:
    """Input-referred noise of the amplifier at its decision, in mV rms, an estimate.

    ngspice has no periodic noise analysis and its devices are silent in a
    transient, so the amplifier part comes from a .noise run at the fixed
    operating point where the decision is made (SAE high, both inputs at the
    precharge level, outputs balanced). The output noise there is integrated
    up to the noise bandwidth of the amplifier's integration time and referred
    to the bitlines with the gain that a bitline split has once the outputs
    reach that point, both taken from a transient. Noise added while the
    outputs are still falling is not counted. small_signal_mv is the same band
    referred with ngspice's small-signal gain at the balanced point instead,
    which counts only what the inputs add after the outputs have settled.
    """
    amplifier_mv: float
    bitline_ktc_mv: float
    total_mv: float
    integration_ps: float
    bandwidth_hz: float
    decision_gain: float
    small_signal_gain: float
    small_signal_mv: float


def noise_deck(title, header, netlist, sae, control, split=0.0):
    circuit = NOISE_CIRCUIT.replace("SPLIT", f"{-split:.9e}")
    return spice.preamble(title, header, netlist, stdcells=True) + sae + circuit + f".control\n{control}\n.endc\n.end\n"


def integration(time, sae, sao, saob, vdd, balanced, split):
    """Integration time, from SAE at half supply to the outputs' common mode at its
    balanced level, and the gain of a split to the output difference at that moment.

    The gain comes from the exponential growth of the difference that follows,
    taken back to the end of integration.
    """
    rising = np.nonzero(sae >= vdd / 2)[0]
    if not rising.size:
        raise NoiseError("SAE never reaches half the supply")
    start = time[rising[0]]
    common = (sao + saob) / 2
    settled = np.nonzero((time > start) & (common <= balanced + SETTLED_SHARE * (vdd - balanced)))[0]
    if not settled.size:
        raise NoiseError("the outputs never fall to their balanced level")
    end = time[settled[0]]

    difference = sao - saob
    window = (time > end) & (difference > GROWTH_WINDOW[0] * vdd) & (difference < GROWTH_WINDOW[1] * vdd)
    if np.count_nonzero(window) < 5:
        raise NoiseError("the output difference shows no exponential growth after the outputs settle")
    rate, intercept = np.polyfit(time[window], np.log(difference[window]), 1)
    if rate <= 0:
        raise NoiseError("the output difference does not grow after the outputs settle")
    return end - start, np.exp(intercept + rate * end) / split


def input_noise(header, netlist, folder, bitline_ff):
    """Input-referred noise of the schematic amplifier plus the bitlines' kT/C, an estimate (see NoiseEstimate)."""
    folder = Path(folder)
    text = Path(header).read_text()
    vdd = header_value(text, "vdd")
    kelvin = header_temperature(text) + 273.15
    header, netlist = Path(header).resolve(), Path(netlist).resolve()

    # decision bias and its noise
    control = f"""op
let sao = v(sao)
let saob = v(saob)
print sao saob
noise v(sao,saob) vin dec 20 {NOISE_START:g} {NOISE_STOP:g}
setplot noise1
wrdata spectrum.txt inoise_spectrum onoise_spectrum"""
    bias = spice.run(noise_deck("* Sense-amplifier noise at its decision bias", header, netlist, SAE_HIGH, control),
                     folder, "noise", ["sao", "saob"])
    if abs(bias["sao"] - bias["saob"]) > BALANCE_TOLERANCE:
        raise NoiseError(f"the outputs are not balanced with SAE high: {bias['sao']:.4f} and {bias['saob']:.4f} V")
    spectrum = spice.read_table(folder / "spectrum.txt", 2)
    frequency, referred, output = spectrum[:, 0], spectrum[:, 1], spectrum[:, 2]

    # integration time and gain, from SAE firing on a small split
    control = "tran 5p 3.5n\nwrdata transient.txt v(sae) v(sao) v(saob)"
    spice.run(noise_deck("* Sense-amplifier integration time", header, netlist, SAE_EDGE, control, TEST_SPLIT),
              folder, "integration")
    wave = spice.read_table(folder / "transient.txt", 3)
    balanced = (bias["sao"] + bias["saob"]) / 2
    duration, gain = integration(wave[:, 0], wave[:, 1], wave[:, 2], wave[:, 3], vdd, balanced, TEST_SPLIT)

    # A window of length T has a noise bandwidth of 1 / 2T.
    bandwidth = 1 / (2 * duration)
    band = frequency <= bandwidth
    if np.count_nonzero(band) < 10:
        raise NoiseError(f"the noise run has too few points below {bandwidth:.3g} Hz")
    amplifier = np.sqrt(np.trapezoid(output[band] ** 2, frequency[band])) / gain
    small_signal = np.sqrt(np.trapezoid(referred[band] ** 2, frequency[band]))
    ktc = np.sqrt(2 * BOLTZMANN * kelvin / (bitline_ff * 1e-15))
    return NoiseEstimate(
        amplifier_mv=float(1000 * amplifier),
        bitline_ktc_mv=float(1000 * ktc),
        total_mv=float(1000 * np.hypot(amplifier, ktc)),
        integration_ps=float(1e12 * duration),
        bandwidth_hz=float(bandwidth),
        decision_gain=float(gain),
        small_signal_gain=float(output[0] / referred[0]),
        small_signal_mv=float(1000 * small_signal),
    )
