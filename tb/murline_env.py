"""Closed loop of the logic and the model's plant."""

import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.loop import Params, Plant  # noqa: E402

CTRL, BAND, TRIM, STATUS = 0, 1, 2, 3
TRIM_TABLE = 4
LOCK_COUNT, SETTLE = 12, 13

ENABLE, FALLBACK, MANUAL_BAND, MANUAL_TRIM, RESTART = 1, 2, 4, 8, 16
LOCK, LOL, SEARCH_FAIL, HARMONIC, BUSY = 1, 2, 4, 8, 16

ACQUISITION_V = (1.05, 1.55)
LOCK_WINDOW_V = (0.9, 1.7)


def load_params():
    """Parameters from MURLINE_PARAMS, or the model's design values."""
    path = os.environ.get("MURLINE_PARAMS", "")
    if path:
        return Params.load(path)
    return Params.nominal()


def band_delay(params, band, vctrl):
    return float(np.interp(vctrl, params.vgrid_v, params.delay_ps[band]))


def frequency_for(params, band, vctrl):
    """Reference frequency (GHz) at which a band locks at a given vctrl."""
    return 1000.0 / band_delay(params, band, vctrl)


class Loop:
    """Drives clk_logic and advances the plant once a logic cycle."""

    def __init__(self, dut, f_ref_ghz, params=None, seed=0):
        self.dut = dut
        self.params = params if params is not None else load_params()
        self.f_ref_ghz = f_ref_ghz
        self.period_ps = round(32 * 1000.0 / f_ref_ghz)
        self.plant = Plant(self.params, f_ref_ghz, seed=seed)
        self.seed = seed
        self.cycle = 0
        self.running = True
        self.history = []
        self.ph_override = None
        self.vc_override = None
        self._task = None

    # reset and start
    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.vc.value = 0
        dut.ph_s.value = 0
        await Timer(self.period_ps, unit="ps")
        self._task = cocotb.start_soon(self._run())
        for _ in range(reset_cycles):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.release_cycle = self.cycle

    def outputs(self):
        dut = self.dut
        return (int(dut.band.value), int(dut.trim.value), int(dut.preset.value),
                int(dut.pfd_en.value), int(dut.fallback.value))

    async def _run(self):
        dut = self.dut
        half = self.period_ps // 2
        while True:
            if not self.running:
                await Timer(self.period_ps, unit="ps")
                vc, _ = self.plant.logic_cycle(*self.outputs())
                if self.vc_override is not None:
                    vc = self.vc_override(self, vc)
                dut.vc.value = vc
                continue

            dut.clk.value = 1
            self.cycle += 1
            await Timer(half, unit="ps")
            dut.clk.value = 0
            band, trim, preset, pfd_en, fallback = self.outputs()
            vc, ph = self.plant.logic_cycle(band, trim, preset, pfd_en, fallback)
            if self.ph_override is not None:
                ph = self.ph_override(self, ph)
            if self.vc_override is not None:
                vc = self.vc_override(self, vc)
            dut.vc.value = vc
            dut.ph_s.value = ph
            self.history.append({
                "cycle": self.cycle, "band": band, "trim": trim, "preset": preset,
                "pfd_en": pfd_en, "lock": int(dut.lock.value), "lol": int(dut.lol.value),
                "vctrl": self.plant.vctrl_v, "vc": vc, "ph": ph,
                "rdata": int(dut.reg_rdata.value) if dut.reg_rdata.value.is_resolvable else -1,
            })
            await Timer(self.period_ps - half, unit="ps")

    # clock control
    def stop_clock(self):
        self.plant.stop_clock()
        self.running = False

    def start_clock(self):
        self.plant.start_clock()
        self.running = True

    def retune(self, f_ref_ghz):
        """Move the reference frequency, keeping vctrl; the logic clock keeps its period."""
        self.f_ref_ghz = f_ref_ghz
        self.plant = Plant(self.params, f_ref_ghz, vctrl_v=self.plant.vctrl_v, seed=self.seed)

    # register port
    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await FallingEdge(dut.clk)
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        dut.reg_addr.value = address
        await ReadOnly()
        value = int(dut.reg_rdata.value)
        await Timer(1, unit="ps")
        return value

    async def status(self):
        return await self.read(STATUS)

    # waiting
    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def wait_for(self, condition, limit):
        """Wait up to limit cycles for condition(loop); returns the cycles taken or None."""
        for taken in range(limit):
            if condition(self):
                return taken
            await FallingEdge(self.dut.clk)
        return None

    async def wait_lock(self, limit=400):
        return await self.wait_for(lambda loop: int(loop.dut.lock.value) == 1, limit)

    def lock_us(self, cycles):
        return cycles * self.period_ps * 1e-6

    def trials(self, start=0):
        """Band at each release of the preset since cycle start."""
        bands = []
        previous = 0
        for row in self.history:
            if row["cycle"] >= start and previous and not row["preset"]:
                bands.append(row["band"])
            previous = row["preset"]
        return bands
