"""Post script of the conv bench: the conversion's figures from its run folder."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import conv  # noqa: E402


def main():
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    run_text, cells = conv.run_files(run_dir)
    fig = conv.analyse(run_dir / "conv_wave.txt", run_text, cells,
                       conv.env_float("SIGNOFF_VDD"), conv.env_float("SIGNOFF_VDDD"))
    conv.print_figures(fig)
    if not fig.get("completed"):
        print("the conversion did not complete: no done", file=sys.stderr)


if __name__ == "__main__":
    main()
