"""Cases of the logic bench: pll_ctrl in Icarus, cycle by cycle against model/plant.py."""

import dataclasses
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model.coldstart import cold_start as cold_start_model
from model.filter import (ACQUIRE, CODES, COUNT, CTRL, FAIL, GEAR_ACQ, GEAR_TRK, LOCK_CFG,
                          MANUAL_CODES, ONE, SEARCH, SEARCH_TARGET, START_CYCLES, STATUS, TRACK,
                          BETA_TRK, UNITS_PER_LSB, centre, track_beta)
from model.loop import (REFERENCE, TARGET, VERDICT_CYCLES, VERDICT_DECISIONS,
                        VERDICT_PKPK, longest_run, tracking_reach)
from model.plant import BANDS, BIAS_TIME_CONSTANT, Codes, Plant, load

ENABLE, AUTO, WARM = 1, 2, 4
COLD_START = ENABLE | AUTO
WARM_START = ENABLE | AUTO | WARM

CASES = Path(os.environ.get("LOGIC_CASES", Path(__file__).resolve().parent.parent
                            / "tests" / "cases"))

PERIOD_PS = 10_000
SAMPLE_PS = 1_000
FALLING_PS = PERIOD_PS // 2
UPDATE_DELAY = 0.4e-9

LOCK_TIME_LIMIT = 8000

# the model's release edge is two edges after the CTRL write that the cases count from, and
# its flag is the register after an edge where the bench reads it before the next one
FLAG_OFFSET = 2
MODEL_SLACK = 32
FALSE_LOCK_ERROR = 1e6
COUNT_SLACK = 8


class CaseFailure(AssertionError):
    pass


@dataclass
class Record:
    cycle: list = field(default_factory=list)
    band: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    units: list = field(default_factory=list)
    state: list = field(default_factory=list)
    locked: list = field(default_factory=list)
    lol: list = field(default_factory=list)
    cal_fail: list = field(default_factory=list)
    bias_en: list = field(default_factory=list)
    dco_en: list = field(default_factory=list)
    divider_run: list = field(default_factory=list)
    decision: list = field(default_factory=list)
    edge_error: list = field(default_factory=list)
    frequency_error: list = field(default_factory=list)
    integral: list = field(default_factory=list)


def units_of(prop):
    """Number of proportional units on in a thermometer word, or None for a broken word."""
    units = bin(prop).count("1")
    return units if prop == (1 << units) - 1 else None


def value_of(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise CaseFailure(f"{name} is unknown ({value})")
    return int(value)


class Loop:
    """pll_ctrl with the code register, the capture flop and the plant around it.

    The bench owns time. Each cycle it reads the logic's outputs 1 ns before rising edge n,
    which the code register takes on that edge, hands them to the plant 0.4 ns after the edge,
    drives d8 and div_out at the plant's edge times, and puts the detector's decision of edge
    n on early at the falling edge that follows, for the logic to read on edge n + 1.
    """

    def __init__(self, dut, parameters, **plant_options):
        self.dut = dut
        self.dco = load(CASES / parameters) if isinstance(parameters, str) else parameters
        self.plant = Plant(self.dco, **plant_options)
        self.cycle = 0
        self.now_ps = 0
        self.base_ps = 0
        self.record = Record()
        self.failures = []
        self.last_locked = 0
        self.last_frequency_error = math.nan

    def fail(self, text):
        self.failures.append(f"cycle {self.cycle}: {text}")

    async def reset(self, cycles=4):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.early.value = 1
        dut.d8.value = 0
        dut.div_out.value = 1
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0

        # cases follow each other in one simulation, so each counts its own cycles
        now = round(get_sim_time(unit="ps"))
        self.base_ps = now + PERIOD_PS - SAMPLE_PS
        await Timer(PERIOD_PS - SAMPLE_PS, unit="ps")
        self.now_ps = 0
        for _ in range(cycles):
            await self.step()
        dut.rst_n.value = 1
        for _ in range(3):
            await self.step()

    def outputs(self):
        dut = self.dut
        prop = value_of(dut.prop, "prop")
        units = units_of(prop)
        if units is None:
            raise CaseFailure(f"prop {prop:08b} is not a thermometer word")
        return Codes(value_of(dut.coarse, "coarse"), value_of(dut.fine, "fine"), units,
                     bool(value_of(dut.div_rst_n, "div_rst_n")),
                     bool(value_of(dut.bias_en, "bias_en")), bool(value_of(dut.dco_en, "dco_en")))

    async def step(self, write=None, read=None):
        """One reference cycle from 1 ns before edge n to 1 ns before edge n + 1."""
        dut = self.dut
        n = self.cycle
        edge = n * REFERENCE
        now = round(get_sim_time(unit="ps"))
        if self.now_ps != n * PERIOD_PS or now != self.base_ps + self.now_ps:
            raise RuntimeError("the bench lost its cycle")
        if read is not None:
            dut.reg_addr.value = read
            await Timer(1, unit="ps")
            self.now_ps += 1

        # codes taken by the register beside the banks on edge n
        data = value_of(dut.reg_rdata, "reg_rdata") if read is not None else None
        locked = value_of(dut.locked, "locked")
        state = value_of(dut.state, "state")
        lol = value_of(dut.lol, "lol")
        cal_fail = value_of(dut.cal_fail, "cal_fail")
        codes = self.outputs() if dut.rst_n.value else Codes(32, 128, 1, False, False, False)
        self.plant.apply(edge + UPDATE_DELAY, codes)
        edges = self.plant.edges(edge + REFERENCE - SAMPLE_PS * 1e-12)
        decision = self.plant.decide(edge)
        frequency_error = self.plant.frequency_error(edge + UPDATE_DELAY)

        record = self.record
        record.cycle.append(n)
        record.band.append(codes.band)
        record.fine.append(codes.fine)
        record.units.append(codes.units)
        record.state.append(state)
        record.locked.append(locked)
        record.lol.append(lol)
        record.cal_fail.append(cal_fail)
        record.bias_en.append(int(codes.bias_en))
        record.dco_en.append(int(codes.dco_en))
        record.divider_run.append(int(codes.divider_run))
        record.decision.append(decision)
        record.edge_error.append(self.plant.edge_error(edge))
        record.frequency_error.append(frequency_error)
        record.integral.append(value_of(dut.integral, "integral"))

        # locked only with the DCO within 1 MHz, on every cycle of the flag. The flag read here
        # was taken on the previous edge, together with the codes applied there.
        if locked and not abs(self.last_frequency_error) <= FALSE_LOCK_ERROR:
            self.fail(f"locked {'rose' if not self.last_locked else 'held'} "
                      f"{self.last_frequency_error / 1e6:.2f} MHz off")
        self.last_locked = locked
        self.last_frequency_error = frequency_error

        # inputs of the cycle in time order, in ps after the sample before edge 0
        rising = n * PERIOD_PS + SAMPLE_PS
        falling = rising + FALLING_PS

        # An edge that comes before the reference edge by less than half a picosecond would
        # round onto it, where the logic takes it a cycle later than the plant and the model.
        def picoseconds(time):
            value = round(time * 1e12) + SAMPLE_PS
            return min(value, rising - 1) if time < edge else value

        events = [(picoseconds(item.time), "d8", item.d8) for item in edges]
        events += [(picoseconds(item.time), "div_out", item.div_out)
                   for item in edges if item.div_out is not None]
        events += [(rising, "clk", 1), (falling, "clk", 0), (falling, "early", decision),
                   (falling, "reg_we", int(write is not None))]
        if write is not None:
            events += [(falling, "reg_addr", write[0]), (falling, "reg_wdata", write[1])]
        events.sort(key=lambda item: item[0])
        for time_ps, name, value in events:
            if time_ps > self.now_ps:
                await Timer(time_ps - self.now_ps, unit="ps")
                self.now_ps = time_ps
            getattr(dut, name).value = value
        end = (n + 1) * PERIOD_PS
        if end > self.now_ps:
            await Timer(end - self.now_ps, unit="ps")
        self.now_ps = end
        self.cycle += 1
        return data

    async def write(self, address, data):
        """Register write, taken on the edge at the end of the second cycle."""
        await self.step(write=(address, data))
        await self.step()

    async def read(self, address):
        return await self.step(read=address)

    async def run(self, cycles, until=None):
        """Runs up to cycles, or until until(self) holds; returns the cycle it held, or None."""
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return self.cycle - 1
        return None

    def verdict(self, last=None):
        """Lock verdict of model.loop over the last 32 cycles: both decisions 8 times, and a
        peak-to-peak of the edge error below 40 ps."""
        end = len(self.record.cycle) if last is None else last + 1
        decisions = np.array(self.record.decision[end - VERDICT_CYCLES:end])
        errors = np.array(self.record.edge_error[end - VERDICT_CYCLES:end])
        if errors.size < VERDICT_CYCLES or not np.all(np.isfinite(errors)):
            return False
        return (np.sum(decisions == 1) >= VERDICT_DECISIONS
                and np.sum(decisions == 0) >= VERDICT_DECISIONS
                and np.ptp(errors) < VERDICT_PKPK)

    def conclude(self, name, figures):
        text = " ".join(f"{key}={value}" for key, value in figures.items())
        self.dut._log.info(f"case {name}: {text}")
        if self.failures:
            raise CaseFailure("; ".join(self.failures[:5]))


def rises(values):
    values = np.asarray(values)
    return np.flatnonzero((values[1:] != 0) & (values[:-1] == 0)) + 1


def first_high(values, start=0):
    found = np.flatnonzero(np.asarray(values[start:]) != 0)
    return int(found[0]) + start if found.size else None


def locked_now(loop):
    return loop.record.locked[-1] == 1


def moved(dco, frequency):
    """The parameter set with every band moved by the same step, so that frequency lands on
    3.2 GHz."""
    offset = TARGET - frequency
    return dataclasses.replace(dco, band_frequency=dco.band_frequency + offset,
                               fine_zero=dco.fine_zero + offset)


def fine_code_for(dco, band, frequency):
    """Fine code and units nearest a frequency in a band, by the plant's own tuning law."""
    best = min(((fine, units) for fine in range(256) for units in (1, 3, 5, 7)),
               key=lambda item: abs(dco.frequency(band, *item) - frequency))
    return best


async def warm_start(loop, band, fine):
    """Manual codes with the DCO started, then the change to automatic codes."""
    await loop.write(MANUAL_CODES, band | fine << 6)
    await loop.write(CTRL, ENABLE)
    await loop.run(START_CYCLES)
    await loop.write(CTRL, WARM_START)

    # the register beside the banks takes the warm-start codes on the edge after CTRL
    await loop.step()
    return loop.cycle - 1


# cold start to lock at each corner

async def cold_start_run(dut, parameters, seed, start_error, **plant_options):
    """One cold start to lock and 256 cycles on, checked; the loop and its figures."""
    loop = Loop(dut, parameters, seed=seed, start_error=start_error, **plant_options)
    await loop.reset()

    # the detector's noise restarts with the enable, so that the model draws the same sequence
    loop.plant.generator = np.random.default_rng(seed)
    await loop.write(CTRL, COLD_START)
    start = loop.cycle - 1
    lock = await loop.run(LOCK_TIME_LIMIT, until=locked_now)
    if lock is None:
        loop.fail(f"no lock within {LOCK_TIME_LIMIT} cycles of the enable")
    else:
        await loop.run(256)
        if not loop.verdict():
            loop.fail("the lock verdict fails 256 cycles after lock")
    count = await loop.read(COUNT)
    record = loop.record

    # sequencer: bias, then the DCO 2 us later, then the divider and the search
    bias, dco, divider = (first_high(values, start) for values in
                          (record.bias_en, record.dco_en, record.divider_run))
    if None in (bias, dco, divider) or not bias < dco <= divider:
        loop.fail(f"sequence bias_en {bias}, dco_en {dco}, div_rst_n {divider}")
    elif divider - start < START_CYCLES:
        loop.fail(f"the divider runs {divider - start} cycles after the enable, "
                  f"before the {START_CYCLES}-cycle start")
    if SEARCH not in record.state[start:]:
        loop.fail("no band search")
    if loop.plant.sequence_errors:
        loop.fail("dco_en rose before bias_en")
    if not abs(count - SEARCH_TARGET) <= COUNT_SLACK:
        loop.fail(f"COUNT reads {count}, expected {SEARCH_TARGET} +- {COUNT_SLACK}")

    # The cold-start model runs the bit-true mirror on the same plant and seed. Its lock flag
    # may differ by one lock window, where a divided edge falls in a synchroniser's aperture.
    model = cold_start_model(loop.dco, start_error, seed, **plant_options)
    flags = np.flatnonzero(model.locked)
    model_lock = int(flags[0]) - model.release + FLAG_OFFSET if flags.size else None
    if (model_lock is None) != (lock is None) or (
            lock is not None and abs(model_lock - (lock - start)) > MODEL_SLACK):
        loop.fail(f"the cold-start model locks at {model_lock}, the logic at "
                  f"{None if lock is None else lock - start}")

    figures = {"lock_cycles": "none" if lock is None else lock - start,
               "model_lock_cycles": "none" if model_lock is None else model_lock,
               "band": record.band[-1], "count": count,
               "frequency_error_khz": f"{np.nanmean(record.frequency_error[-64:]) / 1e3:.1f}"}
    return loop, start, lock, figures


async def cold_start(dut, parameters, name, seed=11, start_error=0.3e-9):
    loop, _, _, figures = await cold_start_run(dut, parameters, seed, start_error)
    loop.conclude(name, figures)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start_tt(dut):
    await cold_start(dut, "logic_plant_tt.json", "cold_start_tt")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start_ss_hot(dut):
    await cold_start(dut, "logic_plant_ss_hot.json", "cold_start_ss_hot")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start_ff_cold(dut):
    await cold_start(dut, "logic_plant_ff_cold.json", "cold_start_ff_cold")


# the divider's latest start at ss_hot, with the seed of the cold-start model's worst run there
@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start_ss_hot_late(dut):
    await cold_start(dut, "logic_plant_ss_hot.json", "cold_start_ss_hot_late", seed=5,
                     start_error=0.87e-9)


# cold starts at 1.71 V and -40 C with the tail bias's start-up error

BIAS_SEEDS = (11, 12, 13)
# the bias before its mend, with the fast-charge pfet's well on vdd: error at the end of its
# fast-charge pulse, and the pulse after dco_en
UNMENDED_BIAS = {"ss_cold": (11.9e6, 2.22e-6), "tt_cold": (8.7e6, 2.18e-6)}
# The bias row admits 3 mV at the pulse end. It is taken at the steepest pushing measured at
# each corner (51.8 mV for 19.69 MHz at ss, 14.9 mV for 8.7 MHz at tt), so the error is the
# largest that the row lets through.
BIAS_ROW_VOLTS = 3e-3
PUSHING = {"ss_cold": 19.69e6 / 51.8e-3, "tt_cold": 8.7e6 / 14.9e-3}
# the shipped bias, with the fast-charge pfet's well on the diode and the longer pulse: the larger
# of its errors 2 us after en and 50 to 100 ns after the pulse on the dco_bias_cold bench (signoff
# sim, commit 0db3a72, core extracted: +1.79 mV at ss and -1.54 mV at tt, positive when nbias is
# above the diode, where the DCO runs slow) at the same pushing, and its pulse after dco_en
MENDED_BIAS = {"ss_cold": (-1.79e-3 * PUSHING["ss_cold"], 5.52e-6),
               "tt_cold": (1.54e-3 * PUSHING["tt_cold"], 4.21e-6)}
# lock held to 100 us after the enable, where less than a third of the error is left
BIAS_HOLD = 10000


async def bias_cold_start(dut, corner, offset, name, pulse=None):
    pulse = UNMENDED_BIAS[corner][1] if pulse is None else pulse
    failures, runs = [], []
    for seed in BIAS_SEEDS:
        loop, start, lock, figures = await cold_start_run(
            dut, f"logic_plant_{corner}.json", seed, 0.3e-9, bias_offset=offset,
            bias_pulse=pulse, bias_time_constant=BIAS_TIME_CONSTANT)
        record = loop.record
        if lock is not None:
            await loop.run(start + BIAS_HOLD - loop.cycle)
            held = record.locked[lock:]
            lost = first_high(record.lol, lock)
            if not all(held) or lost is not None:
                lost = lock + held.index(0) if lost is None else lost
                loop.fail(f"lock lost {lost - start} cycles after the enable, before {BIAS_HOLD}")
            elif not loop.verdict():
                loop.fail(f"the lock verdict fails {BIAS_HOLD} cycles after the enable")
        cal_fail = first_high(record.cal_fail, start)
        figures["cal_fail_cycles"] = "none" if cal_fail is None else cal_fail - start
        failures += [f"seed {seed}: {text}" for text in loop.failures]
        runs.append(figures)

    loop.failures = failures
    merged = {"bias_offset_mhz": f"{offset / 1e6:.2f}", "pulse_us": f"{pulse * 1e6:.2f}",
              "seeds": "/".join(str(seed) for seed in BIAS_SEEDS)}
    merged.update({key: "/".join(str(figures[key]) for figures in runs) for key in runs[0]})
    loop.conclude(name, merged)


@cocotb.test(timeout_time=600, timeout_unit="us")
async def cold_start_ss_cold_unmended_bias(dut):
    await bias_cold_start(dut, "ss_cold", UNMENDED_BIAS["ss_cold"][0],
                          "cold_start_ss_cold_unmended_bias")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def cold_start_tt_cold_unmended_bias(dut):
    await bias_cold_start(dut, "tt_cold", UNMENDED_BIAS["tt_cold"][0],
                          "cold_start_tt_cold_unmended_bias")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def cold_start_ss_cold_bias_row(dut):
    await bias_cold_start(dut, "ss_cold", BIAS_ROW_VOLTS * PUSHING["ss_cold"],
                          "cold_start_ss_cold_bias_row")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def cold_start_tt_cold_bias_row(dut):
    await bias_cold_start(dut, "tt_cold", BIAS_ROW_VOLTS * PUSHING["tt_cold"],
                          "cold_start_tt_cold_bias_row")


@cocotb.test(timeout_time=600, timeout_unit="us")
async def cold_start_ss_cold_mended_bias(dut):
    offset, pulse = MENDED_BIAS["ss_cold"]
    await bias_cold_start(dut, "ss_cold", offset, "cold_start_ss_cold_mended_bias", pulse)


@cocotb.test(timeout_time=600, timeout_unit="us")
async def cold_start_tt_cold_mended_bias(dut):
    offset, pulse = MENDED_BIAS["tt_cold"]
    await bias_cold_start(dut, "tt_cold", offset, "cold_start_tt_cold_mended_bias", pulse)


# 3.2 GHz half way between the fine-128 frequencies of two bands, where the seventh count
# decides, and at the top of a band's fine range
@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start_between_bands(dut):
    dco = load(CASES / "logic_plant_tt.json")
    band = dco.band
    middle = (dco.band_frequency[band] + dco.band_frequency[band + 1]) / 2
    await cold_start(dut, moved(dco, middle), "cold_start_between_bands")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def cold_start_band_edge(dut):
    dco = load(CASES / "logic_plant_tt.json")
    await cold_start(dut, moved(dco, dco.frequency(dco.band, 0, 0)), "cold_start_band_edge")


# warm start

@cocotb.test(timeout_time=100, timeout_unit="us")
async def warm_start_tt(dut):
    loop = Loop(dut, "logic_plant_tt.json", seed=12, start_error=0.1e-9)
    await loop.reset()
    band = loop.dco.band
    fine, _ = fine_code_for(loop.dco, band, TARGET + 300e3)
    start = await warm_start(loop, band, fine)
    record = loop.record
    first = (record.band[start], record.fine[start], record.units[start])
    units = track_beta(BETA_TRK, UNITS_PER_LSB)
    if first != (band, fine, units):
        loop.fail(f"the warm-start edge applies {first}, not MANUAL {band}/{fine} with the "
                  f"centre's {units} units")
    lock = await loop.run(3000, until=locked_now)
    if lock is None:
        loop.fail("no lock within 3000 cycles of the warm start")
    else:
        await loop.run(256)
        if not loop.verdict():
            loop.fail("the lock verdict fails 256 cycles after lock")
    if SEARCH in record.state[start:]:
        loop.fail("the warm start ran a band search")
    loop.conclude("warm_start_tt", {"lock_cycles": "none" if lock is None else lock - start,
                                    "start_codes": f"{first[0]}/{first[1]}/{first[2]}"})


# bands 31 and 32 out of order, with 3.2 GHz at fine 128 in band 32

SWAPPED_SEEDS = range(60, 70)


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def swapped_bands(dut):
    base = load(CASES / "logic_plant_tt.json")
    dco = moved(base, base.frequency(31, 128, 1))
    bands = dco.band_frequency.copy()
    bands[31], bands[32] = bands[32], bands[31]
    dco = dataclasses.replace(dco, band_frequency=bands)
    locks, outcomes = 0, []
    for seed in SWAPPED_SEEDS:
        loop = Loop(dut, dco, seed=seed, start_error=0.3e-9)
        await loop.reset()
        await loop.write(CTRL, COLD_START)
        start = loop.cycle - 1
        end = await loop.run(LOCK_TIME_LIMIT, until=lambda loop: locked_now(loop)
                             or loop.record.cal_fail[-1] == 1)
        record = loop.record
        if end is not None and record.locked[-1]:
            await loop.run(256)
            if loop.verdict() and record.band[-1] == 32 and not any(record.cal_fail[start:]):
                locks += 1
        outcome = ("lock" if record.locked[-1] else "cal_fail" if record.cal_fail[-1]
                   else "none")
        outcomes.append(f"{seed}:{outcome}/{record.band[-1]}")
        if loop.failures:
            break
    if locks < len(SWAPPED_SEEDS):
        loop.fail(f"{locks} of {len(SWAPPED_SEEDS)} cold starts lock in band 32 with the verdict")
    loop.conclude("swapped_bands", {"locks": locks, "starts": len(SWAPPED_SEEDS),
                                    "outcomes": " ".join(outcomes)})


# a warm start 5 MHz fast, within the band's fine reach but beyond the first stage's step

FAR_LIMIT = 6000

@cocotb.test(timeout_time=100, timeout_unit="us")
async def warm_start_5mhz(dut):
    loop = Loop(dut, "logic_plant_tt.json", seed=18, start_error=0.1e-9)
    await loop.reset()
    band = loop.dco.band
    fine, _ = fine_code_for(loop.dco, band, TARGET + 5e6)
    start = await warm_start(loop, band, fine)
    lock = await loop.run(FAR_LIMIT, until=lambda loop: locked_now(loop)
                          or loop.record.cal_fail[-1] == 1)
    record = loop.record
    if lock is None or record.cal_fail[-1]:
        loop.fail(f"no lock within {FAR_LIMIT} cycles"
                  + ("" if lock is None else f", cal_fail at {lock - start}"))
    else:
        await loop.run(256)
        if not loop.verdict():
            loop.fail("the lock verdict fails 256 cycles after lock")
    loop.conclude("warm_start_5mhz", {
        "start_error_mhz": f"{record.frequency_error[start + 1] / 1e6:.2f}",
        "outcome": "none" if lock is None else
        f"{'cal_fail' if record.cal_fail[-1] else 'lock'} at {lock - start}"})


# a target that no band reaches

@cocotb.test(timeout_time=200, timeout_unit="us")
async def calibration_failure(dut):
    loop = Loop(dut, "logic_plant_high.json", seed=13)
    await loop.reset()
    await loop.write(CTRL, COLD_START)
    start = loop.cycle - 1
    fail = await loop.run(LOCK_TIME_LIMIT, until=lambda loop: loop.record.cal_fail[-1] == 1)
    await loop.run(64)
    status = await loop.read(STATUS)
    record = loop.record
    if fail is None:
        loop.fail(f"no cal_fail within {LOCK_TIME_LIMIT} cycles")
    if any(record.locked[start:]):
        loop.fail("locked rose")
    if record.state[-1] != FAIL or not status >> 2 & 1:
        loop.fail(f"state {record.state[-1]}, STATUS {status:#06x} after cal_fail")
    if (record.band[-1], record.fine[-1]) != (BANDS - 1, 128):
        loop.fail(f"codes {record.band[-1]}/{record.fine[-1]}, not band 63 at fine 128")
    loop.conclude("calibration_failure", {
        "cal_fail_cycles": "none" if fail is None else fail - start,
        "codes": f"{record.band[-1]}/{record.fine[-1]}", "status": f"{status:#06x}"})


# slow drift through band moves

# 0.3 kHz a cycle, a third of the integral step of the last acquisition stage
DRIFT = 3e10
DRIFT_MOVES = 4
DRIFT_LIMIT = 130000
DRIFT_START = 30


async def drift(dut, direction):
    # start near the clamp that the drift runs into
    dco = load(CASES / "logic_plant_tt.json")
    band = dco.band
    fine = 128 + direction * (127 - DRIFT_START)
    loop = Loop(dut, moved(dco, dco.frequency(band, fine, 1)), seed=14 + direction,
                drift=direction * DRIFT)
    await loop.reset()
    start = await warm_start(loop, band, fine)

    moves = []

    # band moves inside the filter states, not the codes of a search or its start
    def done(loop):
        record = loop.record
        cycle = len(record.band) - 2
        if (record.band[cycle] != record.band[cycle - 1]
                and {record.state[cycle], record.state[cycle + 1]} <= {ACQUIRE, TRACK}):
            moves.append(cycle)
        return len(moves) >= DRIFT_MOVES or record.cal_fail[-1] or record.state[-1] == SEARCH

    # a search fails the case, so the run stops there
    end = await loop.run(DRIFT_LIMIT, until=done)
    if end is not None and len(moves) >= DRIFT_MOVES:
        await loop.run(LOCK_TIME_LIMIT, until=locked_now)
    record = loop.record

    # every move one band the way the drift needs, and lock again before the next
    steps = [record.band[cycle] - record.band[cycle - 1] for cycle in moves]
    if any(step != direction for step in steps):
        loop.fail(f"band moves {steps} against a drift of sign {direction}")
    relocks = sum(any(record.locked[cycle:following])
                  for cycle, following in zip(moves, moves[1:] + [len(record.locked)]))
    if len(moves) <= DRIFT_MOVES - 1 or relocks < len(moves):
        loop.fail(f"{len(moves)} band moves with {relocks} relocks in "
                  f"{len(record.band) - start} cycles")
    if any(record.cal_fail[start:]):
        loop.fail("cal_fail rose")
    searches = rises(np.asarray(record.state[start:]) == SEARCH).size
    if searches:
        loop.fail(f"{searches} band searches")
    loop.conclude(f"drift_{'up' if direction > 0 else 'down'}", {
        "moves": len(moves), "relocks": relocks, "searches": searches,
        "bands": f"{band}..{record.band[-1]}",
        "cycles": len(record.band) - start})


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def drift_up(dut):
    await drift(dut, 1)


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def drift_down(dut):
    await drift(dut, -1)


# loss of lock

PHASE_STEP = 2e-9
RELOCK_LIMIT = 6000


async def locked_loop(dut, seed):
    loop = Loop(dut, "logic_plant_tt.json", seed=seed, start_error=0.2e-9)
    await loop.reset()
    band = loop.dco.band
    fine, _ = fine_code_for(loop.dco, band, TARGET - 200e3)
    start = await warm_start(loop, band, fine)
    if await loop.run(3000, until=locked_now) is None:
        raise CaseFailure("no lock within 3000 cycles of the warm start")
    await loop.run(256)
    return loop, start


async def step_and_relock(loop, step):
    """Moves the reference, and returns the cycles to lol and to the relock."""
    loop.plant.shift_reference(step)
    stepped = loop.cycle
    lost = await loop.run(RELOCK_LIMIT, until=lambda loop: loop.record.lol[-1] == 1)
    if lost is None:
        raise CaseFailure(f"no lol within {RELOCK_LIMIT} cycles of a {step * 1e9:+.1f} ns step")
    relock = await loop.run(RELOCK_LIMIT + LOCK_TIME_LIMIT, until=locked_now)
    if relock is None:
        raise CaseFailure("no relock after lol")
    await loop.run(256)
    if not loop.verdict():
        loop.fail("the lock verdict fails 256 cycles after the relock")
    return lost - stepped, relock - stepped


@cocotb.test(timeout_time=500, timeout_unit="us")
async def phase_step_relock(dut):
    loop, start = await locked_loop(dut, 16)
    stepped = loop.cycle
    lost, relock = await step_and_relock(loop, PHASE_STEP)
    status = loop.record.lol[stepped:].count(1)
    if SEARCH in loop.record.state[stepped:]:
        loop.fail("a first loss of lock ran a band search")
    if not loop.record.state[stepped + lost + 1] == ACQUIRE:
        loop.fail(f"state {loop.record.state[stepped + lost + 1]} after lol, not acquisition")

    # lol stays high from the loss to the relock, and low from then on
    lol = loop.record.lol[stepped:]
    high = [cycle for cycle, value in enumerate(lol) if value]
    if status != relock - lost or high != list(range(lost, relock)):
        loop.fail(f"lol high for {status} cycles from {high[0] if high else None}, not the "
                  f"{relock - lost} cycles from the loss at {lost} to the relock at {relock}")
    loop.conclude("phase_step_relock", {"lol_cycles": lost, "relock_cycles": relock,
                                        "lol_high_cycles": status})


@cocotb.test(timeout_time=800, timeout_unit="us")
async def second_loss_search(dut):
    loop, start = await locked_loop(dut, 17)
    first_lost, first_relock = await step_and_relock(loop, PHASE_STEP)
    stepped = loop.cycle
    lost, relock = await step_and_relock(loop, -PHASE_STEP)
    if SEARCH not in loop.record.state[stepped:]:
        loop.fail(f"a second loss {lost + first_relock} cycles after the first ran no search")
    loop.conclude("second_loss_search", {"first_relock_cycles": first_relock,
                                         "lol_cycles": lost, "relock_cycles": relock})


# gear change with the residual error at each quarter of an LSB

TRACK_HOLD = 1024


async def gear_change(dut, quarter):
    # the needed integral 128 + quarter/4 + 1/8
    dco = load(CASES / "logic_plant_tt.json")
    band = dco.band
    dco = moved(dco, dco.frequency(band, 128, 1 + 2 * quarter))
    loop = Loop(dut, dco, seed=20 + quarter, start_error=0.1e-9)
    await loop.reset()
    start = await warm_start(loop, band, 124)
    gear = await loop.run(3000, until=locked_now)
    if gear is None:
        raise CaseFailure("no gear change within 3000 cycles")

    # the integral at the gear change, from the codes and the decision the logic read
    record = loop.record
    early = record.decision[gear - 1]
    centre = record.units[gear] - (1 if early else -1)
    error = dco.frequency(band, record.fine[gear], centre) - TARGET
    reach = tracking_reach(dco.fine_step(band), dco.unit_step) * dco.fine_step(band)
    if not abs(error) <= reach / 2:
        loop.fail(f"gear change {error / 1e3:+.1f} kHz off, beyond half the reach "
                  f"{reach / 2e3:.1f} kHz")

    await loop.run(TRACK_HOLD)
    held = record.locked[gear:]
    if not all(held) or any(record.lol[gear:]):
        loop.fail(f"lock held {held.index(0) if 0 in held else len(held)} of {TRACK_HOLD} "
                  "tracking cycles")
    if not loop.verdict():
        loop.fail(f"the lock verdict fails {TRACK_HOLD} cycles after the gear change")
    loop.conclude(f"gear_change_quarter{quarter}", {
        "gear_cycles": gear - start, "gear_error_khz": f"{error / 1e3:+.2f}",
        "half_reach_khz": f"{reach / 2e3:.2f}",
        "longest_run": longest_run(record.decision[gear:])})


@cocotb.test(timeout_time=100, timeout_unit="us")
async def gear_change_quarter0(dut):
    await gear_change(dut, 0)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def gear_change_quarter1(dut):
    await gear_change(dut, 1)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def gear_change_quarter2(dut):
    await gear_change(dut, 2)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def gear_change_quarter3(dut):
    await gear_change(dut, 3)


# tracking centre at two ratios of the unit to the LSB, with the needed code at each quarter

RATIO_CASES = {5: 5.3, 7: 7.2}
RATIO_INTEGER = 150
RATIO_BETA = 1
RATIO_ALPHA = 5
RUN_START = 320
RUN_MARGIN = 1.25
# a rise of about one LSB over the tracking cycles, so that the integral crosses a carry
RATIO_DRIFT_LSB = 1e5


async def ratio_run(dut, dco, units_per_lsb, seed):
    """Warm start to lock and TRACK_HOLD tracking cycles; the loop and the gear change's cycle."""
    loop = Loop(dut, dco, seed=seed, start_error=0.1e-9,
                drift=RATIO_DRIFT_LSB * dco.fine_step(dco.band))
    await loop.reset()
    band = dco.band
    await loop.write(GEAR_TRK, RATIO_ALPHA | RATIO_BETA << 4 | units_per_lsb << 7)
    await warm_start(loop, band, RATIO_INTEGER - 4)
    gear = await loop.run(3000, until=locked_now)
    if gear is not None:
        await loop.run(TRACK_HOLD)
    return loop, gear


def centre_falls(loop, gear, units_per_lsb):
    """Integrals of the tracking cycles at which the centre's frequency rises as the integral
    rises; the codes of edge n come from the integral that the logic holds after it."""
    record, beta = loop.record, track_beta(RATIO_BETA, units_per_lsb)
    points = set()
    for n in range(gear + 1, len(record.cycle) - 1):
        units = record.units[n] - (beta if record.decision[n - 1] else -beta)
        points.add((record.integral[n + 1],
                    loop.dco.frequency(record.band[n], record.fine[n], units)))
    ordered = sorted(points)
    falls = [low for (low, low_frequency), (_, high_frequency) in zip(ordered, ordered[1:])
             if high_frequency > low_frequency]
    carries = len({integral >> 12 for integral, _ in ordered})
    return falls, carries


async def ratio_case(dut, units_per_lsb, quarter):
    ratio = RATIO_CASES[units_per_lsb]
    base = load(CASES / "logic_plant_tt.json")
    band = base.band
    seed = 50 + 4 * units_per_lsb + quarter

    # the needed frequency is the centre's at the integral 150 + quarter / 4
    integral = RATIO_INTEGER * ONE + quarter * ONE // 4
    units = centre(integral, units_per_lsb, RATIO_BETA)

    def plant(unit_ratio):
        dco = dataclasses.replace(base, unit_step=base.fine_step(band) / unit_ratio)
        return moved(dco, dco.frequency(band, RATIO_INTEGER, units))

    loop, gear = await ratio_run(dut, plant(ratio), units_per_lsb, seed)
    name = f"ratio{units_per_lsb}_quarter{quarter}"
    if gear is None:
        loop.fail("no gear change within 3000 cycles")
        loop.conclude(name, {"gear_cycles": "none"})
        return
    record = loop.record
    held = record.locked[gear:]
    if not all(held) or any(record.lol[gear:]):
        loop.fail(f"lock held {held.index(0) if 0 in held else len(held)} of {TRACK_HOLD} "
                  "tracking cycles")
    if not loop.verdict():
        loop.fail(f"the lock verdict fails {TRACK_HOLD} cycles after the gear change")
    falls, carries = centre_falls(loop, gear, units_per_lsb)
    if falls:
        loop.fail(f"the centre's frequency rises with the integral at {len(falls)} integrals, "
                  f"first {falls[0]:#x}")
    longest = longest_run(record.decision[gear + RUN_START:])

    # the same case on a bank of exactly units_per_lsb units an LSB
    ideal_loop, ideal_gear = await ratio_run(dut, plant(units_per_lsb), units_per_lsb, seed)
    ideal = (None if ideal_gear is None
             else longest_run(ideal_loop.record.decision[ideal_gear + RUN_START:]))
    if ideal is None:
        loop.fail("the ideal bank does not reach the tracking gear")
    elif longest > RUN_MARGIN * ideal + 2:
        loop.fail(f"longest run {longest} against the ideal bank's {ideal}")
    loop.conclude(name, {"gear_cycles": gear, "carries": carries, "longest_run": longest,
                         "ideal_longest_run": ideal, "centre_falls": len(falls)})


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio5_quarter0(dut):
    await ratio_case(dut, 5, 0)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio5_quarter1(dut):
    await ratio_case(dut, 5, 1)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio5_quarter2(dut):
    await ratio_case(dut, 5, 2)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio5_quarter3(dut):
    await ratio_case(dut, 5, 3)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio7_quarter0(dut):
    await ratio_case(dut, 7, 0)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio7_quarter1(dut):
    await ratio_case(dut, 7, 1)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio7_quarter2(dut):
    await ratio_case(dut, 7, 2)


@cocotb.test(timeout_time=300, timeout_unit="us")
async def ratio7_quarter3(dut):
    await ratio_case(dut, 7, 3)


# targets beyond the integral's clamp [beta, 255 - beta]

async def clamp_target(dut, fine):
    dco = load(CASES / "logic_plant_tt.json")
    band = dco.band
    loop = Loop(dut, moved(dco, dco.frequency(band, fine, 1)), seed=40 + fine, start_error=0.1e-9)
    await loop.reset()
    start = await warm_start(loop, band, 128)
    lock = await loop.run(LOCK_TIME_LIMIT, until=locked_now)
    record = loop.record

    # the move that reaches codes 1 and beta/2 - 1 is to a faster band, that is a lower one
    direction = -1 if fine < 128 else 1
    bands = [record.band[start]] + [record.band[cycle] for cycle in range(start + 1, len(record.band))
                                    if record.band[cycle] != record.band[cycle - 1]]
    steps = list(np.diff(bands))
    if lock is None:
        loop.fail(f"no lock within {LOCK_TIME_LIMIT} cycles of the warm start")
    else:
        await loop.run(256)
        if not loop.verdict():
            loop.fail("the lock verdict fails 256 cycles after lock")
    if not steps or any(step != direction for step in steps):
        loop.fail(f"band moves {steps}, expected moves of {direction}")
    if any(record.cal_fail[start:]):
        loop.fail("cal_fail rose")
    loop.conclude(f"clamp_target_{fine}", {
        "lock_cycles": "none" if lock is None else lock - start,
        "bands": " ".join(str(band) for band in bands)})


@cocotb.test(timeout_time=200, timeout_unit="us")
async def clamp_target_1(dut):
    await clamp_target(dut, 1)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def clamp_target_7(dut):
    await clamp_target(dut, 7)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def clamp_target_254(dut):
    await clamp_target(dut, 254)


# no lock flag with the DCO far off


@cocotb.test(timeout_time=100, timeout_unit="us")
async def no_lock_far_off(dut):
    loop = Loop(dut, "logic_plant_tt.json", seed=30, start_error=0.5e-9)
    await loop.reset()
    band = loop.dco.band + 1
    start = await warm_start(loop, band, 239)
    lock = await loop.run(FAR_LIMIT, until=lambda loop: locked_now(loop)
                          or loop.record.cal_fail[-1] == 1)
    record = loop.record
    far = [cycle for cycle in range(start, len(record.locked))
           if abs(record.frequency_error[cycle]) > FALSE_LOCK_ERROR]
    if lock is None or record.cal_fail[-1]:
        loop.fail(f"no lock within {FAR_LIMIT} cycles"
                  + ("" if lock is None else f", cal_fail at {lock - start}"))
    dco_start = first_high(np.isfinite(record.frequency_error), start)
    loop.conclude("no_lock_far_off", {
        "dco_start_cycles": "none" if dco_start is None else dco_start - start,
        "frequency_error_mhz": f"{np.nanmax(np.abs(record.frequency_error[start:])) / 1e6:.2f}",
        "cycles_beyond_1_mhz": len(far), "outcome": "none" if lock is None else
        f"{'cal_fail' if record.cal_fail[-1] else 'lock'} at {lock - start}"})


# registers

RESET_VALUES = {CTRL: 0x0000, GEAR_ACQ: 0x0102, GEAR_TRK: 0x02C5, LOCK_CFG: 0x0085,
                MANUAL_CODES: 0x2020, STATUS: 0x0000, CODES: 0x2020, COUNT: 0x0000}
WRITABLE = {CTRL: 0x000F, GEAR_ACQ: 0x01FF, GEAR_TRK: 0x07FF, LOCK_CFG: 0x03FF,
            MANUAL_CODES: 0x3FFF}
PATTERNS = (0xA5A5, 0x5A5A, 0xFFFF)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def registers(dut):
    loop = Loop(dut, "logic_plant_tt.json", seed=31)
    await loop.reset()
    misses = []

    async def expect(address, value, when):
        read = await loop.read(address)
        if read != value:
            misses.append(f"{when}: register {address} reads {read:#06x}, not {value:#06x}")

    for address, value in RESET_VALUES.items():
        await expect(address, value, "reset")

    # read-only registers ignore writes, writable ones keep their own bits
    for address in (STATUS, CODES, COUNT):
        await loop.write(address, 0xFFFF)
        await expect(address, RESET_VALUES[address], "after a write")
    for address, mask in WRITABLE.items():
        if address == CTRL:
            continue
        for pattern in PATTERNS:
            await loop.write(address, pattern)
            await expect(address, pattern & mask, f"pattern {pattern:#06x}")
        await loop.write(address, RESET_VALUES[address])
    await loop.write(CTRL, ENABLE)
    await expect(CTRL, ENABLE, "manual")

    # STATUS and CODES against the outputs, locked
    band = loop.dco.band
    fine, _ = fine_code_for(loop.dco, band, TARGET)
    await loop.write(CTRL, 0)
    start = await warm_start(loop, band, fine)
    if await loop.run(3000, until=locked_now) is None:
        misses.append("no lock within 3000 cycles of the warm start")
    await loop.run(64)
    await expect(CTRL, WARM_START, "warm start")
    status = await loop.read(STATUS)
    record = loop.record
    expected = record.locked[-1] | record.lol[-1] << 1 | record.cal_fail[-1] << 2 \
        | record.state[-1] << 3
    if status != expected:
        misses.append(f"STATUS reads {status:#06x} with the outputs at {expected:#06x}")
    codes = await loop.read(CODES)
    expected = record.band[-1] | record.fine[-1] << 6
    if codes != expected:
        misses.append(f"CODES reads {codes:#06x} with the bank at {expected:#06x}")
    loop.failures += misses
    loop.conclude("registers", {"reads": 8 + 3 + 3 * len(PATTERNS) * 4 + 4,
                                "misses": len(misses)})
