"""Post script of the pair and precision benches: conversions of a precision enable."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import conv, prec  # noqa: E402


def main():
    n_conv = int(sys.argv[1]) if len(sys.argv) > 1 else prec.N_PREC
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_text, cells = conv.run_files(run_dir)
    fig = prec.analyse(run_dir / "prec_wave.txt", run_text, cells,
                       conv.env_float("SIGNOFF_VDD"), conv.env_float("SIGNOFF_VDDD"), n_conv)
    conv.print_figures(fig)


if __name__ == "__main__":
    main()
