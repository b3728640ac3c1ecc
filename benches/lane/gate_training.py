"""Gate training on the lane's strobe timing"""

import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "logic"))
import test_logic as logic  # noqa: E402

LIMIT_US = 200


@cocotb.test()
async def gate_training(dut):
    timing = json.loads(Path(os.environ["MULSTRO_GATE_TIMING"]).read_text())
    results = Path(os.environ["MULSTRO_GATE_RESULTS"])

    # the DRAM stand-in answers on the lane's strobe phase, the gate passes edges after its setup
    logic.READ_LATENCY = timing["read_latency_ps"]
    logic.GATE_SETUP = timing["setup_ps"]
    bench = logic.Bench(dut)
    analog = bench.analog
    cocotb.start_soon(analog.zq_comparator())
    cocotb.start_soon(analog.dram())
    cocotb.start_soon(analog.gate_watch())
    await bench.reset()

    # train until the first burst after the gate search has been played
    await bench.write(logic.CONTROL, 1)
    waited = 0.0
    while True:
        await Timer(200, "ns")
        waited += 0.2
        probes = sum(1 for pattern, _ in analog.bursts if pattern == logic.PATTERN_PROBE)
        after = [pattern for pattern, _ in analog.bursts if pattern != logic.PATTERN_PROBE]
        if probes and after and not analog.busy:
            break
        if waited > LIMIT_US:
            results.write_text(json.dumps({"error": f"no burst after the gate search within {LIMIT_US} us"}))
            return

    # the trained delay, and where the gate opened before the first strobe edge
    gate = await bench.read(logic.GATE) & 0x3F
    status = await bench.read(logic.STATUS)
    flagged = bench.flags(status)["gate"]
    offset = analog.gate_offset
    found = {"gate_delay": gate, "probes": probes, "flag": flagged,
             "opens_ps": None if offset is None else offset + logic.TOGGLING_BITS * logic.UI}
    if flagged or offset is None:
        found["error"] = f"gate flag {flagged}, gate opened {offset} ps from the first data edge"
    dut._log.info("gate delay %d UI after %d probes, opens %s ps before the first strobe edge",
                  gate, probes, None if offset is None else -(offset + logic.TOGGLING_BITS * logic.UI))
    results.write_text(json.dumps(found))
