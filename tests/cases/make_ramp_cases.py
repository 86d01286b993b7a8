#!/usr/bin/env python3
"""Generate the vector files of the ramp's tests (tests/test_ramp.py).

The stimulus is the one-segment profile of the known-answer test: reset, start code 100,
segment 0 of 4 clocks at 384/256 = 1.5 codes a clock, hold 2, commit, fire (18 clocks).
The dump is a real run of it through rtl/tgc_ramp.sv and rtl/tgc_ramp_tb.sv in Icarus
(ocova.ramp.icarus, in a temporary folder). Writes here:

    ramp_stim.txt           the stimulus (ocova.ramp.write_stimulus)
    ramp_stim_garbled.txt   the same with clock 5's wr_data 0180 written as 01g0
    ramp_stim_cut.txt       the same cut in the middle of clock 12's line (no end line)
    ramp_dump.txt           the Icarus bench's dump of that stimulus
    ramp_dump_garbled.txt   the same with clock 10's ramping bit written as 2
    ramp_dump_cut.txt       the same cut after clock 13's line (no end line)

Usage, from anywhere:  python3 tests/cases/make_ramp_cases.py
"""

import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from ocova import ramp  # noqa: E402
from ocova.ramp import Cycle  # noqa: E402

KNOWN = [
    Cycle(0, 0, 0, 0, 0x0000),          # 0  reset
    Cycle(1, 0, 0, 0, 0x0000),          # 1  rst_n released: still reset (synchroniser)
    Cycle(1, 0, 0, 0, 0x0000),          # 2  still reset
    Cycle(1, 0, 1, 0, 0x0064),          # 3  start code 100
    Cycle(1, 0, 1, 1, 0x0004),          # 4  segment 0: 4 clocks
    Cycle(1, 0, 1, 2, 0x0180),          # 5  segment 0: 384/256 = 1.5 codes a clock
    Cycle(1, 0, 1, 9, 0x0002),          # 6  hold 2 clocks
    Cycle(1, 0, 1, 15, 0x0000),         # 7  commit
    Cycle(1, 0, 0, 0, 0x0000),          # 8  idle: the copy
    Cycle(1, 1, 0, 0, 0x0000),          # 9  fire
] + [Cycle(1, 0, 0, 0, 0x0000)] * 8     # 10-17


def replace_line(text, index, old, new):
    lines = text.split("\n")
    assert old in lines[index], (lines[index], old)
    lines[index] = lines[index].replace(old, new)
    return "\n".join(lines)


def main():
    with tempfile.TemporaryDirectory() as td:
        run = Path(td)
        stim = run / "ramp_stim.txt"
        ramp.write_stimulus(stim, KNOWN)
        dump = run / "ramp_dump.txt"
        ramp.icarus(run, [ramp.TB], [f"+stim={stim}", f"+dump={dump}"], "cases")
        stim_text, dump_text = stim.read_text(), dump.read_text()
    # line 0 is the header, so clock n is line n + 1
    s_lines = stim_text.split("\n")
    d_lines = dump_text.split("\n")
    files = {
        "ramp_stim.txt": stim_text,
        "ramp_stim_garbled.txt": replace_line(stim_text, 6, "0180", "01g0"),
        "ramp_stim_cut.txt": "\n".join(s_lines[:13]) + "\n" + s_lines[13][:5],
        "ramp_dump.txt": dump_text,
        "ramp_dump_garbled.txt": replace_line(dump_text, 11, " 1", " 2"),
        "ramp_dump_cut.txt": "\n".join(d_lines[:15]) + "\n",
    }
    for name, text in files.items():
        (HERE / name).write_text(text)
        print(f"wrote tests/cases/{name} ({len(text)} bytes)")


if __name__ == "__main__":
    main()
