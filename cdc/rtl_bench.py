import random
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from cdc.logic import ROOT, SOURCES, wait_cycles
from cdc.word import FRAME_BITS, word

BENCH = ROOT / "tests" / "cases" / "tb_cdc_logic.sv"


def frames():
    rng = random.Random(7)
    return [
        [0] * FRAME_BITS,
        [1] * FRAME_BITS,
        [1, 0] * 63 + [1],
        [rng.randint(0, 1) for _ in range(FRAME_BITS)],
        [1] + [0] * (FRAME_BITS - 1),
        [0] * (FRAME_BITS - 1) + [1],
        [rng.randint(0, 1) for _ in range(FRAME_BITS)],  # aborted by EN
        [0, 0, 1] * 42 + [1],
    ]


def run(work, sources):
    """Output of the self-checking logic testbench in Icarus, for the given design sources."""
    # bit k of a frame is bit k of the binary word, so the string is reversed
    patterns = frames()
    (work / "frames.mem").write_text("".join(
        "".join(str(bit) for bit in reversed(bits)) + "\n" for bits in patterns))
    (work / "words.mem").write_text("".join(f"{word(bits):04x}\n" for bits in patterns))

    binary = work / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-gno-specify", f"-Ptb_cdc_logic.WAIT={wait_cycles()}",
                    "-o", str(binary), *map(str, sources), str(BENCH)],
                   check=True, cwd=work, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(binary), "+frames=frames.mem", "+words=words.mem"],
                            check=True, cwd=work, capture_output=True, text=True)
    return result.stdout


def main():
    with tempfile.TemporaryDirectory() as folder:
        output = run(Path(folder), SOURCES)
    print(output, end="")
    for name in ("unknown_outputs", "failures", "words_checked"):
        if not re.search(rf"(?m)^{name} = \d+$", output):
            raise ValueError(f"the testbench printed no {name}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"logic testbench: {error}", file=sys.stderr)
        sys.exit(1)
