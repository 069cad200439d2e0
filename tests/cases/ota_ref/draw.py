"""Writes COUNT cell files of the five-transistor OTA drawn at random within the
primitives' ranges into FOLDER, for trying the assembly on sizings nobody chose.

usage: draw.py SEED COUNT FOLDER
"""

import pathlib
import random
import sys

WIDTHS = [0.42, 0.5, 0.65, 1.0, 1.5, 2.0, 2.5, 3.0, 3.3, 4.0, 5.0, 6.0, 7.0, 7.5, 8.0, 9.0, 10.0]
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0]
RATIOS = [(1, 1), (1, 2), (2, 1), (1, 4), (4, 3)]


def device(polarity, lvt):
    return f"sky130_fd_pr__{polarity}fet_01v8{'_lvt' if lvt else ''}"


def main():
    seed, count, folder = int(sys.argv[1]), int(sys.argv[2]), pathlib.Path(sys.argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    draw = random.Random(seed)
    for index in range(count):
        lvt = draw.random() < 0.5
        lengths = [l for l in LENGTHS if l >= (0.35 if lvt else 0.15)]
        pair = (draw.choice(WIDTHS), draw.choice(lengths), draw.randint(1, 8), draw.randint(0, 2))
        load = (draw.choice(WIDTHS), draw.choice(lengths), draw.randint(1, 8), draw.randint(0, 2))
        tail_w, tail_l = draw.choice(WIDTHS), draw.choice(lengths)
        ratio = draw.choice(RATIOS)
        tail = (draw.randint(1, 4), draw.randint(0, 2))
        (folder / f"drawn_{index:03d}.toml").write_text(
            f"[ota.pair]\ndevice = \"{device('n', lvt)}\"\n"
            f"w = {pair[0]}\nl = {pair[1]}\nfingers = {pair[2]}\ndummies = {pair[3]}\n\n"
            f"[ota.load]\ndevice = \"{device('p', lvt)}\"\n"
            f"w = {load[0]}\nl = {load[1]}\nratio = [1, 1]\nfingers = {load[2]}\ndummies = {load[3]}\n\n"
            f"[ota.tail]\ndevice = \"{device('n', lvt)}\"\n"
            f"w = {tail_w}\nl = {tail_l}\nratio = [{ratio[0]}, {ratio[1]}]\n"
            f"fingers = {tail[0]}\ndummies = {tail[1]}\n"
        )


if __name__ == "__main__":
    main()
