# Lock and search runs for the model bench

import json
import os

import cocotb

from logic.harness import ADDRESS_CONTROL, CONTROL_RUN, Bench, HarnessError
from model.dll import Params

LOCK_LIMIT_EDGES = 8000
SEARCH_LIMIT_EDGES = 4000
STOP_FLAGS = ("range_low", "range_high", "lock_fail")


def stopped(bench):
    return [name for name in STOP_FLAGS if bench.status[name]]


@cocotb.test()
async def probe(dut):
    kind = os.environ["COUPE_PROBE"]
    params = Params.load(os.environ["COUPE_PARAMS"])
    fref = float(os.environ["COUPE_FREF"])
    result = {"kind": kind, "fref_hz": fref, "ok": False}

    bench = Bench(dut, params, fref, name=kind)
    try:
        await bench.start()
        bench.write_register(ADDRESS_CONTROL, CONTROL_RUN)

        # Run to lock, or to the first rise of pfd_en
        if kind == "lock":
            await bench.run(LOCK_LIMIT_EDGES, until=lambda b: b.status["lock"] or stopped(b))
            lock_ps = bench.first("lock")
            if bench.status["lock"] and lock_ps is not None:
                result.update(ok=True, lock_us=bench.since_release_us(lock_ps), band=bench.controls[0])
                result["summary"] = f"locked in band {bench.controls[0]} after {result['lock_us']:.3f} us"
            else:
                result["summary"] = f"no lock within {LOCK_LIMIT_EDGES} reference cycles {stopped(bench)}"
        else:
            bench.stop_at_enable = True
            await bench.run(SEARCH_LIMIT_EDGES, until=lambda b: b.enable_rises or stopped(b))
            if bench.enable_rises:
                band = bench.enable_rises[0][1]
                result.update(ok=True, band=band)
                result["summary"] = f"pfd_en rose in band {band} after {bench.since_release_us(bench.enable_rises[0][0]):.3f} us"
            else:
                result["summary"] = f"pfd_en never rose within {SEARCH_LIMIT_EDGES} reference cycles {stopped(bench)}"
    except HarnessError as error:
        result["summary"] = f"controller fault: {error}"
    if bench.faults:
        result["ok"] = False
        result["summary"] += f"; {bench.faults[0]}"

    with open(os.environ["COUPE_RESULT"], "w") as handle:
        json.dump(result, handle)
