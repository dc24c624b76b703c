"""rx_byte (RTL, under cocotb 2.1.0 in Icarus) with eight pins of the statistical model in the loop: the loop that the
logic bench (tests/logic/logic_bench.py) and the lane's training entry (benches/train_pin.py) both run. The
simulation's top is benches/rxloop_top.sv (built with rtl/ by tests/logic/run_cocotb.py and benches/train_pin.py):
rx_byte as u_rx (RxLoop.rx) and a stand-in of the eight deser28 that makes each pin's word clock and sends the
loop's words on it.

Timing of the loop: at each falling edge of clk125 (plus 1 ns) the codes rx_byte drives are read and given to the
eight PinModels (model/pinmodel.py), which decide two 8-bit words of each pin at those codes; they go to the
stand-in (push), which takes them at the next rising edge and sends one on each rising edge of the pin's wclk (250
MHz from clk125's grid, each pin at its own skew, SKEW_PS, and all moved by the strobe delay). rx_byte's read FIFO
pairs them back into one 16-bit word, read on clk125. The register bus: a write takes two falling edges, a read
returns reg_rdata one cycle after the address. Imported only inside a cocotb run (it imports cocotb)."""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

A_CTRL, A_MODE, A_STATUS, A_STROBE = 0x01, 0x02, 0x03, 0x07     # rtl/regs.sv
A_RDPATH = 0x59                     # [0] run, [1] strobe stepping, [2] deser_rstb, [3] overflow, [4] underflow
A_ALIGN_STATUS, A_ALIGN_MATCH, A_ALIGN_SHIFT_LO, A_ALIGN_SHIFT_HI = 0x52, 0x53, 0x54, 0x55
A_SLIP_LO, A_SLIP_HI = 0x56, 0x57
A_SCAN_SEL, A_SCAN_LOHI, A_SCAN_N = 0x0B, 0x0C, 0x0D
C_ALIGN = 32                        # CTRL[5] align_go
C_SLIP_APPLY = 64                   # CTRL[6] slip_apply
M_RD_HOLD = 8                       # MODE[3] rd_hold

# the eight word clocks' skews in ps (each pin's route and DQ bit place; unequal, up to 1.2 ns, inside the 1.5 ns the
# read FIFO's depth allows for, rtl/gearbox.sv)
SKEW_PS = (0, 310, 620, 150, 900, 450, 1200, 750)
WCLK_PERIOD_FS = 4_000_000          # 250 MHz: two word clock periods a clk125 cycle


class RxLoop:
    """rx_byte with eight PinModels (built from PARAMS, pin p seeded SEED + p), its clocks, reset and register bus.
    HOOKS are called with the loop at every cycle, after the codes were read."""

    def __init__(self, dut, pinmodel, params, seed):
        self.dut = dut
        self.rx = dut.u_rx              # rx_byte inside the top
        self.feed = True                # False: the loop calls no model and pushes 0 (a stand-in pattern instead)
        self.params = params
        self.h1_bits = int(params["h1_bits"])
        self.h2_bits = int(params["h2_bits"])
        self.models = [pinmodel(params, p, seed + p) for p in range(8)]
        self.last = None
        self.codes = None
        self.cycle = 0
        self.hooks = []

    def set_wclks(self, skew_ps=SKEW_PS, period_fs=WCLK_PERIOD_FS, wander_ps=0, wander_ns=1000, count=0):
        """The stand-in's word clocks (benches/rxloop_top.sv): eight skews in ps, the period in fs, a sinusoidal
        phase wander (amplitude ps, period ns), and the pins that send a counting pattern (COUNT, a mask)."""
        if len(skew_ps) != 8 or not all(isinstance(k, int) and 0 <= k < 65536 for k in skew_ps):
            raise ValueError(f"set_wclks: eight skews 0..65535 ps, got {skew_ps!r}")
        d = self.dut
        d.skew_ps.value = sum(k << (16 * p) for p, k in enumerate(skew_ps))
        d.period_fs.value = int(period_fs)
        d.wander_ps.value = int(wander_ps)
        d.wander_ns.value = int(wander_ns)
        d.count_mode.value = int(count)

    async def start(self):
        d = self.dut
        d.rst_n.value = 0
        d.push.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        self.set_wclks()
        # clk125 toggled by the simulator's interface in C (cocotb's "gpi" clock), not by a Python task at each of
        # its edges; the word clocks are the stand-in's (benches/rxloop_top.sv)
        Clock(d.clk125, 8, unit="ns", impl="gpi").start()
        for _ in range(6):
            await RisingEdge(d.clk125)
        await Timer(1, unit="ns")
        d.rst_n.value = 1
        cocotb.start_soon(self._loop())
        if not await self.wait_read_path(100):
            raise RuntimeError("the read path did not start within 100 cycles of the reset's release")

    async def wait_read_path(self, max_cycles):
        """Waits until the read FIFOs give words (RDPATH[0]); False when MAX_CYCLES run out."""
        start = self.cycle
        while self.cycle - start < max_cycles:
            if (await self.read(A_RDPATH)) & 1:
                return True
        return False

    async def restart_read_path(self, max_cycles=100):
        """MODE.rd_hold written 1, eight cycles, then 0: the deserialisers and the read FIFOs restart; waits until
        the read path runs again (False when MAX_CYCLES run out)."""
        mode = await self.read(A_MODE)
        await self.write(A_MODE, mode | M_RD_HOLD)
        await self.cycles(8)
        await self.write(A_MODE, mode & ~M_RD_HOLD)
        return await self.wait_read_path(max_cycles)

    async def write_strobe(self, code, max_cycles=80):
        """Writes STROBE and waits until the strobe output has stepped to it (rx_byte steps one code a cycle);
        False when MAX_CYCLES run out."""
        await self.write(A_STROBE, code)
        start = self.cycle
        while self.cycle - start < max_cycles:
            if int(self.dut.strobe.value) == code:
                return True
            await self.cycles(1)
        return False

    def read_codes(self):
        d = self.dut
        return (int(d.vref.value), int(d.strobe.value), int(d.h1.value), int(d.h2.value),
                int(d.trim_sign.value), int(d.trim_mag.value), int(d.fsel.value), int(d.fval.value),
                int(d.cal_en.value), int(d.h1_sign.value))

    def pin_codes(self, codes, p):
        vref, strobe, h1, h2, ts, tm, fsel, fval, cal_en, h1s = codes
        m1 = (1 << self.h1_bits) - 1
        m2 = (1 << self.h2_bits) - 1
        return dict(vref=(vref >> (6 * p)) & 63, strobe=strobe,
                    h1=(h1 >> (self.h1_bits * p)) & m1, h2=(h2 >> (self.h2_bits * p)) & m2,
                    trim_sign=[(ts >> (4 * p + k)) & 1 for k in range(4)],
                    trim_mag=[(tm >> (5 * (4 * p + k))) & 31 for k in range(4)],
                    fsel=fsel, fval=fval, cal_en=cal_en, h1_sign=(h1s >> p) & 1)

    def _word(self):
        """The eight pins' next 8-bit words, pin p at [8p +: 8]."""
        w = 0
        for p in range(8):
            w |= (self.models[p].word8() & 0xFF) << (8 * p)
        return w

    def _push(self):
        """Two words of each pin, pin p's 16 bits at [16p +: 16], the earlier word low."""
        if not self.feed:
            return 0
        a, b = self._word(), self._word()
        v = 0
        for p in range(8):
            v |= (((a >> (8 * p)) & 0xFF) | (((b >> (8 * p)) & 0xFF) << 8)) << (16 * p)
        return v

    async def _loop(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk125)
            await Timer(1, unit="ns")
            self.cycle += 1
            codes = self.read_codes()
            if codes != self.last:
                # only the pins whose own codes changed: a PinModel's state follows from its codes and its offsets
                # (set_fault updates it itself), so giving a model the codes it holds changes nothing, and costs
                # about 0.16 ms a pin
                for p in range(8):
                    pc = self.pin_codes(codes, p)
                    if pc != getattr(self.models[p], "codes", None):
                        self.models[p].set_codes(**pc)
                self.last = codes
            self.codes = codes
            for h in self.hooks:
                h(self)
            d.push.value = self._push()

    async def cycles(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.clk125)

    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk125)
        d.reg_addr.value = addr
        d.reg_wdata.value = data & 0xFFFF
        d.reg_we.value = 1
        await FallingEdge(d.clk125)
        d.reg_we.value = 0

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk125)
        d.reg_addr.value = addr
        await RisingEdge(d.clk125)
        await FallingEdge(d.clk125)
        return int(d.reg_rdata.value)

    async def scan_rows(self):
        """The last margin scan's 64 rows as SCAN_SEL, SCAN_LOHI and SCAN_N give them: [lo, hi, n] (lo and hi 7
        bits: the stretched code u after a stretched scan, else the VREF code)."""
        out = []
        for s in range(64):
            await self.write(A_SCAN_SEL, s)
            lohi = await self.read(A_SCAN_LOHI)
            n = await self.read(A_SCAN_N)
            out.append([lohi & 127, (lohi >> 8) & 127, n])
        return out

    async def poll_status(self, bits, max_cycles, gap=0):
        """Polls STATUS until all of BITS are set: the cycles it took, or None when MAX_CYCLES run out (GAP
        cycles between reads)."""
        start = self.cycle
        while self.cycle - start < max_cycles:
            if (await self.read(A_STATUS)) & bits == bits:
                return self.cycle - start
            if gap:
                await self.cycles(gap)
        return None

    def set_sources(self, kind, pins=range(8)):
        """What the DRAM sends on PINS (PinModel.set_source: "prbs7", "idle" or "pattern", its read-training
        pattern; in a real system the controller puts the DRAM in that mode)."""
        for p in pins:
            self.models[p].set_source(kind)

    async def read_alignment(self, max_cycles=400):
        """Runs the logic's read-alignment check at the present codes (CTRL.align_go, rtl/read_align.sv) and reads
        its register: (aligned, matched, shifts), aligned and matched 8-bit pin masks, shifts eight 0..15; None when
        ALIGN_STATUS.done does not come within MAX_CYCLES."""
        await self.write(A_CTRL, C_ALIGN)
        start = self.cycle
        while True:
            if (await self.read(A_ALIGN_STATUS)) & 1:
                break
            if self.cycle - start > max_cycles:
                return None
        m = await self.read(A_ALIGN_MATCH)
        sh = (await self.read(A_ALIGN_SHIFT_LO)) | ((await self.read(A_ALIGN_SHIFT_HI)) << 16)
        return m & 0xFF, (m >> 8) & 0xFF, [(sh >> (4 * p)) & 15 for p in range(8)]

    async def read_slips(self):
        """The eight pins' bit slips (SLIP_LO, SLIP_HI; 0..15)."""
        v = (await self.read(A_SLIP_LO)) | ((await self.read(A_SLIP_HI)) << 16)
        return [(v >> (4 * p)) & 15 for p in range(8)]

    async def write_slips(self, slips):
        """Writes the eight pins' bit slips (SLIPS, eight values 0..15) to SLIP_LO and SLIP_HI."""
        if len(slips) != 8 or not all(isinstance(k, int) and 0 <= k <= 15 for k in slips):
            raise ValueError(f"write_slips: eight slips 0..15, got {slips!r}")
        v = sum(k << (4 * p) for p, k in enumerate(slips))
        await self.write(A_SLIP_LO, v & 0xFFFF)
        await self.write(A_SLIP_HI, v >> 16)

    async def apply_slip(self, settle=8):
        """CTRL.slip_apply: every pin that matched in the last alignment check adds its shift to its bit slip (the
        logic's own finding, rtl/regs.sv); then SETTLE cycles for the slipped words to reach the checkers. Returns
        the slips read back."""
        await self.write(A_CTRL, C_SLIP_APPLY)
        await self.cycles(settle)
        return await self.read_slips()
