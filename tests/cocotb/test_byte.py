"""Training of the byte in Verilator with each pin's loop closed through the analog model.

The case comes as JSON in $INITAP_CASE (written by bench/logic.py); the test runs it and writes what the
byte ended with to the case's result file. Judging is the bench's."""

import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.triggers import ClockCycles, RisingEdge

from initap.model import analog, params as model_params

PINS = analog.PINS
TX_BYTES = 18                              # tx_msb, tx_lsb, tx_hiz, mon_en
CODE_BYTES = 104                           # trims, coarse codes, taps
BIT_FLAGS = np.unpackbits(np.arange(256, dtype=np.uint8)[:, None], axis=1, bitorder="little").astype(bool)
FIELDS = (("trim_even", 4, 5), ("trim_odd", 4, 5), ("coarse_even", 4, 6), ("coarse_odd", 4, 6), ("tap1", 1, 5),
          ("tap2", 1, 5), ("tap3", 1, 3), ("tap4", 1, 3))
POLL_WORDS = 8
READ_WORDS = 9                             # a pin's status: STATUS, ERRORS and seven code words


def decode_codes(value):
    """Codes of every pin from the packed code bits: trim and coarse (pins, phase, threshold), w1 to w4."""
    bits = np.unpackbits(np.frombuffer(value.to_bytes(CODE_BYTES, "little"), dtype=np.uint8), bitorder="little")
    fields, start = {}, 0
    for name, count, width in FIELDS:
        size = PINS * count * width
        chunk = bits[start:start + size].reshape(PINS, count, width).astype(int)
        fields[name] = chunk @ (1 << np.arange(width))
        start += size
    trim = np.stack([fields["trim_even"], fields["trim_odd"]], axis=1)
    coarse = np.stack([fields["coarse_even"], fields["coarse_odd"]], axis=1)
    return trim, coarse, fields["tap1"][:, 0], fields["tap2"][:, 0], fields["tap3"][:, 0], fields["tap4"][:, 0]


class Registers:
    """The byte's register bus: one access a word, read data one word after the address."""

    CONTROL, SUMMARY, VERSION, STATUS, ERRORS, CODES = 0x00, 0x01, 0x02, 0x10, 0x18, 0x20

    def __init__(self, dut):
        self.dut = dut

    async def write(self, address, data):
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = data
        self.dut.reg_write.value = 1
        await RisingEdge(self.dut.clk_word)
        self.dut.reg_write.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await RisingEdge(self.dut.clk_word)
        return self.dut.reg_rdata.value.to_unsigned()

    async def status(self, index):
        value = await self.read(self.STATUS + index)
        fields = {"done": 0, "busy": 1, "flag_trim": 2, "flag_tap": 3, "flag_timeout": 4, "checker_lock": 5}
        entry = {name: value >> bit & 1 for name, bit in fields.items()}
        entry.update(state=value >> 8 & 15, word_offset=value >> 12 & 15, word_latency=value >> 16 & 31,
                     timeout_state=value >> 24 & 15)
        entry["error_count"] = await self.read(self.ERRORS + index)
        words = [await self.read(self.CODES + 8 * index + field) for field in range(7)]
        split = [[word >> 8 * k & 63 for k in range(4)] for word in words]
        entry["registers"] = {"trim_even": split[0], "trim_odd": split[1], "coarse_even": split[2],
                              "coarse_odd": split[3], "tap1": words[4] & 31, "tap2": words[4] >> 8 & 31,
                              "tap3": words[4] >> 16 & 7, "tap4": words[4] >> 24 & 7,
                              "level_even": split[5], "level_odd": split[6]}
        return entry


class Loop:
    """The analog side, one model call a clk_half cycle: tx and codes read at the edge, rx driven for
    the next one."""

    def __init__(self, dut, byte, traced):
        self.dut = dut
        self.byte = byte
        self.codes = None
        self.traced = traced
        self.trace = []
        self.cycles = 0

    async def run(self):
        edge = RisingEdge(self.dut.clk_half)
        source, sink = self.dut.analog_out, self.dut.rx_all
        mask = (1 << 8 * TX_BYTES) - 1
        while True:
            await edge
            value = source.value.to_unsigned()
            codes = value >> 8 * TX_BYTES
            if codes != self.codes:
                self.codes = codes
                trim, coarse, w1, w2, w3, w4 = decode_codes(codes)
                self.byte.codes(trim, coarse, w1, w2, w3, w4)
                self.trace.append([self.cycles, analog.pin_codes(trim, coarse, w1, w2, self.traced, w3, w4)])
            tx = np.frombuffer((value & mask).to_bytes(TX_BYTES, "little"), dtype=np.uint8)
            rx = self.byte.step(tx[0:8], tx[8:16], BIT_FLAGS[tx[16]], BIT_FLAGS[tx[17]])
            sink.value = int.from_bytes(np.ascontiguousarray(rx, dtype=np.uint8).tobytes(), "little")
            self.cycles += 1


async def train(dut, registers, mask, control, limit, after=None):
    """Start training on the pins of MASK and wait, up to LIMIT words, for each to be done; the word
    (from the start) at which each was first seen done. With AFTER, each pin is also read AFTER words
    after it was seen done (pins served in turn end at different words), and those reads are returned."""
    await registers.write(Registers.CONTROL, control | mask)
    finished, read = {}, {}
    words = 1
    wanted = bin(mask).count("1")
    while words < limit and (len(finished) < wanted or (after is not None and len(read) < wanted)):
        await ClockCycles(dut.clk_word, POLL_WORDS - 1)
        done = await registers.read(Registers.SUMMARY) & 0xFF
        words += POLL_WORDS
        for index in range(PINS):
            if mask >> index & 1 and done >> index & 1 and index not in finished:
                finished[index] = words
        if after is not None:
            for index in sorted(finished):
                if index not in read and words >= finished[index] + after:
                    entry = await registers.status(index)
                    words += READ_WORDS
                    read[index] = (entry, dut.analog_out.value.to_unsigned() >> 8 * TX_BYTES)
    return (finished, read) if after is not None else finished


@cocotb.test()
async def case(dut):
    spec = json.loads(Path(os.environ["INITAP_CASE"]).read_text())
    params = model_params.load(spec["params"])
    byte = analog.Byte(params, latency=spec["latency"], seed=spec["seed"], draws=spec["draws"],
                       h1_scale={int(k): v for k, v in spec.get("h1_scale", {}).items()},
                       line_offset_v={(int(k.split(":")[0]), k.split(":")[1]): v
                                      for k, v in spec.get("line_offset_v", {}).items()},
                       stuck_monitor=spec.get("stuck_monitor", []))
    mask = sum(1 << index for index in spec["pins"])
    loop = Loop(dut, byte, spec["trace_pin"])
    cocotb.start_soon(loop.run())

    registers = Registers(dut)
    control = spec["prbs_order"] << 12 | 1 << 16                   # order, prbs_en
    dut.rst_n.value = 0
    dut.data_word.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_write.value = 0
    await ClockCycles(dut.clk_word, 4)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk_word, 4)
    version = await registers.read(Registers.VERSION)

    started = loop.cycles
    if spec.get("reset_at"):
        # reset in the middle of training, then train again
        await train(dut, registers, mask, control, spec["reset_at"])
        dut.rst_n.value = 0
        await ClockCycles(dut.clk_word, 4)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk_word, 4)
        started = loop.cycles
    finished, read = await train(dut, registers, mask, control, spec["limit_words"], spec["after_words"])
    ended = loop.cycles
    # a pin not seen done by the limit is read AFTER words later, with the pins not trained
    if any(index not in read for index in spec["pins"]):
        await ClockCycles(dut.clk_word, spec["after_words"])

    pins = []
    for index in range(PINS):
        if index in read:
            entry, packed = read[index]
        else:
            entry, packed = await registers.status(index), loop.codes
        trim, coarse, w1, w2, w3, w4 = decode_codes(packed)
        codes = analog.pin_codes(trim, coarse, w1, w2, index, w3, w4)
        found_trims = {key: value for key, value in codes.items() if key.startswith("t")}
        entry.update(pin=index, trained=index in spec["pins"], done_word=finished.get(index),
                     read_word=None if index not in read else finished[index] + spec["after_words"],
                     latency=int(byte.latency[index]), codes=codes, model=byte.expected(index, found_trims),
                     ports={"trim_even": trim[index, 0].tolist(), "trim_odd": trim[index, 1].tolist(),
                            "coarse_even": coarse[index, 0].tolist(), "coarse_odd": coarse[index, 1].tolist(),
                            "tap1": int(w1[index]), "tap2": int(w2[index]), "tap3": int(w3[index]),
                            "tap4": int(w4[index])})
        pins.append(entry)
    result = {"case": spec["name"], "version": version, "pins": pins, "words": (ended - started) // 2,
              "after_words": spec["after_words"], "trace_pin": spec["trace_pin"],
              "trace": [[(cycle - started) / 2, codes] for cycle, codes in loop.trace]}
    Path(spec["result"]).write_text(json.dumps(result, indent=1, default=float) + "\n")
