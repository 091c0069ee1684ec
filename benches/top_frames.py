#!/usr/bin/env python3
# =============================================================================
# top_frames.py  Writes the TM frames of the top testbench
# =============================================================================
"""Writes benches/top_frames.inc, the TM source of benches/top.sp.

Run from the project root: python3 benches/top_frames.py"""

TCK_START = 7.1e-3        # first TCK period, TCK is held low before it
TCK_PERIOD = 10e-6        # rising edge k at TCK_START + 5 us + k * TCK_PERIOD
EDGE = 5e-9
SETUP = 3e-6              # TM moves this long before the rising edge
KEY = 0xF4A7

# first rising edge of each frame, key and select
FRAMES = (
    (5,   0xF5A7, 0b01),  # wrong key
    (40,  KEY,    0b01),  # VO to the pad
    (235, KEY,    0b10),  # VREF to the pad
    (430, KEY,    0b11),  # pad to ground
)


def frame_bits(key, select):
    return [1] + [(key >> (15 - i)) & 1 for i in range(16)] + [(select >> 1) & 1, select & 1, 1]


def main():
    level = {}
    for first, key, select in FRAMES:
        for offset, bit in enumerate(frame_bits(key, select)):
            level[first + offset] = bit
    points = [(0.0, 0)]
    state = 0
    for edge in sorted(level):
        if level[edge] != state:
            moment = TCK_START + 5e-6 + edge * TCK_PERIOD - SETUP
            points += [(moment, state), (moment + EDGE, level[edge])]
            state = level[edge]
        if edge + 1 not in level and state:
            moment = TCK_START + 5e-6 + (edge + 1) * TCK_PERIOD - SETUP
            points += [(moment, 1), (moment + EDGE, 0)]
            state = 0
    lines = ["* top_frames.inc  TM frames, written by benches/top_frames.py", "vtm tm_src 0 pwl("]
    for moment, value in points:
        lines.append(f"+ {moment:.9e} {'{vddl}' if value else '0'}")
    lines.append("+ )")
    with open("benches/top_frames.inc", "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
