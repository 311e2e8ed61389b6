#!/usr/bin/env python3
"""Verilog-A model against the transistors: cutoff at the corner, parameters from block simulations there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import blocks, model, sim, trim  # noqa: E402

CODES = (0, 16, 31)


def main():
    corner = sim.Corner()
    transfer = blocks.transfer(corner, model.VPROG_GRID)
    fitted = model.fit_shape(transfer)
    print(f"rref_kohm = {transfer.rref / 1e3:.6g}")

    for code in CODES:
        vprog = model.tuning_vprog(fitted, code, transfer.rref)
        small = blocks.small_signal(corner, vprog, model.TONE, name=f"small_signal_code{code}")
        values = model.parameters(fitted, small, vprog, transfer.rref)
        print(f"# code {code}")
        print(f"vprog_v = {vprog:.6g}")
        for name in ("beta", "vos", "a3", "a5", "a7", "tau", "go", "cin", "cout", "c1", "c2", "cload1", "cload2"):
            print(f"{name} = {values[name]:.6g}")
        index = abs(fitted.vprog - vprog).argmin()
        print(f"valid_swing_vpp = {fitted.valid_swing[index]:.4g}")

        log = sim.run(corner, f"model_code{code}", model.ac_deck(values, code, trim.AC_BODY))
        (modelled,) = sim.values(log, "cutoff_mhz")
        transistors, _, _ = trim.response(corner, code, tag="transistors")
        error = 100 * (modelled / transistors - 1)
        print(f"transistor_cutoff_mhz = {transistors:.6g}")
        print(f"model_cutoff_mhz = {modelled:.6g}")
        print(f"signed_cutoff_error_pct = {error:.4g}")
        print(f"cutoff_error_pct = {abs(error):.4g}")


if __name__ == "__main__":
    sim.bench_main(main, "model", (model.ModelError,))
