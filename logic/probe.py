# Lock and search runs for the model bench

import json
import os

import cocotb

from logic.harness import ADDRESS_CONTROL, CONTROL_RUN, Bench, HarnessError
from model.dll import Params

LOCK_LIMIT_EDGES = 8000
HOLD_EDGES = 256
SEARCH_LIMIT_EDGES = 4000
STOP_FLAGS = ("range_low", "range_high", "lock_fail")


def stopped(bench):
    return [name for name in STOP_FLAGS if bench.status[name]]


async def held_lock(bench, limit=LOCK_LIMIT_EDGES, hold=HOLD_EDGES):
    """Time in ps at which the first lock rose that then held hold reference cycles in one band."""
    held = None
    for _ in range(limit):
        await bench.step()
        if stopped(bench):
            return None
        if not bench.status["lock"]:
            held = None
            continue
        band = bench.controls[0]
        if held is None:
            rises = [time_ps for time_ps, name, level in bench.events if name == "lock" and level == 1]
            held = (rises[-1], band, bench.edges)
        elif held[1] != band:
            held = (bench.now_ps(), band, bench.edges)
        if bench.edges - held[2] >= hold:
            return held[0]
    return None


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

        # Run to a held lock, or to the first rise of pfd_en
        if kind == "lock":
            lock_ps = await held_lock(bench)
            if lock_ps is not None:
                result.update(ok=True, lock_us=bench.since_release_us(lock_ps), band=bench.controls[0])
                result["summary"] = (f"locked in band {bench.controls[0]} after {result['lock_us']:.3f} us, "
                                     f"held {HOLD_EDGES} reference cycles")
            else:
                result["summary"] = (f"no lock within {LOCK_LIMIT_EDGES} reference cycles that held "
                                     f"{HOLD_EDGES} cycles in one band {stopped(bench)}")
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
