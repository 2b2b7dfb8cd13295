import json
import os

import cocotb

import cases
from model.plant import Plant

PLANT = os.environ.get("MODEL_PLANT", "plant.toml")
RESULTS = os.environ.get("MODEL_LOCK_RESULTS", "lock.jsonl")
RATIOS = [int(ratio) for ratio in os.environ.get("MODEL_LOCK_RATIOS", "16").split(",")]


@cocotb.test()
@cocotb.parametrize(ratio=RATIOS)
async def lock_from_reset(dut, ratio):
    check = cases.Check()
    bench = cases.Bench(dut, Plant.from_toml(PLANT), ratio)
    try:
        await bench.start()
        await cases.lock_from_reset(bench)
        cases.finder_checks(bench, check)
        cases.lock_checks(bench, check)
    except cases.measure.UnknownOutput as failure:
        check.require(False, f"unknown output: {failure}")

    # gain and band as the pump is enabled, and the error at the end
    entry = bench.first("pump_en") if bench.release is not None else None
    state = bench.states[entry] if entry is not None else {}
    settle = bench.settle() if len(bench.readouts) > 2 else None
    passed, reason = check.verdict()
    record = {"ratio": ratio, "passed": passed, "reason": reason, "cal_fail": bool(bench.ever("cal_fail")),
              "band": state.get("band"), "gain": state.get("gain"),
              "lock_time_s": bench.seconds(settle - bench.release) if settle is not None else None,
              "final_error_s": bench.readouts[-1].error_s if len(bench.readouts) > 1 else None,
              "cycles": bench.edge}
    with open(RESULTS, "a") as handle:
        handle.write(json.dumps(record) + "\n")
