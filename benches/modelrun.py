"""Command bench of the model: its figures from this run's block simulations."""
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import blocks  # noqa: E402
from meas import conv  # noqa: E402
from model import Params, convert, draw_arrays, figures, parse_cdac  # noqa: E402

ZERO_C = 273.15
# the datasheet's nominal transfer, as a mean output code (half a code below 1024 mu):
# code = CODE_27 + CODES_PER_C (T - 27 C), the model at tt without mismatch
CODE_27 = 396.7
CODES_PER_C = 1.307


def is_mismatch_run():
    """A sample's header reads the kit's mismatch sections."""
    return "_mismatch" in Path(os.environ["SIGNOFF_HEADER"]).read_text()


def params_at(temp_c, fe=None):
    """The model's parameters from this run's block simulations at temp_c (None: corner).

    fe: the fe deck's (temps, vbh, vbl) of this run, when a caller has it already."""
    temps, vbh, vbl = blocks.front_end() if fe is None else fe
    comp = blocks.comparator(temp_c)
    dac = blocks.dac(temp_c)
    t = conv.env_float("SIGNOFF_TEMP") if temp_c is None else temp_c
    return Params(temps_c=temps, vbh_v=vbh, vbl_v=vbl, cj_f_um2=dac["cj_f_um2"],
                  cjsw_f_um=dac["cjsw_f_um"], c_top_par_f=comp["c_top_par_f"],
                  tau_s=dac["tau_s"], vos_v=comp["vos_v"], vn_v=comp["vn_v"],
                  c_hold_f=comp["c_hold_f"], vn_hold_v=comp["vn_hold_v"], temp_k=t + ZERO_C)


def dac_units():
    """The DAC's units as this run's netlist holds them; a slip shows in the figures."""
    units = parse_cdac(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), strict=False)
    for p in units.problems:
        print(f"model: DAC netlist: {p}", file=sys.stderr)
    return units


def print_params(p, arrays):
    print(f"alpha = {arrays.alpha:.5f}")
    print(f"offset_uv = {p.vos_v * 1e6:.1f}")
    print(f"vn_uv = {p.vn_v * 1e6:.2f}")
    print(f"vn_hold_uv = {p.vn_hold_v * 1e6:.2f}")
    print(f"tau_ns = {p.tau_s * 1e9:.2f}")
    print(f"c_top_par_ff = {p.c_top_par_f * 1e15:.1f}")
    print(f"c_hold_pf = {p.c_hold_f * 1e12:.3f}")


def model_bench():
    p = params_at(None)
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    arrays = draw_arrays(dac_units(), p.cj_f_um2, p.cjsw_f_um,
                         seed if is_mismatch_run() else None)
    f = figures(p, arrays, seed, CODE_27, CODES_PER_C)
    print_params(p, arrays)
    print(f"min_step_codes = {f['min_step_codes']:g}")
    print(f"dnl_lsb = {f['dnl_lsb']:.4f}")
    print(f"dnl_code = {f['dnl_code']}")
    print(f"trim_error_c = {f['trim_error_c']:.4f}")
    print(f"raw_error_c = {f['raw_error_c']:.4f}")
    with open(Path(os.environ["SIGNOFF_DIR"]) / "model_err.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["temp_c", "err_c", "raw_err_c", "code"])
        for (t, e), (_, r), (_, c) in zip(f["rows"], f["raw_rows"], f["codes"]):
            w.writerow([f"{t:g}", f"{e:.5f}", f"{r:.5f}", f"{c:.4f}"])


def model_code(p, temp_c):
    """The noiseless code at temp_c, nominal units from this run's netlist."""
    arrays = draw_arrays(dac_units(), p.cj_f_um2, p.cjsw_f_um, None)
    vbh, vbl = p.fe_at(temp_c)
    return int(convert(p, arrays, vbh, vbl)[()])


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        if mode == "model":
            model_bench()
        else:
            raise SystemExit("usage: modelrun.py model")
    except (blocks.BlockError, conv.ConvError, ValueError) as exc:
        raise SystemExit(f"modelrun {mode}: {exc}")


if __name__ == "__main__":
    main()
