#!/usr/bin/env python3
"""Verilog-A model against the transistors: one card at the corner for every code, from block simulations there."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wheeltrim import model, sim, trim  # noqa: E402

CODES = (0, 8, 16, 24, 31)


def code_sweep(corner, values):
    """The card's cutoff at every code, written for the datasheet's plot."""
    lines = [".control", "ac dec 100 1e3 2e7"]
    for code in range(32):
        lines += [f"let h{code} = db(v(outp_{code})-v(outn_{code}))", f"meas ac low{code} find h{code} at=1e3",
                  f"let edge{code} = low{code}-3", f"meas ac f3db{code} when h{code}=edge{code}",
                  f"let cutoff{code}_mhz = f3db{code}/1e6", f"print cutoff{code}_mhz"]
    log = sim.run(corner, "model_codes", model.sweep_deck(values, range(32), "\n".join(lines + [".endc"])))
    cutoffs = sim.values(log, *(f"cutoff{code}_mhz" for code in range(32)))
    with open(corner.folder / "model_codes.csv", "w") as table:
        table.write("code,cutoff_mhz\n")
        table.writelines(f"{code},{cutoff:.6g}\n" for code, cutoff in enumerate(cutoffs))


def main():
    corner = sim.Corner()
    values, fitted, rref = model.characterise(corner)
    beyond = [code for code in range(32) if not model.covers(values, code)]
    if beyond:
        raise model.ModelError(f"codes {beyond} lie beyond the card's Vprog range")
    print(f"rref_kohm = {rref / 1e3:.6g}")
    for name in ("vmid", "vprog_min", "vprog_max"):
        print(f"{name}_v = {values[name]:.6g}")
    for name in (*model.LAW_TERMS, *model.ADMITTANCE_TERMS, *model.FIXED_TERMS):
        for key in sorted(key for key in values if key == name or key.startswith(f"{name}_")):
            print(f"{key} = {values[key]:.6g}")

    for code in CODES:
        vprog = model.tuning_vprog(fitted, code, rref)
        print(f"# code {code}")
        print(f"vprog_v = {vprog:.6g}")
        print(f"card_vprog_v = {model.card_vprog(values, code):.6g}")
        print(f"tau_ns = {1e9 * model.evaluate(values, 'tau', vprog):.4g}")
        index = abs(fitted.vprog - vprog).argmin()
        print(f"valid_swing_vpp = {fitted.valid_swing[index]:.4g}")

        log = sim.run(corner, f"model_code{code}", model.ac_deck(values, code, trim.AC_BODY))
        (modelled,) = sim.values(log, "cutoff_mhz")
        transistors, _, _ = trim.response(corner, code, tag="transistors", record=f"response_code{code}.dat")
        error = 100 * (modelled / transistors - 1)
        print(f"transistor_cutoff_mhz = {transistors:.6g}")
        print(f"model_cutoff_mhz = {modelled:.6g}")
        print(f"signed_cutoff_error_pct = {error:.4g}")
        print(f"cutoff_error_pct = {abs(error):.4g}")

    code_sweep(corner, values)


if __name__ == "__main__":
    sim.bench_main(main, "model", (model.ModelError,))
