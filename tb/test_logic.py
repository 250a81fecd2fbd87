"""Logic cases, closed around the model's plant."""

import dataclasses
import re
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, Timer

from murline_env import (
    ACQUISITION_V, BAND, BUSY, CTRL, ENABLE, FALLBACK, HARMONIC, LOCK, LOCK_COUNT, LOL,
    LOCK_WINDOW_V, MANUAL_BAND, MANUAL_TRIM, RESTART, SEARCH_FAIL, SETTLE, STATUS, TRIM, TRIM_TABLE, Loop,
    band_delay, frequency_for, load_params,
)

LOCK_LIMIT_US = 2.0
ERROR_LIMIT_PS = 5.0


def trim_reset_values():
    text = (Path(__file__).resolve().parent.parent / "rtl/trim_table.svh").read_text()
    codes = [int(code) for code in re.findall(r"4'd(\d+)", text)]
    assert len(codes) == 8, "rtl/trim_table.svh must hold eight 4-bit codes"
    return codes[::-1]


def middle_frequency(params, band=4):
    """Frequency at which a band locks in the middle of the acquisition window."""
    return frequency_for(params, band, sum(ACQUISITION_V) / 2)


async def lock_from_reset(dut, f_ref_ghz, params=None):
    loop = Loop(dut, f_ref_ghz, params)
    await loop.start()
    taken = await loop.wait_lock(limit=400)
    assert taken is not None, f"no lock at {f_ref_ghz:.3f} GHz, bands tried {loop.trials()}"
    dut._log.info("locked at %.3f GHz after %.3f us in band %d, trim %d, vctrl %.3f V, bands tried %s",
                  f_ref_ghz, loop.lock_us(taken), int(dut.band.value), int(dut.trim.value),
                  loop.plant.vctrl_v, loop.trials())
    return loop, taken


async def check_holds(loop, cycles):
    for _ in range(cycles):
        await loop.cycles(1)
        assert int(loop.dut.lock.value) == 1, f"lock dropped at cycle {loop.cycle}"
        assert int(loop.dut.lol.value) == 0, f"lol set at cycle {loop.cycle}"
    error = loop.plant.error_ps
    assert abs(error) < ERROR_LIMIT_PS, f"phase error {error:.2f} ps at lock"


async def lock_case(dut, f_ref_ghz):
    loop, taken = await lock_from_reset(dut, f_ref_ghz)
    assert loop.lock_us(taken) < LOCK_LIMIT_US, f"lock took {loop.lock_us(taken):.3f} us"
    low, high = ACQUISITION_V
    assert low - 0.05 < loop.plant.vctrl_v < high + 0.05, f"vctrl {loop.plant.vctrl_v:.3f} V at lock"
    await check_holds(loop, 64)
    status = await loop.status()
    assert status & (LOCK | LOL | SEARCH_FAIL | BUSY) == LOCK, f"STATUS {status:#04x}"


@cocotb.test()
async def lock_1g6(dut):
    """Lock from reset at 1.6 GHz"""
    await lock_case(dut, 1.6)


@cocotb.test()
async def lock_2g0(dut):
    """Lock from reset at 2.0 GHz"""
    await lock_case(dut, 2.0)


@cocotb.test()
async def lock_2g2(dut):
    """Lock from reset at 2.2 GHz"""
    await lock_case(dut, 2.2)


@cocotb.test()
async def search_fail(dut):
    """No band reaches the frequency: approximation, linear scan, search_fail, retry"""
    params = load_params()
    f_ref_ghz = 0.85 * 1000.0 / band_delay(params, 7, params.thresholds_v[0])
    loop = Loop(dut, f_ref_ghz, params)
    await loop.start()
    dut.reg_addr.value = STATUS

    # wait for search_fail
    taken = await loop.wait_for(lambda loop: int(loop.dut.reg_rdata.value) & SEARCH_FAIL, 400)
    assert taken is not None, f"search_fail never set, bands tried {loop.trials()}"
    failed_at = loop.cycle
    trials = loop.trials()
    dut._log.info("search_fail at cycle %d after bands %s", failed_at, trials)
    # Bands that preset outside T/2 to 3T/2 read the wrong way, so the approximation's path
    # depends on the plant; the scan must follow it whole.
    assert trials[0] == 4 and 1 <= len(trials) - 8 <= 4, f"bands tried {trials}"
    assert trials[-8:] == list(range(8)), f"bands tried {trials}"
    before = [row["rdata"] for row in loop.history if row["cycle"] < failed_at - 1]
    assert not any(value & SEARCH_FAIL for value in before), "search_fail set before the scan ended"
    assert int(dut.lock.value) == 0

    # the search repeats after 256 cycles
    taken = await loop.wait_for(lambda loop: len(loop.trials()) > len(trials), 300)
    assert taken is not None, "the search did not repeat"
    assert 256 <= taken + 2 <= 270, f"search repeated {taken} cycles after search_fail"
    assert loop.trials()[len(trials)] == 4, "the repeated search does not start at band 4"
    assert int(dut.reg_rdata.value) & SEARCH_FAIL, "search_fail cleared by the retry"


@cocotb.test()
async def drift_from_acquisition_edge(dut):
    """Lock near the low acquisition edge, then drift inside the lock window (DR-01)"""
    params = load_params()
    lock_low, acquisition_low = params.thresholds_v[0], params.thresholds_v[1]
    f_ref_ghz = frequency_for(params, 4, acquisition_low + 0.03)
    loop, _ = await lock_from_reset(dut, f_ref_ghz, params)
    assert int(dut.band.value) == 4, "expected a hit in band 4"

    # drift down to 40 mV above the lock window's low edge
    for target in np.linspace(acquisition_low + 0.03, lock_low + 0.04, 12):
        loop.retune(frequency_for(params, 4, target))
        await loop.cycles(4)
        assert int(dut.lock.value) == 1, f"lock dropped at vctrl {loop.plant.vctrl_v:.3f} V"
        assert int(dut.lol.value) == 0, f"lol set at vctrl {loop.plant.vctrl_v:.3f} V"
    await check_holds(loop, 32)
    dut._log.info("held lock at vctrl %.3f V", loop.plant.vctrl_v)

    # drift out of the lock window
    loop.retune(frequency_for(params, 4, lock_low - 0.1))
    taken = await loop.wait_for(lambda loop: int(loop.dut.lol.value) == 1, 40)
    assert taken is not None, f"no lol at vctrl {loop.plant.vctrl_v:.3f} V"
    assert int(dut.lock.value) == 0
    start = loop.cycle
    taken = await loop.wait_for(lambda loop: len(loop.trials(start)) > 0, 40)
    assert taken is not None, "the search did not restart"


@cocotb.test()
async def clock_stop(dut):
    """Input clock stopped and restarted while locked (DR-02)"""
    loop, _ = await lock_from_reset(dut, 2.0)
    await check_holds(loop, 8)

    # stop for about 1 us
    loop.stop_clock()
    outside = False
    for _ in range(round(1e6 / loop.period_ps)):
        await Timer(loop.period_ps, unit="ps")
        vctrl = loop.plant.vctrl_v
        outside = outside or not (LOCK_WINDOW_V[0] < vctrl < LOCK_WINDOW_V[1])
    dut._log.info("vctrl %.3f V with the clock stopped", loop.plant.vctrl_v)
    assert outside, "vctrl stayed inside the lock window while the clock was stopped"
    assert int(dut.lock.value) == 0, "lock still set with clk_logic stopped"
    assert int(dut.lol.value) == 1, "lol not set with clk_logic stopped"

    # restart and lock again
    loop.start_clock()
    taken = await loop.wait_lock(limit=400)
    assert taken is not None, "no lock after the clock returned"
    dut._log.info("locked again %.3f us after the clock returned", loop.lock_us(taken))
    assert int(dut.lol.value) == 1, "lol not sticky"
    await loop.write(STATUS, LOL)
    await loop.cycles(2)
    assert int(dut.lol.value) == 0, "lol not cleared by writing 1"


def scaled_corner(params, delay_scale, pump_scale):
    """Corner stand-in: every band's delay and the pump current scaled alike."""
    return dataclasses.replace(
        params,
        delay_ps=[[delay_scale * value for value in row] for row in params.delay_ps],
        icp_up_ua=[pump_scale * value for value in params.icp_up_ua],
        icp_dn_ua=[pump_scale * value for value in params.icp_dn_ua],
    )


async def corner_case(dut, f_ref_ghz, params):
    period = 1000.0 / f_ref_ghz
    for band in range(8):
        dut._log.info("band %d presets at %.0f ps (T/2 %.0f, 3T/2 %.0f ps)", band,
                      band_delay(params, band, params.vpre_v), period / 2, 1.5 * period)
    loop, taken = await lock_from_reset(dut, f_ref_ghz, params)
    assert loop.lock_us(taken) < LOCK_LIMIT_US, f"lock took {loop.lock_us(taken):.3f} us"
    await check_holds(loop, 64)


# The bands are 12% faster and the pump 15% stronger than the design values, which puts band
# 0's preset delay under T/2 at 1.6 GHz as the review found at ff_cold.
@cocotb.test()
async def fast_corner_1g6(dut):
    """1.6 GHz with fast-corner parameters (DR-04)"""
    await corner_case(dut, 1.6, scaled_corner(load_params(), 0.88, 1.15))


@cocotb.test()
async def slow_corner_2g2(dut):
    """2.2 GHz with slow-corner parameters (DR-04)"""
    await corner_case(dut, 2.2, scaled_corner(load_params(), 1.12, 0.87))


@cocotb.test()
async def settle_written_1(dut):
    """SETTLE written as 1 reads 3 and the search still finds the band (DR-10)"""
    loop, _ = await lock_from_reset(dut, 2.0)
    band = int(dut.band.value)
    trials = loop.trials()

    await loop.write(SETTLE, 1)
    assert await loop.read(SETTLE) == 3, "SETTLE below 3 accepted"
    start = loop.cycle
    await loop.write(CTRL, ENABLE | RESTART)
    taken = await loop.wait_for(lambda loop: int(loop.dut.lock.value) == 1 and loop.cycle > start + 2, 400)
    assert taken is not None, f"no lock with SETTLE 3, bands tried {loop.trials(start)}"
    assert int(dut.band.value) == band, f"band {int(dut.band.value)} with SETTLE 3, {band} with 4"
    assert loop.trials(start) == trials, f"bands tried {loop.trials(start)} against {trials}"
    await check_holds(loop, 32)


@cocotb.test()
async def settle_lowered_during_trial(dut):
    """SETTLE lowered below the count already reached ends the wait at once (LL-13)"""
    loop, _ = await lock_from_reset(dut, 2.0)
    band = int(dut.band.value)

    # start a search with a long wait, and let the first trial run 100 cycles into it
    await loop.write(SETTLE, 200)
    start = loop.cycle
    await loop.write(CTRL, ENABLE | RESTART)
    taken = await loop.wait_for(lambda loop: len(loop.trials(start)) > 0, 20)
    assert taken is not None, "the restart released no trial"
    released = loop.cycle
    await loop.cycles(100)
    assert loop.trials(start) == [4], f"bands tried {loop.trials(start)} before the wait ended"
    assert int(dut.u_search.state.value) == 2, "the first trial is no longer waiting"

    # lower SETTLE: the trial decides within a few cycles, not after the counter wraps
    await loop.write(SETTLE, 3)
    written = loop.cycle
    taken = await loop.wait_for(lambda loop: int(loop.dut.u_search.state.value) != 2, 8)
    assert taken is not None, f"the wait ran on past {loop.cycle - written} cycles after SETTLE 3"
    dut._log.info("trial released at cycle %d decided %d cycles after SETTLE 3 was written",
                  released, loop.cycle - written)

    # the search goes on with SETTLE 3 and locks in the same band
    taken = await loop.wait_for(lambda loop: int(loop.dut.lock.value) == 1, 400)
    assert taken is not None, f"no lock after SETTLE was lowered, bands tried {loop.trials(start)}"
    assert int(dut.band.value) == band, f"band {int(dut.band.value)} against {band} before"
    await check_holds(loop, 32)


@cocotb.test()
async def trim_written_0(dut):
    """TRIM written as 0 in manual trim keeps the loop locked (DR-11)"""
    loop, _ = await lock_from_reset(dut, 2.0)
    await loop.write(TRIM, 0)
    await loop.write(CTRL, ENABLE | MANUAL_TRIM)
    await loop.cycles(2)
    assert int(dut.trim.value) == 0
    assert await loop.read(TRIM) == 0
    await check_holds(loop, 300)

    # lock again from a restart at trim 0
    start = loop.cycle
    await loop.write(CTRL, ENABLE | MANUAL_TRIM | RESTART)
    taken = await loop.wait_for(lambda loop: int(loop.dut.lock.value) == 1 and loop.cycle > start + 2, 400)
    assert taken is not None, "no lock from a restart at trim 0"
    await check_holds(loop, 64)


async def wrong_pattern_in_search(dut, pattern, expected_next):
    params = load_params()
    loop = Loop(dut, middle_frequency(params), params)

    # corrupt the guard during the first candidate only
    def corrupt(loop, ph):
        return pattern if len(loop.trials()) <= 1 else ph

    loop.ph_override = corrupt
    await loop.start()
    taken = await loop.wait_for(lambda loop: len(loop.trials()) >= 2, 60)
    assert taken is not None, "the search stopped after its first candidate"
    trials = loop.trials()
    assert trials[:2] == [4, expected_next], f"bands tried {trials}"
    assert int(dut.lock.value) == 0
    status = await loop.status()
    assert status & HARMONIC, "harmonic not set"
    await loop.write(STATUS, HARMONIC)
    assert not (await loop.status()) & HARMONIC, "harmonic not cleared by writing 1"


@cocotb.test()
async def harmonic_pattern(dut):
    """Two runs in the guard: harmonic set, counted as too slow"""
    await wrong_pattern_in_search(dut, 0b00110011, 2)


@cocotb.test()
async def short_pattern(dut):
    """A run of six in the guard: harmonic set, counted as too fast"""
    await wrong_pattern_in_search(dut, 0b00111111, 6)


async def stopped_line_in_search(dut, level):
    params = load_params()
    f_ref_ghz = middle_frequency(params, band=2)
    loop = Loop(dut, f_ref_ghz, params)

    # Stop the line in bands 4 to 7 with the comparators inside the acquisition window, so the
    # guard alone decides where the search goes next.
    def stopped(loop):
        return loop.plant.band >= 4

    loop.ph_override = lambda loop, ph: level if stopped(loop) else ph
    loop.vc_override = lambda loop, vc: 0b0011 if stopped(loop) else vc
    await loop.start()

    # the search leaves the stopped bands for faster ones
    taken = await loop.wait_for(lambda loop: len(loop.trials()) >= 2, 60)
    assert taken is not None, "the search stopped after its first candidate"
    assert loop.trials()[:2] == [4, 2], f"bands tried {loop.trials()} with the line stopped at {level:#04x}"
    assert (await loop.status()) & HARMONIC, "harmonic not set by a stopped line"

    # lock in band 2
    taken = await loop.wait_lock(limit=400)
    assert taken is not None, f"no lock at {f_ref_ghz:.3f} GHz, bands tried {loop.trials()}"
    dut._log.info("locked at %.3f GHz after %.3f us in band %d, bands tried %s",
                  f_ref_ghz, loop.lock_us(taken), int(dut.band.value), loop.trials())
    assert int(dut.band.value) == 2, f"locked in band {int(dut.band.value)}"
    assert loop.lock_us(taken) < LOCK_LIMIT_US, f"lock took {loop.lock_us(taken):.3f} us"
    await check_holds(loop, 32)


@cocotb.test()
async def stopped_line_low(dut):
    """Slow bands stop with every sample low: counted as too slow, the search moves to faster bands"""
    await stopped_line_in_search(dut, 0b00000000)


@cocotb.test()
async def stopped_line_high(dut):
    """Slow bands stop with every sample high: counted as too slow, the search moves to faster bands"""
    await stopped_line_in_search(dut, 0b11111111)


@cocotb.test()
async def wrong_pattern_while_locked(dut):
    """One wrong pattern is ignored, two set lol and restart the search"""
    params = load_params()
    loop, _ = await lock_from_reset(dut, middle_frequency(params), params)
    for pattern in (0b00110011, 0b01111110):
        count = {"left": 1}

        def corrupt(loop, ph, count=count, pattern=pattern):
            if count["left"] > 0:
                count["left"] -= 1
                return pattern
            return ph

        loop.ph_override = corrupt
        await check_holds(loop, 8)

    count = {"left": 2}

    def corrupt_twice(loop, ph):
        if count["left"] > 0:
            count["left"] -= 1
            return 0b00110011
        return ph

    start = loop.cycle
    loop.ph_override = corrupt_twice
    taken = await loop.wait_for(lambda loop: int(loop.dut.lol.value) == 1, 8)
    assert taken is not None, "two wrong patterns did not set lol"
    assert int(dut.lock.value) == 0
    taken = await loop.wait_for(lambda loop: len(loop.trials(start)) > 0, 40)
    assert taken is not None, "the search did not restart"
    taken = await loop.wait_lock(limit=400)
    assert taken is not None, "no lock after the restart"


def force_vc(code, cycles):
    count = {"left": cycles}

    def override(loop, vc):
        if count["left"] > 0:
            count["left"] -= 1
            return code
        return vc

    return override


@cocotb.test()
async def short_excursion(dut):
    """Two cycles outside the lock window: lock clears at once and is counted again (R2-1)"""
    params = load_params()
    loop, _ = await lock_from_reset(dut, middle_frequency(params), params)
    await check_holds(loop, 4)
    lock_count = await loop.read(LOCK_COUNT)

    start = loop.cycle
    loop.vc_override = force_vc(0b0000, 2)
    await FallingEdge(dut.clk)
    await ReadOnly()
    assert int(dut.lock.value) == 0, "lock not cleared in the cycle of the excursion"
    assert int(dut.lol.value) == 1, "lol not set in the cycle of the excursion"
    await Timer(1, unit="ps")

    taken = await loop.wait_lock(limit=200)
    assert taken is not None, "lock never returned after a short excursion"
    assert not loop.trials(start), "a short excursion restarted the search"
    assert taken >= lock_count, f"lock returned after {taken} cycles, LOCK_COUNT {lock_count}"
    dut._log.info("lock returned %d cycles after a 2-cycle excursion", taken)
    assert int(dut.lol.value) == 1


@cocotb.test()
async def glitch_between_edges(dut):
    """An excursion that no clock edge samples still latches the clear and is counted again (R2-1)"""
    params = load_params()
    loop, _ = await lock_from_reset(dut, middle_frequency(params), params)
    await check_holds(loop, 4)

    # pulse the lock-low comparator for 2 ns in the middle of a low phase
    await FallingEdge(dut.clk)
    await Timer(loop.period_ps // 8, unit="ps")
    held = int(dut.vc.value)
    start = loop.cycle
    dut.vc.value = held & 0b1110
    await Timer(2000, unit="ps")
    assert int(dut.lock.value) == 0, "lock not cleared by the glitch"
    assert int(dut.lol.value) == 1, "lol not set by the glitch"
    dut.vc.value = held

    taken = await loop.wait_lock(limit=200)
    assert taken is not None, "the sequencer stayed in lock with lock cleared"
    assert not loop.trials(start), "a glitch restarted the search"
    dut._log.info("lock returned %d cycles after the glitch", taken)


@cocotb.test()
async def glitch_at_lock_entry(dut):
    """A clear held across the edge that enters lock is counted again, not left stuck (R2-1)"""
    params = load_params()
    loop = Loop(dut, middle_frequency(params), params)
    await loop.start()
    taken = await loop.wait_for(lambda loop: int(loop.dut.u_lock.lock_done.value) == 1, 200)
    assert taken is not None, "the lock count never completed"

    # hold the lock-low comparator low from 2 ns before the entry edge to 2 ns after it
    await Timer(loop.period_ps // 2 - 2000, unit="ps")
    held = int(dut.vc.value)
    dut.vc.value = held & 0b1110
    await Timer(4000, unit="ps")
    dut.vc.value = held
    assert int(dut.lock.value) == 0, "lock set while its clear was asserted"

    taken = await loop.wait_lock(limit=100)
    assert taken is not None, "the sequencer stayed in lock with lock cleared"
    dut._log.info("lock set %d cycles after a clear across the entry edge", taken)


@cocotb.test()
async def long_excursion(dut):
    """Four cycles outside the lock window restart the search (R2-1)"""
    params = load_params()
    loop, _ = await lock_from_reset(dut, middle_frequency(params), params)
    start = loop.cycle
    loop.vc_override = force_vc(0b1111, 6)
    taken = await loop.wait_for(lambda loop: len(loop.trials(start)) > 0, 40)
    assert taken is not None, "six cycles outside the lock window did not restart the search"
    assert int(dut.lol.value) == 1
    taken = await loop.wait_lock(limit=400)
    assert taken is not None, "no lock after the restart"


@cocotb.test()
async def lock_count_timeout(dut):
    """A lock count that never completes restarts the search (R2-1)"""
    params = load_params()
    loop = Loop(dut, middle_frequency(params), params)
    await loop.start()
    taken = await loop.wait_for(lambda loop: int(loop.dut.u_sequencer.locking.value) == 1, 100)
    assert taken is not None, "no hit"
    hit = loop.cycle
    lock_count = await loop.read(LOCK_COUNT)

    # hold vctrl between the lock and acquisition windows
    loop.vc_override = lambda loop, vc: 0b0001
    taken = await loop.wait_for(lambda loop: len(loop.trials(hit)) > 0, 200)
    assert taken is not None, "the lock count never timed out"
    waited = loop.cycle - hit
    dut._log.info("lock count timed out %d cycles after the hit (LOCK_COUNT %d)", waited, lock_count)
    assert lock_count + 32 <= waited <= lock_count + 40, f"timed out after {waited} cycles"
    assert int(dut.lock.value) == 0 and int(dut.lol.value) == 0

    loop.vc_override = None
    taken = await loop.wait_lock(limit=400)
    assert taken is not None, "no lock once vctrl was free"


@cocotb.test()
async def registers(dut):
    """Register reset values, writes, limits and restart"""
    loop = Loop(dut, 2.0)
    await loop.start()
    await loop.cycles(1)

    # reset values
    expected = {CTRL: ENABLE, BAND: 4, TRIM: trim_reset_values()[4], LOCK_COUNT: 16, SETTLE: 4, 14: 0, 15: 0}
    for band, code in enumerate(trim_reset_values()):
        expected[TRIM_TABLE + band] = code
    for address, value in expected.items():
        got = await loop.read(address)
        assert got == value, f"register {address} reads {got:#04x} after reset, expected {value:#04x}"
    assert (await loop.status()) & BUSY, "busy not set during the search"

    # plain writes and limits
    for address, value, readback in [(TRIM_TABLE + 3, 0xF5, 5), (TRIM_TABLE + 7, 2, 2),
                                     (LOCK_COUNT, 0, 1), (LOCK_COUNT, 200, 200),
                                     (SETTLE, 0, 3), (SETTLE, 2, 3), (SETTLE, 9, 9)]:
        await loop.write(address, value)
        got = await loop.read(address)
        assert got == readback, f"register {address} reads {got} after writing {value}, expected {readback}"

    # manual band and trim, fallback
    await loop.write(BAND, 2)
    await loop.write(TRIM, 5)
    await loop.write(CTRL, ENABLE | MANUAL_BAND | MANUAL_TRIM | FALLBACK)
    await loop.cycles(3)
    assert int(dut.band.value) == 2 and await loop.read(BAND) == 2
    assert int(dut.trim.value) == 5 and await loop.read(TRIM) == 5
    assert int(dut.fallback.value) == 1
    assert await loop.read(CTRL) == ENABLE | MANUAL_BAND | MANUAL_TRIM | FALLBACK

    # trim table drives the trim in automatic mode
    await loop.write(CTRL, ENABLE | MANUAL_BAND)
    await loop.cycles(2)
    assert int(dut.trim.value) == (await loop.read(TRIM_TABLE + 2)), "trim does not follow TRIM_TABLE"

    # disable holds the preset
    await loop.write(CTRL, 0)
    await loop.cycles(3)
    assert int(dut.preset.value) == 1 and int(dut.pfd_en.value) == 0
    assert int(dut.lock.value) == 0
    assert not (await loop.status()) & BUSY

    # restart clears itself and starts a search from band 4
    await loop.write(CTRL, ENABLE)
    await loop.write(LOCK_COUNT, 16)
    await loop.write(SETTLE, 4)
    start = loop.cycle
    await loop.write(CTRL, ENABLE | RESTART)
    assert await loop.read(CTRL) == ENABLE, "restart did not clear itself"
    taken = await loop.wait_for(lambda loop: len(loop.trials(start)) > 0, 40)
    assert taken is not None, "restart started no search"
    assert loop.trials(start)[0] == 4
