"""The switched-row benches with the paper's sweep at every CI corner, for the session fixture
`rowbench_ci` of conftest.py (tests/test_rowbench.py, tests/test_rowbench_bench.py)."""
import time
from concurrent.futures import ThreadPoolExecutor

from gethra import charz, gatesweep, paths, tech
from gethra import rowbench as rb

CI = charz.corners_in_ci()


def run_corner(corner: str) -> dict:
    """One ngspice process: every configuration's benches and the sweep; the figures, the printed
    results, the sweep's figures and the slices' netlists."""
    start = time.monotonic()
    lib = rb.netlists(corner)
    extra, read = gatesweep.pieces(corner, lib)
    fig, raw = rb.run_corner(corner, paths.BUILD / "rowbench_test" / corner, None, None, extra, lib)
    print(f"[rowbench test] {corner}: {time.monotonic() - start:.1f} s")
    return {"fig": fig, "raw": raw, "sweep": read(raw, fig) if read else None, "lib": lib}


def run_ci() -> dict:
    with ThreadPoolExecutor(max_workers=tech.values()["gates"]["ci_cores"]) as pool:
        return dict(zip(CI, pool.map(run_corner, CI)))
